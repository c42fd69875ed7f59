# -----------------------------------------------------------------------------
# loop_lib.tcl    stimulus and logic netlist of the loop decks
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

namespace eval loop {
    variable period          10e-9
    variable fast_period     2.5e-9    ;# FREF cycles before the oscillator starts
    variable edge            100e-12
    variable first_write     4
    variable settle_gap      5         ;# preset run, oscillator start to the first code write
    variable warm_up         10        ;# loop runs, oscillator start to the enable
    variable start_lead      3         ;# loop runs, enable to the loop state
    variable clock_to_output 300e-12   ;# co-simulated logic, as a kit flop
    variable band_bits       6
    variable counter_clock_delay 30e-12    ;# behavioural retiming edge near code 4.3
}

# -----------------------------------------------------------------------------
# Register writes
# -----------------------------------------------------------------------------

# Writes of the preset: word, band, fine, gain_count, then the test register
# with preset mode and the oscillator on (0x09), or also the tracking gear
# at the start (0x0B)
proc loop::writes {word band fine gain {test 0x09}} {
    return [list [list 1 $word] [list 3 $band] [list 4 $fine] [list 5 $gain] [list 6 $test]]
}

# Cycle after the oscillator start at which the preset run writes its first code
proc loop::ready_cycle {writes} {
    variable first_write
    variable settle_gap
    return [expr {$first_write + [llength $writes] + $settle_gap}]
}

# Register table of a loop run. The preset writes hold the oscillator off,
# because the ring costs most of the run's time and is not needed while the
# logic divides its coefficients. The enable is written divide_cycles after
# the last preset write and the oscillator warm_up cycles before it. The
# division, started by the gain write, then ends about two cycles after the
# enable, and the sequencer enters the loop state start_lead cycles after the
# enable write, with one waiting and one aligning cycle to come (cycles 25
# and 28, read from the status register in a settling deck). The ring's
# frequency still drifts by about a code over the first ten cycles after its
# start (doc/failures/loop-preset-warm-up.md), so it gets ten before the
# enable. Returns the table, the cycle of the enable write and the first
# cycle in the loop state.
proc loop::run_table {writes divide_cycles {fast 0}} {
    variable start_lead
    lassign [lindex $writes end] address test
    if {$address != 6 || !($test & 0x08)} { bench::fail "the last preset write must start the oscillator" }
    set held [lreplace $writes end end [list 6 [expr {$test & ~0x08}]]]
    set enable [loop::enable_cycle $writes $divide_cycles]
    set oscillator [loop::oscillator_cycle $writes $divide_cycles]
    if {$fast > $oscillator} { bench::fail "fast cycles run past the oscillator start at cycle $oscillator" }
    set table [loop::register_table $held [list [list $oscillator 6 $test] [list $enable 0 1]] $fast]
    return [list $table $enable [expr {$enable + $start_lead}]]
}

proc loop::enable_cycle {writes divide_cycles} {
    variable first_write
    return [expr {$first_write + [llength $writes] + $divide_cycles}]
}

proc loop::oscillator_cycle {writes divide_cycles} {
    variable warm_up
    return [expr {[loop::enable_cycle $writes $divide_cycles] - $warm_up}]
}

# Start of FREF cycle k and its length. The first fast cycles, while the
# ring and its bias are off, run at fast_period: the logic takes its writes
# and divides its coefficients cycle by cycle whatever the period, and the
# transistor run spent 0.48 s of one thread a ns there against 0.92 with the
# ring on (tt, 150 and 300 ns of the transistor deck).
proc loop::at {cycle {fast 0}} {
    variable period
    variable fast_period
    set quick [expr {min($cycle, $fast)}]
    return [expr {$quick * $fast_period + ($cycle - $quick) * $period}]
}

proc loop::length {cycle {fast 0}} {
    variable period
    variable fast_period
    return [expr {$cycle < $fast ? $fast_period : $period}]
}

# Rising FREF edge of cycle k, a tenth of its length after its start
proc loop::rise {cycle {fast 0}} {
    return [expr {[loop::at $cycle $fast] + 0.1 * [loop::length $cycle $fast]}]
}

# d_source table of rst_n, reg_addr, reg_wdata and reg_we. Every write is set
# up a tenth of a cycle after a FREF rising edge and taken on the falling
# edge. The preset writes start at cycle 4 because the logic releases its
# reset two falling edges after rst_n rises. Later writes are {cycle address
# data}; the first fast cycles are short (loop::at).
proc loop::register_table {writes later {fast 0}} {
    variable first_write
    set rows [list [loop::register_row 0 0 0 0 0] [loop::register_row [loop::setup 1 $fast] 1 0 0 0]]
    set cycle $first_write
    foreach write $writes {
        lappend rows [loop::register_row [loop::setup $cycle $fast] 1 {*}$write 1]
        incr cycle
    }
    foreach write $later {
        lassign $write at address data
        if {$at < $cycle} { bench::fail "write at cycle $at overlaps the writes before it" }
        if {$at > $cycle} { lappend rows [loop::register_row [loop::setup $cycle $fast] 1 0 0 0] }
        lappend rows [loop::register_row [loop::setup $at $fast] 1 $address $data 1]
        set cycle [expr {$at + 1}]
    }
    lappend rows [loop::register_row [loop::setup $cycle $fast] 1 0 0 0]
    return [join $rows \n]\n
}

