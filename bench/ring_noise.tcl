# -----------------------------------------------------------------------------
# ring_noise.tcl  ring phase noise by source group
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] oscillator.tcl]
package require json

# The kicked decks take 100 steps a ring period, not the 200 usual for
# jitter. At tt, band 9 they moved the switching group's terms by 0.2 dB and
# the known-answer check by 0.3 dB against 200, and took 40 s less.
namespace eval ring_noise {
    variable kicks   16        ;# charge kicks in one transient
    variable spacing 4         ;# ring periods between kicks
    variable charge  1e-15     ;# C, about 5% of a ring node's swing charge
    variable width   10e-12    ;# half width of the triangular kick
    variable steps   100       ;# time steps a ring period
    variable settle  20e-9     ;# ring start before the first kick, the lines held
    variable start   10e-15    ;# C, a kick at 2 ns that starts the ring
    variable points  8         ;# bias points through the cycle
    variable nodes   {p0 p1 p2 p3 n0 n1 n2 n3}
    variable groups  {switching tails mirrors bias}

    # Staircase of the slow sources
    variable step_current 1e-6     ;# A into a line or tail node, about 0.5% of a tail
    variable step_edge    0.5e-9
    variable step_settle  20e-9    ;# bias lines settle after a step
    variable step_cycles  8        ;# ring periods a window, about 10 ns at 800 MHz
    variable step_steps   50       ;# time steps a ring period, as for frequency
    variable step_start   70e-9    ;# first window, the ring within 10 kHz at ss_hot

