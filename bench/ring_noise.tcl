# -----------------------------------------------------------------------------
# ring_noise.tcl  ring phase noise from charge kicks and .noise
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] oscillator.tcl]
package require json

namespace eval ring_noise {
    variable kicks   16        ;# charge kicks in one transient
    variable spacing 4         ;# ring periods between kicks
    variable charge  1e-15     ;# C, about 5% of a ring node's swing charge
    variable width   10e-12    ;# half width of the triangular kick
    variable steps   200       ;# time steps a ring period
    variable settle  40e-9     ;# bias and ring settle before the first kick
    variable points  8         ;# bias points through the cycle
    variable nodes   {p0 p1 p2 p3 n0 n1 n2 n3}
    # nodes fed by the tail and bias current sources, for signed transfers
    variable sources {vbn xdco.vfine xdco.vlatch
                      xdco.xstage0.tail xdco.xstage1.tail xdco.xstage2.tail xdco.xstage3.tail
                      xdco.xstage0.latch xdco.xstage1.latch xdco.xstage2.latch xdco.xstage3.latch}
}

# -----------------------------------------------------------------------------
# Circuit
# -----------------------------------------------------------------------------

# Every band and fine port of dco_core held at its code through 1 kOhm, so
# the deck follows the ring's band width. The enable ramps up in a transient
# and stands high for an operating point.
proc ring_noise::codes {band fine {enable ramp}} {
    set vdd [bench::vdd]
    set level [expr {$enable eq "ramp" ? [oscillator::enable 1n 1.05n] : "dc $vdd"}]
    set lines [oscillator::drive en $level]
    foreach port [bench::ports [bench::path spice/dco_core.spice] dco_core] {
        if {[regexp {^b(\d+)$} $port -> bit]} {
            lappend lines {*}[oscillator::drive $port [expr {(($band >> $bit) & 1) * $vdd}]]
        } elseif {[regexp {^f(\d+)$} $port -> bit]} {
            lappend lines {*}[oscillator::drive $port [expr {(($fine >> $bit) & 1) * $vdd}]]
        }
    }
    return $lines
}

# Bias and ring with the loads of the DCO bench: two sampler input devices on
# every tap and one clock_buffer input device on every clock output
proc ring_noise::circuit {band fine {enable ramp}} {
    set lines [oscillator::includes]
    lappend lines "" "Vcore VDD 0 [bench::vdd]" "Vbias VDD_BIAS 0 [bench::vdd]"
    lappend lines "" "* Codes" {*}[ring_noise::codes $band $fine $enable]
    lappend lines "" "* Oscillator" {*}[oscillator::core VDD_BIAS]
    lappend lines "" "* Loads" {*}[oscillator::loads]
    return $lines
}

proc ring_noise::vectors {} {
    variable nodes
    return [lmap node $nodes {string cat "v(xdco." $node ")"}]
}

# -----------------------------------------------------------------------------
# Kicked transient
# -----------------------------------------------------------------------------

# Kick times: one every spacing periods plus a fraction of a period taken
# in bit-reversed order, so the phases cover the cycle however far the
# ring's frequency lies from the expected one. An even train (spacing plus
# 1/kicks) pulled the ring at ff_cold until every kick fell at one phase.
proc ring_noise::kick_times {period} {
    variable kicks
    variable spacing
    variable settle
    set bits [expr {int(round(log($kicks) / log(2)))}]
    if {(1 << $bits) != $kicks} { bench::fail "kick count $kicks is not a power of two" }
    set times {}
    for {set kick 0} {$kick < $kicks} {incr kick} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($kick >> $bit) & 1)}]
        }
        lappend times [expr {$settle + ($kick * $spacing + double($reversed) / $kicks) * $period}]
    }
    return $times
}

proc ring_noise::kick_source {times} {
    variable charge
    variable width
    set peak [expr {$charge / $width}]
    set pwl [list 0 0]
    foreach time $times {
        lappend pwl [format %.6e [expr {$time - $width}]] 0 [format %.6e $time] $peak \
            [format %.6e [expr {$time + $width}]] 0
    }
    return "Ikick 0 xdco.p0 pwl([join $pwl])"
}

