# Loop: preset code extrapolated far from its run

## 1. Failure

In the CI run of 19a756f the loop bench missed loop_preset at ss_hot: the
preset fine code was 96 and the mean code over the ten held cycles of the
transistor run 99.2, 3.2 codes against at most 2. The held cycles read
+3/16 UI of phase error while the code climbed from 96 to 101.

## 2. Cause

The preset search ran band 3 at fine 100, whose needed code (96) lay in
the outer quarter, then band 2 at fine 64, whose code lay in the other
outer quarter, and ended back on band 3 at fine 64. The needed code of
that last run was extrapolated 32 codes from its centre with the gain of
codes 48 to 80, where the fine curve is not straight.

## 3. Fix

A band searched twice keeps the run centred nearest its needed code
(bench/loop_run.tcl). `signoff sim` of the loop bench at ss_hot then gave
a preset of 97 against 98.6 held (1.6 codes), and the CI run of 98e0793
gave 88 against 89.6 (1.6 codes) with bias_gen's smaller core pair.
