# -----------------------------------------------------------------------------
# counter.tcl     edge counter at the highest DCO frequency
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] oscillator.tcl]

set vdd      [bench::vdd]
set dir      [bench::workdir]

set enable   1e-9
set start    12e-9
set step     20e-12
set minimum  64

# The window holds 64 counts down to 800 MHz, which the oscillator must
# exceed at band 0 and fine 127 at every corner.
set stop     [expr {$start + ($minimum + 4) / 800e6}]

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

set taps   [lmap j {0 1 2 3 4 5 6 7} {string cat tap $j}]
set phases [lmap j {0 1 2 3 4 5 6 7} {string cat ph $j}]
set counts [lmap j {0 1 2 3 4} {string cat cnt $j}]

set lines [oscillator::includes]
lappend lines \
    ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
    ".include [bench::path spice/wires_top.spice]" \
    ".include [bench::path spice/vintap_detector.spice]" \
    "" "Vsupply VDD 0 $vdd"

# Every band bit low and every fine bit high, whatever the band width
lappend lines "" "* Enable and codes through 1 kOhm"
lappend lines {*}[oscillator::drive en [oscillator::enable $enable [expr {$enable + 50e-12}]]]
foreach port [bench::ports [bench::path spice/dco_core.spice] dco_core] {
    if {[regexp {^b\d+$} $port]} { lappend lines {*}[oscillator::drive $port 0] }
    if {[regexp {^f\d+$} $port]} { lappend lines {*}[oscillator::drive $port $vdd] }
}

lappend lines "" "* Oscillator" {*}[oscillator::core VDD]

# FREF stays low, so the samplers load the taps as in their reset phase
lappend lines "" "* Detector and output clock as in the analog top" \
    "Vfref fref_source 0 0" \
    "Rfref fref_source fref 50" \
    "xdetector fref ckb_p ckb_n vbn $taps $phases $counts VDD 0 vintap_detector" \
    "xclk_out cka_p cka_n vbn clk_out VDD 0 clock_buffer" \
    "Cclk_out clk_out 0 150f"

set vectors [list v(xdetector.dclk) v(xdetector.dclk_b)]
foreach bit {0 1 2 3 4} { lappend vectors v(xdetector.c$bit) }
set wave [bench::transient counter "edge counter at band 0, fine 127" $lines $step $stop \
    [join $vectors]]

# -----------------------------------------------------------------------------
# Count steps
# -----------------------------------------------------------------------------

# Each count is read at the rising edge of dclk_b, which clocks the retime
# flop, a clock-to-output delay before the count registers take it.
set script [bench::path bench/detector.py]
set bits [lmap bit {0 1 2 3 4} {format v(xdetector.c%d) $bit}]
if {[catch {exec python3 $script count $wave --clock v(xdetector.dclk) --sample v(xdetector.dclk_b) \
        --level [expr {$vdd / 2}] --start $start --minimum $minimum --bits {*}$bits 2>@1} result]} {
    bench::fail "detector.py: $result"
}
set numbers [split [string trim $result] \n]
if {[llength $numbers] != 4} { bench::fail "detector.py gave '$result'" }
foreach number $numbers {
    if {![string is double -strict $number]} { bench::fail "detector.py gave '$number'" }
}
lassign $numbers steps misses settle hertz

bench::figure count_steps [expr {int($steps)}]
bench::figure count_misses [expr {int($misses)}]
bench::figure count_settle_ui [format %.3f $settle]
bench::figure counter_frequency_mhz [format %.1f [expr {$hertz / 1e6}]]
