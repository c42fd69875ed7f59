# -----------------------------------------------------------------------------
# arrival.tcl     FREF arrival sweep through the phase detector
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set vdd    [bench::vdd]
set dir    [bench::workdir]
set period 10e-9
set words  {4 5 6 7 8}

# Four cycles settle the replica path and give the capture logic its two
# captures. On the sweeps at tt every N read no jump and the same retiming
# code with three cycles skipped, and one jump with two.
set skip   4

# Sweep resolution in steps a DCO period, and periods swept. Sign-off runs
# one period in 1/32 steps at every N to stay within the CI time; make
# arrival-full sets 64 and 2 through the environment.
set resolution [expr {[info exists ::env(ARRIVAL_RESOLUTION)] ? $::env(ARRIVAL_RESOLUTION) : 32}]
set periods    [expr {[info exists ::env(ARRIVAL_PERIODS)] ? $::env(ARRIVAL_PERIODS) : 1}]
if {![string is integer -strict $resolution] || $resolution < 8 ||
    ![string is integer -strict $periods] || $periods < 1} {
    bench::fail "sweep of $periods periods in 1/$resolution steps"
}
set steps  [expr {$resolution * $periods}]
set cycles [expr {$skip + $steps + 1}]

# Tap levels of the oscillator's tap buffers
set common 1.30
set swing  0.25

# Time steps a DCO period at most, and the relative tolerance. The taps
# behind 2 kOhm are stiff nodes, and at 15 steps a period the sampler code
# stepped back near code edges. At 25 steps the code and count sequences of
# a 76-cycle sweep at N = 4 equal those at 50 steps, also at 3e-3.
set points 25
set reltol 3e-3

# Reset of the capture logic
set release 15.1e-9

# -----------------------------------------------------------------------------
# Capture logic
# -----------------------------------------------------------------------------

# The capture wrapper runs in Icarus on the sampler code and count read at
# every FREF falling edge of the transient. Its outputs feed nothing back, so
# this equals co-simulation in d_cosim, which triples the time points of the
# transient (every XSPICE bridge does). The replay module wires the wrapper
# by position, so its vector widths are checked against the source.
set wrapper [bench::read [bench::path rtl/vintap_capture_cosim.sv]]
if {![regexp {input\s+logic\s+\[0:14\]\s+din\M} $wrapper] ||
    ![regexp {output\s+logic\s+\[0:8\]\s+dout\M} $wrapper]} {
    bench::fail "vintap_capture_cosim no longer has din\[0:14\] and dout\[0:8\]"
}

set replay $dir/arrival_replay.vvp
set sources [lmap file {rtl/vintap_pkg.sv rtl/vintap_capture.sv rtl/vintap_capture_cosim.sv
                        bench/arrival_replay.sv} {bench::path $file}]
if {[catch {exec iverilog -g2012 -I [bench::path rtl] -s arrival_replay -o $replay \
        {*}$sources 2>@1} result]} {
    bench::fail "iverilog: $result"
}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

# Deck of one word: the oscillator runs one sweep step of its period faster
# than N times FREF, so FREF arrives one step later in DCO phase every
# cycle. Returns the ratio of the two.
proc sweep {word} {
    global vdd dir period cycles common swing points reltol resolution
    set ratio [expr {$word + 1.0 / $resolution}]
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
    set start [expr {$period + 1e-9}]

    lappend lines "" "* Reference through 50 ohm" \
        "Vfref fref_source 0 pulse(0 $vdd $start 100p 100p [expr {$period / 2 - 100e-12}] $period)" \
        "Rfref fref_source fref 50" \
        "" \
        "xdetector fref ck_p ck_n vbn $taps $phases $counts VDD 0 vintap_detector" \
        "" \
        ".options reltol=$reltol" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran [expr {$ui / $points}] [expr {($cycles + 1.5) * $period}] 0 [expr {$ui / $points}]" \
        "wrdata $dir/$name.txt v(fref) [lmap j [concat $phases $counts] {string cat v( $j )}]" \
        ".endc" \
        ".end"
    bench::write $dir/$name.cir [join $lines \n]\n
    return $ratio
}

# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

set phases [lmap j {0 1 2 3 4 5 6 7} {format v(ph%d) $j}]
set counts [lmap j {0 1 2 3 4} {format v(cnt%d) $j}]

# Total phase of the capture logic, replayed from the sweep of one word
proc capture {word} {
    global dir vdd release replay phases counts
    set wave $dir/arrival_n$word.txt
    bench::detector 1 stimulus $wave --ref v(fref) --phases {*}$phases --counts {*}$counts \
        --level [expr {$vdd / 2}] --release $release --out $dir/stimulus_n$word.txt
    if {[catch {exec vvp -n $replay +stimulus=$dir/stimulus_n$word.txt \
            +result=$dir/capture_n$word.txt 2>@1} result]} {
        bench::fail "vvp: $result"
    }
    return $dir/capture_n$word.txt
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# The replica path's coupling capacitors settle over the first cycles after
# FREF starts, and the capture logic needs two captures for its prediction.
bench::figure sweep_steps_per_period $resolution
bench::figure sweep_periods $periods
set ratios [lmap word $words {sweep $word}]
bench::ngspice_all [lmap word $words {string cat $dir/arrival_n $word .cir}]
foreach word $words ratio $ratios {
    set wave $dir/arrival_n$word.txt
    set level [expr {$vdd / 2}]
    lassign [bench::detector 1 jumps $wave --ref v(fref) --result [capture $word] --ratio $ratio \
        --skip $skip --level $level] count
    lassign [bench::detector 4 retime $wave --ref v(fref) --phases {*}$phases --counts {*}$counts \
        --word $word --level $level --skip $skip] lowest highest odd bubbles
    bench::figure whole_cycle_jumps [expr {int($count)}]
    bench::figure retime_code_min [format %.2f $lowest]
    bench::figure retime_code_max [format %.2f $highest]
    bench::figure count_odd_steps [expr {int($odd)}]
    bench::figure sampler_bubbles [expr {int($bubbles)}]
}