# Sensitivity curve and bias points of the ring at band and fine; the
# frequency expected there sizes the step and the kick spacing. This deck
# holds its codes through 1 kOhm and can run a few % off the band table's
# frequency, so where the kick phases leave a gap the train is run once
# more on the ring period that the first one measured.
proc ring_noise::kicked {name band fine frequency {again 1}} {
    variable spacing
    variable charge
    variable steps
    variable points
    set period [expr {1.0 / $frequency}]
    set times [ring_noise::kick_times $period]
    set stop [expr {[lindex $times end] + ($spacing + 1) * $period}]
    set circuit [ring_noise::circuit $band $fine]
    lappend circuit "" "* Charge kicks on ring node p0" [ring_noise::kick_source $times] \
        ".option method=trap"
    set wave [bench::transient $name "ring noise, kicked ring at band $band fine $fine" \
        $circuit [expr {$period / $steps}] $stop [join [ring_noise::vectors]]]

    set dir [bench::workdir]
    set script [bench::path model/ring_noise.py]
    set vectors [join [ring_noise::vectors] ,]
    if {[catch {exec python3 $script kicks $wave --kicks [join $times ,] --charge $charge \
            --nodes $vectors --period $period --points $points --out $dir/$name.json 2>@1} \
            result options]} {
        set code [dict get $options -errorcode]
        if {$again && [lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 3
                && [regexp -line {^ring_period_s = (\S+)$} $result -> measured]
                && [string is double -strict $measured]} {
            regexp -line {^ring_noise: (.*)$} $result -> why
            puts "ring noise, kicks again on the measured period: $why"
            return [ring_noise::kicked ${name}_again $band $fine [expr {1.0 / $measured}] 0]
        }
        bench::fail "ring sensitivity: $result"
    }
    return [list $dir/$name.json $result]
}

# -----------------------------------------------------------------------------
# Noise at the bias points
# -----------------------------------------------------------------------------

# Ring nodes held at their voltages of one phase, and the noise currents into
# them summed through CCVS with the sensitivity of each node as transresistance.
# The default solver is used, because KLU breaks .noise. An AC current into
# each tail and bias node then gives the signed transfer to the same sum.
proc ring_noise::point_deck {name band fine point} {
    variable nodes
    variable sources
    set dir [bench::workdir]
    set lines [list "* ring noise, bias point [format %.4f [dict get $point phase]]" \
        {*}[ring_noise::circuit $band $fine high] "" "* Ring nodes held at the bias point"]
    set index 0
    foreach node $nodes {
        set vector "v(xdco.$node)"
        set voltage [dict get $point voltages $vector]
        set weight [dict get $point weights $vector]
        set ac [expr {$index ? "" : " ac 1"}]
        set low [expr {$index ? "sum$index" : "0"}]
        lappend lines "Vhold_$node xdco.$node 0 dc [format %.6f $voltage]$ac" \
            "Hsum_$node sum[expr {$index + 1}] $low Vhold_$node [format %.6e $weight]"
        incr index
    }

    lappend lines "" "* Signed transfers"
    set controls {}
    foreach source $sources {
        set label [ring_noise::label $source]
        lappend lines "Iinject_$label 0 $source dc 0 ac 0"
        lappend controls "alter @iinject_$label\[acmag\] = 1" "ac lin 1 1k 1k" \
            "let transfer = real(v(sum$index))" "echo transfer_$label = \$&transfer" \
            "alter @iinject_$label\[acmag\] = 0"
    }
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "noise v(sum$index) Vhold_[lindex $nodes 0] dec 5 1k 1g" \
        "setplot noise1" "wrdata $dir/$name.txt onoise_spectrum" \
        "alter @vhold_[lindex $nodes 0]\[acmag\] = 0" {*}$controls ".endc" ".end"
    set log [bench::ngspice [bench::write $dir/$name.cir [join $lines \n]\n]]

    set rows {}
    foreach source $sources {
        set label [ring_noise::label $source]
        if {![regexp -line "^transfer_$label = (\\S+)\\s*$" $log -> value]
                || ![string is double -strict $value]} {
            bench::fail "$name: no transfer from $source"
        }
        lappend rows "$label $value"
    }
    bench::write $dir/$name.transfer [join $rows \n]\n
    return $dir/$name.txt
}

# Short name of a source node: vbn, vfine, tail0, latch3
proc ring_noise::label {source} {
    if {[regexp {xstage(\d+)\.(\w+)$} $source -> stage part]} { return $part$stage }
    return [lindex [split $source .] end]
}

# Frequency noise of the ring at band and fine as a dict: frequency_hz,
# white_hz2_per_hz, flicker_hz3 (signs of the tail and bias paths kept),
# flicker_bound_hz3 (coherent bound), flicker_explained and
# phase_noise_1mhz_dbc. These are estimates from simulated device noise,
# because ngspice devices are silent in transient.
proc ring_noise::measure {name band fine frequency} {
    lassign [ring_noise::kicked ${name}_kicks $band $fine $frequency] isf log
    set data [ring_noise::json $isf]
    set spectra {}
    set index 0
    foreach point [dict get $data points] {
        lappend spectra [ring_noise::point_deck ${name}_point$index $band $fine $point]
        incr index
    }
    set script [bench::path model/ring_noise.py]
    if {[catch {exec python3 $script combine $isf {*}$spectra 2>@1} result]} {
        bench::fail "ring noise: $result"
    }
    set values {}
    foreach line [split "$log\n$result" \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} { dict set values $key $value }
    }
    foreach key {frequency_hz white_hz2_per_hz flicker_hz3 phase_noise_1mhz_dbc} {
        if {![dict exists $values $key]} { bench::fail "ring noise gave no $key" }
    }
    return $values
}

# The sensitivity file as a Tcl dict
proc ring_noise::json {path} {
    if {[catch {json::json2dict [bench::read $path]} data]} {
        bench::fail "reading $path: $data"
    }
    return $data
}
