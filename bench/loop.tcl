# -----------------------------------------------------------------------------
# loop.tcl        closed loop on transistors at one corner
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] loop_lib.tcl]

set word   8
set target [expr {$word * 100e6}]
set vdd    [bench::vdd]
set dir    [bench::workdir]
set ui     [expr {1.0 / $target}]

set includes [list \
    [bench::header] \
    [bench::netlist] \
    $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
    [bench::path spice/wires_dco.spice] \
    [bench::path spice/dco_core.spice] \
    [bench::path spice/wires_top.spice] \
    [bench::path spice/vintap_detector.spice] \
    [bench::path spice/vintap_analog.spice] \
]

# Analog top with its output load and supply
proc top_lines {supply} {
    global includes vdd
    set lines [lmap file $includes {string cat ".include " $file}]
    lappend lines "" "Vsupply VDD 0 $supply" "Cload clk_out 0 150f"
    set pins "fref en_in"
    foreach bit {0 1 2 3 4} { append pins " bi$bit" }
    foreach bit {0 1 2 3 4 5 6} { append pins " fi$bit" }
    foreach bit {0 1 2 3 4 5 6 7} { append pins " ph$bit" }
    foreach bit {0 1 2 3 4} { append pins " cnt$bit" }
    lappend lines "xtop $pins clk_out VDD 0 vintap_analog"

    # The operating point is taken with the oscillator disabled, and can land
    # on a false state of the ring; the ring nodes are steered to the supply.
    set nodes [lmap node {p0 p1 p2 p3 n0 n1 n2 n3} {string cat "v(xtop.xdco." $node ")=" $vdd}]
    lappend lines ".nodeset [join $nodes]"
    return $lines
}

# -----------------------------------------------------------------------------
# Oscillator measurement
# -----------------------------------------------------------------------------

