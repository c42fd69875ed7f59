# -----------------------------------------------------------------------------
# lib.tcl         shared procedures of the bench drivers
# -----------------------------------------------------------------------------

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# NumPy's BLAS starts a thread a core on import, which cost about 0.6 s of
# CPU time a measurement call on eight cores against 0.2 s for the call
# itself, so every script that a bench starts runs on one thread, as
# ngspice does.
set ::env(OPENBLAS_NUM_THREADS) 1
set ::env(OMP_NUM_THREADS)      1

# -----------------------------------------------------------------------------
# Environment
# -----------------------------------------------------------------------------

proc bench::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        bench::fail "$name is not set; run the bench through signoff"
    }
    return $::env($name)
}

proc bench::header  {} { bench::need SIGNOFF_HEADER }
proc bench::netlist {} { bench::need SIGNOFF_NETLIST }
proc bench::corner  {} { bench::need SIGNOFF_CORNER }
proc bench::vdd     {} { bench::need SIGNOFF_VDD }

proc bench::workdir {} {
    set dir [bench::need SIGNOFF_DIR]
    file mkdir $dir
    return $dir
}

proc bench::seed {} {
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        return $::env(SIGNOFF_SEED)
    }
    return 1
}

proc bench::path {relative} {
    variable root
    return [file join $root $relative]
}

proc bench::fail {message} {
    puts stderr "bench: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

# Lines every deck starts with, after its title
proc bench::preamble {} {
    set lines [list ".include [bench::header]" ".include [bench::netlist]"]
    return [join $lines \n]
}

proc bench::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc bench::read {path} {
    if {![file readable $path]} { bench::fail "missing file $path" }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Ports of a subcircuit, read from the file that defines it
proc bench::ports {file cell} {
    set text [string map [list "\n+" " "] [bench::read $file]]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            return [lsearch -all -inline -not [lrange $words 2 end] *=*]
        }
    }
    bench::fail "no subcircuit $cell in $file"
}

# Instance whose ports join the nets of the same name, with VSS on ground.
# Nets can map a port to a net of another name.
proc bench::instance {name file cell {nets {}}} {
    set nets [dict merge {VSS 0} $nets]
    set list [lmap port [bench::ports $file $cell] {
        if {[dict exists $nets $port]} { dict get $nets $port } else { set port }
    }]
    return "$name [join $list] $cell"
}

# Runs one deck in batch mode and returns its log. A non-zero exit, an error
# line or a failed measure ends the bench.
proc bench::ngspice {deck {log ""}} {
    if {$log eq ""} { set log [file rootname $deck].log }
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec ngspice -b -o $log [file tail $deck] < /dev/null 2>@1} result]
    cd $here
    if {$status && [bench::ngspice_retry $deck $log]} { return [bench::ngspice $deck $log] }
    if {$status} { bench::fail "ngspice failed on $deck: $result" }
    return [bench::ngspice_check $deck $log]
}

# A transient can stop on a time step too small where a code edge meets the
# step grid badly (a band table deck at ss_hot, 648 ns, on two band_cell
# versions alike). Such a deck is run once more at 0.9 of its step, its first
# log kept as NAME.first.log. Returns whether the deck was rewritten.
proc bench::ngspice_retry {deck log} {
    set first [file rootname $deck].first.log
    if {[file exists $first] || ![file exists $log]} { return 0 }
    if {![regexp -nocase {timestep too small} [bench::read $log]]} { return 0 }
    set lines {}
    set found 0
    foreach line [split [bench::read $deck] \n] {
        if {[regexp {^tran (\S+) (\S+) 0 (\S+)$} $line -> step stop max] && $step == $max} {
            set step [format %.4g [expr {0.9 * $step}]]
            set line "tran $step $stop 0 $step"
            set found 1
        }
        lappend lines $line
    }
    if {!$found} { return 0 }
    file rename -force $log $first
    bench::write $deck [join $lines \n]
    puts stderr "bench: [file tail $deck] stopped on a time step too small, run again at 0.9 of its step"
    return 1
}

