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
