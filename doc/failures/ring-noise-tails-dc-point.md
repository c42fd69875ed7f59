# Ring noise: tails deck on a lopsided DC point

## 1. Failure

In `signoff sim` of the model bench at tt on commit 0f90e63, the tails
group gave 4.17 ps of jitter with bias_gen's core pair at W 2, L 1 and
1.72 ps at W 2.8, L 1.4, with the same staircase transfers (tail0
-4.36e11 and -4.41e11 Hz/A, latch0 3.98e11 and 4.02e11 Hz/A). Its flicker
term fell from 1.87e8 to 8.6e6 Hz^3.

## 2. Cause

The operating point of the two runs' tails decks differs. The deck of each
run was solved again with an operating point alone (the deck's circuit and
nodeset, a development run outside the bench).

| Node | Core W 2 / L 1 (V) | Core W 2.8 / L 1.4 (V) |
|---|---|---|
| p0 and n0 | 0.889 | 1.441 |
| p1 and n1 | 1.243 | 1.442 |
| tail of stage 0 | 0.069 | 0.478 |
| latch of stage 0 | 0.000 | 0.444 |

With the smaller core the solver lands on a point where stage 0 differs
from stage 1 and its tail devices sit in triode, so their noise is not that
of the running ring. The larger core's run lands on the balanced point that
the deck intends. The 4.17 ps of the CI run of 5f0dbf3 equals the smaller
core's figure here, so that run most likely stood on the same point. The
lines deck uses the same circuit and nodeset.

## 3. Status

Open. The nodeset of the noise decks steers only the ring nodes, all to the
supply. A nodeset that also places every stage's inner nodes, or a check
that the stages share one DC point before the noise is read, has not been
built.
