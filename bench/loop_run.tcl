# -----------------------------------------------------------------------------
# loop_run.tcl    preset, transistor loop run and model comparison
# -----------------------------------------------------------------------------

# Sourced by model.tcl after the block measurements, with its table, places,
# offsets and corner writer in scope.

# -----------------------------------------------------------------------------
# Preset under the loop deck's conditions
# -----------------------------------------------------------------------------

# Differential tap level that a crossing must dip below to count, so that a
# runt of the ring at ff_cold counts once
set runt_band 0.05

proc fine_vectors {} { lmap bit {0 1 2 3 4 5 6} {string cat v(fi $bit )} }
proc settling_fine_vectors {} { lmap bit {0 1 2 3 4 5 6} {string cat v(f $bit )} }

# The band of the table nearest the target at fine 64, and its code there
proc table_preset {} {
    global table target
    set best {}
    foreach band [dict keys $table] {
        set distance [expr {abs([dict get $table $band 64] - $target)}]
        if {$best eq "" || $distance < [lindex $best 1]} { set best [list $band $distance] }
    }
    set band [lindex $best 0]
    set fine [expr {round(64 + ($target - [dict get $table $band 64]) / [blocks::gain $table $band])}]
    return [list $band [expr {max(16, min(111, $fine))}]]
}

# One run of the loop deck up to the enable, the loop left off, with the
# fine code written three times. Returns the three codes and frequencies.
proc preset_run {band fine gain} {
    global dir vdd word runt_band
    set writes [loop::writes $word $band $fine [gain_count $gain]]
    set ready [loop::ready_cycle $writes]
    # fast cycles up to the write that starts the oscillator
    set fast [expr {$loop::first_write + [llength $writes] - 1}]
    set codes [list [expr {$fine - 16}] [expr {$fine + 16}] $fine]
    set later {}
    set windows {}
    # A write taken on the falling edge of cycle at reaches the code two
    # falling edges later, at (at + 2.5) periods, and the next write's code
    # at (at + 5.5). Each window spans the two whole reference cycles from
    # the FREF edge of cycle at + 3, its phase read at both ends, because the
    # samplers' kicks at each FREF edge move the taps' crossings within the
    # cycle: counted from crossing to crossing, the tt preset came 5 codes
    # below the code that the loop then needed.
    foreach code $codes at [list $ready [expr {$ready + 3}] [expr {$ready + 6}]] {
        lappend later [list $at 4 $code]
        lappend windows [list [loop::rise [expr {$at + 3}] $fast] [loop::rise [expr {$at + 5}] $fast]]
    }
    set cycles [expr {$ready + 12}]
    set name preset_b${band}_f$fine
    bench::write $dir/$name.table [loop::register_table $writes $later $fast]
    set lines [loop::deck "VINTAP loop deck, preset band $band" \
        [loop::fref_pwl $cycles $cycles 0 $vdd $fast] $dir/$name.table $dir/$name.txt \
        "v(fref) v(xtop.tap0) v(xtop.tap4) [fine_vectors]" \
        [expr {[loop::at $cycles $fast] + 0.2 * $loop::period}] [expr {$loop::period / $word / 50}]]
    bench::ngspice [bench::write $dir/$name.cir [join $lines \n]\n]

    set frequencies {}
    foreach code $codes window $windows {
        lassign $window first last
        lassign [bench::measure code $dir/$name.txt --ref v(fref) --bits {*}[fine_vectors] \
            --start $first --stop $last --level [expr {$vdd / 2}]] seen
        if {$seen != $code} { bench::fail "$name: fine code $seen in the window of code $code" }
        lappend frequencies [bench::measure frequency $dir/$name.txt --column v(xtop.tap0) \
            --minus v(xtop.tap4) --start $first --stop $last --hysteresis $runt_band --span]
    }
    return [list $codes $frequencies]
}

