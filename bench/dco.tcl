# -----------------------------------------------------------------------------
# dco.tcl         band and fine range of the ring oscillator
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] oscillator.tcl]

set vdd           [bench::vdd]
set dir           [bench::workdir]

# Run timing. The first point waits for the bias, which settles 24 ns after
# the enable at ss_hot with the tails of the faster ring.
set start_time    32e-9
set settle        3e-9
set tail          1e-9
set cycles        3
set steps         50
set step_margin   1.1
set window_margin 1.05

# Probe run, before the band and fine steps are known
set probe_step    12.5e-12
set probe_window  15e-9

# Target of the fine LSB figure
set target        800e6

set bands         [oscillator::bands]
set last_band     [expr {$bands - 1}]
set group_size    8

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
        [lmap bit [oscillator::bits $oscillator::band_bits] {oscillator::bit_pwl $bands $starts $bit 50e-12}] \
        [lmap bit [oscillator::bits $oscillator::fine_bits] {oscillator::bit_pwl $fines $starts $bit 50e-12}]]

    lappend lines "" "* Oscillator"
    lappend lines {*}[oscillator::core VDD_BIAS]

    lappend lines "" "* Sampler and clock buffer inputs" {*}[oscillator::loads]
    return $lines
}

# One transient over the points, written to NAME.txt
proc deck {name title points starts stop step} {
    bench::transient_deck $name $title [circuit $points $starts] $step $stop \
        "v(tap0) v(tap4) i(Vcore) i(Vbias)"
}

proc run {name title points starts stop step} {
    set deck [deck $name $title $points $starts $stop $step]
    bench::ngspice $deck
    return [file rootname $deck].txt
}

proc frequency {wave start stop step} {
    global cycles steps
    set hertz [oscillator::frequency $wave $start $stop]
    set good [expr {$hertz * ($stop - $start) >= $cycles && $hertz * $step * $steps <= 1.0}]
    return [list $hertz $good]
}

# Windows of consecutive points, each long enough for its period
proc schedule {periods} {
    global start_time settle cycles window_margin
    set starts {}
    set windows {}
    set time $start_time
    foreach period $periods {
        set length [expr {$settle + ($cycles + 1) * $period * $window_margin}]
        lappend starts [expr {[llength $starts] ? $time : 0}]
        lappend windows [list [expr {$time + $settle}] [expr {$time + $length}]]
        set time [expr {$time + $length}]
    }
    return [list $starts $windows $time]
}

# Frequencies of the points from one run. A run whose windows or time step
# do not fit the measured periods, as when a bank is out of order, is
# repeated once with windows and step taken from those periods.
# Frequencies in the windows of a finished run, and whether they fit
proc frequencies {wave windows step} {
    set result {}
    set fits 1
    foreach window $windows {
        lassign [frequency $wave {*}$window $step] hertz good
        lappend result $hertz
        set fits [expr {$fits && $good}]
    }
    return [list $result $fits]
}

# A run whose windows or step did not fit its periods is run again, sized
# from what it measured
proc measure_again {name title points result} {
    global tail steps step_margin
    set periods [lmap hertz $result {expr {1.3 / $hertz}}]
    set step [expr {1.0 / [tcl::mathfunc::max {*}$result] / $steps / $step_margin}]
    lassign [schedule $periods] starts windows stop
    set wave [run ${name}_again $title $points $starts [expr {$stop + $tail}] $step]
    lassign [frequencies $wave $windows $step] result fits
    if {!$fits} { bench::fail "$name: windows or time step still do not fit the periods $result" }
    return [list $wave $windows $result]
}

# -----------------------------------------------------------------------------
# Probe
# -----------------------------------------------------------------------------

# Three points bound the periods of every band, which sizes the windows
# and time steps of the band runs.
set points  [list {0 127} {0 0} [list $last_band 0]]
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
lassign $probe f_fast f_band0 f_slow
if {$f_fast * $probe_step * $steps > 1.0} {
    bench::fail "band 0 runs at [format %.4g $f_fast] Hz, beyond the probe step"
}
if {$f_slow >= $f_band0 || $f_band0 >= $f_fast} {
    bench::fail "probe frequencies out of order: $probe"
}
set period_0    [expr {1.0 / $f_band0}]
set period_last [expr {1.0 / $f_slow}]
set speedup     [expr {$f_fast / $f_band0}]

# Period at fine 0, about linear in the band code
proc period {band} {
    global period_0 period_last last_band
    expr {$period_0 + $band * ($period_last - $period_0) / $last_band}
}

