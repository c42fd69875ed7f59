# -----------------------------------------------------------------------------
# arrival.tcl     FREF arrival sweep through the phase detector
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set vdd    [bench::vdd]
set dir    [bench::workdir]
set period 10e-9
set cycles 136
set skip   6

# Tap levels of the oscillator's tap buffers
set common 1.30
set swing  0.25

set vvp [bench::path build/rtl/vintap_capture_cosim.vvp]
if {![file exists $vvp]} { bench::fail "missing $vvp; run make rtl" }

# The oscillator runs 1/64 of its period faster than N times FREF, so FREF
# arrives 1/64 period earlier in every cycle and 128 cycles sweep two periods.
proc sweep {word} {
    global vdd dir period cycles common swing vvp
    set ratio [expr {$word + 1.0 / 64}]
    set frequency [expr {$ratio / $period}]
    set ui [expr {1.0 / $frequency}]
    set name arrival_n$word

    set lines [list "* VINTAP FREF arrival sweep, N = $word" \
        ".include [bench::header]" \
        ".include [bench::netlist]" \
        ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
        ".include [bench::path spice/wires_top.spice]" \
        ".include [bench::path spice/vintap_detector.spice]" \
        "" \
        "Vsupply VDD 0 $vdd" \
        "xbias VDD vbn vbd VDD 0 bias_gen"]

    # Taps through the tap buffers' output resistance
    lappend lines "" "* Taps"
    for {set tap 0} {$tap < 8} {incr tap} {
        set lag [expr {-45.0 * $tap}]
        lappend lines "Vtap$tap source$tap 0 sin($common $swing $frequency 0 0 $lag)" \
            "Rtap$tap source$tap tap$tap 2k"
    }
    lappend lines "Vck_p ck_source_p 0 sin($common $swing $frequency 0 0 0)" \
        "Rck_p ck_source_p ck_p 2k" \
        "Vck_n ck_source_n 0 sin($common $swing $frequency 0 0 180)" \
        "Rck_n ck_source_n ck_n 2k"

    set taps [lmap j {0 1 2 3 4 5 6 7} {string cat tap $j}]
    set phases [lmap j {0 1 2 3 4 5 6 7} {string cat ph $j}]
    set counts [lmap j {0 1 2 3 4} {string cat cnt $j}]
    set rv [lmap j {0 1 2 3 4 5 6 7 8} {string cat rv $j}]
    set rv_levels [lmap j {0 1 2 3 4 5 6 7 8} {string cat rv_level $j}]
    set weights [lmap j {0 1 2 3 4 5 6 7 8} {format "v(rv_level%d)*%g" $j [expr {(1 << $j) / 16.0}]}]
    set start [expr {$period + 1e-9}]

    lappend lines "" "* Reference through 50 ohm" \
        "Vfref fref_source 0 pulse(0 $vdd $start 100p 100p [expr {$period / 2 - 100e-12}] $period)" \
        "Rfref fref_source fref 50" \
        "Vreset reset 0 pwl(0 0 15n 0 15.1n $vdd)" \
        "" \
        "xdetector fref ck_p ck_n vbn $taps $phases $counts VDD 0 vintap_detector" \
        "" \
        "* Count and code combination of the logic" \
        "ainputs \[fref reset $phases $counts\] \[fref_d reset_d [lmap j $phases {string cat $j _d}] [lmap j $counts {string cat $j _d}]\] threshold" \
        ".model threshold adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1p fall_delay=1p)" \
        "acapture \[fref_d reset_d [lmap j $phases {string cat $j _d}] [lmap j $counts {string cat $j _d}]\] \[$rv\] null capture" \
        ".model capture d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=300p" \
        "alevels \[$rv\] \[$rv_levels\] level" \
        ".model level dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran [expr {$ui / 50}] [expr {($cycles + 1.5) * $period}] 0 [expr {$ui / 50}]" \
        "let rv = [join $weights +]" \
        "wrdata $dir/$name.txt v(fref) rv" \
        ".endc" \
        ".end"
    bench::ngspice [bench::write $dir/$name.cir [join $lines \n]\n]
    return $ratio
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

foreach word {8 4} {
    set ratio [sweep $word]
    lassign [bench::measure jumps $dir/arrival_n$word.txt --ref v(fref) --phase rv \
        --ratio $ratio --skip $skip --ref-level [expr {$vdd / 2}]] count
    bench::figure whole_cycle_jumps $count
}
