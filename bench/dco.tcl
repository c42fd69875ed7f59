# -----------------------------------------------------------------------------
# dco.tcl         band and fine range of the ring oscillator
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] oscillator.tcl]

set vdd           [bench::vdd]
set dir           [bench::workdir]

# Run timing
set start_time    20e-9
set settle        4e-9
set tail          1e-9
set cycles        20
set steps         50
set step_margin   1.1
set window_margin 1.05

# Probe run, before the band and fine steps are known
set probe_step    12.5e-12
set probe_window  30e-9

# Target of the fine LSB figure
set target        800e6

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

# Oscillator and bias on their own supplies. Each tap carries two sampler
# input devices, held as in the sampler's precharge phase. Each clock output
# carries one clock_buffer input device. Code bits switch with 50 ps edges.
proc circuit {points starts} {
    set bands [lmap point $points {lindex $point 0}]
    set fines [lmap point $points {lindex $point 1}]
    set lines [oscillator::includes]
    lappend lines "" "Vcore VDD 0 {vdd}" "Vbias VDD_BIAS 0 {vdd}"

    lappend lines "" "* Enable and codes through 1 kOhm"
    lappend lines {*}[oscillator::inputs [oscillator::enable 1n 1.05n] \
        [lmap bit {0 1 2 3 4} {oscillator::bit_pwl $bands $starts $bit 50e-12}] \
        [lmap bit {0 1 2 3 4 5 6} {oscillator::bit_pwl $fines $starts $bit 50e-12}]]

    lappend lines "" "* Oscillator"
    lappend lines {*}[oscillator::core VDD_BIAS]

    lappend lines "" "* Sampler and clock buffer inputs"
    foreach tap {0 1 2 3 4 5 6 7} {
        foreach side {p n} {
            lappend lines "xsampler$tap$side VDD tap$tap VDD 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 m=1"
        }
    }
    foreach clock {cka_p cka_n ckb_p ckb_n} {
        lappend lines "xbuffer_$clock 0 $clock 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1"
    }
    return $lines
}

# One transient over the points, written to NAME.txt
proc run {name title points starts stop step} {
    bench::transient $name $title [circuit $points $starts] $step $stop \
        "v(tap0) v(tap4) i(Vcore) i(Vbias)"
}

# Frequency in one window; too few cycles or time steps end the bench
proc frequency {wave start stop step} {
    global cycles steps
    set hertz [oscillator::frequency $wave $start $stop]
    if {$hertz * ($stop - $start) < $cycles} {
        bench::fail "$wave: [format %.1f [expr {$hertz * ($stop - $start)}]] cycles from $start to $stop"
    }
    if {$hertz * $step * $steps > 1.0} {
        bench::fail "$wave: [format %.1f [expr {1.0 / $hertz / $step}]] steps a cycle at [format %.4g $hertz] Hz"
    }
    return $hertz
}

# -----------------------------------------------------------------------------
# Probe
# -----------------------------------------------------------------------------

# Three points bound the periods of every band, which sizes the windows
# and time steps of the band runs.
set points  [list {0 127} {0 0} {31 0}]
set second  [expr {$start_time + $probe_window}]
set third   [expr {$second + $probe_window}]
set starts  [list 0 $second $third]
set windows [list [list $start_time $second] \
                  [list [expr {$second + $settle}] $third] \
                  [list [expr {$third + $settle}] [expr {$third + 2 * $probe_window}]]]
set stop    [expr {[lindex $windows end 1] + $tail}]
set wave [run probe "oscillator bench, probe" $points $starts $stop $probe_step]

set probe {}
foreach window $windows {
    lassign $window first last
    lappend probe [oscillator::frequency $wave $first $last]
}
lassign $probe f_fast f_band0 f_band31
if {$f_fast * $probe_step * $steps > 1.0} {
    bench::fail "band 0 runs at [format %.4g $f_fast] Hz, beyond the probe step"
}
if {$f_band31 >= $f_band0 || $f_band0 >= $f_fast} {
    bench::fail "probe frequencies out of order: $probe"
}
set period_0  [expr {1.0 / $f_band0}]
set period_31 [expr {1.0 / $f_band31}]
set speedup   [expr {$f_fast / $f_band0}]