# -----------------------------------------------------------------------------
# Band runs
# -----------------------------------------------------------------------------

# Eight bands a run, fine 0 and 127 in alternating order so that every
# other step changes only the band. The first run ends at band 0 fine 64
# for the power figure. The run that holds the coarse step (b5) also
# measures both of its bands at fine 64, the code of the band search.
set coarse [expr {$bands / 2}]
set runs {}
for {set group 0} {$group < $bands / $group_size} {incr group} {
    set first_band [expr {$group_size * $group}]
    set points {}
    for {set band $first_band} {$band < $first_band + $group_size} {incr band} {
        if {$band % 2} {
            lappend points [list $band 127] [list $band 0]
        } else {
            lappend points [list $band 0] [list $band 127]
        }
    }
    if {$group == 0} { lappend points {0 64} }
    if {$first_band + $group_size == $coarse} {
        lappend points [list [expr {$coarse - 1}] 64] [list $coarse 64]
    }

    set fastest [expr {[period $first_band] / $speedup}]
    set step [expr {$fastest / $steps / $step_margin}]
    lassign [schedule [lmap point $points {period [lindex $point 0]}]] starts windows stop
    set title "oscillator bench, bands $first_band to [expr {$first_band + $group_size - 1}]"
    set deck [deck bands_$group $title $points $starts [expr {$stop + $tail}] $step]
    lappend runs [list $group $deck $title $points $windows $step]
}

# Every run starts from the supply ramp, so the runs go side by side
bench::ngspice_all [lmap run $runs {lindex $run 1}]

set table {}
foreach run $runs {
    lassign $run group deck title points windows step
    set wave [file rootname $deck].txt
    lassign [frequencies $wave $windows $step] result fits
    if {!$fits} { lassign [measure_again bands_$group $title $points $result] wave windows result }
    foreach point $points hertz $result {
        dict set table {*}$point $hertz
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
for {set band 0} {$band < $bands} {incr band} {
    lappend rows "$band [mhz [dict get $table $band 0]] [mhz [dict get $table $band 127]]"
}
bench::write $dir/bands.txt [join $rows \n]\n

bench::figure f_lowest_mhz       [mhz [dict get $table $last_band 0]]
bench::figure f_highest_mhz      [mhz [dict get $table 0 127]]

# Band order: each band's fine range centre and, at the coarse step, fine
# 64 must fall with the code. The overlap measure refuses a table out of
# order, so it runs only on an ordered one.
set order_errors 0
for {set band 1} {$band < $bands} {incr band} {
    set previous [expr {[dict get $table [expr {$band - 1}] 0] + [dict get $table [expr {$band - 1}] 127]}]
    if {[dict get $table $band 0] + [dict get $table $band 127] >= $previous} { incr order_errors }
}
if {[dict get $table $coarse 64] >= [dict get $table [expr {$coarse - 1}] 64]} { incr order_errors }
bench::figure band_order_errors  $order_errors
if {$order_errors == 0} {
    foreach value [bench::measure overlap $dir/bands.txt] {
        bench::figure overlap_pct [format %.1f $value]
    }
}

# Fine LSB in the band whose fine range centre lies nearest the target
set best 0
for {set band 0} {$band < $bands} {incr band} {
    set centre [expr {([dict get $table $band 0] + [dict get $table $band 127]) / 2}]
    set best_centre [expr {([dict get $table $best 0] + [dict get $table $best 127]) / 2}]
    if {abs($centre - $target) < abs($best_centre - $target)} { set best $band }
}
set lsb [expr {([dict get $table $best 127] - [dict get $table $best 0]) / 127.0}]

set range 100.0
for {set band 0} {$band < $bands} {incr band} {
    set span [expr {100.0 * ([dict get $table $band 127] / [dict get $table $band 0] - 1)}]
    set range [expr {min($range, $span)}]
}

bench::figure fine_lsb_mhz       [format %.3f [expr {$lsb / 1e6}]]
bench::figure fine_lsb_band      $best
bench::figure fine_range_pct     [format %.2f $range]
bench::figure band0_step_pct     [format %.2f [expr {100.0 * ([dict get $table 0 0] / [dict get $table 1 0] - 1)}]]
bench::figure f_band0_fine64_mhz [mhz [dict get $table 0 64]]
bench::figure coarse_step_pct    [format %.2f [expr {100.0 * ([dict get $table [expr {$coarse - 1}] 64] / [dict get $table $coarse 64] - 1)}]]
bench::figure power_mw           [format %.3f [expr {$core + $bias}]]
bench::figure bias_power_mw      [format %.3f $bias]
