# -----------------------------------------------------------------------------
# buffer.tcl      duty cycle of the output clock buffer
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] oscillator.tcl]

set target       800e6
set fine         64
set load         150f
set tap_load     30f
set enable       1e-9
set edge         100e-12
set vdd          [bench::vdd]

# Band search: start-up, then one window a band
set start_time   10e-9
set band_window  10e-9
set band_settle  3e-9

# At 25 steps a cycle of the target the search placed 17 of the 20 samples
# at tt in the band of a search at 50 steps, and the other three in the
# band nearer 800 MHz as their duty runs read it.
set search_steps 25

# Duty run: settling, then the measured cycles
set duty_settle  20e-9
set duty_cycles  20
set duty_steps   50

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

# Oscillator with its bias, both clock buffers and their loads. Band k of
# the list starts at start_time + k band_window (the first at time zero).
proc circuit {bands} {
    global start_time band_window fine load tap_load enable edge
    set starts {}
    for {set index 0} {$index < [llength $bands]} {incr index} {
        lappend starts [expr {$start_time + $index * $band_window}]
    }
    set lines [oscillator::includes]
    lappend lines "" "Vsupply VDD 0 {vdd}" "Vbuffer VDD_BUFFER 0 {vdd}"

    lappend lines "" "* Enable and codes"
    lappend lines {*}[oscillator::inputs [oscillator::enable $enable [expr {$enable + $edge}]] \
        [lmap bit [oscillator::bits $oscillator::band_bits] {oscillator::bit_pwl $bands $starts $bit $edge}] \
        [lmap bit [oscillator::bits $oscillator::fine_bits] {oscillator::level $fine $bit}]]

    lappend lines "" "* Oscillator, each tap loaded as by two samplers (clk low) and a wire"
    lappend lines {*}[oscillator::core VDD]
    foreach tap {0 1 2 3 4 5 6 7} { lappend lines "Ctap$tap tap$tap 0 $tap_load" }

    lappend lines "" "* Output and internal clock buffers"
    lappend lines "xout cka_p cka_n vbn out VDD_BUFFER 0 clock_buffer" "Cout out 0 $load"
    lappend lines "xinternal ckb_p ckb_n vbn clock VDD 0 clock_buffer" "Cinternal clock 0 $load"
    return $lines
}

# One transient, written to NAME.txt
proc run {name title bands stop step vectors} {
    bench::transient $name $title [circuit $bands] $step $stop $vectors \
        [list "let cka = v(cka_p) - v(cka_n)"]
}

# -----------------------------------------------------------------------------
# Band search
# -----------------------------------------------------------------------------

# Frequency of each band of the list in turn, from one transient
proc frequencies {name bands} {
    global start_time band_window band_settle target search_steps
    set stop [expr {$start_time + [llength $bands] * $band_window}]
    set wave [run $name "clock buffer bench, bands $bands at fine 64" $bands $stop \
        [expr {1.0 / $target / $search_steps}] cka]
    set windows {}
    for {set index 0} {$index < [llength $bands]} {incr index} {
        set end [expr {$start_time + ($index + 1) * $band_window}]
        lappend windows --window [expr {$end - $band_window + $band_settle}] $end
    }
    set result {}
    foreach band $bands hertz [bench::measure frequency $wave --column cka {*}$windows] {
        lappend result $band [expr {double($hertz)}]
    }
    return $result
}

# The period grows about linearly with the bank between neighbouring probe
# bands, so three bands in one run place the band nearest the target,
# within a band of it, without measuring its neighbours as well.
set probe    {4 8 12}
set measured [frequencies search $probe]
set periods  [lmap band $probe {expr {1.0 / [dict get $measured $band]}}]
foreach faster [lrange $periods 0 end-1] slower [lrange $periods 1 end] {
    if {$slower <= $faster} { bench::fail "probe bands $probe are not in order: $periods" }
}
set wanted [expr {1.0 / $target}]
if {$wanted <= [lindex $periods 1]} {
    lassign [lrange $probe 0 1] low high
    lassign [lrange $periods 0 1] low_period high_period
} else {
    lassign [lrange $probe 1 2] low high
    lassign [lrange $periods 1 2] low_period high_period
}
set band [expr {round($low + ($wanted - $low_period) * ($high - $low) / ($high_period - $low_period))}]
set band [expr {min(max($band, 0), [oscillator::bands] - 1)}]

# -----------------------------------------------------------------------------
# Duty cycle
# -----------------------------------------------------------------------------

# The window holds about duty_cycles periods of the target, and the step is
# sized on the faster probe band, so that the band runs 50 steps a period
# or more. 100 steps moved the duty of a tt sample by 0.006%.
set period [expr {1.0 / $target}]
set first  $duty_settle
set last   [expr {$first + ($duty_cycles + 0.5) * $period}]
set wave [run duty "clock buffer bench, duty cycle at band $band" [list $band] \
    [expr {$last + $period}] [expr {$low_period / $duty_steps}] "v(out) v(clock) cka i(Vbuffer)"]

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
