=======================
VINTAP design review
=======================

1. Findings
===========

The plan was reviewed before design by reviewers who had only the
specification and the plan. Each finding below was shown with a failing case.
The fix was made in the plan, and no limit was eased. The last column names the
test or run that covers the finding, as run in this repository, or the key of
signoff/pending under which it is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Gains from the continuous-time loop equations give 8.9 MHz instead of
       5 MHz in acquisition once the 1.5-period latency is built.
     - Fails bw_acquisition and bw_tracking at every corner.
     - Gains fitted on the sampled loop with the built latency by
       model/fit_gains.py and written into rtl/vintap_gains.svh.
     - Run here: tests/test_fit_gains.py (hand-worked z-domain case).
       Pending: the model bench rows (``vintap:spec:bw_tracking`` and the
       other model rows).
   * - DR-2
     - Capture on the FREF falling edge and code update on the next rising
       edge leave about 4 ns for the count choice, adder, filter and clamp,
       against 7 to 11 ns needed at ss_100C_1v60.
     - Fails flow_setup_slack.
     - Logic clocked on the FREF falling edge with a full 10 ns per path,
       coefficients held in registers, latency 1.5 periods in the fit.
     - Run here: tests/rtl (latency of the code update), ``make timing``.
       Pending: ``flow``.
   * - DR-3
     - Loss of lock after four cycles beyond 1/2 UI trips on a one-UI
       reference step in tracking.
     - Blocks lock and every transistor loop row.
     - Loss of lock after 16 cycles beyond 1/2 UI, one cycle beyond 2 UI, or
       the fine code at a rail for 16 cycles.
     - Run here: logic bench cases reference_step_track and drift_unlock,
       tests/rtl/sequencer_test.sv (each loss-of-lock rule).
   * - DR-4
     - With the band just above the target kept at ss_hot, N = 8, the fine
       code must go below zero, the code clamps and the same search repeats.
     - Blocks cold_start and relock.
     - The other band of the bracketing pair is also measured and the nearer
       band is kept. FAIL with cal_fail after three restarts.
     - Run here: logic bench cases nearer_band_below, nearer_band_above and
       failed_restarts, tests/rtl/sequencer_test.sv.
   * - DR-5
     - The cap corners move the band step and span, so a 9% fine range
       overlaps by 9.1% at ss_hot with cap high, and the ff_cold span shrinks.
     - Fails band_overlap at ss_hot and thins range_low at ff_cold.
     - Band-0 step at most 6% at tt and 7% at cap high, fine range at least
       10%, spread of f_max between the corners at most 1.35.
     - Run here: dco bench at tt, ss_hot and ff_cold. Pending:
       ``crossings`` (the crossing runs).
   * - DR-6
     - The buffer bench ran 16 mismatch samples where the limit names 20.
     - duty_cycle row as written.
     - 20 fixed-seed samples at each corner.
     - Run here: duty_cycle row of signoff/vintap.toml.

2. Second review
================

A second reading of the plan found four more cases. Each was checked against
the design as built, as far as the built parts allow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The counter and retime flop see the DCO through the internal
       clock_buffer, the samplers see the taps. The retiming edge moves
       against the sampler code with frequency and corner, so a fixed
       correction window around code 4 misreads whole cycles at some of them.
       This was seen on transistors at tt: two jumps at N = 4 and none at
       N = 8 with the window rule.
     - Drives the loop away from lock.
     - The window in which the count is checked against the predicted phase
       ran from code 3 to code 7. That did not hold at N = 4, and it was
       replaced by the replica path of R3-6
       (doc/failures/logic-retime-window.md).
     - See R3-6.
   * - R2-2
     - After the nearer band is kept, the fine code has little range left
       for temperature and supply drift, so the code reaches a rail when a
       locked part warms.
     - Loss of lock in operation.
     - Budget the drift at a fixed band and size the fine range to half a
       band step plus that drift.
     - Run here: drift bench (row drift_margin), missed at every corner.
       Pending: ``vintap:spec:drift_margin`` (no compensation,
       doc/failures/dco-temperature-drift.md).
   * - R2-3
     - In tracking the detector output is only +-1/16 UI, a relay, so the
       small-signal bandwidth and peaking differ from the linear loop's.
     - bw_tracking and peaking_tracking describe the wrong loop.
     - Dither the samplers' FREF edge over one detector step, and measure
       bandwidth and peaking on the quantised model.
     - Replaced by R3-2: no dither, bandwidth and peaking judged on the
       quantised model as well.
   * - R2-4
     - power_mw comes from the transistor loop run, where the logic is
       co-simulated and draws no current.
     - power can pass while the IP exceeds 16 mW.
     - Add the routed logic's power from OpenROAD to power_mw.
     - Pending: ``review_logic_power`` (the flow is not built yet). The
       loop bench's power_mw is the analog top and its kit cells only.

