# Preset read two codes low after a shorter warm-up

## 1. Failure

With the ring held off until three cycles before the enable, the preset run's
gap from the oscillator start to its first code write was cut from five
cycles to four. In the loop bench at tt (`signoff sim`, commit 68894e3) the
preset came out at fine 94, where the earlier runs found 95, while the
transistor run held fine 96 for its ten cycles (mean 95.70). The preset
error grew from 0.60 to 1.70 codes against a limit of 2, and the logic's
phase error sat at +3/16 UI over the held cycles, the edge of the lock
window, because the loop started two codes low.

## 2. Cause

The ring's frequency still falls by about a code per cycle some 6 to 10
cycles after the enable, while the bias settles within its last percent
(bias start 19.5 ns to 1% at tt). A window one cycle earlier reads a faster
ring and so a lower code.

## 3. Fix

The gap is five cycles again (loop::settle_gap), so the preset windows start
eight cycles after the oscillator, as in the runs that found 95. With the
ring started only three cycles before the enable, the held cycles began five
cycles after it, and at ss_hot the phase error then sat at +3/16 UI with the
held mean 1.6 codes above the preset (commit 385e455). The ring now starts
ten cycles before the enable (loop::warm_up), so the held cycles begin twelve
cycles after it. In `signoff sim` of the loop bench at the three corners on
the sources of commit 272d45d, and again in the CI runs of 4654f1a and
3089bd0, the
preset errors were 0.90, 1.00 and 1.10 codes and the held phase error 1/16,
1/16 and 3/16 UI (tt, ss_hot, ff_cold).

At every corner the loop holds about one code above the preset. The preset
windows see a static code, while the locked loop moves the fine code every
cycle. That difference has not been measured, so the offset is recorded here
and not corrected.
