# -----------------------------------------------------------------------------
# oscillator.tcl  bias and ring oscillator in the DCO decks
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

namespace eval oscillator {
    variable band_bits 6
    variable fine_bits 7
    variable supply    ""
}

# Supply of the codes and nodesets: the corner's, unless a deck sets its own
proc oscillator::supply {} {
    variable supply
    if {$supply ne ""} { return $supply }
    return [bench::vdd]
}

proc oscillator::bands {} {
    variable band_bits
    expr {1 << $band_bits}
}

# Bit indices 0 to count - 1
proc oscillator::bits {count} {
    set list {}
    for {set bit 0} {$bit < $count} {incr bit} { lappend list $bit }
    return $list
}

# -----------------------------------------------------------------------------
# Circuit
# -----------------------------------------------------------------------------

proc oscillator::includes {} {
    return [list [bench::preamble] \
        ".include [bench::path spice/wires_dco.spice]" \
        ".include [bench::path spice/dco_core.spice]"]
}

# Bias and oscillator, the bias fed from its own supply net. Ports join by
# name, so any further vb* output of bias_gen reaches dco_core.
#
# With a bypass level (a source value through 1 kOhm, as from its driver)
# bias_filter sits between them. Its outputs keep the names vbn and vbd,
# which the ring noise decks step and hold, and bias_gen drives vbn_bias and
# vbd_bias.
#
# With the enable low the operating point can land on a false solution with
# the ring nodes far below ground, and the ring never starts. The nodeset
# steers them to the supply, where the idle ring rests.
proc oscillator::core {bias_supply {bypass ""}} {
    if {$bypass eq ""} {
        set lines [list [bench::instance xbias [bench::netlist] bias_gen [list VDD $bias_supply]]]
    } else {
        set lines [oscillator::drive bypass $bypass]
        lappend lines \
            [bench::instance xbias [bench::netlist] bias_gen \
                [list VDD $bias_supply vbn vbn_bias vbd vbd_bias]] \
            [bench::instance xfilter [bench::netlist] bias_filter \
                [list vbn vbn_bias vbd vbd_bias vbn_filtered vbn vbd_filtered vbd]]
    }
    lappend lines [bench::instance xdco [bench::path spice/dco_core.spice] dco_core]
    set nodes [lmap node {p0 p1 p2 p3 n0 n1 n2 n3} {string cat "v(xdco." $node ")=" [oscillator::supply]}]
    lappend lines ".nodeset [join $nodes]"
    return $lines
}

# Next-stage loads: two sampler input devices on every tap, held as in the
# sampler's precharge phase, and one clock_buffer input device on every
# clock output
proc oscillator::loads {} {
    set lines {}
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

# -----------------------------------------------------------------------------
# Enable and codes
# -----------------------------------------------------------------------------

# Source of one CMOS input, through 1 kOhm as from the top's code drivers
proc oscillator::drive {net value} {
    return [list "V$net ${net}_source 0 $value" "R$net ${net}_source $net 1k"]
}

# Band and fine hold one source value a bit, LSB first
proc oscillator::inputs {enable band fine} {
    variable band_bits
    variable fine_bits
    if {[llength $band] != $band_bits || [llength $fine] != $fine_bits} {
        bench::fail "oscillator inputs need $band_bits band and $fine_bits fine sources"
    }
    set lines [oscillator::drive en $enable]
    foreach bit [oscillator::bits $band_bits] value $band {
        lappend lines {*}[oscillator::drive b$bit $value]
    }
    foreach bit [oscillator::bits $fine_bits] value $fine {
        lappend lines {*}[oscillator::drive f$bit $value]
    }
    return $lines
}

proc oscillator::enable {start end} {
    return "pwl(0 0 $start 0 $end [oscillator::supply])"
}

proc oscillator::level {code bit} {
    expr {(($code >> $bit) & 1) * [oscillator::supply]}
}

# PWL of one bit over a list of codes. Code k takes over at the k-th entry of
# starts (the first holds from time zero). A bit that keeps its level adds no
# corner.
proc oscillator::bit_pwl {codes starts bit edge} {
    set level [oscillator::level [lindex $codes 0] $bit]
    set pwl [list 0 $level]
    for {set index 1} {$index < [llength $codes]} {incr index} {
        set next [oscillator::level [lindex $codes $index] $bit]
        if {$next == $level} continue
        set time [lindex $starts $index]
        lappend pwl [format %.5e $time] $level [format %.5e [expr {$time + $edge}]] $next
        set level $next
    }
    return "pwl([join $pwl])"
}

# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

# Frequency in one window, from the tap0 and tap4 pair unless columns are given
proc oscillator::frequency {wave start stop {columns {--column v(tap0) --minus v(tap4)}}} {
    lassign [bench::measure frequency $wave {*}$columns --start $start --stop $stop] hertz
    return [expr {double($hertz)}]
}
