# -----------------------------------------------------------------------------
# band_history.tcl  band frequency against the codes before it
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] blocks.tcl]

set dir           [bench::workdir]

# Package constants
proc constant {name} {
    set text [bench::read [bench::path rtl/vintap_pkg.sv]]
    if {![regexp "localparam\\s+\[^;=\]*\\m$name\\s*=\\s*(\\d+)\\s*;" $text -> value]} {
        bench::fail "no constant $name in rtl/vintap_pkg.sv"
    }
    return $value
}

set bands         [expr {1 << [constant BAND_BITS]}]
set trial_fine    [constant FINE_START]
set gain_codes    8
set gain_fine     [expr {$trial_fine + $gain_codes}]
set fref_period   10e-9

# A trial's count starts with the phase sampled at the FREF rising edge one
# and a half periods before the falling edge that registers it, which is
# BAND_SETTLE_CYCLES edges after the band change.
set count_start   [expr {([constant BAND_SETTLE_CYCLES] - 1.5) * $fref_period}]

# Run timing
set group         8
set steps         20
set step_margin   1.1
set reltol        3e-3
set window_cycles 4
set quick_settle  5e-9
set quick_cycles  1

# The ring still runs 0.2% fast 30 ns after the enable, while the bias and
# the ring's common mode settle, so the first reading after the ramp waits
# twice as long as the band table's.
set first_window  [expr {$blocks::enable_at + 2 * $blocks::bias_wait}]

if {[blocks::bands] != $bands} {
    bench::fail "dco_core has [blocks::bands] bands, the logic searches $bands"
}

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

# One transient of the oscillator over a list of {band fine} points, from
# the supply ramp with every code low, as blocks::deck but with the two taps
# that the frequency needs
proc deck {name title points starts stop step} {
    global reltol
    set bands  [concat 0 [lmap point $points {lindex $point 0}]]
    set fines  [concat 0 [lmap point $points {lindex $point 1}]]
    set starts [concat 0 [lmap start $starts {blocks::round $start}]]
    set lines [blocks::oscillator $bands $fines $starts]
    lappend lines "" ".options reltol=$reltol"
    return [bench::transient_deck $name $title $lines [blocks::step $step] $stop "v(tap0) v(tap4)"]
}

proc ceiling {time} { expr {ceil($time / 100e-12 - 1e-6) * 100e-12} }

# -----------------------------------------------------------------------------
# Probe: five bands at the trial code
# -----------------------------------------------------------------------------

# The probe only sizes steps and windows, so it reads the first band 30 ns
# after the enable and each other band a fine code's settling time after
# its change, over 12 ns. At tt its periods came within 0.4% of readings
# 35 ns after the change over 25 ns, and every group kept its step.
set probe_first  [expr {$blocks::enable_at + $blocks::bias_wait}]
set probe_settle $quick_settle
set probe_window 12e-9

# The step is sized for 2 GHz, above the fastest corner
set step   [expr {1.0 / 2e9 / $steps}]
set last   [expr {$bands - 1}]
set probe_bands [list 0 [expr {$bands / 4}] [expr {$bands / 2}] [expr {3 * $bands / 4}] $last]
set points  [lmap band $probe_bands {list $band $trial_fine}]
set starts  [list $blocks::codes_at]
set windows [list [list $probe_first [expr {$probe_first + 6e-9}]]]
set time    [expr {$probe_first + 7e-9}]
foreach band [lrange $probe_bands 1 end] {
    lappend starts $time
    lappend windows [list [expr {$time + $probe_settle}] [expr {$time + $probe_settle + $probe_window}]]
    set time [expr {$time + $probe_settle + $probe_window + 1e-9}]
}
set stop $time
set probe [deck probe "band history, probe" $points $starts $stop $step]
bench::ngspice $probe
set probe_hertz [blocks::frequencies [file rootname $probe].txt $windows]
if {[lindex $probe_hertz 0] * $step * $steps > 1.0} {
    bench::fail "band 0 runs at [format %.4g [lindex $probe_hertz 0]] Hz, beyond the probe step"
}
foreach faster [lrange $probe_hertz 0 end-1] slower [lrange $probe_hertz 1 end] {
    if {$slower >= $faster} { bench::fail "probe frequencies out of order: $probe_hertz" }
}

# Period at the trial code, linear between the probed bands. With the top
# plates switched, a unit weighs less at the high frequencies of the low
# bands, so the period bends too far for one line from end to end.
proc period {band} {
    global probe_bands probe_hertz
    foreach low [lrange $probe_bands 0 end-1] high [lrange $probe_bands 1 end] \
            fast [lrange $probe_hertz 0 end-1] slow [lrange $probe_hertz 1 end] {
        if {$band <= $high} { break }
    }
    set band [expr {max($band, 0)}]
    expr {1.0 / $fast + ($band - $low) * (1.0 / $slow - 1.0 / $fast) / ($high - $low)}
}

# -----------------------------------------------------------------------------
# Walks
# -----------------------------------------------------------------------------