3. Review after the first closed loop
=====================================

The first loop was built and run on transistors at three corners. Its
netlists, logic, benches and run records were then read against the plan, the
logic was synthesised and timed, and the loop was stepped in a time-domain
model of the quantised detector. Nine faults were shown. R3-9 was read from the
waveforms of the landed loop runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - Yosys and OpenSTA at ss_100C_1v60 with a 5% derate put the
       capture-to-code path at 46 ns against 10 ns. Programmable barrel
       shifters fed a seven-operand 33-bit sum.
     - Blocks flow_setup_slack.
     - Narrow datapath: clipped phi_E, short coefficient words, one
       carry-save sum, prediction registered a cycle early, integrator used
       one period later.
     - Run here: ``make timing`` (bench timing, rows timing_setup_slack
       and timing_hold_slack), setup +0.56 ns at ss_100C_1v60 and hold
       +0.17 ns at ff_n40C_1v95, unplaced, 11,034 cells. The 1 ns kept for
       placement is not reached. Pending: ``flow``.
   * - R3-2
     - Dithering the samplers over one step linearises the detector but
       raises the jitter from 9.4 to 18.7 ps at 2 MHz.
     - Would fail jitter.
     - No dither. Bandwidth and peaking are judged as the worse of the
       linearised loop and the quantised loop under reference modulation of
       2 and 4 steps. The response below one step is printed.
     - Run here: model bench rows bw and peaking for each N and gear
       at every corner, and tests/test_model_loop.py (the relay case).
   * - R3-3
     - Band 0 at fine 127 reached only 815.6 MHz at ss_hot, 2% above
       800 MHz, so any slowdown from extraction drops range_high and lock.
       Added load cannot raise the top.
     - range_high and lock at ss_hot after layout, range_low at ff_cold.
     - Top raised by the ring to at least 880 MHz at the slowest corner, a
       coarse range for the low end to at most 360 MHz at the fastest.
     - Run here: dco bench at every corner, rows range_low_margin,
       range_high_margin and band_monotonic (138.4 to 1385.6 MHz over the
       corners, six band bits). Pending: ``dco_layout``.
   * - R3-4
     - The loop run started 0.4 UI off, 3.2 sampler steps, so one quantiser
       decision that differs between model and transistors is 31% of the
       step against the 20% limit.
     - model_agreement can fail on one decision.
     - Start error of at least one UI.
     - Loop bench at every corner: the transistor run from lock takes a
       FREF step of 1.5 UI after ten held cycles, since a whole-UI step from
       sampler codes 3 to 5 reads as none, and model_error_pct compares the
       20 cycles from the logic's reading of it with the noiseless model of
       that corner started at the held sampler code: 8.3% at every corner
       (``signoff sim``, bound lifted). Pending in sign-off, where the bench
       is held to 10 minutes: ``vintap:spec:model_agreement``.
   * - R3-5
     - The leaf schematics were drawn by scripts from device tables, and
       dco_core.spice was written by a script.
     - Style of the IP.
     - The .sch files and the SPICE compositions are the sources, edited as
       text. The scripts were removed.
     - Reading the repository: xschem/draw and spice/compose_dco.py
       are removed, and tspc_flop is one schematic instanced five times in
       edge_counter.
   * - R3-6
     - The retiming edge sits about 1.25 ns behind the sampling instant
       through the internal clock_buffer, at code 0 at 400 MHz and codes 1
       and 2 at 500 and 600 MHz, outside the window of codes 3 to 7.
     - lock and cold_start at N = 5 and 6, band choice and K there.
     - FREF reaches the retime flop through a replica of the clock_buffer
       path, so the edge stays at code 4.
     - Run here: arrival bench at N = 4 to 8 at every corner, one
       period in 1/32 steps (row arrival_jumps), and ``make arrival-full`` at
       tt (two periods in 1/64 steps, no jump, edge at codes 4.06 to 4.44).
       Pending: ``arrival_full`` at ss_hot and ff_cold.
   * - R3-7
     - The count choice extrapolated the last two captures, so a one-UI
       reference step in lock read as -33/16 UI, past the 2 UI rule.
     - DR-3 fix fails, model_agreement on a one-UI step.
     - Prediction from the previous phase plus N, not trusted for two
       captures after a band or code step or a start.
     - Run here: tests/rtl/capture_test.sv (one-UI steps from all
       eight lock codes, first captures at every code) and the logic bench
       cases reference_step_track and reference_step_codes.
   * - R3-8
     - Registering the code half a period later to meet timing raises the
       jitter to 14.1 ps on average and past 15 ps for 12 of 20 positions of
       the needed code between two fine codes.
     - jitter at tt.
     - Latency stays 1.5 periods. Jitter is judged across the code
       fraction.
     - Model bench jitter at tt over 20 positions of the code
       fraction. Pending: ``vintap:spec:jitter`` (ring noise through the
       bias, doc/failures/dco-ring-flicker.md).
   * - R3-9
     - In the landed loop runs the DCO at its preset code ran about 2.4%
       fast, the loop spent the run pulling that in, the gear never shifted
       and lock never rose, so the loop figures were taken outside lock.
     - lock_tt, lock_corners, ref_spur and power met outside lock.
     - Preset measured under the loop deck's own conditions, within two
       fine codes of where the loop settles. Figures only from at least 20
       cycles with lock asserted in the tracking gear.
     - Cause found (doc/failures/loop-preset-start-state.md), preset
       taken in the loop deck over whole reference cycles
       (doc/failures/loop-preset-tap-kicks.md). The whole run is over 25
       minutes a corner, so the loop bench uses the specification's two runs
       at every corner (doc/loop_closure.md section 5): lock figures from at
       least 20 cycles with lock asserted in the tracking gear of the
       settling run, and the transistor run's figures from ten cycles held
       in the lock window, rows loop_preset, loop_held_phase and
       loop_held_wander.

