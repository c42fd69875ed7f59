# -----------------------------------------------------------------------------
# loop_behavioural.tcl   loop with behavioural oscillator and detector
# -----------------------------------------------------------------------------
#
# tclsh bench/loop_behavioural.tcl ?word? ?clock_delay_ps? ?detector?
#
# detector "transistor" swaps the behavioural detector for the transistor
# samplers, counter, retime flops and clock buffer at the typical corner.

source [file join [file dirname [info script]] loop_lib.tcl]

set word        [expr {$argc > 0 ? [lindex $argv 0] : 8}]
set clock_delay [expr {$argc > 1 ? [lindex $argv 1] * 1e-12 : $loop::counter_clock_delay}]
set detector    [expr {$argc > 2 ? [lindex $argv 2] : "behavioural"}]

# Oscillator model: the band at fine 64 and its gain
set centre 800e6
set gain   0.63e6
set vdd    1.8

# -----------------------------------------------------------------------------
# Presets
# -----------------------------------------------------------------------------

set target [expr {$word * 100e6}]
set band 0
set fine [expr {round(64 + ($target - $centre) / $gain)}]
if {$fine < 0 || $fine > 127} { bench::fail "the model band does not reach [expr {$target / 1e6}] MHz" }

# gain_count that the logic would measure on this oscillator
set gain_count [expr {round($gain * 64 * 8 * 24 * $loop::period)}]

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

set dir [bench::path build/loop_behavioural/$detector]
file mkdir $dir
set writes [loop::writes $word $band $fine $gain_count]
set enable [loop::ready_cycle $writes]
set step_cycle [expr {$enable + 4}]
set cycles [expr {$step_cycle + 84}]
set stop [expr {($cycles + 0.9) * $loop::period}]
set ui [expr {1.0 / $target}]

bench::write $dir/registers.txt [loop::register_table $writes [list [list $enable 0 1]]]

# Fine steps keep the behavioural crossings sharp; transistors take 50 a cycle
set steps [expr {$detector eq "behavioural" ? 200 : 50}]
set analog_taps [lmap j {0 1 2 3 4 5 6 7} {string cat tap $j}]

set phases [lmap j {0 1 2 3 4 5 6 7} {string cat ph_d $j}]
set counts [lmap j {0 1 2 3 4} {string cat cnt_d $j}]

# The transistor detector through the tap buffers' output resistance
proc detector_lines {detector} {
    global phases counts analog_taps
    if {$detector ne "transistor"} { bench::fail "unknown detector $detector" }
    set pdk $::env(PDK_ROOT)/sky130A
    set lines [list ".lib $pdk/libs.tech/combined/sky130.lib.spice tt" \
        ".include $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]
    foreach cell {bias_gen phase_sampler tspc_flop edge_counter retime_flop clock_buffer replica_buffer} {
        set netlist [bench::path build/netlist/$cell.spice]
        if {![file exists $netlist]} { bench::fail "missing $netlist; run make netlists" }
        lappend lines ".include $netlist"
    }
    lappend lines ".include [bench::path spice/wires_top.spice]" \
        ".include [bench::path spice/vintap_detector.spice]" \
        "Vsupply VDD 0 1.8" \
        "xbias VDD vbn vbd VDD 0 bias_gen"
    set resistive [lmap j {0 1 2 3 4 5 6 7} {string cat tap_r $j}]
    foreach tap $analog_taps r $resistive { lappend lines "R$tap $tap $r 2k" }
    lappend lines "Rck_p ck_p ck_rp 2k" "Rck_n ck_n ck_rn 2k" \
        "xdetector fref ck_rp ck_rn vbn $resistive [lmap j $phases {string map {_d {}} $j}] [lmap j $counts {string map {_d {}} $j}] VDD 0 vintap_detector" \
        "aoutputs \[[lmap j $phases {string map {_d {}} $j}] [lmap j $counts {string map {_d {}} $j}]\] \[$phases $counts\] threshold"
    return $lines
}

set lines [loop::settling_deck "VINTAP loop, behavioural oscillator and $detector detector" $vdd \
    [loop::fref_pwl $cycles $step_cycle [expr {0.4 * $ui}] $vdd] $dir/registers.txt $dir/loop.txt \
    "v(fref) v(dco) phase_error v(v_gear) v(v_lock)" $stop $steps $centre $gain 0 $clock_delay \
    [expr {$detector eq "behavioural" ? {} : [detector_lines $detector]}]]
bench::write $dir/loop.cir [join $lines \n]\n

set log [bench::ngspice $dir/loop.cir]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

bench::figure band $band
bench::figure fine_preset $fine
lassign [bench::measure wander $dir/loop.txt --ref v(fref) --dco v(dco) --ratio $word --cycles 20 --level 0.9] wander
bench::figure wander_steps $wander
