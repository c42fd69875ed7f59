# -----------------------------------------------------------------------------
# drift.tcl       DCO drift at fixed codes over temperature and supply
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] oscillator.tcl]

set dir           [bench::workdir]

set temperatures  {-40 27 125}
set supplies      {1.71 1.89}
set ends          {-40 125}
set last_band     [expr {[oscillator::bands] - 1}]
set bands         [list 0 $last_band]

# Run timing
set start_time    20e-9
set settle        3e-9
set tail          1e-9
set cycles        8
set steps         50
set probe_step    12.5e-12
set probe_window  15e-9

# Temperature and supply move the period by less than this factor
set spread        1.3

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

# Oscillator and bias at one temperature and supply, each tap and clock
# output loaded as in the dco bench. The .temp line after the header
# overrides the corner's temperature.
proc circuit {points starts temperature supply} {
    set oscillator::supply $supply
    set bands [lmap point $points {lindex $point 0}]
    set fines [lmap point $points {lindex $point 1}]
    set lines [oscillator::includes]
    lappend lines ".temp $temperature" "" "Vcore VDD 0 $supply" "Vbias VDD_BIAS 0 $supply"

    lappend lines "" "* Enable and codes through 1 kOhm"
    lappend lines {*}[oscillator::inputs [oscillator::enable 1n 1.05n] \
        [lmap bit [oscillator::bits $oscillator::band_bits] {oscillator::bit_pwl $bands $starts $bit 50e-12}] \
        [lmap bit [oscillator::bits $oscillator::fine_bits] {oscillator::bit_pwl $fines $starts $bit 50e-12}]]

    lappend lines "" "* Oscillator"
    lappend lines {*}[oscillator::core VDD_BIAS]

    lappend lines "" "* Sampler and clock buffer inputs" {*}[oscillator::loads]
    return $lines
}

# Deck of one transient over the points, written to NAME.txt
proc deck {name points starts stop step temperature supply} {
    bench::transient_deck $name "drift bench, $temperature C, $supply V" \
        [circuit $points $starts $temperature $supply] $step $stop "v(tap0) v(tap4)"
}

# The same transient run at once; returns the waveform file
proc run {name points starts stop step temperature supply} {
    set deck [deck $name $points $starts $stop $step $temperature $supply]
    bench::ngspice $deck
    return [file rootname $deck].txt
}

# Frequency in each window; too few cycles or time steps end the bench
proc frequencies {wave windows step} {
    global cycles steps
    set arguments {}
    foreach window $windows { lappend arguments --window {*}$window }
    set result {}
    foreach window $windows hertz [bench::measure frequency $wave --column v(tap0) --minus v(tap4) {*}$arguments] {
        lassign $window start stop
        set hertz [expr {double($hertz)}]
        if {$hertz * ($stop - $start) < $cycles} {
            bench::fail "$wave: [format %.1f [expr {$hertz * ($stop - $start)}]] cycles from $start to $stop"
        }
        if {$hertz * $step * $steps > 1.0} {
            bench::fail "$wave: [format %.1f [expr {1.0 / $hertz / $step}]] steps a cycle at [format %.4g $hertz] Hz"
        }
        lappend result $hertz
    }
    return $result
}

# Windows of consecutive points, each long enough for the slowest period
proc schedule {periods} {
    global start_time settle cycles spread
    set starts {}
    set windows {}
    set time $start_time
    foreach period $periods {
        set length [expr {$settle + ($cycles + 1) * $period * $spread}]
        lappend starts [expr {[llength $starts] ? $time : 0}]
        lappend windows [list [expr {$time + $settle}] [expr {$time + $length}]]
        set time [expr {$time + $length}]
    }
    return [list $starts $windows $time]
}

# -----------------------------------------------------------------------------
# Probe
# -----------------------------------------------------------------------------

# The corner's own temperature and supply bound the periods of the runs
set points  [list {0 127} [list $last_band 0]]
set second  [expr {$start_time + $probe_window}]
set starts  [list 0 $second]
set third   [expr {$second + 2 * $probe_window}]
set windows [list [list $start_time $second] [list [expr {$second + $settle}] $third]]
set wave [run probe $points $starts [expr {$third + $tail}] $probe_step \
    [bench::need SIGNOFF_TEMP] [bench::vdd]]