lassign [table_preset] band fine
set gain [blocks::gain $table $band]
set tries 0
set runs {}
while 1 {
    lassign [preset_run $band $fine $gain] codes frequencies
    lassign $codes low high centre
    lassign $frequencies f_low f_high f_centre
    set gain [expr {($f_high - $f_low) / ($high - $low)}]
    if {$gain <= 0} { bench::fail "fine code does not raise the frequency at band $band" }
    set needed [expr {$centre + ($target - $f_centre) / $gain}]
    dict lappend runs $band [list $centre $needed $gain $f_centre]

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

# A band searched twice keeps the run centred nearest its needed code. At
# ss_hot band 3 was left at fine 64 after a run at fine 100, and the code
# extrapolated 32 codes out came 3.2 codes below the one the loop held.
foreach run [dict get $runs $band] {
    lassign $run run_centre run_needed
    if {abs($run_needed - $run_centre) < abs($needed - $centre)} {
        lassign $run centre needed gain f_centre
    }
}
set fine [expr {round($needed)}]
if {$fine < 0 || $fine > 127} { bench::fail "band $band needs fine code $fine" }
set gain_count [gain_count $gain]

bench::figure preset_band $band
bench::figure preset_fine $fine
bench::figure preset_gain_count $gain_count
bench::figure gain_mhz_per_lsb [format %.4f [expr {$gain / 1e6}]]
if {[dict exists $table $band]} {
    bench::figure loop_deck_shift_pct [format %.2f [expr {100.0 * ($f_centre / [blocks::parabola $table $band $centre] - 1)}]]
}

# -----------------------------------------------------------------------------
# Two runs
# -----------------------------------------------------------------------------

# The whole loop on transistors, from the preset through the gear shift to
# 20 cycles locked in tracking, takes about 100 reference cycles, over 25
# minutes a corner on one thread. The specification's two runs serve in its
# place: the settling run with the oscillator fitted to the preset run, and a
# transistor run that starts in lock in the tracking gear, holds ten cycles
# and answers a FREF step of 1.5 UI.

# Both runs hold the oscillator off through the preset writes and the
# coefficient division, start it a few cycles before the enable, and enter
# the loop state a few cycles after it (loop::run_table).
set level [expr {$vdd / 2}]
set divide [constant DIVIDE_CYCLES]

# Oscillator line of the preset band, from the loop deck's own three points
set f64 [expr {$f_centre + $gain * (64 - $centre)}]

# -----------------------------------------------------------------------------
# Settling run: behavioural oscillator and dividers, logic co-simulated
# -----------------------------------------------------------------------------

# The fine preset lies settle_codes below the needed code, and four cycles
# into the loop FREF moves 1.5 UI early, which reads in full from every lock
# code. Acquisition, the gear shift and lock then all show.
bench::stage "settling run"
set settle_codes 6
set settle_ui 1.5
set writes [loop::writes $word $band [expr {$fine - $settle_codes}] $gain_count 0x09]
lassign [loop::run_table $writes $divide] registers enable looping
set step_cycle [expr {$looping + 4}]
set cycles 160
set stop [expr {($cycles + 0.9) * $loop::period}]
bench::write $dir/settling.table $registers
set lines [loop::settling_deck "VINTAP loop, settling run, oscillator fitted to the preset run" \
    $vdd [loop::fref_pwl $cycles $step_cycle [expr {-$settle_ui * $ui}] $vdd] \
    $dir/settling.table $dir/settling.txt \
    "v(fref) v(dco) phase_error v(v_gear) v(v_lock) [settling_fine_vectors]" \
    $stop 200 $f64 $gain $delay $loop::counter_clock_delay]
bench::ngspice [bench::write $dir/settling.cir [join $lines \n]\n]

set wave $dir/settling.txt
lassign [bench::measure before-lock $wave --ref v(fref) --column phase_error --lock v(v_lock) \
    --ref-level $level] settle_peak lock_rise
if {$settle_peak <= [constant LOCK_WINDOW]} {
    bench::fail "settling run: the phase error stays within [constant LOCK_WINDOW]/16 UI before lock rises"
}
lassign [bench::measure locked $wave --ref v(fref) --lock v(v_lock) --gear v(v_gear) \
    --cycles 20 --ref-level $level] locked first
lassign [bench::measure wander $wave --ref v(fref) --dco v(dco) --ratio $word --cycles 20 \
    --level $level --ref-level $level --start $first] wander
lassign [bench::measure code $wave --ref v(fref) --bits {*}[settling_fine_vectors] --start $first \
    --level $level] settled
bench::figure settle_phase_peak [format %.0f $settle_peak]
bench::figure settle_lock_cycle [expr {round($lock_rise / $loop::period) - $step_cycle}]
bench::figure locked_cycles [expr {int($locked)}]
bench::figure wander_steps $wander
bench::figure settling_fine [format %.2f $settled]

# -----------------------------------------------------------------------------
# Transistor run: started in lock, ten cycles held, then a step of 1.5 UI
# -----------------------------------------------------------------------------

# A whole-UI step leaves the sampler code where it was. Locked next to the
# retiming edge (codes 3 to 5), the capture then resolves the count towards
# its prediction and the step reads as none, as at tt and ff_cold. A step of
# 1.5 UI moves the code by four and reads in full from every lock code.
set step_ui 1.5
set samplers [lmap bit {0 1 2 3 4 5 6 7} {string cat v(ph $bit )}]
# Fast cycles up to the oscillator start (loop::at)
set writes [loop::writes $word $band $fine $gain_count 0x0B]
set fast [loop::oscillator_cycle $writes $divide]
lassign [loop::run_table $writes $divide $fast] registers enable looping
set held_from [expr {$looping + 2}]
set step_cycle [expr {$held_from + 10}]
# The logic reads the step three cycles after its FREF edge, and the model
# is compared over the 20 cycles from there
set cycles [expr {$step_cycle + 25}]
set stop [expr {[loop::at $cycles $fast] + 0.9 * $loop::period}]
bench::write $dir/transistor.table $registers
set lines [loop::deck "VINTAP loop on transistors from lock" \
    [loop::fref_pwl $cycles $step_cycle [expr {-$step_ui * $ui}] $vdd $fast] \
    $dir/transistor.table $dir/transistor.txt \
    "v(fref) v(clk_out) i(Vsupply) phase_error v(v_gear) v(v_lock) [fine_vectors] $samplers" \
    $stop [expr {$ui / 50}]]
bench::stage "transistor run"
bench::ngspice [bench::write $dir/transistor.cir [join $lines \n]\n]
bench::stage "comparison"

# Held cycles: ten reference periods up to just before the step's edge,
# which comes 1.5 UI early
set wave $dir/transistor.txt
set first [expr {[loop::at $held_from $fast] - $step_ui * $ui}]
set last [expr {[loop::at $step_cycle $fast] - $step_ui * $ui}]
lassign [bench::measure peak $wave --ref v(fref) --column phase_error --start $first --stop $last \
    --ref-level $level] held_peak
lassign [bench::measure wander $wave --ref v(fref) --dco v(clk_out) --ratio $word --cycles 10 \
    --level $level --ref-level $level --start $first --stop $last] held_wander
lassign [bench::measure spur $wave --column v(clk_out) --fref 100e6 --cycles 10 --start $first \
    --stop $last] spur
lassign [bench::measure power $wave --current i(Vsupply) --vdd $vdd --start $first --stop $last] power
lassign [bench::measure code $wave --ref v(fref) --bits {*}[fine_vectors] --start $first \
    --stop $last --level $level] held_fine
lassign [bench::measure sampler-code $wave --ref v(fref) --bits {*}$samplers --start $first \
    --stop $last --level $level --ref-level $level] lock_code lock_code_cycles

bench::figure held_phase_peak [format %.0f $held_peak]
bench::figure held_wander_steps $held_wander
bench::figure ref_spur_dbc $spur
bench::figure power_mw $power
bench::figure held_fine [format %.2f $held_fine]
bench::figure preset_error_codes [format %.2f [expr {abs($fine - $held_fine)}]]
bench::figure lock_code $lock_code
bench::figure lock_code_cycles $lock_code_cycles

# -----------------------------------------------------------------------------
# Model against transistors on the step
# -----------------------------------------------------------------------------

# The preset band's row is taken from the loop deck's own three points, so
# that model and transistors start from the same oscillator, and the model
# holds the sampler code that the transistors held.
set rows [list [join [list $band {*}[lmap code {0 64 127} {expr {$f64 + $gain * ($code - 64)}}] $gain]]]
foreach line [split [string trim [bench::read $dir/bands.txt]] \n] {
    if {[string match #* $line] || [lindex $line 0] == $band} continue
    lappend rows $line
}
bench::write $dir/bands_loop.txt [join $rows \n]\n
set corner [write_corner $dir/corner_loop.json $dir/bands_loop.txt]
model --step-response $dir/step.txt --word $word --start-error $step_ui --band $band \
    --fine $fine --gain-count $gain_count --gear tracking \
    --step-cycle [expr {$step_cycle - $looping - 1}] --cycles 40 \
    --lock-code $lock_code
lassign [bench::measure model-error $wave --ref v(fref) --phase phase_error \
    --model $dir/step.txt --step [expr {16 * $step_ui}] --cycles 20 --ref-level $level] error
bench::figure model_error_pct [format %.1f $error]
