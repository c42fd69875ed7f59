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
