# Model-row fault counted as an error

## 1. Failure

With tests/faults/dac_unit_length.patch as a [[fault]] of signoff/vintap.toml
(fails = "spec:cold_start"), the fault stage of two CI runs failed its faults
check. In the run of 4654f1a the patched model bench exited at every corner,
and signoff reported that no item of cold_start went from pass to fail
because 3 of 3 runs gave no value. In the run of 3089bd0 the bench gave
cold_start 20 us at tt, a miss, but exited at ss_hot, and signoff again took
the row as an error (1 of 3 runs gave no value).

## 2. Cause

A run without a value is an error in signoff, never a catch. Two things
ended the patched model bench.

| Run | Where the bench ended |
|---|---|
| 4654f1a, every corner | model/run.py raised when the cold start at N = 7 ended in FAIL, because the lock point of that start was read for the bandwidth figures |
| 3089bd0, ss_hot | ring noise measurement: with four times the fine gain the ring at the nearest band left 0.299 of its cycle without a kick, more than the 0.25 that the fit allows, and the bench stopped there |

## 3. Fix

model/run.py now gives a start that never locks the model's whole span
(2000 cycles, 20 us), counts it in failed_starts and leaves that word out of
the figures that need its lock point (tests/test_model_loop.py,
test_failed_start_misses_its_row). The model figures of the clean design
were unchanged by it.

The ring noise deck holds its codes through 1 kOhm, and with the patch it
ran 3.4% slower than the band table's frequency at the same band and code
(period 1.312 against 1.268 ns at ss_hot), so kicks timed on the table's
period drifted into one part of the cycle. model/ring_noise.py now exits 3
with the period it fitted where the kick phases leave a gap, and
bench/ring_noise.tcl runs the kick train once more on that period
(tests/test_model_ring_noise.py, test_kick_gap_gives_the_ring_period). With
both, the patched model bench at ss_hot gave every figure (signoff sim at
ss_hot on a patched copy: cold_start 2.22 to 3.14 us, gear_shift 1.46 steps,
relock 2.56 us), and the fault is a [[fault]] of signoff/vintap.toml again.
