# Model: gear shift past one step between the sampled code fractions

## 1. Failure

With the bias filter in the model, on a trial that was not kept, the model
bench at ff_cold (`signoff sim`) gave gear_shift = 1.05
steps against the specification's one step. The corner file of that run held
a frequency step of -169.4 kHz as the filter's bypass opens, settling at
-139.8 kHz, about 0.19 of a fine LSB. The same corner file with that offset
set to zero gave 0.70 steps, the figure of the CI run of 67c3254.

## 2. Cause

The gear shift is judged at three fractions of the needed fine code (0.1,
0.5 and 0.9). A static frequency offset moves the needed code, so the loop
is then judged at three other fractions. The model run on the same corner
file with the offset at zero, at 20 fractions from 0 to 0.95 (a development
script calling `gear_shift_steps` of model/run.py), gives the largest move
below for each word.

| N | Largest move (steps) | At fraction |
|---|---|---|
| 4 | 0.53 | 0.60 |
| 5 | 0.51 | 0.85 |
| 6 | 0.94 | 0.25 |
| 7 | 1.13 | 0.65 |
| 8 | 0.70 | 0.70 |

The gear shift at ff_cold therefore exceeds one step at some code fractions
with no filter at all, and the three sampled fractions miss it. Constant
offsets of -60, -84 and -100 kHz on the same file gave 1.06, 0.79 and 0.82
steps, so the figure moves irregularly with any offset of a tenth of an LSB.

## 3. Status

Open. A trial of the bias filter (xschem/bias_filter.sch, not wired on main) measured the release of its bypass at tt against a deck whose bypass stays shut at -40.9 kHz, -26.2 kHz 40 ns later, about 0.04 of a fine LSB, and gave gear_shift = 1.09 with it. The same corner file with the offset at zero gives 0.70. The figure is not monotonic in the offset, so no filter can make the row safe while it is judged at three fractions. The gear shift must first be judged over the code fraction, as the jitter is, and the hand-over at the shift held within one step at every fraction (signoff/pending, gear_shift_fraction).

## 4. Fix

The model bench now judges the gear shift at 20 fractions (0.025 to 0.975)
for every word. On the corner files of the CI run of ee623ce
(model/run.py, and `signoff sim` of the model bench at ff_cold, whose
corner file came out identical) the largest move for each word is given
below, without and with a first-order sigma-delta on the code's fraction
(four bits, carry added to the next code, model/loop.py `dithered`, run on
a package copy that sets DITHER_BITS = 4).

| N | tt | ss_hot | ff_cold | tt, sigma-delta | ss_hot, sigma-delta | ff_cold, sigma-delta |
|---|---|---|---|---|---|---|
| 4 | 0.40 | 0.29 | 0.32 | 0.29 | 0.28 | 0.30 |
| 5 | 0.54 | 0.32 | 0.61 | 0.31 | 0.31 | 0.31 |
| 6 | 0.42 | 0.61 | 0.46 | 0.29 | 0.30 | 0.32 |
| 7 | 0.51 | 0.60 | 0.57 | 0.45 | 0.33 | 0.32 |
| 8 | 0.61 | 0.46 | 0.99 | 0.31 | 0.34 | 0.35 |

Without the sigma-delta the row is met at ff_cold by 0.01 step (N = 8,
fraction 0.725). The move comes from the tracking gear's limit cycle,
whose slow part grows where the needed code sits between two codes, and
the sigma-delta averages the code within a few cycles, so the worst move
falls to about a third of a step at every corner. The RTL has no such
stage yet (signoff/pending, fine_sigma_delta), so the bias filter stays
open until it is built.