4. Findings during the build
============================

The faults below were found while the self-calibrating loop was built and
run. They were not part of a review, and each has its failure note.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B-1
     - A band unit that is switched off leaves its bottom plate floating, so
       its voltage, and with it the band's frequency, depends on the codes
       that came before (0.08 V after the bit was on, 1.24 V after a supply
       ramp with it off). At band 3, fine 56, tt the DCO ran 800.3 MHz from
       an operating point and 825.5 MHz after a supply ramp.
     - Preset and band search measure a frequency that the loop does not
       see.
     - The loop bench measures its preset in the loop deck. The band cell
       holds every off unit: a PMOS bypass across the units of bits 2 to 5,
       and bits 0 and 1 switched at the top plate (R4-2).
     - doc/failures/loop-preset-start-state.md section 4,
       doc/failures/dco-floating-plates.md; band history bench.
   * - B-2
     - The Icarus shim of d_cosim keeps a port in 32-bit words. With the
       sixth band bit the wrapper's output port was 33 bits wide, and the
       loop deck stalled (6 ns not finished in 500 s).
     - No transistor loop run at all.
     - The gear output has its own port after dout[0:31].
     - tests/rtl/cosim_test.sv, doc/failures/loop-cosim-speed.md.
   * - B-3
     - In the ss_hot runs of the ring noise study (filtered tail bias,
       doc/failures/dco-ring-flicker.md) the ring first oscillated near 2.3
       times its frequency and fell to its own mode 22 to 25 ns after the
       enable. The ring as built was not checked for that start-up.
     - A frequency read too early is wrong, band search included.
     - None needed for the ring as built. BIAS holds the DCO for 50
       reference cycles before the first trial.
     - Read in the probe runs of the model bench (band 0, fine 127, from
       the enable; ``signoff sim`` at each corner): the ring as built shows
       two to six fast crossings and runs in its own mode from 6 ns (tt),
       8 ns (ss_hot) and 4 ns (ff_cold) after the enable.
   * - B-4
     - Band 0 slows by up to 7% from -40 to 125 C while band 63 speeds up by
       about 4%, so no common bias temperature coefficient covers both.
     - The fine range cannot cover the drift after calibration.
     - None yet.
     - Drift bench, row drift_margin. Pending:
       ``vintap:spec:drift_margin``.
   * - B-5
     - The 16 charge kicks of the ring noise measurement came as an even
       train, and at ff_cold the ring locked to it: every kick met one
       phase, and the sensitivity fit gave a jitter of 1.4e14 ps.
     - No jitter figure at ff_cold.
     - Kick phases in bit-reversed order; the fit fails when the phases
       leave over a quarter of the cycle unsampled.
     - tests/test_model_ring_noise.py; model bench at ff_cold, 63.78 ps
       (doc/failures/model-ring-kick-pulling.md).
   * - B-6
     - The preset run read each fine code one period early, so a window
       held two codes (73 read for 65).
     - No preset, or a wrong one.
     - Windows from (at + 3) to (at + 5.4) periods after the write.
     - The code check of the preset run; loop bench at every corner
       (doc/failures/loop-preset-code-latency.md).
   * - B-7
     - In preset mode the logic divides its coefficients for 16 cycles
       after the enable, so a FREF step four cycles after the enable came
       before the loop ran and never showed as a phase error.
     - model_agreement compared no step at all.
     - Steps placed from enable + DIVIDE_CYCLES.
     - Loop bench, settling and transistor runs
       (doc/failures/loop-start-after-divide.md).
   * - B-8
     - The behavioural detector of the settling run clocked its counter
       150 ps behind tap 0, which at 800 MHz put the retiming edge at sampler
       code 4.96, outside the window of codes 3 to 5 in which the logic
       resolves the count. Started 6 codes off with a FREF step of 1.5 UI,
       the logic read whole-cycle errors where nothing had moved.
     - A settling run that misreads its own start.
     - Behavioural counter clock delay of 30 ps, edge near code 4.3 as on
       transistors.
     - Loop bench, settling run at every corner
       (doc/failures/loop-settling-retime-edge.md).

