# -----------------------------------------------------------------------------
# counter.tcl     edge counter at the fastest and slowest DCO codes
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] oscillator.tcl]

set vdd      [bench::vdd]
set dir      [bench::workdir]

set enable   1e-9
set start    12e-9
set minimum  64

# At 25 ps the counter bits settled 0.203 UI after the clock edge at tt,
# against 0.202 UI at 20 ps. The solver still shortens the step at the
# edges on its own.
set step     25e-12

# The window holds 64 counts down to 880 MHz, the least that band 0 at
# fine 127 may give (row range_high_margin). A slower oscillator reads
# fewer counts and fails the bench.
set stop     [expr {$start + ($minimum + 4) / 880e6}]

# Slowest band trial of each corner (band, fine and its frequency in the
# dco bench's table), from band search run on that table at N = 4 to 8.
# COUNTER_TRIAL="band fine hertz" runs another code in its place.
set trials {
    tt      {48 64 306e6}
    ss_hot  {32 64 327e6}
    ff_cold {56 64 372e6}
}
if {[info exists ::env(COUNTER_TRIAL)]} {
    set trial $::env(COUNTER_TRIAL)
} elseif {[dict exists $trials [bench::corner]]} {
    set trial [dict get $trials [bench::corner]]
} else {
    bench::fail "no band trial listed for corner [bench::corner]"
}
lassign $trial trial_band trial_fine trial_hertz
if {[llength $trial] != 3 || ![string is integer -strict $trial_band] ||
    ![string is integer -strict $trial_fine] || ![string is double -strict $trial_hertz] ||
    $trial_hertz <= 0} {
    bench::fail "band trial '$trial' is not band, fine and frequency"
}

# Arrival run: FREF at 100 MHz from its first rise, two cycles skipped for
# the bias and the replica path, then six measured. Steps and tolerance are
# those of the arrival bench, whose code and count sequences they keep.
set period   10e-9
set first    12e-9
set skip     2
set cycles   6
set setup    1e-9
set points   25
set reltol   3e-3

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

set taps   [lmap j {0 1 2 3 4 5 6 7} {string cat tap $j}]
set phases [lmap j {0 1 2 3 4 5 6 7} {string cat ph $j}]
set counts [lmap j {0 1 2 3 4} {string cat cnt $j}]

# Oscillator at one code with the detector and output clock of the analog
# top, FREF as given
proc circuit {band fine reference} {
    global vdd enable taps phases counts
    set lines [oscillator::includes]
    lappend lines \
        ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
        ".include [bench::path spice/wires_top.spice]" \
        ".include [bench::path spice/vintap_detector.spice]" \
        "" "Vsupply VDD 0 $vdd"

    # bits by port name, whatever the band width
    lappend lines "" "* Enable and codes through 1 kOhm"
    lappend lines {*}[oscillator::drive en [oscillator::enable $enable [expr {$enable + 50e-12}]]]
    foreach port [bench::ports [bench::path spice/dco_core.spice] dco_core] {
        if {[regexp {^b(\d+)$} $port -> bit]} {
            lappend lines {*}[oscillator::drive $port [oscillator::level $band $bit]]
        }
        if {[regexp {^f(\d+)$} $port -> bit]} {
            lappend lines {*}[oscillator::drive $port [oscillator::level $fine $bit]]
        }
    }

    lappend lines "" "* Oscillator" {*}[oscillator::core VDD]

    lappend lines "" "* Detector and output clock as in the analog top" \
        "Vfref fref_source 0 $reference" \
        "Rfref fref_source fref 50" \
        "xdetector fref ckb_p ckb_n vbn $taps $phases $counts VDD 0 vintap_detector" \
        "xclk_out cka_p cka_n vbn clk_out VDD 0 clock_buffer" \
        "Cclk_out clk_out 0 150f"
    return $lines
}

