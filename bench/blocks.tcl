# -----------------------------------------------------------------------------
# blocks.tcl      block measurements for the loop model
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

namespace eval blocks {
    variable steps        50        ;# time steps a DCO cycle
    variable step_margin  1.1
    variable edge         100e-12   ;# code and enable edges, as the logic's bridges
    variable codes_at     3e-9      ;# codes leave zero after the supply ramp
    variable enable_at    5e-9
    variable bias_wait    30e-9     ;# enable to the first window
    variable settle       2.0       ;# DCO cycles from a code step to its window
    variable cycles       2         ;# DCO cycles a window
    variable delay_cycles 6         ;# around the code step of the delay
    variable fine_range   1.13      ;# highest over lowest fine code, a bound
    variable group        8         ;# bands a run
    variable fines        {0 64 127}
}

# -----------------------------------------------------------------------------
# Circuit
# -----------------------------------------------------------------------------

proc blocks::band_bits {} {
    set ports [bench::ports [bench::path spice/dco_core.spice] dco_core]
    return [llength [lsearch -all -regexp $ports {^b[0-9]+$}]]
}

proc blocks::bands {} { expr {1 << [blocks::band_bits]} }

proc blocks::stdcells {} {
    return $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
}

# PWL of one code bit over a list of codes, code k from starts(k)
proc blocks::bit_pwl {codes starts bit} {
    variable edge
    set vdd [bench::vdd]
    set level [expr {(([lindex $codes 0] >> $bit) & 1) * $vdd}]
    set points [list 0 $level]
    foreach code [lrange $codes 1 end] time [lrange $starts 1 end] {
        set next [expr {(($code >> $bit) & 1) * $vdd}]
        if {$next == $level} continue
        lappend points [format %.5e $time] $level [format %.5e [expr {$time + $edge}]] $next
        set level $next
    }
    return "pwl([join $points])"
}

# Bias and oscillator behind the kit code drivers of the analog top, with
# the top's wire loads. The supply ramps up with every code low, as in the
# loop deck, because the floating plates of bit 0 in the band bank keep the
# state that the start leaves them in. The drivers' inputs are driven directly, as
# the logic's bridges do: a source resistor with a driver's input capacitance
# made a node of a few ps that stopped a run with a time step too small.
proc blocks::oscillator {bands fines starts} {
    variable edge
    variable enable_at
    set vdd [bench::vdd]
    set lines [list \
        [bench::preamble] \
        ".include [blocks::stdcells]" \
        ".include [bench::path spice/wires_dco.spice]" \
        ".include [bench::path spice/dco_core.spice]" \
        ".include [bench::path spice/wires_top.spice]" \
        "" \
        "Vsupply VDD 0 pwl(0 0 2n $vdd)" \
        "" \
        "* Enable and codes through the kit drivers" \
        "Ven en_in 0 pwl(0 0 $enable_at 0 [expr {$enable_at + $edge}] $vdd)" \
        "xen en_in 0 0 VDD VDD en sky130_fd_sc_hd__buf_2"]
    for {set bit 0} {$bit < [blocks::band_bits]} {incr bit} {
        lappend lines "Vb$bit bi$bit 0 [blocks::bit_pwl $bands $starts $bit]" \
            "xb$bit bi$bit 0 0 VDD VDD b$bit sky130_fd_sc_hd__buf_2"
    }
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend lines "Vf$bit fi$bit 0 [blocks::bit_pwl $fines $starts $bit]" \
            "xf$bit fi$bit 0 0 VDD VDD f$bit sky130_fd_sc_hd__buf_2"
    }

    lappend lines "" "* Bias, oscillator and wires" \
        [bench::instance xbias [bench::netlist] bias_gen] \
        [bench::instance xdco [bench::path spice/dco_core.spice] dco_core] \
        [bench::instance xwires [bench::path spice/wires_top.spice] wires_top]

    # Two sampler input devices on every tap, held as in precharge, and one
    # clock_buffer input device on each clock output
    lappend lines "" "* Sampler and clock buffer inputs"
    foreach tap {0 1 2 3 4 5 6 7} {
        lappend lines "Ctap$tap tap$tap 0 6f"
        foreach side {p n} {
            lappend lines "xsampler$tap$side VDD tap$tap VDD 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 m=1"
        }
    }
    foreach clock {cka_p cka_n ckb_p ckb_n} {
        lappend lines "xbuffer_$clock 0 $clock 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1"
    }
    return $lines
}

proc blocks::step {step} { format %.3g $step }

proc blocks::round {time} { expr {round($time / 100e-12) * 100e-12} }

proc blocks::taps {} { lmap tap {0 1 2 3 4 5 6 7} {string cat "v(tap" $tap ")"} }