set fastest [expr {1.0 / [oscillator::frequency $wave {*}[lindex $windows 0]]}]
set slowest [expr {1.0 / [oscillator::frequency $wave {*}[lindex $windows 1]]}]
if {$slowest <= $fastest} { bench::fail "probe periods out of order: $fastest $slowest" }

# Period at a band, about linear in the code
proc period {band} {
    global fastest slowest last_band
    expr {$fastest + $band * ($slowest - $fastest) / $last_band}
}

# -----------------------------------------------------------------------------
# Temperature and supply runs
# -----------------------------------------------------------------------------

# One run for each band, supply and temperature: the band at fine 0, 64
# and 127, and its neighbours at fine 64 for the band step that the search
# leaves
set table {}
set points {}
set runs {}
foreach band $bands {
    set group [list [list $band 64] [list $band 0] [list $band 127]]
    foreach neighbour [list [expr {$band - 1}] [expr {$band + 1}]] {
        if {$neighbour >= 0 && $neighbour <= $last_band} { lappend group [list $neighbour 64] }
    }
    lappend points {*}$group
    set slowest_band [expr {min($band + 1, $last_band)}]
    lassign [schedule [lrepeat [llength $group] [period $slowest_band]]] starts windows stop
    set step [expr {[period [expr {max($band - 1, 0)}]] / $spread / $steps}]

    foreach supply $supplies {
        foreach temperature $temperatures {
            set name run_[string map {- m . p} b${band}_${temperature}_$supply]
            set deck [deck $name $group $starts [expr {$stop + $tail}] $step $temperature $supply]
            lappend runs [list $deck $supply $temperature $group $windows $step]
        }
    }
}

# Every run starts from the supply ramp, so the runs go side by side
bench::ngspice_all [lmap run $runs {lindex $run 0}]
foreach run $runs {
    lassign $run deck supply temperature group windows step
    foreach point $group hertz [frequencies [file rootname $deck].txt $windows $step] {
        dict set table $supply $temperature {*}$point $hertz
    }
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

proc f {supply temperature band fine} {
    global table
    dict get $table $supply $temperature $band $fine
}

# Table of every run
set rows [list "supply temperature band fine mhz"]
foreach supply $supplies {
    foreach temperature $temperatures {
        foreach point $points {
            lappend rows "$supply $temperature $point [format %.3f [expr {[f $supply $temperature {*}$point] / 1e6}]]"
        }
    }
}
bench::write $dir/drift.txt [join $rows \n]\n

# After band search the target lies within half a band step of fine 64 at
# the calibration temperature. Margin is the fine range at either end
# temperature beyond that target, worst over both sides, bands and supplies.
set drift 0.0
set margin 100.0
set supply_drift 0.0
foreach supply $supplies {
    foreach band $bands {
        foreach calibration $temperatures {
            set centre [f $supply $calibration $band 64]
            set band_step 0.0
            foreach neighbour [list [expr {$band - 1}] [expr {$band + 1}]] {
                if {$neighbour < 0 || $neighbour > $last_band} continue
                set band_step [expr {max($band_step, abs([f $supply $calibration $neighbour 64] / $centre - 1))}]
            }
            set high [expr {$centre * (1 + $band_step / 2)}]
            set low  [expr {$centre * (1 - $band_step / 2)}]
            foreach end $ends {
                set drift  [expr {max($drift, abs([f $supply $end $band 64] / $centre - 1))}]
                set up     [expr {[f $supply $end $band 127] / $high - 1}]
                set down   [expr {1 - [f $supply $end $band 0] / $low}]
                set margin [expr {min($margin, $up, $down)}]
            }
        }
    }
}
foreach temperature $temperatures {
    foreach band $bands {
        set ratio [expr {[f [lindex $supplies end] $temperature $band 64] / [f [lindex $supplies 0] $temperature $band 64]}]
        set supply_drift [expr {max($supply_drift, abs($ratio - 1))}]
    }
}

foreach supply $supplies {
    foreach temperature $temperatures {
        bench::figure f_band0_[string map {- m . p} ${temperature}c_${supply}v]_mhz \
            [format %.2f [expr {[f $supply $temperature 0 64] / 1e6}]]
    }
}
bench::figure drift_pct          [format %.2f [expr {100.0 * $drift}]]
bench::figure supply_drift_pct   [format %.2f [expr {100.0 * $supply_drift}]]
bench::figure drift_margin_pct   [format %.2f [expr {100.0 * $margin}]]