5. Review after the self-calibrating loop
=========================================

The self-calibrating loop was reviewed from a whole CI run, the netlists, the
logic synthesised and powered with OpenSTA, and a separate time-domain model
of the loop. Eight faults were shown. R4-1 and R4-8 belong to the loop in CI,
R4-2 to R4-5 must be mended before the DCO is drawn, and R4-6 and R4-7 stay
open with their attempts recorded until the specification stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The loop bench was held to 10 minutes in sign-off, so no CI run gave
       a figure for the lock rows. The transistor run spent 28 of its 63
       cycles in register writes and the coefficient division with the ring
       running, and sign-off ran up to 65 ngspice processes on 8 cores.
     - Lock rows never judged in CI.
     - Ring held off through the writes and the division and started ten
       cycles before the enable; the decks of a bench one at a time; the
       loop bench measures only the eight bands around its target; the loop
       decks at a relative tolerance of 3e-3; the cycles before the
       oscillator starts at 2.5 ns.
     - The loop rows in the CI run at every corner (README section 2). The
       CI run of 67c3254 took 39.8 minutes on 8 cores, but 205.7
       CPU-minutes against 200 (open: ``ci_time``).
   * - R4-2
     - A band unit that is off leaves its bottom plate floating, so a band's
       frequency depends on the codes before it.
     - Band search and lock on silicon.
     - Plate bias in the bank, with the buffer and sampler benches repaired.
     - PMOS bypass across the units of bits 2 to 5; bits 0 and 1 switch the
       top plate, so that no plate of theirs floats on the ring node and
       band 0 keeps range_high_margin at ss_hot
       (doc/failures/dco-floating-plates.md). The band history bench
       (bench/band_history.tcl) and its row band_history judge the plate
       bias (doc/failures/dco-band-history.md), at most 0.78 fine LSBs in
       the CI run. The sampler threshold run now widens its ramp fourfold,
       up to 48 mV, where the decisions do not turn within a tenth of it,
       and fails plainly beyond that.
   * - R4-3
     - The buffer's duty cycle at ff_cold lies about 2 sigma from 54%.
     - duty_cycle on silicon and after layout.
     - Systematic offset removed, slicers enlarged.
     - Project rows duty_mean and duty_spread of the buffer bench
       (doc/failures/buffer-duty-offset.md).
   * - R4-4
     - The logic's 1,167 flip-flops, none gated, take 5.1 to 7.3 mW at tt
       before the clock tree.
     - power once the logic is counted.
     - Clock gating of the registers that hold after the division: 952 of
       1,268 flip-flops behind 8 sky130_fd_sc_hd__dlclkp_1 gates, outputs
       unchanged cycle by cycle.
     - tests/rtl/gating_test.sv; timing bench, project row logic_power
       (at most 4 mW, doc/failures/logic-clock-gate-enable.md). The routed
       figure with the clock tree stays open under ``review_logic_power``.
   * - R4-5
     - The count settles 4.9 ns after the FREF rise at 256 MHz at ss_hot,
       against 3.0 ns in the timing check.
     - Band trials near the low end read a cycle late.
     - Band trials read code and count at the FREF rising edge after their
       sample; input delay of the falling-edge capture set from the count's
       arrival at 400 MHz, ss_hot.
     - Counter bench at the slowest band trial of every corner (project row
       counter_wrong_cycle), ``make timing`` with the measured input delay,
       tests/rtl/capture_test.sv (late reads)
       (doc/failures/detector-count-arrival.md).
   * - R4-6
     - The model's jitter at tt is 26.64 ps against 15 ps, set by the ring's
       flicker term, and 45.94 ps with the plate bias of R4-2.
     - jitter at tt.
     - Lower tail-current sensitivity, quieter bias, sigma-delta on the
       fine fraction.
     - Open: ``vintap:spec:jitter``, three attempts in
       doc/failures/dco-ring-flicker.md.
   * - R4-7
     - Bands 0 and 63 drift in opposite directions over temperature, and
       the fine range misses the drift by 2.35 to 5.89%.
     - The clock does not hold over temperature.
     - A band step in lock.
     - Open: ``vintap:spec:drift_margin``, two bias trials in
       doc/failures/dco-temperature-drift.md.
   * - R4-8
     - The settling run started without a phase error that the logic could
       read: at sampler code 4 the whole-UI step read as none, and its phase
       error stayed at +-1/16 UI from the first edge.
     - lock_tt and lock_corners judged a run with no start error.
     - Settling run started 6 fine codes low, with a FREF step of 1.5 UI;
       the bench fails where the phase error never leaves the lock window
       before lock rises.
     - Project row loop_settle_error (at least one UI) at every corner.