# Deck of one transient of the oscillator over a list of {band fine} points,
# each from its start time. Every code is zero before the first start.
proc blocks::deck {name title points starts stop step} {
    set bands [concat 0 [lmap point $points {lindex $point 0}]]
    set fines [concat 0 [lmap point $points {lindex $point 1}]]
    set starts [concat 0 [lmap start $starts {blocks::round $start}]]
    set step [blocks::step $step]
    return [bench::transient_deck $name $title [blocks::oscillator $bands $fines $starts] $step \
        $stop "[blocks::taps] v(vbn) i(Vsupply)"]
}

# The same transient run at once; returns the waveform file
proc blocks::run {name title points starts stop step} {
    set deck [blocks::deck $name $title $points $starts $stop $step]
    bench::ngspice $deck
    return [file rootname $deck].txt
}

proc blocks::frequencies {wave windows {span 0}} {
    set arguments {}
    if {$span} { lappend arguments --span }
    foreach window $windows { lappend arguments --window {*}$window }
    return [bench::measure frequency $wave --column v(tap0) --minus v(tap4) {*}$arguments]
}

# -----------------------------------------------------------------------------
# Probe: start-up and range
# -----------------------------------------------------------------------------

# Band 0 at fine 127 from the enable, then the last band at fine 0. Returns
# a dict of the figures.
proc blocks::probe {} {
    variable codes_at
    variable enable_at
    variable bias_wait
    variable steps

    # The step is sized for 2 GHz, above the fastest corner
    set step [expr {1.0 / 2e9 / $steps}]
    set last [expr {[blocks::bands] - 1}]
    set first [expr {$enable_at + $bias_wait}]
    set slow  [expr {$first + 12e-9}]
    set stop  [expr {$slow + 30e-9}]
    set wave [blocks::run probe "oscillator probe" [list {0 127} [list $last 0]] \
        [list $codes_at $slow] $stop $step]

    lassign [blocks::frequencies $wave [list [list $first $slow] \
        [list [expr {$slow + 4e-9}] $stop]]] fastest slowest
    lassign [bench::measure settle $wave --column v(vbn) --after $enable_at --stop $slow \
        --tolerance 0.01] bias
    lassign [bench::measure start $wave --column v(tap0) --minus v(tap4) --after $enable_at] start
    if {$enable_at + $bias > $first} {
        bench::fail "bias settles [format %.1f [expr {$bias * 1e9}]] ns after the enable, after the first window"
    }
    return [dict create fastest $fastest slowest $slowest bias_start $bias dco_start $start]
}

# -----------------------------------------------------------------------------
# Band table
# -----------------------------------------------------------------------------

# Runs of group bands each over the bands first to last (all by default),
# every band at every fine code of the list. The fine codes run up in even
# bands and down in odd ones, so every other step changes the band alone.
# Returns a dict band -> fine -> Hz, a dict band -> fine -> {wave start
# stop}, and the delay from the code drivers' input to the new frequency,
# from the first fine step of band first.
proc blocks::band_table {fastest slowest {first 0} {last ""}} {
    variable group
    variable fines
    variable codes_at
    variable enable_at
    variable bias_wait
    variable settle
    variable cycles
    variable steps
    variable step_margin
    variable fine_range
    variable edge
    variable delay_cycles

    # Periods at fine 0, linear in the band between the probe's ends
    set bands [blocks::bands]
    set top [expr {$fine_range / $fastest}]
    set slope [expr {(1.0 / $slowest - $top) / ($bands - 1)}]

    if {$last eq ""} { set last [expr {$bands - 1}] }

    # Every run starts from the supply ramp, so the runs go side by side
    set runs {}
    for {set low $first} {$low <= $last} {incr low $group} {
        set high [expr {min($low + $group - 1, $last)}]
        set points {}
        for {set band $low} {$band <= $high} {incr band} {
            set order [expr {$band % 2 ? [lreverse $fines] : $fines}]
            foreach fine $order { lappend points [list $band $fine] }
        }
        set step [expr {($top + $low * $slope) / $fine_range / $steps / $step_margin}]

        set starts {}
        set windows {}
        set time [expr {$enable_at + $bias_wait}]
        foreach point $points {
            set period [expr {$top + [lindex $point 0] * $slope}]
            set length [expr {$low == $first && [llength $starts] < 2 ? $delay_cycles : $cycles}]
            set begin [blocks::round $time]
            lappend starts [expr {[llength $starts] ? $begin : $codes_at}]
            lappend windows [list [expr {$begin + $settle * $period}] \
                [expr {$begin + ($settle + $length + 1) * $period}]]
            set time [lindex $windows end 1]
        }

        set deck [blocks::deck bands_$low "oscillator bands $low to $high" $points $starts $time $step]
        lappend runs [list $low $deck $points $starts $windows]
    }
    bench::ngspice_all [lmap run $runs {lindex $run 1}]

    set table [dict create]
    set places [dict create]
    foreach run $runs {
        lassign $run low deck points starts windows
        set wave [file rootname $deck].txt
        foreach point $points window $windows hertz [blocks::frequencies $wave $windows] {
            dict set table {*}$point $hertz
            dict set places {*}$point [list $wave {*}$window]
        }

        # Phase lines of the first two windows meet one delay after the
        # code change, counted from the half-way point of the driver's input edge
        if {$low == $first} {
            lassign $windows before after
            lassign [bench::measure delay $wave --column v(tap0) --minus v(tap4) \
                --at [expr {[lindex $starts 1] + $edge / 2}] --before {*}$before --after {*}$after] delay
        }
    }
    return [list $table $places $delay]
}