# Each group of bands is read in three runs from the supply ramp. A run
# first climbs a chain of bands, each holding the bits of the one before,
# with a gain reading after each. The bits off in a chain band have been
# off since the ramp, as in the first band after it, and a bit that turns
# on is tied down by its switch within a cycle, so a chain band is read
# after the settling time of a fine code step. Two of the runs then step
# the band by one code through the whole group, one up and one down, and
# read each band where band search starts its count. The readings from
# above follow a short pass through the last band, so that every bit has
# been on before them, as after a search that came down from the higher
# bands. A bit that turns on forgets its history within a cycle. With the
# steps of one direction split over two runs, each group took a further
# pass and a further pass through the last band, 5% more time steps.
#   ramp   first band after the ramp, or a chain band
#   gain   same band at gain_fine
#   below  reached from the band one code lower
#   above  reached from the band one code higher
#   top    pass through the last band, not used
#   pass   the band that the next reading comes from, not used
set walks {
    {{ramp 0} {gain 0} {ramp 1} {gain 1} {ramp 3} {gain 3} {ramp 7} {gain 7}
     {top} {above 7} {above 6} {above 5} {above 4} {above 3} {above 2} {above 1} {above 0}}
    {{ramp 2} {gain 2} {ramp 6} {gain 6}
     {below 0} {below 1} {below 2} {below 3} {below 4} {below 5} {below 6} {below 7}}
    {{ramp 4} {gain 4} {ramp 5} {gain 5}}
}

# Points {kind band} of one walk from the group's first band. A below or
# above reading that comes from another band gets a pass point there first,
# and one whose band or source lies outside the bank is left out.
proc walk_points {walk base} {
    global bands
    set points {}
    set previous ""
    foreach item $walk {
        lassign $item kind offset
        if {$kind eq "top"} {
            if {$previous != $bands - 1} {
                lappend points [list top [expr {$bands - 1}]]
                set previous [expr {$bands - 1}]
            }
            continue
        }
        set band [expr {$base + $offset}]
        set from [dict get {ramp "" gain "" below -1 above 1} $kind]
        if {$from ne ""} {
            set source [expr {$band + $from}]
            if {$source < 0 || $source >= $bands} continue
            if {$source != $previous} {
                lappend points [list pass $source]
                set previous $source
            }
        } elseif {$kind eq "ramp" && $previous ne "" && ($band & $previous) != $previous} {
            bench::fail "chain band $band does not hold the bits of band $previous"
        }
        lappend points [list $kind $band]
        set previous $band
    }
    return $points
}

# Code starts and reading windows of a walk's points
proc schedule {points} {
    global trial_fine gain_fine count_start window_cycles quick_settle quick_cycles first_window
    set codes {}
    set starts {}
    set windows {}
    set time $blocks::codes_at
    foreach point $points {
        lassign $point kind band
        set period [period $band]
        lappend codes [list $band [expr {$kind eq "gain" ? $gain_fine : $trial_fine}]]
        lappend starts $time
        if {[llength $starts] == 1} {
            set begin $first_window
        } elseif {$kind in {ramp gain top}} {
            set begin [expr {$time + $quick_settle + $quick_cycles * $period}]
        } else {
            set begin [expr {$time + $count_start}]
        }
        set end [expr {$begin + $window_cycles * $period}]
        lappend windows [list $begin $end]
        set time [ceiling [expr {$end + $period}]]
    }

    # The span of the last window needs a crossing after it, and the period
    # estimate runs up to a few percent short, so the run holds one more
    return [list $codes $starts $windows [ceiling [expr {$time + $period}]]]
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# Every run of a group uses the step of its fastest read band, so that a
# band's histories and gain share one step and tolerance, and their error
# cancels in the difference. That allows 20 steps a cycle and a relative
# tolerance of 3e-3, where a frequency alone needs 50 steps. The step beats
# with the ring's period, so that alternate periods differ by up to 0.26%
# (band 36 at tt). Each reading therefore counts four whole cycles over its
# span, and the next code waits a cycle after the window, so that the
# cycle around the window's end runs at the band read.
set runs {}
for {set base 0} {$base < $bands} {incr base $group} {
    # The pass point below a group runs at the band before it
    set step [expr {[period [expr {$base - 1}]] / $steps / $step_margin}]
    foreach walk $walks letter {a b c} {
        set points [walk_points $walk $base]
        lassign [schedule $points] codes starts windows stop
        set name group_${base}_$letter
        set title "band history, bands $base to [expr {$base + $group - 1}], run $letter"
        set deck [deck $name $title $codes $starts $stop $step]
        lappend runs [list $deck $points $windows $step]
    }
}
bench::ngspice_all [lmap run $runs {lindex $run 0}]

set table [dict create]
foreach run $runs {
    lassign $run deck points windows step
    set result [blocks::frequencies [file rootname $deck].txt $windows 1]
    foreach point $points hertz $result {
        lassign $point kind band
        if {1.0 / ($hertz * $step) < 0.9 * $steps} {
            bench::fail "[file tail $deck]: band $band at [format %.4g $hertz] Hz is too fast for its step"
        }
        if {$kind ni {pass top}} { dict set table $band $kind $hertz }
    }
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

proc entry {table band kind} {
    if {[dict exists $table $band $kind]} { return [format %.6e [dict get $table $band $kind]] }
    return -
}

set rows [list "# band ramp below above gain_fine (Hz), trial code $trial_fine, gain code $gain_fine"]
for {set band 0} {$band < $bands} {incr band} {
    lappend rows [join [list $band {*}[lmap kind {ramp below above gain} {entry $table $band $kind}]]]
}
bench::write $dir/history.txt [join $rows \n]\n

lassign [bench::measure history $dir/history.txt --bands $bands --codes $gain_codes] worst band gain
bench::figure history_lsb     [format %.2f $worst]
bench::figure history_band    [expr {int($band)}]
bench::figure fine_lsb_mhz    [format %.4f [expr {$gain / 1e6}]]
