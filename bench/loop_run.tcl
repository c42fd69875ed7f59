# -----------------------------------------------------------------------------
# loop_run.tcl    preset, transistor loop run and model comparison
# -----------------------------------------------------------------------------

# Sourced by model.tcl after the block measurements, with its table, places,
# offsets and corner writer in scope.

# -----------------------------------------------------------------------------
# Preset under the loop deck's conditions
# -----------------------------------------------------------------------------

proc fine_vectors {} { lmap bit {0 1 2 3 4 5 6} {string cat v(fi $bit )} }

# The nearer of the two bands around the target at fine 64, from the table
proc table_preset {} {
    global table bands target
    set best {}
    for {set band 0} {$band < $bands} {incr band} {
        set distance [expr {abs([dict get $table $band 64] - $target)}]
        if {$best eq "" || $distance < [lindex $best 1]} { set best [list $band $distance] }
    }
    set band [lindex $best 0]
    set fine [expr {round(64 + ($target - [dict get $table $band 64]) / [blocks::gain $table $band])}]
    return [list $band [expr {max(16, min(111, $fine))}]]
}

# One run of the loop deck up to the enable, the loop left off, with the
# fine code written three times. Returns the three codes and frequencies.
proc preset_run {band fine} {
    global dir vdd word table
    set writes [loop::writes $word $band $fine [gain_count [blocks::gain $table $band]]]
    set ready [loop::ready_cycle $writes]
    set codes [list [expr {$fine - 16}] [expr {$fine + 16}] $fine]
    set later {}
    set windows {}
    # A write taken on the falling edge of cycle at reaches the code on that
    # edge or the next one, so each window closes before the next write can.
    foreach code $codes at [list $ready [expr {$ready + 3}] [expr {$ready + 6}]] {
        lappend later [list $at 4 $code]
        lappend windows [list [expr {($at + 2.0) * $loop::period}] [expr {($at + 3.55) * $loop::period}]]
    }
    set cycles [expr {$ready + 10}]
    set name preset_b${band}_f$fine
    bench::write $dir/$name.table [loop::register_table $writes $later]
    set lines [loop::deck "VINTAP loop deck, preset band $band" \
        [loop::fref_pwl $cycles $cycles 0 $vdd] $dir/$name.table $dir/$name.txt \
        "v(fref) v(xtop.tap0) v(xtop.tap4) [fine_vectors]" \
        [expr {($cycles + 0.2) * $loop::period}] [expr {$loop::period / $word / 50}]]
    bench::ngspice [bench::write $dir/$name.cir [join $lines \n]\n]

    set frequencies {}
    foreach code $codes window $windows {
        lassign $window first last
        lassign [bench::measure code $dir/$name.txt --ref v(fref) --bits {*}[fine_vectors] \
            --start $first --stop $last --level [expr {$vdd / 2}]] seen
        if {$seen != $code} { bench::fail "$name: fine code $seen in the window of code $code" }
        lappend frequencies [bench::measure frequency $dir/$name.txt --column v(xtop.tap0) \
            --minus v(xtop.tap4) --start $first --stop $last]
    }
    return [list $codes $frequencies]
}

lassign [table_preset] band fine
set tries 0
while 1 {
    lassign [preset_run $band $fine] codes frequencies
    lassign $codes low high centre
    lassign $frequencies f_low f_high f_centre
    set gain [expr {($f_high - $f_low) / ($high - $low)}]
    if {$gain <= 0} { bench::fail "fine code does not raise the frequency at band $band" }
    set needed [expr {$centre + ($target - $f_centre) / $gain}]

    # Another band when the code lies in the outer quarters, towards the target
    incr tries
    if {$tries < 3 && $needed > 96 && $band > 0} {
        incr band -1
    } elseif {$tries < 3 && $needed < 32 && $band < $bands - 1} {
        incr band
    } else {
        break
    }
    set fine 64
}
set fine [expr {round($needed)}]
if {$fine < 0 || $fine > 127} { bench::fail "band $band needs fine code $fine" }
set gain_count [gain_count $gain]

