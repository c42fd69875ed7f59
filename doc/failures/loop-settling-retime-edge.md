# Whole-cycle misreads in the settling run

## 1. Failure

The settling run was given a real start: the fine preset 6 codes below the
needed code and a FREF step of 1.5 UI four cycles into the loop. Run with the
behavioural oscillator of band 7 at tt (centre and gain of the earlier tt
preset run, code delay 1.8 ns), the logic's phase error jumped by a whole UI
where nothing had moved.

| Start | Phase error read at the first loop cycles (1/16 UI) |
|---|---|
| no code offset, no step | +1 for five cycles, then -17 from the sixth |
| 6 codes low, no step | +19 at once after the aligning cycle |
| no code offset, step of 1.5 UI | +9 at the step, not +25 |

The same register sequence with the oscillator started at the first writes
gave the same -17, so the misread did not come from holding the oscillator
off.

## 2. Cause

The behavioural detector clocks its counter 150 ps behind tap 0, a delay kept
from the loop before the replica path of the retime flop. At 800 MHz that
puts the retiming edge at sampler code 4.96. The capture logic resolves the
count by prediction only in codes 3 to 5 around code 4, where the transistor
detector keeps the edge (4.12 to 4.38 at tt in the arrival bench). Locked at
code 4 and 5, the behavioural count changed cycle where the logic did not
expect it, and the logic took the wrong candidate. The earlier settling runs
started with no error and happened to hold code 4, so their phase error read
+-1/16 UI throughout and the fault did not show.

## 3. Fix

The behavioural counter clock delay is 30 ps (loop::counter_clock_delay),
which with the model's inverter and flop delays puts the retiming edge near
code 4.3. With 0 and 50 ps the same three starts read as they should: +1 and
-1 in turn, a climb through +3 and +5 from the code offset, and +25 at the
step of 1.5 UI.