    # Kit resistor of the known-answer check, at an inner node of the first
    # stage in the tails deck alone. About 570 kOhm, so it draws well under
    # 1% of the tail current there.
    variable known "sky130_fd_pr__res_xhigh_po_0p35 L=100"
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

# Bias, bias filter and ring with the loads of the DCO bench: two sampler
# input devices on every tap and one clock_buffer input device on every clock
# output. The transients run with the bypass on, so that a step on a line
# settles in ns and the transfer per volt of the line at the tail gates is
# the same. The noise decks run with the filter closed, as in lock, so that
# bias_gen reaches the tails through it and its own resistors are counted.
proc ring_noise::circuit {band fine {enable ramp}} {
    set vdd [bench::vdd]
    set bypass [expr {$enable eq "ramp" ? "dc $vdd" : "dc 0"}]
    set lines [oscillator::includes]
    lappend lines "" "Vcore VDD 0 $vdd" "Vbias VDD_BIAS 0 $vdd"
    lappend lines "" "* Codes" {*}[ring_noise::codes $band $fine $enable]
    lappend lines "" "* Oscillator" {*}[oscillator::core VDD_BIAS $bypass]
    lappend lines "" "* Loads" {*}[oscillator::loads]
    return $lines
}

proc ring_noise::vectors {} {
    variable nodes
    return [lmap node $nodes {string cat "v(xdco." $node ")"}]
}

# Netlists that the source groups are read from
proc ring_noise::netlists {} {
    return [list [bench::netlist] [bench::path spice/dco_core.spice]]
}

# Source nodes as a dict of deck node names: lines (gate lines of the stage
# tails), upstream (bias_gen's other outputs) and tails (inner nodes of the
# first stage), with every stage and the inner net names
proc ring_noise::sources {} {
    variable nodes
    set script [bench::path model/ring_noise.py]
    if {[catch {exec python3 $script sources {*}[ring_noise::netlists] \
            --nodes [join $nodes ,] 2>@1} result]} {
        bench::fail "ring noise sources: $result"
    }
    set sources [dict create lines {} upstream {} tails {} stages {} inner {}]
    foreach line [split [string trim $result] \n] {
        if {![regexp {^(lines|upstream|tails|stages|inner) (\S+)$} $line -> kind name]} {
            bench::fail "ring noise sources gave '$line'"
        }
        dict lappend sources $kind $name
    }
    foreach kind {lines tails stages inner} {
        if {![llength [dict get $sources $kind]]} { bench::fail "ring noise found no $kind" }
    }
    return $sources
}

# The known-answer resistor from an inner node of the first stage to ground
proc ring_noise::known_resistor {sources} {
    variable known
    return "Xknown [lindex [dict get $sources tails] 0] 0 0 $known"
}

# -----------------------------------------------------------------------------
# Direct transfers of the slow sources
# -----------------------------------------------------------------------------

# One transient at band and fine: a small current into every line and into
# the inner nodes of the first stage, positive then negative, one source
# after the other, with base windows at both ends and half-way. The other
# stages are equal, so their transfers are taken from the first. At ss_hot
# the ring was still settling by 65 kHz after 50 ns, and a base drawn
# straight from end to end read vfine's two signs 31% apart.
#
# Each window opens 20 ns after its step. With the filter's capacitors on
# the bypassed lines, vbn recovers from a step with a time constant of 6 ns
# at tt, and 6 ns read vbn's signs 27% apart and carried 0.27 mV of vbn's
# tail into vfine's window.
proc ring_noise::stepped {name band fine frequency sources} {
    variable step_current
    variable step_edge
    variable step_settle
    variable step_cycles
    variable step_steps
    variable step_start

    set targets [concat [dict get $sources lines] [dict get $sources upstream] [dict get $sources tails]]
    set step_window [expr {$step_cycles / double($frequency)}]
    set time $step_start
    set rows [list "base 0 [format %.6e $time] [format %.6e [expr {$time + $step_window}]]"]
    set time [expr {$time + $step_window}]
    set levels {}
    set middle [expr {[llength $targets] / 2}]
    foreach target $targets {
        if {[incr middle -1] == -1} {
            set start [expr {$time + $step_settle}]
            set time [expr {$start + $step_window}]
            lappend rows "base 0 [format %.6e $start] [format %.6e $time]"
        }
        set label [ring_noise::label $target]
        set vector [expr {$target in [dict get $sources tails] ? "" : " v($target)"}]
        set pwl [list 0 0]
        foreach sign {1 -1} {
            set current [expr {$sign * $step_current}]
            set previous [lindex $pwl end]
            lappend pwl [format %.6e $time] $previous [format %.6e [expr {$time + $step_edge}]] $current
            set start [expr {$time + $step_settle}]
            set time [expr {$start + $step_window}]
            lappend rows "$label $current [format %.6e $start] [format %.6e $time]$vector"
        }
        lappend pwl [format %.6e $time] [lindex $pwl end] [format %.6e [expr {$time + $step_edge}]] 0
        lappend levels "Istep_$label 0 $target pwl([join $pwl])"
    }
    set start [expr {$time + $step_settle}]
    set time [expr {$start + $step_window}]
    lappend rows "base 0 [format %.6e $start] [format %.6e $time]"

    set dir [bench::workdir]
    bench::write $dir/$name.schedule "# source current start stop vector\n[join $rows \n]\n"
    set circuit [ring_noise::circuit $band $fine]
    lappend circuit "" "* Steps into the slow sources" {*}$levels ".option method=trap"
    set lines [concat [dict get $sources lines] [dict get $sources upstream]]
    set vectors [list v(xdco.p0) {*}[lmap target $lines {string cat v( $target )}]]
    set period [expr {1.0 / $frequency}]
    set wave [bench::transient $name "ring noise, slow sources stepped at band $band fine $fine" \
        $circuit [expr {$period / $step_steps}] $time [join $vectors]]

    set script [bench::path model/ring_noise.py]
    if {[catch {exec python3 $script steps $wave --schedule $dir/$name.schedule \
            --node v(xdco.p0) --out $dir/$name.json 2>@1} result]} {
        bench::fail "ring noise steps: $result"
    }
    return [list $dir/$name.json $result]
}

# -----------------------------------------------------------------------------
# Noise of the slow sources
# -----------------------------------------------------------------------------

# The ring at its DC point with the enable high. The lines deck weights each
# stage gate line by its transfer (Hz per V) and sums them, so that a source
# seen on several lines, such as bias_gen's core on vbn and vbd, adds in
# amplitude. The tails deck shorts every stage's inner nodes to ground for
# AC through a 1 F capacitor, which leaves the DC point alone, and weights
# the current of each by the first stage's transfer (Hz per A). The default
# solver is used, because KLU breaks .noise.
proc ring_noise::slow_deck {name band fine kind sources transfers} {
    set dir [bench::workdir]
    set lines [list "* ring noise, slow sources on the $kind" {*}[ring_noise::circuit $band $fine high]]
    if {$kind eq "tails"} { lappend lines [ring_noise::known_resistor $sources] }
    lappend lines "" "* Weighted sum" "Vprobe probe 0 dc 0 ac 1" "Rprobe probe 0 1k"
    set index 0
    if {$kind eq "lines"} {
        foreach line [dict get $sources lines] {
            set weight [dict get $transfers [ring_noise::label $line] hz_per_v]
            set low [expr {$index ? "sum$index" : "0"}]
            lappend lines "Eweight_$index sum[incr index] $low $line 0 [format %.6e $weight]"
        }
    } else {
        set inner [dict get $sources inner]
        foreach stage [dict get $sources stages] {
            foreach net $inner tail [dict get $sources tails] {
                set weight [dict get $transfers [ring_noise::label $tail] hz_per_a]
                set low [expr {$index ? "sum$index" : "0"}]
                lappend lines "Vshort_$index xdco.$stage.$net short$index 0" "Cshort_$index short$index 0 1" \
                    "Hweight_$index sum[incr index] $low Vshort_[expr {$index - 1}] [format %.6e $weight]"
            }
        }
    }
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "noise v(sum$index) Vprobe dec 5 1k 1g 1" "setplot noise1" "wrdata $dir/$name.txt all" \
        ".endc" ".end"
    bench::ngspice [bench::write $dir/$name.cir [join $lines \n]\n]
    return $dir/$name.txt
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

proc ring_noise::kick_source {times node} {
    variable charge
    variable width
    set peak [expr {$charge / $width}]
    set pwl [list 0 0]
    foreach time $times {
        lappend pwl [format %.6e [expr {$time - $width}]] 0 [format %.6e $time] $peak \
            [format %.6e [expr {$time + $width}]] 0
    }
    return "Ikick 0 $node pwl([join $pwl])"
}

# With the lines held from the start the ring can rest at its balanced DC
# point until the first kick, so one larger kick on p0 starts it.
proc ring_noise::start_source {} {
    variable start
    variable width
    set peak [format %.6e [expr {$start / $width}]]
    set middle [format %.6e [expr {2e-9 + $width}]]
    set end [format %.6e [expr {2e-9 + 2 * $width}]]
    return "Istart 0 xdco.p0 pwl(0 0 2e-9 0 $middle $peak $end 0)"
}

# Sensitivity curve and bias points of the ring at band and fine, from kicks
# on one node (ring node p0 unless given); the frequency expected there sizes
# the step and the kick spacing. This deck holds its codes through 1 kOhm and
# can run a few % off the band table's frequency, so where the kick phases
# leave a gap the train is run once more on the ring period that the first
# one measured.
#
# The lines are held at their running values (node voltage pairs in lines).
# A kick moves vbn and the fine lines through the stage devices, and each
# line then carries the kick to all four stages for several ns, which the
# fitted phase steps took in as sensitivity of the kicked node
# (doc/failures/ring-noise-time-scale.md). The lines' own noise is taken by
# the staircase.
proc ring_noise::kicked {name band fine frequency lines {node xdco.p0} {again 1}} {
    variable spacing
    variable charge
    variable steps
    variable points
    set period [expr {1.0 / $frequency}]
    set times [ring_noise::kick_times $period]
    set stop [expr {[lindex $times end] + ($spacing + 1) * $period}]
    set circuit [ring_noise::circuit $band $fine]
    lappend circuit "" "* Lines held at their running values"
    foreach {line voltage} $lines {
        lappend circuit "Vline_[ring_noise::label $line] $line 0 dc [format %.6f $voltage]"
    }
    lappend circuit "" "* Charge kicks on $node" [ring_noise::kick_source $times $node] \
        [ring_noise::start_source] ".option method=trap"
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
            return [ring_noise::kicked ${name}_again $band $fine [expr {1.0 / $measured}] $lines $node 0]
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
# The default solver is used, because KLU breaks .noise. Every device's part
# is written, and only the switching devices are kept. An AC current into
# each line and tail node gives the transfer that the kick method would read
# for it, printed for comparison with the staircase.
proc ring_noise::point_deck {name band fine point sources} {
    variable nodes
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
    set targets [concat [dict get $sources lines] [dict get $sources tails]]
    foreach source $targets {
        set label [ring_noise::label $source]
        lappend lines "Iinject_$label 0 $source dc 0 ac 0"
        lappend controls "alter @iinject_$label\[acmag\] = 1" "ac lin 1 1k 1k" \
            "let transfer = real(v(sum$index))" "echo transfer_$label = \$&transfer" \
            "alter @iinject_$label\[acmag\] = 0"
    }
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "noise v(sum$index) Vhold_[lindex $nodes 0] dec 5 1k 1g 1" \
        "setplot noise1" "wrdata $dir/$name.txt all" \
        "alter @vhold_[lindex $nodes 0]\[acmag\] = 0" {*}$controls ".endc" ".end"
    set log [bench::ngspice [bench::write $dir/$name.cir [join $lines \n]\n]]

    set rows {}
    foreach source $targets {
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

# Short name of a source node: vbn, vfine, tail0, latch3 (as node_label of
# model/ring_noise.py)
proc ring_noise::label {source} {
    set parts [split $source .]
    if {[llength $parts] == 3} { return [lindex $parts 2][regsub -all {[^0-9]} [lindex $parts 1] ""] }
    return [lindex $parts end]
}

# Frequency noise of the ring at band and fine as a dict: frequency_hz, and
# for every source group (switching, tails, mirrors, bias) its white and
# flicker terms as GROUP_white and GROUP_flicker, the corner of the low-pass
# behind which the bias group lies as bias_corner_hz (0 for none), with the
# figures of the measurement as printed. With known set, the known resistor's noise is also
# taken by kicks on its node, and noise_method_db compares the two methods.
# These are estimates from simulated device noise, because ngspice devices
# are silent in transient.
proc ring_noise::measure {name band fine frequency {known 0}} {
    set sources [ring_noise::sources]
    lassign [ring_noise::stepped ${name}_steps $band $fine $frequency $sources] steps stepped
    set staircase [ring_noise::json $steps]
    set transfers [dict get $staircase sources]
    set lines [ring_noise::slow_deck ${name}_lines $band $fine lines $sources $transfers]
    set tails [ring_noise::slow_deck ${name}_tails $band $fine tails $sources $transfers]

    set held [dict get $staircase lines]
    lassign [ring_noise::kicked ${name}_kicks $band $fine $frequency $held] isf log
    set data [ring_noise::json $isf]
    set spectra {}
    set index 0
    foreach point [dict get $data points] {
        lappend spectra [ring_noise::point_deck ${name}_point$index $band $fine $point $sources]
        incr index
    }
    set check {}
    if {$known} {
        set node [lindex [dict get $sources tails] 0]
        lassign [ring_noise::kicked ${name}_known $band $fine $frequency $held $node] known_isf
        set check [list --steps $steps --known $known_isf]
    }

    set script [bench::path model/ring_noise.py]
    if {[catch {exec python3 $script groups $isf {*}$spectra {*}$check --lines $lines \
            --tails $tails --netlists {*}[ring_noise::netlists] \
            --nodes [join $ring_noise::nodes ,] 2>@1} result]} {
        bench::fail "ring noise: $result"
    }
    set values {}
    foreach line [split "$stepped\n$log\n$result" \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set values [string map {ring_ ""} $key] $value
        }
    }
    set figures $values
    set keys [expr {$known ? {frequency_hz noise_method_db bias_corner_hz} : {frequency_hz bias_corner_hz}}]
    foreach group $ring_noise::groups { lappend keys ${group}_white ${group}_flicker }
    foreach key $keys {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            bench::fail "ring noise gave no $key"
        }
    }
    dict set values figures $figures
    return $values
}

# The sensitivity file as a Tcl dict
proc ring_noise::json {path} {
    if {[catch {json::json2dict [bench::read $path]} data]} {
        bench::fail "reading $path: $data"
    }
    return $data
}
