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

None in the bank yet. The plates still float, and the row band_history stays pending (signoff/pending). A plate bias must bring the spread within two LSBs at every corner before the DCO is drawn. The bypass of doc/failures/loop-preset-start-state.md section 4 was run on a copy of band_cell through the bench as it stands (20 steps a cycle at a relative tolerance of 3e-3, first band read 60 ns after the enable). The results are listed below.

| Corner | history_lsb | Worst band | Largest spread where bits 0 and 1 are on |
|---|---|---|---|
| tt | 8.07 | 0 | 1.92 (band 35) |
| ss_hot | 7.75 | 8 | 1.51 (band 27) |

The bands with bits 0 and 1 on stay within two LSBs at both corners, and 45 of the 48 bands with bit 0 or bit 1 off read faster after the ramp than after either step, by up to 8.07 LSBs where both are off. The spread left with the bypass therefore comes from the floating plates of bits 0 and 1, which that bypass leaves out.
