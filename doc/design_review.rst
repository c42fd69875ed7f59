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