bench::figure preset_band $band
bench::figure preset_fine $fine
bench::figure preset_gain_count $gain_count
bench::figure gain_mhz_per_lsb [format %.4f [expr {$gain / 1e6}]]
bench::figure loop_deck_shift_pct [format %.2f [expr {100.0 * ($f_centre / [blocks::parabola $table $band $centre] - 1)}]]

# -----------------------------------------------------------------------------
# Loop run
# -----------------------------------------------------------------------------

set writes [loop::writes $word $band $fine $gain_count]
set enable [loop::ready_cycle $writes]
set step_cycle [expr {$enable + 4}]
set cycles 115
set stop [expr {($cycles + 0.9) * $loop::period}]
bench::write $dir/loop.table [loop::register_table $writes [list [list $enable 0 1]]]

set lines [loop::deck "VINTAP closed loop on transistors" \
    [loop::fref_pwl $cycles $step_cycle [expr {-$start_error * $ui}] $vdd] \
    $dir/loop.table $dir/loop.txt \
    "v(fref) v(clk_out) i(Vsupply) phase_error v(v_gear) v(v_lock) [fine_vectors]" \
    $stop [expr {$ui / 50}]]
set started [clock seconds]
bench::ngspice [bench::write $dir/loop.cir [join $lines \n]\n]
bench::figure loop_run_minutes [format %.1f [expr {([clock seconds] - $started) / 60.0}]]

# -----------------------------------------------------------------------------
# Model against transistors
# -----------------------------------------------------------------------------

# The preset band's row is taken from the loop deck's own three points, so
# that model and transistors start from the same oscillator.
set rows {}
foreach line [split [string trim [bench::read $dir/bands.txt]] \n] {
    if {[string match #* $line]} continue
    if {[lindex $line 0] == $band} {
        set line [join [list $band \
            {*}[lmap code {0 64 127} {expr {$f_centre + $gain * ($code - $centre)}}] $gain]]
    }
    lappend rows $line
}
bench::write $dir/bands_loop.txt [join $rows \n]\n
set corner [write_corner $dir/corner_loop.json $dir/bands_loop.txt]
model --step-response $dir/step.txt --word $word --start-error $start_error --band $band \
    --fine $fine --gain-count $gain_count --cycles 60
lassign [bench::measure model-error $dir/loop.txt --ref v(fref) --phase phase_error \
    --model $dir/step.txt --cycles 40 --ref-level [expr {$vdd / 2}]] error
bench::figure model_error_pct [format %.1f $error]

# -----------------------------------------------------------------------------
# Figures from the cycles locked in the tracking gear
# -----------------------------------------------------------------------------

set wave $dir/loop.txt
set level [expr {$vdd / 2}]
lassign [bench::measure locked $wave --ref v(fref) --lock v(v_lock) --gear v(v_gear) \
    --cycles 20 --ref-level $level] locked first last
bench::figure locked_cycles [expr {int($locked)}]

lassign [bench::measure wander $wave --ref v(fref) --dco v(clk_out) --ratio $word --cycles 20 \
    --level $level --ref-level $level --start $first] wander
lassign [bench::measure spur $wave --column v(clk_out) --fref 100e6 --cycles 16 --start $first] spur
lassign [bench::measure power $wave --current i(Vsupply) --vdd $vdd --start $first \
    --stop [expr {$stop - 1e-12}]] power
lassign [bench::measure code $wave --ref v(fref) --bits {*}[fine_vectors] --start $first \
    --level $level] settled

bench::figure wander_steps $wander
bench::figure ref_spur_dbc $spur
bench::figure power_mw $power
bench::figure settled_fine [format %.2f $settled]
bench::figure preset_error_codes [format %.2f [expr {abs($fine - $settled)}]]
