# Oscillator: floating plates of the band bank

## 1. Failure

A band unit that is switched off leaves its bottom plate on the junction of its switch, so the frequency of a band depends on the codes that came before it. At band 3, fine 56, tt the analog top ran at 800.3 MHz from an operating point and at 825.5 MHz after a supply ramp, and 200 ns after a step from band 16 the frequency was still moving. Band search measures each band in one history and the loop runs it in another, and on silicon the plates drift by leakage after every band change.

## 2. Cause

Only leakage discharges an off plate, so it keeps whatever voltage the supply ramp or an earlier code left on it (0.08 V after the bit was on, 1.24 V after a ramp with it off). That voltage sets the junction capacitance in series with the unit (doc/failures/loop-preset-start-state.md).

## 3. Fix

A minimum PMOS (W 0.42, L 0.15) is placed across the unit of every bit from b1 to b5, gated by the bit and with its well on VDD. While the bit is low it holds the plate at the ring node's DC level, and while the bit is high it is off and the switch grounds the plate. band_cell has a VDD port for the wells.

Every bypass loads its ring node, and the top frequency (band 0, fine 127) is the figure that pays for it. The table below gives it at ss_hot from a deck of dco_core with bias_gen and the dco bench's loads.

| Bits with a bypass | Band 0, fine 127 at ss_hot |
|---|---|
| none | 944.03 MHz |
| b2 to b5 | 887.67 MHz |
| b1 to b5 | 870.76 MHz |
| b0 to b5 | 852.71 MHz |

The dco bench reads 1 to 2% above this deck. With b1 to b5 it gave 881.45 MHz at ss_hot against the 880 MHz of range_high_margin, so b0 keeps a floating plate. Its unit is the smallest of the bank, and its switch junction is one of 17 on each node. The bench met every row at every corner with this bank, as listed below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_highest_mhz (band 0, fine 127) | 1048.7 | 881.45 | 1244 |
| f_lowest_mhz (band 63, fine 0) | 189.93 | 137.57 | 275.55 |
| smallest overlap_pct | 100.8 | 76.7 | 142.9 |
| band_order_errors | 0 | 0 | 0 |

The buffer bench's CPU time rose with this bank (signoff/pending, buffer_bench_cost).