proc loop::setup {cycle fast} {
    return [expr {[loop::at $cycle $fast] + 0.2 * [loop::length $cycle $fast]}]
}

proc loop::register_row {time rst_n address data we} {
    set bits [list [loop::state $rst_n]]
    for {set bit 0} {$bit < 3} {incr bit} { lappend bits [loop::state [expr {($address >> $bit) & 1}]] }
    for {set bit 0} {$bit < 8} {incr bit} { lappend bits [loop::state [expr {($data >> $bit) & 1}]] }
    lappend bits [loop::state $we]
    return [format "%.6e %s" $time [join $bits " "]]
}

proc loop::state {bit} { expr {$bit ? "1s" : "0s"} }

# -----------------------------------------------------------------------------
# Reference
# -----------------------------------------------------------------------------

# PWL of FREF with each rising edge a tenth of its cycle after the cycle's
# start (loop::rise). From cycle step_cycle on, every edge moves by shift
# (negative is earlier), which sets the starting phase error.
proc loop::fref_pwl {cycles step_cycle shift vdd {fast 0}} {
    variable edge
    set points [list 0 0]
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        set moved [expr {$cycle >= $step_cycle ? $shift : 0.0}]
        set rise [expr {[loop::rise $cycle $fast] + $moved}]
        set fall [expr {$rise + [loop::length $cycle $fast] / 2}]
        lappend points [format %.6e $rise] 0 [format %.6e [expr {$rise + $edge}]] $vdd
        lappend points [format %.6e $fall] $vdd [format %.6e [expr {$fall + $edge}]] 0
    }
    return "pwl([join $points " "])"
}

# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------

proc loop::names {prefix count} {
    set names {}
    for {set bit 0} {$bit < $count} {incr bit} { lappend names $prefix$bit }
    return $names
}

