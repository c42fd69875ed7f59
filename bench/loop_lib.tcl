# -----------------------------------------------------------------------------
# loop_lib.tcl    stimulus and logic netlist of the loop decks
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

namespace eval loop {
    variable period      10e-9
    variable edge        100e-12
    variable first_write 4
    variable settle_gap  3
}

# -----------------------------------------------------------------------------
# Register writes
# -----------------------------------------------------------------------------

# Writes of one loop run: word, band, fine, preset mode, coefficient terms,
# then the oscillator is started and the loop enabled after a short gap.
proc loop::writes {word band fine terms} {
    set writes [list [list 1 $word] [list 3 $band] [list 4 $fine] [list 6 0x01]]
    foreach term $terms { lappend writes [list 7 $term] }
    lappend writes [list 6 0x09]
    return $writes
}

# d_source table of rst_n, reg_addr, reg_wdata and reg_we. Every write is set
# up 1 ns after a FREF rising edge and taken on the falling edge. Writes start
# at cycle 4 because the logic releases its reset two falling edges after
# rst_n rises.
proc loop::register_table {writes enable_cycle} {
    variable period
    variable first_write
    set rows {}
    lappend rows [loop::register_row 0 0 0 0 0]
    lappend rows [loop::register_row [expr {1.2 * $period}] 1 0 0 0]
    set cycle $first_write
    foreach write $writes {
        lassign $write address data
        lappend rows [loop::register_row [expr {($cycle + 0.2) * $period}] 1 $address $data 1]
        incr cycle
    }
    lappend rows [loop::register_row [expr {($cycle + 0.2) * $period}] 1 0 0 0]
    if {$enable_cycle < $cycle + 1} { bench::fail "enable at cycle $enable_cycle overlaps the writes" }
    lappend rows [loop::register_row [expr {($enable_cycle + 0.2) * $period}] 1 0 1 1]
    lappend rows [loop::register_row [expr {($enable_cycle + 1.2) * $period}] 1 0 0 0]
    return [join $rows \n]\n
}

proc loop::register_row {time rst_n address data we} {
    set bits [list [loop::state $rst_n]]
    for {set bit 0} {$bit < 3} {incr bit} { lappend bits [loop::state [expr {($address >> $bit) & 1}]] }
    for {set bit 0} {$bit < 8} {incr bit} { lappend bits [loop::state [expr {($data >> $bit) & 1}]] }
    lappend bits [loop::state $we]
    return [format "%.6e %s" $time [join $bits " "]]
}

proc loop::state {bit} { expr {$bit ? "1s" : "0s"} }

# Cycle of the enable write, after the oscillator has started
proc loop::enable_cycle {writes} {
    variable first_write
    variable settle_gap
    return [expr {$first_write + [llength $writes] + $settle_gap}]
}

# Coefficient term bytes of model/fit_gains.py for a measured gain
proc loop::terms {gain} {
    if {[catch {exec python3 [bench::path model/fit_gains.py] --terms $gain} terms]} {
        bench::fail "coefficient terms: $terms"
    }
    set terms [split [string trim $terms] \n]
    if {[llength $terms] != 12} { bench::fail "expected 12 coefficient terms, got '$terms'" }
    return $terms
}

# -----------------------------------------------------------------------------
# Reference
# -----------------------------------------------------------------------------

# PWL of FREF with rising edges at k*period + 1 ns. From cycle step_cycle on,
# every edge comes later by step_time, which sets the starting phase error.
proc loop::fref_pwl {cycles step_cycle step_time vdd} {
    variable period
    variable edge
    set points [list 0 0]
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        set shift [expr {$cycle >= $step_cycle ? $step_time : 0.0}]
        set rise [expr {$cycle * $period + 1e-9 + $shift}]
        set fall [expr {$rise + $period / 2}]
        lappend points [format %.6e $rise] 0 [format %.6e [expr {$rise + $edge}]] $vdd
        lappend points [format %.6e $fall] $vdd [format %.6e [expr {$fall + $edge}]] 0
    }
    return "pwl([join $points " "])"
}

# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------

# Co-simulated logic with its digital ports. The wrapper declares its
# vectors ascending, so d_cosim takes bit 0 first.
proc loop::logic_lines {vvp table} {
    set registers [list rst_n a0 a1 a2 w0 w1 w2 w3 w4 w5 w6 w7 we]
    set din [concat fref_d [lindex $registers 0] \
        [lmap bit {0 1 2 3 4 5 6 7} {string cat ph_d $bit}] \
        [lmap bit {0 1 2 3 4} {string cat cnt_d $bit}] [lrange $registers 1 end]]
    set debug [concat [lmap bit {0 1 2 3 4 5 6 7} {string cat pe $bit}] gear]
    set dout [concat [lmap bit {0 1 2 3 4} {string cat b_d $bit}] \
        [lmap bit {0 1 2 3 4 5 6} {string cat f_d $bit}] dco_en_d lock cal_fail \
        [lmap bit {0 1 2 3 4 5 6 7} {string cat rd $bit}] $debug]

    return [join [list \
        "* Register stimulus" \
        "aregisters \[[join $registers]\] registers" \
        ".model registers d_source(input_file=\"$table\")" \
        "" \
        "* Logic, 300 ps clock to output" \
        "alogic \[[join $din]\] \[[join $dout]\] null logic" \
        ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=300p" \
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