# -----------------------------------------------------------------------------
# Band runs
# -----------------------------------------------------------------------------

# Eight bands a run, fine 0 and 127 in alternating order so that every
# other step changes only the band. The first run ends at band 0 fine 64
# for the power figure.
set table {}
for {set group 0} {$group < 4} {incr group} {
    set points {}
    for {set band [expr {8 * $group}]} {$band < 8 * $group + 8} {incr band} {
        if {$band % 2} {
            lappend points [list $band 127] [list $band 0]
        } else {
            lappend points [list $band 0] [list $band 127]
        }
    }
    if {$group == 0} { lappend points {0 64} }

    set lowest [lindex $points 0 0]
    set fastest [expr {($period_0 + $lowest * ($period_31 - $period_0) / 31.0) / $speedup}]
    set step [expr {$fastest / $steps / $step_margin}]

    set starts {}
    set windows {}
    set time $start_time
    foreach point $points {
        set slowest [expr {$period_0 + [lindex $point 0] * ($period_31 - $period_0) / 31.0}]
        set length [expr {$settle + ($cycles + 1) * $slowest * $window_margin}]
        lappend starts [expr {[llength $starts] ? $time : 0}]
        lappend windows [list [expr {$time + $settle}] [expr {$time + $length}]]
        set time [expr {$time + $length}]
    }

    set wave [run bands_$group "oscillator bench, bands [expr {8 * $group}] to [expr {8 * $group + 7}]" \
        $points $starts [expr {$time + $tail}] $step]
    foreach point $points window $windows {
        lassign $window first last
        dict set table {*}$point [frequency $wave $first $last $step]
    }

    if {$group == 0} {
        lassign [lindex $windows end] first last
        lassign [bench::measure power $wave --current i(Vcore) --vdd $vdd --start $first --stop $last] core
        lassign [bench::measure power $wave --current i(Vbias) --vdd $vdd --start $first --stop $last] bias
    }
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

proc mhz {hertz} { format %.2f [expr {$hertz / 1e6}] }

set rows {}
for {set band 0} {$band < 32} {incr band} {
    lappend rows "$band [mhz [dict get $table $band 0]] [mhz [dict get $table $band 127]]"
}
bench::write $dir/bands.txt [join $rows \n]\n

bench::figure f_lowest_mhz       [mhz [dict get $table 31 0]]
bench::figure f_highest_mhz      [mhz [dict get $table 0 127]]
foreach value [bench::measure overlap $dir/bands.txt] {
    bench::figure overlap_pct [format %.1f $value]
}

# Fine LSB in the band whose fine range centre lies nearest the target
set best 0
for {set band 0} {$band < 32} {incr band} {
    set centre [expr {([dict get $table $band 0] + [dict get $table $band 127]) / 2}]
    set best_centre [expr {([dict get $table $best 0] + [dict get $table $best 127]) / 2}]
    if {abs($centre - $target) < abs($best_centre - $target)} { set best $band }
}
set lsb [expr {([dict get $table $best 127] - [dict get $table $best 0]) / 127.0}]

set range 100.0
for {set band 0} {$band < 32} {incr band} {
    set span [expr {100.0 * ([dict get $table $band 127] / [dict get $table $band 0] - 1)}]
    set range [expr {min($range, $span)}]
}

bench::figure fine_lsb_mhz       [format %.3f [expr {$lsb / 1e6}]]
bench::figure fine_lsb_band      $best
bench::figure fine_range_pct     [format %.2f $range]
bench::figure band0_step_pct     [format %.2f [expr {100.0 * ([dict get $table 0 0] / [dict get $table 1 0] - 1)}]]
bench::figure f_band0_fine64_mhz [mhz [dict get $table 0 64]]
bench::figure power_mw           [format %.3f [expr {$core + $bias}]]
bench::figure bias_power_mw      [format %.3f $bias]