# Co-simulated logic with its digital ports. The wrapper declares its
# vectors ascending, so d_cosim takes bit 0 first.
#
# ngspice folds the netlist to lower case, file names in the model lines too,
# so a run folder with a capital in its path left d_cosim without its image
# (a warning only) and the run hung or ran with the logic silent. The image
# is copied next to the register table, where the deck runs, and both are
# named relative to it in lower case.
proc loop::logic_lines {table} {
    variable band_bits
    variable clock_to_output
    set here [file dirname $table]
    set vvp [bench::path build/rtl/vintap_logic_cosim.vvp]
    if {![file exists $vvp]} { bench::fail "missing $vvp; run make rtl" }
    file copy -force $vvp [file join $here logic.vvp]
    set table [file tail $table]
    if {$table ne [string tolower $table]} { bench::fail "register table $table is not in lower case" }
    set vvp logic.vvp
    set registers [concat rst_n [loop::names a 3] [loop::names w 8] we]
    set din [concat fref_d rst_n [loop::names ph_d 8] [loop::names cnt_d 5] [lrange $registers 1 end]]
    set dout [concat [loop::names b_d $band_bits] [loop::names f_d 7] dco_en_d lock cal_fail \
        [loop::names rd 8] [loop::names pe 8] gear bypass_d]
    set debug [concat [loop::names pe 8] gear lock]

    return [join [list \
        "* Register stimulus" \
        "aregisters \[[join $registers]\] registers" \
        ".model registers d_source(input_file=\"$table\")" \
        "" \
        "* Logic" \
        "alogic \[[join $din]\] \[[join $dout]\] null logic" \
        ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=$clock_to_output" \
        "" \
        "* Debug outputs" \
        "adebug \[[join $debug]\] \[[join [lmap name $debug {string cat v_ $name}]]\] debug" \
        ".model debug dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)" \
    ] \n]
}

# Phase error in sixteenths of a UI from the debug outputs
proc loop::phase_error_expression {} {
    set terms {}
    for {set bit 0} {$bit < 7} {incr bit} { lappend terms "v(v_pe$bit)*[expr {1 << $bit}]" }
    return "([join $terms +]-v(v_pe7)*128)"
}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

proc loop::includes {} {
    return [list [bench::header] [bench::netlist] \
        $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
        [bench::path spice/wires_dco.spice] \
        [bench::path spice/dco_core.spice] \
        [bench::path spice/wires_top.spice] \
        [bench::path spice/vintap_detector.spice] \
        [bench::path spice/vintap_analog.spice]]
}

# Whole transistor deck around the co-simulated logic: analog top with its
# output load, FREF through 50 Ohm and the logic between them. The supply
# ramps up in 2 ns. At ff_cold the operating point of the whole deck at full
# supply did not converge, and the transient operating point that ngspice
# fell back to left the oscillator stopped.
#
# The relative tolerance is 3e-3, as in the arrival bench. On the transistor
# run at tt it cut the time from 21.8 to 8.5 minutes. The logic's phase error
# stayed within one sampler step of the run at 1e-3 (two cycles of 38 one
# step later), the power was 8.300 mW in both, the spur -41.96 against
# -42.68 dBc and the wander 0.180 against 0.150 steps, and the preset run's
# three frequencies moved by 0.02%. The preset and transistor runs share it.
proc loop::deck {title fref table wave vectors stop step} {
    variable band_bits
    set vdd [bench::vdd]
    set top [bench::path spice/vintap_analog.spice]
    set bands [lsearch -all -inline -regexp [bench::ports $top vintap_analog] {^bi[0-9]+$}]
    if {[llength $bands] != $band_bits} {
        bench::fail "vintap_analog has [llength $bands] band inputs, the logic drives $band_bits"
    }
    set codes [concat en_in $bands [loop::names fi 7] bypass_in]
    set codes_d [concat dco_en_d [loop::names b_d $band_bits] [loop::names f_d 7] bypass_d]

    set lines [list "* $title"]
    foreach file [loop::includes] { lappend lines ".include $file" }
    lappend lines \
        "" \
        "Vsupply VDD 0 pwl(0 0 2n $vdd)" \
        "Cload clk_out 0 150f" \
        [bench::instance xtop $top vintap_analog] \
        "" \
        "* Reference through 50 ohm" \
        "Vfref fref_source 0 $fref" \
        "Rfref fref_source fref 50" \
        "" \
        "* Logic inputs" \
        "afref \[fref\] \[fref_d\] threshold" \
        "aphases \[[loop::names ph 8]\] \[[loop::names ph_d 8]\] threshold" \
        "acounts \[[loop::names cnt 5]\] \[[loop::names cnt_d 5]\] threshold" \
        ".model threshold adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1p fall_delay=1p)" \
        "" \
        [loop::logic_lines $table] \
        "" \
        "* Logic outputs, level only; the kit buffers in the top give the edges" \
        "acodes \[$codes_d\] \[$codes\] level" \
        ".model level dac_bridge(out_low=0 out_high=$vdd t_rise=100p t_fall=100p)" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option reltol=3e-3" \
        "tran $step $stop 0 $step" \
        "let phase_error = [loop::phase_error_expression]" \
        "wrdata $wave $vectors" \
        ".endc" \
        ".end"
    return $lines
}

# -----------------------------------------------------------------------------
# Settling deck
# -----------------------------------------------------------------------------

# Behavioural oscillator of one band (centre Hz at fine 64, gain Hz a code),
# behavioural detector unless other detector lines are given, and the
# co-simulated logic. The fine code reaches the oscillator code_delay after
# the logic's output, as through the kit drivers and the DAC.
proc loop::settling_deck {title vdd fref table wave vectors stop steps centre gain code_delay \
        clock_delay {detector {}}} {
    set ui [expr {1.0 / $centre}]
    set late [expr {max($code_delay, 1e-12)}]
    set taps [loop::names tapd 8]
    set phases [loop::names ph_d 8]
    set counts [loop::names cnt_d 5]
    if {![llength $detector]} {
        set detector [list "xdetector fref_d dclk_d $taps $phases $counts detector_model"]
    }
    set lines [list "* $title" \
        ".include [bench::path spice/loop_model.spice]" \
        "" \
        "* Reference through 50 ohm" \
        "Vfref fref_source 0 $fref" \
        "Rfref fref_source fref 50" \
        "Cfref fref 0 20f" \
        "afref \[fref\] \[fref_d\] threshold" \
        ".model threshold adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1p fall_delay=1p)" \
        "" \
        [loop::logic_lines $table] \
        "" \
        "* Fine code through the drivers' delay to the oscillator" \
        {*}[lmap bit {0 1 2 3 4 5 6} {string cat "adelay$bit f_d$bit f_late$bit driver"}] \
        ".model driver d_buffer(rise_delay=[format %.4e $late] fall_delay=[format %.4e $late])" \
        "acodes \[[loop::names f_late 7]\] \[[loop::names f 7]\] code" \
        ".model code dac_bridge(out_low=0 out_high=$vdd t_rise=100p t_fall=100p)" \
        "xdco [loop::names f 7] dco $taps dclk_d [loop::names tap 8] ck_p ck_n dco_model centre=$centre gain=$gain clock_delay=$clock_delay" \
        {*}$detector \
        "" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran [expr {$ui / $steps}] $stop 0 [expr {$ui / $steps}]" \
        "let phase_error = [loop::phase_error_expression]" \
        "wrdata $wave $vectors" \
        ".endc" \
        ".end"]
    return $lines
}
