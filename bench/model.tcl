# -----------------------------------------------------------------------------
# model.tcl       block measurements, loop model and transistor loop
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] loop_lib.tcl]

set mode [expr {$argc ? [lindex $argv 0] : "model"}]
if {$mode ni {model loop}} { bench::fail "usage: tclsh bench/model.tcl ?model|loop?" }

set word    8
set target  [expr {$word * 100e6}]
set vdd     [bench::vdd]
set dir     [bench::workdir]
set ui      [expr {1.0 / $target}]


# -----------------------------------------------------------------------------
# Package constants
# -----------------------------------------------------------------------------

proc constant {name} {
    set text [bench::read [bench::path rtl/vintap_pkg.sv]]
    if {![regexp "localparam\\s+\[^;=\]*\\m$name\\s*=\\s*(\\d+)\\s*;" $text -> value]} {
        bench::fail "no constant $name in rtl/vintap_pkg.sv"
    }
    return $value
}

# gain_count that the logic would measure at a DCO gain of hertz per code
proc gain_count {hertz} {
    set span [expr {[constant GAIN_FINE_HIGH] - [constant GAIN_FINE_LOW]}]
    return [expr {round($hertz * $span * 8 * [constant GAIN_CYCLES] * $loop::period)}]
}

# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------

bench::stage "block stage"
set probe [blocks::probe]
set bands [blocks::bands]
set fastest [dict get $probe fastest]
set slowest [dict get $probe slowest]

# The model's figures need every band. The loop run's model starts at its
# preset band, so the loop bench measures only the eight bands around the
# target and leaves the rest of the table out.
if {$mode eq "model"} {
    lassign [blocks::band_table $fastest $slowest] table places delay
} else {
    set low [expr {max(0, min($bands - 8, [blocks::guess $fastest $slowest $target] - 3))}]
    lassign [blocks::band_table $fastest $slowest $low [expr {$low + 7}]] table places delay
}

set rows {}
foreach band [lsort -integer [dict keys $table]] {
    set row [lmap fine {0 64 127} {dict get $table $band $fine}]
    lappend rows "$band [join $row] [blocks::gain $table $band]"
}

# The gain column is the slope from fine 32 to 96 of the parabola through
# the three measured codes
bench::write $dir/bands.txt "# band f0 f64 f127 gain (Hz)\n[join $rows \n]\n"

# Sampler offsets at the band nearest the target, fine 64, at the sampler's
# own threshold
set near [blocks::nearest $table $target]
lassign [dict get $places $near 64] wave first last
lassign [bench::measure mean $wave --column v(tap0) --start $first --stop $last] common
set threshold [blocks::sampler_threshold $common]
set offsets [bench::measure offsets $wave --taps {*}[blocks::taps] --start $first --stop $last \
    --level=$threshold]

# Fixed point, because argparse takes a word such as -1e-05 for an option
set offsets [lmap offset $offsets {format %.8f $offset}]

# Ring noise at the same band and code. The loop bench compares a noiseless
# model run, so it leaves the noise at zero.
source [bench::path bench/ring_noise.tcl]

# The known-answer check of the noise method runs where the jitter row is
# judged, at tt
if {$mode eq "model"} {
    set noise [ring_noise::measure ring $near 64 [dict get $table $near 64] \
        [expr {[bench::corner] eq "tt"}]]
} else {
    set noise [dict create frequency_hz [dict get $table $near 64]]
    foreach group $ring_noise::groups {
        dict set noise ${group}_white 0
        dict set noise ${group}_flicker 0
    }
}

# The code reaches the drivers one clock-to-output after the FREF edge
set driver_delay [expr {$delay + $loop::clock_to_output}]

proc write_corner {path bands_file} {
    global offsets noise probe driver_delay mode
    set arguments [list $path --corner [bench::corner] --bands $bands_file --offsets {*}$offsets \
        --noise-frequency [dict get $noise frequency_hz] \
        {*}[concat {*}[lmap group $ring_noise::groups {
            list --noise-group $group [dict get $noise ${group}_white] [dict get $noise ${group}_flicker]
        }]] \
        --bias-start [dict get $probe bias_start] \
        --dco-start [dict get $probe dco_start] \
        --driver-delay $driver_delay]
    if {[dict exists $noise bias_corner_hz] && [dict get $noise bias_corner_hz] > 0} {
        lappend arguments --noise-corner bias [dict get $noise bias_corner_hz]
    }
    if {$mode eq "loop"} { lappend arguments --partial }
    if {[catch {exec python3 [bench::path model/corner.py] {*}$arguments 2>@1} message]} {
        bench::fail "corner file: $message"
    }
    return $path
}
set corner [write_corner $dir/corner.json $dir/bands.txt]

bench::figure bias_start_ns   [format %.2f [expr {[dict get $probe bias_start] * 1e9}]]
bench::figure dco_start_ns    [format %.2f [expr {[dict get $probe dco_start] * 1e9}]]
bench::figure driver_delay_ns [format %.3f [expr {$driver_delay * 1e9}]]
bench::figure sampler_threshold_mv [format %.3f [expr {$threshold * 1e3}]]

# Ring noise by source group, its transfers by both methods and the
# known-answer check of the two methods
if {$mode eq "model"} {
    foreach {name value} [dict get $noise figures] {
        if {$name eq "noise_method_db"} {
            bench::figure $name $value
        } else {
            bench::figure ring_$name $value
        }
    }
}

# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

# Every line of the model must be a figure, so nothing it says is lost. It
# runs on one thread, as bench/lib.tcl sets for every script.
proc model {args} {
    global corner
    if {[catch {exec python3 [bench::path model/run.py] --corner $corner {*}$args 2>@1} output]} {
        bench::fail "model: $output"
    }
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp "^\\s*(\[A-Za-z_\]\[A-Za-z0-9_\]*)\\s*=\\s*($number)\\s*$" $line -> name value]} {
            bench::fail "model printed '$line'"
        }
        lappend figures $name $value
    }
    if {![llength $figures]} { bench::fail "model printed nothing" }
    return $figures
}

if {$mode eq "model"} {
    bench::stage "model"
    foreach {name value} [model] { bench::figure $name $value }
    bench::stage ""
    exit 0
}

# Loop bench
bench::stage "preset run"
source [bench::path bench/loop_run.tcl]
bench::stage ""
