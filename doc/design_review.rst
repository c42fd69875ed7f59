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
     - Run here: tests/rtl (latency of the code update). Pending: ``flow``.
   * - DR-3
     - Loss of lock after four cycles beyond 1/2 UI trips on a one-UI
       reference step in tracking.
     - Blocks lock and every transistor loop row.
     - Loss of lock after 16 cycles beyond 1/2 UI, one cycle beyond 2 UI, or
       the fine code at a rail for 16 cycles.
     - Pending: ``logic_bench`` (lock detection is not built yet).
   * - DR-4
     - With the band just above the target kept at ss_hot, N = 8, the fine
       code must go below zero, the code clamps and the same search repeats.
     - Blocks cold_start and relock.
     - The other band of the bracketing pair is also measured and the nearer
       band is kept. FAIL with cal_fail after three restarts.
     - Run here: bench/loop.tcl keeps the nearer band of the bracketing pair
       for its preset. Pending: ``logic_bench`` (band search is not built yet).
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
       runs from code 3 to code 7, so it holds the retiming edge for any
       buffer delay up to almost half a period
       (doc/failures/logic-retime-window.md). No replica delay was added.
     - Run here: tests/rtl/capture_test.sv with the retiming edge 0.20, 0.35
       and 0.45 UI late at N = 4 to 8, and the arrival bench at 401.6 and
       801.6 MHz at every corner (row arrival_jumps).
   * - R2-2
     - After the nearer band is kept, the fine code has little range left
       for temperature and supply drift, so the code reaches a rail when a
       locked part warms.
     - Loss of lock in operation.
     - Budget the drift at a fixed band and size the fine range to half a
       band step plus that drift.
     - Pending: ``review_fine_drift`` (no fixed-band drift bench yet). The
       dco bench measures a fine range of 11.96%, 10.13% and 13.74% of
       frequency at tt, ss_hot and ff_cold.
   * - R2-3
     - In tracking the detector output is only +-1/16 UI, a relay, so the
       small-signal bandwidth and peaking differ from the linear loop's.
     - bw_tracking and peaking_tracking describe the wrong loop.
     - Dither the samplers' FREF edge over one detector step, and measure
       bandwidth and peaking on the quantised model.
     - Pending: ``review_relay_detector`` (the model is not built yet).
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
     - TIMING_R31
   * - R3-2
     - Dithering the samplers over one step linearises the detector but
       raises the jitter from 9.4 to 18.7 ps at 2 MHz.
     - Would fail jitter.
     - No dither. Bandwidth and peaking are judged as the worse of the
       linearised loop and the quantised loop under reference modulation of
       2 and 4 steps. The response below one step is printed.
     - MODEL_R32
   * - R3-3
     - Band 0 at fine 127 reached only 815.6 MHz at ss_hot, 2% above
       800 MHz, so any slowdown from extraction drops range_high and lock.
       Added load cannot raise the top.
     - range_high and lock at ss_hot after layout, range_low at ff_cold.
     - Top raised by the ring to at least 880 MHz at the slowest corner, a
       coarse range for the low end to at most 360 MHz at the fastest.
     - DCO_R33
   * - R3-4
     - The loop run started 0.4 UI off, 3.2 sampler steps, so one quantiser
       decision that differs between model and transistors is 31% of the
       step against the 20% limit.
     - model_agreement can fail on one decision.
     - Start error of at least one UI.
     - LOOP_R34
   * - R3-5
     - The leaf schematics were drawn by scripts from device tables, and
       dco_core.spice was written by a script.
     - Style of the IP.
     - The .sch files and the SPICE compositions are the sources, edited as
       text. The scripts were removed.
     - SOURCES_R35
   * - R3-6
     - The retiming edge sits about 1.25 ns behind the sampling instant
       through the internal clock_buffer, at code 0 at 400 MHz and codes 1
       and 2 at 500 and 600 MHz, outside the window of codes 3 to 7.
     - lock and cold_start at N = 5 and 6, band choice and K there.
     - FREF reaches the retime flop through a replica of the clock_buffer
       path, so the edge stays at code 4.
     - ARRIVAL_R36
   * - R3-7
     - The count choice extrapolated the last two captures, so a one-UI
       reference step in lock read as -33/16 UI, past the 2 UI rule.
     - DR-3 fix fails, model_agreement on a one-UI step.
     - Prediction from the previous phase plus N, not trusted for two
       captures after a band or code step or a start.
     - CAPTURE_R37
   * - R3-8
     - Registering the code half a period later to meet timing raises the
       jitter to 14.1 ps on average and past 15 ps for 12 of 20 positions of
       the needed code between two fine codes.
     - jitter at tt.
     - Latency stays 1.5 periods. Jitter is judged across the code
       fraction.
     - JITTER_R38
   * - R3-9
     - In the landed loop runs the DCO at its preset code ran about 2.4%
       fast, the loop spent the run pulling that in, the gear never shifted
       and lock never rose, so the loop figures were taken outside lock.
     - lock_tt, lock_corners, ref_spur and power met outside lock.
     - Preset measured under the loop deck's own conditions, within two
       fine codes of where the loop settles. Figures only from at least 20
       cycles with lock asserted in the tracking gear.
     - LOOP_R39
