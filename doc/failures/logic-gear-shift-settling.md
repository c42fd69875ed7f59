# Loop logic: phase leaves the lock bins after the gear shift

## 1. Failure

In the closed-loop testbench (behavioural DCO, K = 0.63 MHz per code, 0.4 UI start error, preset mode) the loop completes 20 cycles within 3/16 UI by cycle 24 and shifts to tracking at cycle 19 to 20. The detector output should then stay within 2/16 UI. With the fitted gains it reaches 3/16 UI again in three of five runs, for 3 to 28 cycles, and never goes beyond 3/16 UI. The true phase error peaks at 0.13 to 0.15 UI. The five runs are listed below.

| DCO offset (codes) | N | Cycles beyond 2/16 UI after the shift | Last such cycle |
|---|---|---|---|
| +2.6 | 8 | 14 | 70 |
| -3.3 | 8 | 3 | 35 |
| +0.4 | 8 | 0 | |
| +2.2 | 4 | 0 | |
| -2.8 | 4 | 28 | 72 |

## 2. Cause

The acquisition integrator settles with a time constant of about 12 cycles. After 16 cycles within 3/16 UI it still holds a fraction of the starting frequency error. Near lock the detector gives only +-1/16 UI, so the tracking gear corrects at most alpha_trk (0.9 codes) per cycle through its proportional path, and the remaining error walks the phase into the next bin until the slow tracking integrator takes it up. Removing the handover term makes this worse, so the handover is not the cause.

## 3. Fix

GEAR_CYCLES was raised from 16 to 48, so the acquisition integrator has settled before the shift. The table below gives a sweep of 26 runs at N = 8 with the fitted gains of that time (offsets from -3 to +3 codes in steps of 0.5, start errors of +0.4 and -0.4 UI). Every run completes its 20 cycles within 3/16 UI by cycle 26 at every setting.

| GEAR_CYCLES | Runs beyond 2/16 UI after the shift | Most cycles beyond in one run | Loop testbench |
|---|---|---|---|
| 16 | 9 | 29 | 3 failures |
| 24 | 4 | 6 | 3 failures |
| 32 | 2 | 3 | 1 failure |
| 40 | 1 | 3 | pass |
| 48 | 0 | 0 | pass |

The shift now comes about 0.3 us later, and the model reads the constant from the package, so its cold-start and relock figures include it. With the rebuilt datapath (integrator two cycles behind its sample, gains refitted) the five runs of tests/rtl/loop_test.sv shift between cycles 52 and 61, and after the shift the detector stays within 1/16 UI in every run.
