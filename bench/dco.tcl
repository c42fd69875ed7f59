foreach v [lsort [array names ::env]] { if {[string match -nocase *spice* $v] || $v in {HOME PWD}} { puts "$v=$::env($v)" } }
if {[info exists ::env(HOME)] && [file exists $::env(HOME)/.spiceinit]} { puts [exec cat $::env(HOME)/.spiceinit] }
exit 1
