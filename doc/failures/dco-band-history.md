# Oscillator: band frequency set by the codes before it

## 1. Failure

The band history bench (bench/band_history.tcl) reads every band at fine 64, the code of band search, as the first band after a supply ramp, reached from the band one code lower, and reached from the band one code higher after every bit has been on. Each reading is taken where band search starts its count, 25 ns after the code change. On the committed band_cell the largest spread of a band over these histories is 70.96 fine LSBs at tt (band 0), against the two LSBs of the project row band_history. That run took 25 steps a DCO cycle at the default tolerance and read the first band 30 ns after the enable. At ss_hot the bench as it stands gives 58.34 LSBs (band 0, 957.08 MHz after the ramp against 919.08 MHz from above). The worst bands at tt are listed below (MHz).

| Band | After the ramp | From below | From above | Fine LSB |
|---|---|---|---|---|
| 0 | 1144.31 | | 1093.27 | 0.719 |
| 2 | 1017.84 | 1010.65 | 977.13 | 0.763 |
| 8 | 747.46 | 741.60 | 725.21 | 0.759 |
| 32 | 347.57 | 343.91 | 344.09 | 0.352 |

Over the bands that band search visits at tt for N = 4 to 8 (bands 4 to 32) the spread reaches 42.6 LSBs (band 4). The band of a search can thus be two bands away from the one that the loop needs once the plates have moved.

## 2. Cause

The floating bottom plates of the bank (doc/failures/loop-preset-start-state.md section 2). After the supply ramp the plates of a bit that was never on sit near 1.24 V, where the junction of the switch adds little capacitance. After the bit has been on they sit near 0 V, and the larger junction capacitance in series with each unit slows the ring. A band reached from above after every bit has been on runs slowest, 4.5% below the same band after the ramp at band 0.

## 3. Fix

The bank holds every off unit (doc/failures/dco-floating-plates.md): a PMOS bypass across each unit of bits 2 to 5, and bits 0 and 1 switched at the top plate. The bypass of bits 2 to 5 alone had been run on a copy of band_cell through the first version of the bench (20 steps a cycle at a relative tolerance of 3e-3, first band read 60 ns after the enable), with the results below.

| Corner | history_lsb | Worst band | Largest spread where bits 0 and 1 are on |
|---|---|---|---|
| tt | 8.07 | 0 | 1.92 (band 35) |
| ss_hot | 7.75 | 8 | 1.51 (band 27) |

The bands with bits 0 and 1 on stayed within two LSBs, and 45 of the 48 bands with bit 0 or bit 1 off read faster after the ramp than after either step, by up to 8.07 LSBs where both are off. That spread came from the floating plates of bits 0 and 1.

## 4. Reading error

With every plate held the bench read 2.13 LSBs at tt (band 36, 310.34 MHz after the ramp, 310.75 MHz from below and 311.16 MHz from above). Read cycle by cycle, the ring ran alternate periods at 310.35 and 311.15 MHz in all three histories, and the pairs averaged 310.74 to 310.76 MHz. The simulator's step beats with the ring's period at 20 steps a cycle, and a window of 2.5 cycles held one period or two depending on where it began. The bench now counts four whole cycles over their span (the span reading of bench/measure.py, tests/test_measure.py test_frequency_windows_over_their_span), and the next code waits a cycle after each window, so that the cycle that closes the window runs at the band that is read. Without that wait the span took in part of the next band's cycle and read band 7 at 704.8 MHz against 715.9 MHz.

## 5. Results

The bench reads each band where band search starts its count, 35 ns after the code change now that BAND_SETTLE_CYCLES is 5. With the held plates and the span readings it gave the figures below in the CI run of commit 67c3254.

| Corner | history_lsb | Worst band | Fine LSB there | CPU time |
|---|---|---|---|---|
| tt | 0.78 | 54 | 0.2610 MHz | 9.1 min |
| ss_hot | 0.61 | 53 | 0.1465 MHz | 8.2 min |
| ff_cold | 0.75 | 45 | 0.4167 MHz | 10.6 min |

## 6. Period estimate

The bench sizes each group's step from the period at the trial code, which it took on one line from band 0 to band 63. With every bit switched at the top plate a unit weighs less at the high frequencies of the low bands (doc/failures/dco-top-plate-switches.md), and at ss_hot band 7 ran at 747.5 MHz, 26% faster than the line gave for band 8, so the bench stopped on a step too coarse for the pass point below group 8. The probe now reads five bands (0, 16, 32, 48 and 63), the period runs linearly between them, and each group takes its step from the band below it, where its pass point runs. With that estimate the bench gave 0.39 LSB at ss_hot (band 24, `signoff sim` of the band history bench on commit 803a83a with the new estimate).