# Highest frequency with FREF low, so the samplers load the taps as in
# their reset phase
set vectors [list v(xdetector.dclk) v(xdetector.dclk_b)]
foreach bit {0 1 2 3 4} { lappend vectors v(xdetector.c$bit) }
set fastest [bench::transient_deck counter "edge counter at band 0, fine 127" \
    [circuit 0 127 0] $step $stop [join $vectors]]

# Slowest band trial with FREF running
set reference [format "pulse(0 %s %s 100p 100p %s %s)" $vdd $first \
    [expr {$period / 2 - 100e-12}] $period]
set arrival_stop [expr {$first + ($skip + $cycles) * $period + 1e-9 + 1.5 / $trial_hertz}]
set vectors [list v(fref) v(xdetector.ckr) v(xdetector.dclk)]
foreach name [concat $counts $phases] { lappend vectors v($name) }
set slowest [bench::transient_deck arrival "count arrival at band $trial_band, fine $trial_fine" \
    [concat [circuit $trial_band $trial_fine $reference] [list "" ".options reltol=$reltol"]] \
    [expr {1.0 / $trial_hertz / $points}] \
    $arrival_stop [join $vectors]]

bench::ngspice_all [list $fastest $slowest]

# -----------------------------------------------------------------------------
# Count steps
# -----------------------------------------------------------------------------

# Each count is read at the rising edge of dclk_b, which clocks the retime
# flop, a clock-to-output delay before the count registers take it.
set bits [lmap bit {0 1 2 3 4} {format v(xdetector.c%d) $bit}]
lassign [bench::detector 4 count $dir/counter.txt --clock v(xdetector.dclk) --sample v(xdetector.dclk_b) \
    --level [expr {$vdd / 2}] --start $start --minimum $minimum --bits {*}$bits] \
    steps misses settle hertz

bench::figure count_steps [expr {int($steps)}]
bench::figure count_misses [expr {int($misses)}]
bench::figure count_settle_ui [format %.3f $settle]
bench::figure counter_frequency_mhz [format %.1f [expr {$hertz / 1e6}]]

# -----------------------------------------------------------------------------
# Count arrival
# -----------------------------------------------------------------------------

# The loop reads code and count at the FREF falling edge, band trials at the
# next rising edge. A read counts as wrong when the count has not settled
# 1 ns before that edge.
lassign [bench::detector 8 arrival $dir/arrival.txt --ref v(fref) --retime v(xdetector.ckr) \
    --clock v(xdetector.dclk) --counts {*}[lmap name $counts {string cat v( $name )}] \
    --phases {*}[lmap name $phases {string cat v( $name )}] --level [expr {$vdd / 2}] \
    --skip $skip --setup $setup] \
    measured count_settle count_bound code_settle earliest wrong_falling wrong_rising trial_measured

# The time step was sized from the listed frequency
if {$trial_measured > 1.25 * $trial_hertz || $trial_measured < 0.8 * $trial_hertz} {
    bench::fail "band $trial_band, fine $trial_fine runs at [format %.1f [expr {$trial_measured / 1e6}]] MHz,\
        not near the listed [format %.1f [expr {$trial_hertz / 1e6}]] MHz"
}
if {$measured != $cycles} { bench::fail "arrival measured $measured cycles, not $cycles" }

proc ns {seconds} { format %.3f [expr {$seconds * 1e9}] }

bench::figure trial_frequency_mhz       [format %.1f [expr {$trial_measured / 1e6}]]
bench::figure count_settle_ns           [ns $count_settle]
bench::figure count_arrival_ns          [ns $count_bound]
bench::figure count_arrival_offset_ns   [ns [expr {$count_bound - 1.0 / $trial_measured}]]
bench::figure code_settle_ns            [ns $code_settle]
bench::figure earliest_change_ns        [ns $earliest]
bench::figure wrong_cycle_reads_falling [expr {int($wrong_falling)}]
bench::figure wrong_cycle_reads         [expr {int($wrong_rising)}]
