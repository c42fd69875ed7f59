# -----------------------------------------------------------------------------
# buffer.tcl      duty cycle of the output clock buffer
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set target       800e6
set fine         64
set load         150f
set tap_load     30f
set enable       1e-9
set vdd          [bench::vdd]
set dir          [bench::workdir]

# Band search: start-up, then one window a band
set start_time   10e-9
set band_window  10e-9
set band_settle  3e-9

# Duty run: settling, then the measured cycles
set duty_settle  20e-9
set duty_cycles  20

set includes [list \
    [bench::header] \
    [bench::netlist] \
    [bench::path spice/wires_dco.spice] \
    [bench::path spice/dco_core.spice] \
]

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

# Ports of a subcircuit, read from the file that defines it
proc ports {file cell} {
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
# Extra bias outputs of bias_gen (vb*) thus reach dco_core by name.
proc instance {name file cell} {
    set nets [lmap port [ports $file $cell] {expr {$port eq "VSS" ? 0 : $port}}]
    return "$name [join $nets] $cell"
}

# PWL of one band bit. Band k of the list starts at start_time + k
# band_window (the first at time zero) with a 100 ps edge.
proc bit_pwl {bands bit} {
    global start_time band_window vdd
    set level [expr {(([lindex $bands 0] >> $bit) & 1) * $vdd}]
    set points [list 0 $level]
    for {set index 1} {$index < [llength $bands]} {incr index} {
        set next [expr {(([lindex $bands $index] >> $bit) & 1) * $vdd}]
        set time [expr {$start_time + $index * $band_window}]
        lappend points [format %.4e $time] $level [format %.4e [expr {$time + 100e-12}]] $next
        set level $next
    }
    return "pwl([join $points])"
}

# Oscillator with its bias, both clock buffers and their loads. Enable and
# codes come through 1 kOhm, as from the top's code drivers.
proc circuit {bands} {
    global includes vdd fine load tap_load enable
    set lines [lmap file $includes {string cat ".include " $file}]
    lappend lines "" "Vsupply VDD 0 {vdd}" "Vbuffer VDD_BUFFER 0 {vdd}"

    lappend lines "" "* Enable and codes"
    lappend lines "Ven en_source 0 pwl(0 0 $enable 0 [expr {$enable + 100e-12}] $vdd)" "Ren en_source en 1k"
    foreach bit {0 1 2 3 4} {
        lappend lines "Vb$bit b${bit}_source 0 [bit_pwl $bands $bit]" "Rb$bit b${bit}_source b$bit 1k"
    }
    foreach bit {0 1 2 3 4 5 6} {
        lappend lines "Vf$bit f${bit}_source 0 [expr {(($fine >> $bit) & 1) * $vdd}]" \
            "Rf$bit f${bit}_source f$bit 1k"
    }

    # With some mismatch samples the operating point solver puts every p
    # node of the ring below ground, and the ring never starts. The enable
    # is low at time zero, so the ring nodes are steered to the supply.
    set nodes [lmap node {p0 p1 p2 p3 n0 n1 n2 n3} {string cat "v(xdco." $node ")=" $vdd}]
    lappend lines ".nodeset [join $nodes]"

    lappend lines "" "* Oscillator, each tap loaded as by two samplers (clk low) and a wire"
    lappend lines [instance xbias [bench::netlist] bias_gen]
    lappend lines [instance xdco [bench::path spice/dco_core.spice] dco_core]
    foreach tap {0 1 2 3 4 5 6 7} { lappend lines "Ctap$tap tap$tap 0 $tap_load" }

    lappend lines "" "* Output and internal clock buffers"
    lappend lines "xout cka_p cka_n vbn out VDD_BUFFER 0 clock_buffer" "Cout out 0 $load"
    lappend lines "xinternal ckb_p ckb_n vbn clock VDD 0 clock_buffer" "Cinternal clock 0 $load"
    return $lines
}

# One transient, written to NAME.txt
proc run {name title bands stop step vectors} {
    global dir
    set lines [list "* $title"]
    lappend lines {*}[circuit $bands]
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran $step $stop 0 $step" "let cka = v(cka_p) - v(cka_n)" \
        "wrdata $dir/$name.txt $vectors" ".endc" ".end"
    bench::ngspice [bench::write $dir/$name.cir [join $lines \n]\n]
    return $dir/$name.txt
}

# -----------------------------------------------------------------------------
# Band search
# -----------------------------------------------------------------------------

# Frequency of each band of the list in turn, from one transient
proc frequencies {name bands} {
    global start_time band_window band_settle target
    set stop [expr {$start_time + [llength $bands] * $band_window}]
    set wave [run $name "clock buffer bench, bands $bands at fine 64" $bands $stop \
        [expr {1.0 / $target / 50}] cka]
    set result {}
    for {set index 0} {$index < [llength $bands]} {incr index} {
        set end [expr {$start_time + ($index + 1) * $band_window}]
        lassign [bench::measure frequency $wave --column cka \
            --start [expr {$end - $band_window + $band_settle}] --stop $end] hertz
        lappend result [lindex $bands $index] $hertz
    }
    return $result
}

proc nearest {measured} {
    global target
    set best [lindex [dict keys $measured] 0]
    dict for {band hertz} $measured {
        if {abs($hertz - $target) < abs([dict get $measured $best] - $target)} { set best $band }
    }
    return $best
}

proc unmeasured {measured candidates} {
    lmap band $candidates {
        if {$band < 0 || $band > 31 || [dict exists $measured $band]} continue
        set band
    }
}

# The period grows about linearly with the bank, so two bands give the first
# guess. Neighbours of the nearest band are then measured until both are
# known, which the monotonic tuning makes sufficient.
set measured [frequencies search_0 {4 12}]
set period_4  [expr {1.0 / [dict get $measured 4]}]
set period_12 [expr {1.0 / [dict get $measured 12]}]
if {$period_12 <= $period_4} { bench::fail "band 12 is not slower than band 4" }
set step  [expr {($period_12 - $period_4) / 8.0}]
set guess [expr {round(4 + (1.0 / $target - $period_4) / $step)}]
set guess [expr {min(max($guess, 0), 31)}]

set bands [unmeasured $measured [list [expr {$guess - 1}] $guess [expr {$guess + 1}]]]
for {set trial 1} {[llength $bands]} {incr trial} {
    if {$trial > 4} { bench::fail "band search did not settle after bands [dict keys $measured]" }
    set measured [dict merge $measured [frequencies search_$trial $bands]]
    set bands [unmeasured $measured [list [expr {[nearest $measured] - 1}] [expr {[nearest $measured] + 1}]]]
}
set band [nearest $measured]

# -----------------------------------------------------------------------------
# Duty cycle
# -----------------------------------------------------------------------------

set period [expr {1.0 / [dict get $measured $band]}]
set first  $duty_settle
set last   [expr {$first + ($duty_cycles + 0.5) * $period}]
set wave [run duty "clock buffer bench, duty cycle at band $band" [list $band] \
    [expr {$last + $period}] [expr {$period / 100}] "v(out) v(clock) cka i(Vbuffer)"]

set level [expr {$vdd / 2}]
lassign [bench::measure duty $wave --column v(out) --level $level --start $first --stop $last] duty
lassign [bench::measure duty $wave --column v(clock) --level $level --start $first --stop $last] internal
lassign [bench::measure duty $wave --column cka --start $first --stop $last] tap
lassign [bench::measure frequency $wave --column v(out) --level $level --start $first --stop $last] hertz
lassign [bench::measure power $wave --current i(Vbuffer) --vdd $vdd --start $first --stop $last] power

bench::figure band $band
bench::figure frequency_mhz [format %.1f [expr {$hertz / 1e6}]]
bench::figure duty_pct [format %.3f $duty]
bench::figure duty_internal_pct [format %.3f $internal]
bench::figure tap_duty_pct [format %.3f $tap]
bench::figure buffer_power_mw [format %.3f $power]
