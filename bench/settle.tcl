# -----------------------------------------------------------------------------
# settle.tcl      frequency settling behind the closed bias filter
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] oscillator.tcl]

set vdd [bench::vdd]
set dir [bench::workdir]

# Run timing. The bypass opens once the bias has settled at ss_hot, and each
# code step is measured 50 ns later, in a window of 15 ns (3 periods of the
# slowest band at ss_hot).
set open_at   80e-9
set release   40e-9
set after     50e-9
set window    15e-9
set edge      50e-12
set steps     50
set top_hz    1.4e9

# Full-scale steps of each code, both signs
set points {{0 0} {63 0} {63 127} {0 127} {0 0}}

# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------

# The first point holds through the release, whose second window is also its
# own. Every later point starts with its code step.
set first [expr {$open_at + $release}]
set rows [list "# point band fine start stop (s)" \
    [format "point %d %d %.6e %.6e" {*}[lindex $points 0] $first [expr {$first + $window}]]]
set starts [list 0]
set time [expr {$first + $window + 5e-9}]
foreach point [lrange $points 1 end] {
    lappend starts $time
    set start [expr {$time + $after}]
    lappend rows [format "point %d %d %.6e %.6e" {*}$point $start [expr {$start + $window}]]
    set time [expr {$start + $window}]
}
lappend rows [format "release %.6e %.6e %.6e %.6e" [expr {$open_at - $window}] $open_at \
    $first [expr {$first + $window}]]
set stop [expr {$time + 1e-9}]
bench::write $dir/schedule.txt [join $rows \n]\n

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

# bias_gen, bias_filter and dco_core with the DCO bench's loads. The step is
# sized to the fastest ring of any corner, which the figures check below.
proc deck {name title bypass} {
    global points starts edge vdd steps top_hz stop
    set bands [lmap point $points {lindex $point 0}]
    set fines [lmap point $points {lindex $point 1}]
    set lines [oscillator::includes]
    lappend lines "" "Vcore VDD 0 {vdd}" "Vbias VDD_BIAS 0 {vdd}"

    lappend lines "" "* Enable and codes through 1 kOhm"
    lappend lines {*}[oscillator::inputs [oscillator::enable 1n 1.05n] \
        [lmap bit [oscillator::bits $oscillator::band_bits] {oscillator::bit_pwl $bands $starts $bit $edge}] \
        [lmap bit [oscillator::bits $oscillator::fine_bits] {oscillator::bit_pwl $fines $starts $bit $edge}]]

    lappend lines "" "* Bias, filter and oscillator" {*}[oscillator::core VDD_BIAS $bypass]
    lappend lines "" "* Sampler and clock buffer inputs" {*}[oscillator::loads]
    lappend lines ".option method=trap"
    set step [format %.4g [expr {1.0 / $top_hz / $steps}]]
    return [bench::transient_deck $name $title $lines $step $stop \
        "v(tap0) v(tap4) v(vbn) v(vbd) v(vbn_bias) v(vbd_bias)"]
}

# The held deck stands in for the closed line five time constants later.
# Both lines settle to the same DC level, because the switch's own well
# keeps leakage out of the resistor, and 6 us of a running ring would cost
# about 45 CPU-minutes a corner.
set closed [deck closed "settle bench, filter closed at [expr {$open_at * 1e9}] ns" \
    "pwl(0 $vdd $open_at $vdd [expr {$open_at + $edge}] 0)"]
set held [deck held "settle bench, bypass held" "dc $vdd"]
bench::ngspice_all [list $closed $held] 2

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

set closed_wave [file rootname $closed].txt
set held_wave [file rootname $held].txt
lassign [bench::measure settling $closed_wave $held_wave --column v(tap0) --minus v(tap4) \
    --schedule $dir/schedule.txt] error worst opening

set windows {}
foreach row $rows {
    if {[lindex $row 0] eq "point"} { lappend windows --window {*}[lrange $row 3 4] }
}
set fastest [tcl::mathfunc::max {*}[bench::measure frequency $held_wave --column v(tap0) \
    --minus v(tap4) {*}$windows]]
if {$fastest > $top_hz} {
    bench::fail "the ring runs at [format %.4g $fastest] Hz, beyond the time step"
}

bench::figure step_error_lsb     [format %.3f [expr {abs($error)}]]
bench::figure step_error_step    [expr {int($worst)}]
bench::figure bypass_release_lsb [format %.3f $opening]
