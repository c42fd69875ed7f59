# Preset run read the code of the write before

## 1. Failure

The first loop bench run after the sequencer was built stopped in its preset
run at tt: "preset_b7_f81: fine code 73 in the window of code 65". The fine
bits of that run, read at every FREF rising edge, showed each written code
(65 at cycle 14, 97 at cycle 17, 81 at cycle 20) on the drivers from the edge
of cycle at + 3 on, where the bench's windows began at at + 2. The window of
65 thus held one edge of the code before (81) and one of 65, whose mean is 73.

## 2. Cause

In the rebuilt logic a write taken on the falling edge of cycle at reaches
the fine code register one falling edge later and the drivers on the next,
at (at + 2.5) periods, one period later than in the first loop's logic. The
windows had been set for the first loop's logic.

## 3. Fix

bench/loop_run.tcl measures each code from (at + 3) to (at + 5.4) periods,
between its own change at (at + 2.5) and the next write's change at
(at + 5.5), and runs two cycles longer. The check that stopped the run, the
code read in each window against the code written, stays.