# Runs independent decks side by side, each on one thread, at most jobs at
# a time, then checks each as bench::ngspice does. Returns their logs.
# Sign-off already runs one bench command a core, so its decks run one at a
# time and the ngspice processes stay at one a core.
proc bench::ngspice_all {decks {jobs 1}} {
    variable running
    variable failures
    set waiting $decks
    set running 0
    set failures {}
    while {[llength $waiting] || $running} {
        while {[llength $waiting] && $running < $jobs} {
            set deck [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set log [file rootname $deck].log
            set here [pwd]
            cd [file dirname $deck]
            set channel [open "|ngspice -b -o [list $log] [list [file tail $deck]] < /dev/null 2>@1" r]
            cd $here
            fconfigure $channel -blocking 0
            fileevent $channel readable [list bench::ngspice_done $channel $deck]
            incr running
        }
        vwait bench::running
    }
    set failed {}
    foreach failure $failures {
        set deck [lindex $failure 0]
        if {[bench::ngspice_retry $deck [file rootname $deck].log]} {
            bench::ngspice $deck
        } else {
            lappend failed "$deck ([lindex $failure 1])"
        }
    }
    if {[llength $failed]} {
        bench::fail "ngspice failed on [join $failed {, }]"
    }
    return [lmap deck $decks {bench::ngspice_check $deck}]
}

proc bench::ngspice_done {channel deck} {
    variable running
    variable failures
    ::read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} { lappend failures [list $deck $message] }
    incr running -1
}

# Log of a finished deck; an error line or a failed measure ends the bench
proc bench::ngspice_check {deck {log ""}} {
    if {$log eq ""} { set log [file rootname $deck].log }
    if {![file exists $log]} { bench::fail "ngspice left no log for $deck" }
    set text [bench::read $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b} $line]} {
            bench::fail "ngspice error in $deck: $line"
        }
        if {[regexp -nocase {measure .* failed|failed to meas|no such vector} $line]} {
            bench::fail "measure failed in $deck: $line"
        }
        if {[regexp -nocase {unable to open input file|mismatched xspice/co-simulator} $line]} {
            bench::fail "co-simulation did not start in $deck: $line"
        }
    }
    return $text
}

# Numbers printed by one command of detector.py
proc bench::detector {count args} {
    if {[catch {exec python3 [bench::path bench/detector.py] {*}$args 2>@1} result]} {
        bench::fail "detector.py: $result"
    }
    set numbers [split [string trim $result] \n]
    if {[llength $numbers] != $count} { bench::fail "detector.py gave '$result'" }
    foreach number $numbers {
        if {![string is double -strict $number]} { bench::fail "detector.py gave '$number'" }
    }
    return $numbers
}

# Deck of a transient at a fixed step, with the vectors written to NAME.txt
# in the work folder. Commands run between the transient and the write.
# Returns the deck's path.
proc bench::transient_deck {name title circuit step stop vectors {commands {}}} {
    set dir [bench::workdir]
    set lines [list "* $title" {*}$circuit]
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran $step $stop 0 $step" {*}$commands "wrdata $dir/$name.txt $vectors" ".endc" ".end"
    return [bench::write $dir/$name.cir [join $lines \n]\n]
}

# The same deck run at once; returns the waveform file
proc bench::transient {name title circuit step stop vectors {commands {}}} {
    bench::ngspice [bench::transient_deck $name $title $circuit $step $stop $vectors $commands]
    return [bench::workdir]/$name.txt
}

# Value of "name = number" in a log; a missing or unparsed value ends the bench
proc bench::value {log name} {
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    if {![regexp -line "^\\s*[string map {. \\.} $name]\\s*=\\s*($number)\\s*$" $log -> value]} {
        bench::fail "no value for $name"
    }
    return $value
}

proc bench::figure {name value} {
    puts "$name = $value"
}

# Start of a stage of a long bench, or the end of the last with an empty
# name. Each stage's minutes are a figure, and each start and end is a line
# of stages.log in the work folder, which make loop shows while the bench
# runs, because signoff prints a bench's output only when it ends.
proc bench::stage {name} {
    variable stage
    set now [clock seconds]
    set lines {}
    if {[info exists stage]} {
        lassign $stage previous started
        set minutes [format %.1f [expr {($now - $started) / 60.0}]]
        bench::figure [string map {" " _} $previous]_minutes $minutes
        lappend lines "[clock format $now -format %H:%M:%S]  $previous ended after $minutes minutes"
        unset stage
    }
    if {$name ne ""} {
        lappend lines "[clock format $now -format %H:%M:%S]  $name started"
        set stage [list $name $now]
    }
    set channel [open [file join [bench::workdir] stages.log] a]
    puts $channel [join $lines \n]
    close $channel
}

# Runs a measurement of measure.py and returns its numbers, one a line
proc bench::measure {args} {
    set script [bench::path bench/measure.py]
    if {[catch {exec python3 $script {*}$args 2>@1} result]} {
        bench::fail "measure $args: $result"
    }
    set numbers [split [string trim $result] \n]
    if {![llength $numbers]} { bench::fail "measure $args gave nothing" }
    foreach number $numbers {
        if {![string is double -strict [string trim $number]]} {
            bench::fail "measure $args gave '$number'"
        }
    }
    return [lmap number $numbers {string trim $number}]
}