# Frequency of the oscillator inside the analog top at one code, with the
# reference held low and the codes driven through 1 kOhm with 50 ps edges.
proc frequency {band fine} {
    global dir vdd
    set name osc_b${band}_f${fine}
    set lines [list "* VINTAP oscillator at band $band, fine $fine"]
    lappend lines {*}[top_lines $vdd]
    lappend lines "Vfref fref 0 0"
    lappend lines "Ven en_source 0 pwl(0 0 1n 0 1.05n $vdd)" "Ren en_source en_in 1k"
    foreach bit {0 1 2 3 4} {
        lappend lines "Vb$bit bi$bit 0 [expr {($band >> $bit) & 1 ? $vdd : 0}]"
    }
    foreach bit {0 1 2 3 4 5 6} {
        lappend lines "Vf$bit fi$bit 0 [expr {($fine >> $bit) & 1 ? $vdd : 0}]"
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran 20p 60n 0 20p" "wrdata $dir/$name.txt v(xtop.tap0) v(xtop.tap4)" ".endc" ".end"
    bench::ngspice [bench::write $dir/$name.cir [join $lines \n]\n]
    lassign [bench::measure frequency $dir/$name.txt --column v(xtop.tap0) \
        --minus v(xtop.tap4) --start 30e-9 --stop 60e-9] hertz
    return $hertz
}

# -----------------------------------------------------------------------------
# Presets
# -----------------------------------------------------------------------------

# Highest band still at or above the target at fine 64, then the nearer of it
# and the next band down.
set low 0
set high 31
set measured [dict create]
while {$low < $high} {
    set middle [expr {($low + $high + 1) / 2}]
    dict set measured $middle [frequency $middle 64]
    if {[dict get $measured $middle] >= $target} { set low $middle } else { set high [expr {$middle - 1}] }
}
foreach band [list $low [expr {min($low + 1, 31)}]] {
    if {![dict exists $measured $band]} { dict set measured $band [frequency $band 64] }
}
set band $low
if {$low < 31 && abs([dict get $measured [expr {$low + 1}]] - $target) < abs([dict get $measured $low] - $target)} {
    set band [expr {$low + 1}]
}

set f_low  [frequency $band 32]
set f_high [frequency $band 96]
set gain [expr {($f_high - $f_low) / 64.0}]
if {$gain <= 0} { bench::fail "fine code does not raise the frequency at band $band" }
set fine [expr {round(64 + ($target - [dict get $measured $band]) / $gain)}]
if {$fine < 0 || $fine > 127} { bench::fail "band $band needs fine code $fine" }

set terms [loop::terms $gain]

bench::figure preset_band $band
bench::figure preset_fine $fine
bench::figure gain_mhz_per_lsb [format %.4f [expr {$gain / 1e6}]]

# -----------------------------------------------------------------------------
# Loop run
# -----------------------------------------------------------------------------

set writes [loop::writes $word $band $fine $terms]
set enable [loop::enable_cycle $writes]
set step_cycle [expr {$enable + 3}]
set cycles [expr {$step_cycle + 60}]
set stop [expr {($cycles + 0.9) * $loop::period}]
bench::write $dir/registers.txt [loop::register_table $writes $enable]

set vvp [bench::path build/rtl/vintap_logic_cosim.vvp]
if {![file exists $vvp]} { bench::fail "missing $vvp; run make rtl" }

set phases  [lmap j {0 1 2 3 4 5 6 7} {string cat ph $j}]
set counts  [lmap j {0 1 2 3 4} {string cat cnt $j}]
set codes_d [concat dco_en_d [lmap j {0 1 2 3 4} {string cat b_d $j}] [lmap j {0 1 2 3 4 5 6} {string cat f_d $j}]]
set codes   [concat en_in [lmap j {0 1 2 3 4} {string cat bi $j}] [lmap j {0 1 2 3 4 5 6} {string cat fi $j}]]

# The supply ramps up in 2 ns. At ff_cold the operating point of the whole
# loop deck at full supply did not converge, and the transient operating
# point that ngspice fell back to left the oscillator stopped.
set lines [list "* VINTAP closed loop on transistors"]
lappend lines {*}[top_lines "pwl(0 0 2n $vdd)"]
lappend lines \
    "" \
    "* Reference through 50 ohm" \
    "Vfref fref_source 0 [loop::fref_pwl $cycles $step_cycle [expr {0.4 * $ui}] $vdd]" \
    "Rfref fref_source fref 50" \
    "" \
    "* Logic inputs" \
    "afref \[fref\] \[fref_d\] threshold" \
    "aphases \[$phases\] \[[lmap j {0 1 2 3 4 5 6 7} {string cat ph_d $j}]\] threshold" \
    "acounts \[$counts\] \[[lmap j {0 1 2 3 4} {string cat cnt_d $j}]\] threshold" \
    ".model threshold adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1p fall_delay=1p)" \
    "" \
    [loop::logic_lines $vvp $dir/registers.txt] \
    "" \
    "* Logic outputs, level only; the kit buffers in the top give the edges" \
    "acodes \[$codes_d\] \[$codes\] level" \
    ".model level dac_bridge(out_low=0 out_high=$vdd t_rise=100p t_fall=100p)" \
    "" \
    ".control" \
    "set num_threads=1" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "tran [expr {$ui / 50}] $stop 0 [expr {$ui / 50}]" \
    "let phase_error = [loop::phase_error_expression]" \
    "wrdata $dir/loop.txt v(fref) v(clk_out) i(Vsupply) phase_error v(v_gear)" \
    ".endc" \
    ".end"
bench::ngspice [bench::write $dir/loop.cir [join $lines \n]\n]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# Stop 1 ps short of the end, so rounding never puts it past the data
set last [expr {$stop - 1e-12}]
set first [expr {$last - 20 * $loop::period}]
lassign [bench::measure wander $dir/loop.txt --ref v(fref) --dco v(clk_out) \
    --ratio $word --cycles 20 --level [expr {$vdd / 2}] --ref-level [expr {$vdd / 2}]] wander
lassign [bench::measure spur $dir/loop.txt --column v(clk_out) --fref 100e6 --cycles 16] spur
lassign [bench::measure power $dir/loop.txt --current i(Vsupply) --vdd $vdd --start $first --stop $last] power
bench::figure wander_steps $wander
bench::figure ref_spur_dbc $spur
bench::figure power_mw $power