# Band that the period line between the probe's ends puts nearest the
# target at fine 64, the middle of the fine range
proc blocks::guess {fastest slowest target} {
    variable fine_range
    set bands [blocks::bands]
    set top [expr {$fine_range / $fastest}]
    set slope [expr {(1.0 / $slowest - $top) / ($bands - 1)}]
    set band [expr {round((sqrt($fine_range) / $target - $top) / $slope)}]
    return [expr {max(0, min($bands - 1, $band))}]
}

# Frequency at any fine code on the parabola through the band's three codes
proc blocks::parabola {table band fine} {
    set f0 [dict get $table $band 0]
    set f64 [dict get $table $band 64]
    set f127 [dict get $table $band 127]
    set x $fine
    return [expr {$f0 * ($x - 64) * ($x - 127) / (64.0 * 127) \
                - $f64 * $x * ($x - 127) / (64.0 * 63) \
                + $f127 * $x * ($x - 64) / (127.0 * 63)}]
}

# Gain between fine 32 and 96, as the logic measures it
proc blocks::gain {table band} {
    expr {([blocks::parabola $table $band 96] - [blocks::parabola $table $band 32]) / 64.0}
}

# Band of the table whose fine range centre lies nearest the target
proc blocks::nearest {table target} {
    set best 0
    set distance inf
    foreach band [dict keys $table] {
        set centre [expr {([dict get $table $band 0] + [dict get $table $band 127]) / 2}]
        if {abs($centre - $target) < $distance} {
            set best $band
            set distance [expr {abs($centre - $target)}]
        }
    }
    return $best
}

# -----------------------------------------------------------------------------
# Samplers
# -----------------------------------------------------------------------------

# Input offset of one phase sampler, clocked through the kit buffer of the
# detector at 100 MHz. The inputs come through 5 kOhm, about the tap
# buffer's load resistor, around the taps' common mode, and ramp from minus
# the amplitude to plus the amplitude and back. Where the decisions do not
# turn within a tenth of the ramp, as at ff_cold where they turned over
# 3.0 mV of a 5.9 mV ramp, the amplitude grows fourfold, up to 48 mV.
proc blocks::sampler_threshold {common} {
    set vdd [bench::vdd]
    set cycles 40
    set period 10e-9
    set stop [expr {$cycles * $period}]
    set middle [expr {$stop / 2}]
    set reasons {}
    foreach amplitude {3e-3 12e-3 48e-3} {
        set low  [expr {$common - $amplitude / 2}]
        set high [expr {$common + $amplitude / 2}]
        set lines [list [bench::preamble] ".include [blocks::stdcells]" \
            "Vsupply VDD 0 $vdd" \
            "Vfref fref_source 0 pulse(0 $vdd 1n 100p 100p 4.9n $period)" \
            "Rfref fref_source fref 50" \
            "xfref fref 0 0 VDD VDD clock sky130_fd_sc_hd__clkbuf_4" \
            "Cclock clock 0 30f" \
            "Vp inp_source 0 pwl(0 $low $middle $high $stop $low)" \
            "Vn inn_source 0 pwl(0 $high $middle $low $stop $high)" \
            "Rp inp_source inp 5k" \
            "Rn inn_source inn 5k" \
            "xsampler clock inp inn q VDD 0 phase_sampler" \
            "Cq q 0 20f"]
        set name sampler_[expr {round($amplitude * 1e3)}]mv
        set wave [bench::transient $name "sampler threshold, ramp of +-[expr {$amplitude * 1e3}] mV" \
            $lines 20e-12 $stop "v(clock) v(inp_source) v(inn_source) v(q)"]
        set arguments [list threshold $wave --clock v(clock) --column v(inp_source) \
            --minus v(inn_source) --output v(q) --clock-level [expr {$vdd / 2}] \
            --output-level [expr {$vdd / 2}]]
        if {![catch {exec python3 [bench::path bench/measure.py] {*}$arguments 2>@1} volts]} {
            return [string trim $volts]
        }
        lappend reasons "+-[expr {$amplitude * 1e3}] mV: $volts"
    }
    bench::fail "sampler threshold undecided: [join $reasons {; }]"
}