6. Review before the DCO is drawn
=================================

The loop rows had figures in CI at every corner and the band bank held every
off unit when the plan was reviewed again, from a whole CI run, direct
measurements of the ring's transfer from its tail bias, the dco bench with
added node loads, the stock OpenROAD flow on the logic, and a CI run pinned
to two cores. Seven faults were shown. R5-3 was a proposal that was withdrawn
before any design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - The ring noise of the bias lines and tail sources was read by charge
       kicks: 4.73e12 Hz/A for vbn against 1.26e12 Hz/A from a direct step
       in a running ring, so its flicker term was about 14 times too large.
     - The jitter row is judged on a wrong figure.
     - Slow sources by a direct transfer and .noise with the real load, the
       kicks for the switching devices alone.
     - bench/ring_noise.tcl takes the bias lines, tails and mirrors by a
       staircase of small steps in a running ring and .noise at its DC
       point, the switching devices by kicks with the lines held. Project
       row noise_method_db: a kit resistor on a latch tail read by both
       methods within 2 dB. The model bench prints the jitter with each
       group's part at every corner (doc/failures/ring-noise-time-scale.md);
       with the bias filter the jitter row is met at tt (doc/bias_filter.md
       section 5).
   * - R5-2
     - The ring had no room for its wiring: about 4.5 fF of layout a node
       took band 0 below 880 MHz at ss_hot, and the first drawn band_cell
       put 42.1 fF on its node.
     - range_high at ss_hot on the drawn DCO.
     - Leaf cells drawn and extracted first, wire loads taken from them;
       every band bit switched at the top plate with its unit grounded while
       off; the ring made faster at the same swing.
     - ``make layout`` (cml_stage, band_cell, tap_buffer and dac_cell clean
       in Magic's full DRC and matched by netgen LVS, dco_ring and dac_array
       clean in DRC), spice/wires_dco.spice from the extraction of the drawn
       ring and array (doc/layout.md section 6), and the dco bench rows at
       every corner with those loads. Pending: ``dco_layout`` for the
       assembly of dco_core and its LVS.
   * - R5-3
     - A tail-current range as the top band bit moves the frequency only
       0.13% per percent of current.
     - Band order or power.
     - Withdrawn. No such range is built.
     - None needed.
   * - R5-4
     - A low-pass on the tail bias holds any load step for microseconds,
       while band trials count 50 to 130 ns after their code change.
     - Band search, relock and lock over temperature once the bias is
       filtered.
     - The filter bypassed through BIAS, BAND and GAIN and closed before
       ACQUIRE, and no switched load on a filtered line.
     - xschem/bias_filter.sch between bias_gen and dco_core, bypassed by
       the logic's bias_bypass outside ACQUIRE and TRACK and for 10 cycles
       after a DCO start (doc/bias_filter.md). Project row
       bias_filter_settle (settle bench): the frequency 50 ns after a
       full-scale band or fine step with the filter closed, within two fine
       LSBs of the settled line, at every corner. The model judges
       gear_shift at 20 code fractions, and the first-order sigma-delta on
       the fine fraction (rtl/vintap_filter.sv) keeps it near a third of a
       step (doc/failures/model-gear-shift-fraction.md). Pending:
       ``bias_release_model``.
   * - R5-5
     - 127 DAC units drawn apart extract as 635 MOSFETs and would double the
       loop deck.
     - The loop rows lose their CI figures.
     - The units of a bit share drains and steering pair.
     - dac_cell is drawn so that abutted units share their diffusions, and
       four abutted units extract as one device group of M = 4
       (``make layout``, dac_cell_row); the drawn dac_array extracts as 45
       devices, five a bit with M = 2^k and the mirrors. Pending:
       ``dco_layout`` for the CPU time of the loop on the extracted
       dco_core.
   * - R5-6
     - The stock flow misses setup at ss_100C_1v60 by 0.420 ns, and the
       routed logic draws 4.49 mW against 4 mW.
     - flow_setup_slack and the logic power budget.
     - Capture at the ports without logic before the flops, a faster
       hand-over sum, more clock gating, no stock adder map.
     - Pending: ``flow`` and ``review_logic_power``.
   * - R5-7
     - A whole CI run pinned to two cores took 115 of its 120 minutes.
     - CI passes its limit on a 2-core machine.
     - Every change keeps the run within 200 CPU-minutes on eight cores,
       new benches paid by cuts.
     - CPU time of the CI run and of each bench in README section 2; the
       buffer bench places its band from one probe run. Pending:
       ``ci_time``.
