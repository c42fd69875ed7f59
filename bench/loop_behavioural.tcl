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
set clock_delay [expr {$argc > 1 ? [lindex $argv 1] * 1e-12 : 150e-12}]
set detector    [expr {$argc > 2 ? [lindex $argv 2] : "behavioural"}]

# Oscillator model
set ftop  1000e6
set step  0.03
set gain  0.63e6
set vdd   1.8

# -----------------------------------------------------------------------------
# Presets
# -----------------------------------------------------------------------------

set target [expr {$word * 100e6}]
set best {}
for {set band 0} {$band < 64} {incr band} {
    set centre [expr {$ftop / (1 + $step * $band)}]
    set fine [expr {round(64 + ($target - $centre) / $gain)}]
    if {$fine < 0 || $fine > 127} continue
    set distance [expr {abs($fine - 64)}]
    if {$best eq "" || $distance < [lindex $best 2]} { set best [list $band $fine $distance] }
}
if {$best eq ""} { bench::fail "no band reaches [expr {$target / 1e6}] MHz" }
lassign $best band fine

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

# Behavioural detector, or the transistor detector through the tap buffers'
# output resistance
proc detector_lines {detector} {
    global taps phases counts analog_taps
    if {$detector eq "behavioural"} {
        return [list "xdetector fref_d dclk_d $taps $phases $counts detector_model"]
    }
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

set vvp [bench::path build/rtl/vintap_logic_cosim.vvp]
if {![file exists $vvp]} { bench::fail "missing $vvp; run make rtl" }

set dut ""
for {set bit 0} {$bit < 6} {incr bit} { append dut " b$bit" }
for {set bit 0} {$bit < 7} {incr bit} { append dut " f$bit" }
set taps [lmap j {0 1 2 3 4 5 6 7} {string cat tapd $j}]
set phases [lmap j {0 1 2 3 4 5 6 7} {string cat ph_d $j}]
set counts [lmap j {0 1 2 3 4} {string cat cnt_d $j}]
set codes [concat [lmap j {0 1 2 3 4 5} {string cat b_d $j}] [lmap j {0 1 2 3 4 5 6} {string cat f_d $j}]]

bench::write $dir/loop.cir [join [list \
    "* VINTAP loop, behavioural oscillator and detector" \
    ".include [bench::path spice/loop_model.spice]" \
    "" \
    "* Reference through 50 ohm" \
    "Vfref fref_source 0 [loop::fref_pwl $cycles $step_cycle [expr {0.4 * $ui}] $vdd]" \
    "Rfref fref_source fref 50" \
    "Cfref fref 0 20f" \
    "afref \[fref\] \[fref_d\] threshold" \
    ".model threshold adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)" \
    "" \
    [loop::logic_lines $vvp $dir/registers.txt] \
    "" \
    "* Codes to the oscillator" \
    "acodes \[$codes\] \[[join [concat [lmap j {0 1 2 3 4 5} {string cat b $j}] [lmap j {0 1 2 3 4 5 6} {string cat f $j}]]]\] code" \
    ".model code dac_bridge(out_low=0 out_high=$vdd t_rise=100p t_fall=100p)" \
    "xdco$dut dco $taps dclk_d $analog_taps ck_p ck_n dco_model ftop=$ftop step=$step gain=$gain clock_delay=$clock_delay" \
    {*}[detector_lines $detector] \
    "" \
    ".control" \
    "set num_threads=1" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "tran [expr {$ui / $steps}] $stop 0 [expr {$ui / $steps}]" \
    "let phase_error = [loop::phase_error_expression]" \
    "wrdata $dir/loop.txt v(fref) v(dco) phase_error v(v_gear)" \
    ".endc" \
    ".end" \
] \n]\n

set log [bench::ngspice $dir/loop.cir]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

bench::figure band $band
bench::figure fine_preset $fine
lassign [bench::measure wander $dir/loop.txt --ref v(fref) --dco v(dco) --ratio $word --cycles 20 --level 0.9] wander
bench::figure wander_steps $wander
