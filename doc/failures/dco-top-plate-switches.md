# Oscillator: no room for layout, and weak top-plate switches

## 1. Failure

At ss_hot band 0, fine 127 ran at 905.8 MHz with the 4 fF of estimated wiring a ring node, against the 880 MHz of range_high_margin. Every femtofarad of layout took about 1% off that figure, so the schematic had room for about 4.5 fF of wiring a node, while the first drawn band_cell alone put 42.1 fF on its node.

## 2. Cause

Two loads that no layout can shrink sat on every ring node. The table below gives band 0 at fine 127 at ss_hot from a deck of dco_core with bias_gen and the dco bench's loads at one code, held for 30 ns (a deck outside the repository, which read the dco bench's figures within 0.5%).

| Ring | Band 0, fine 127 at ss_hot |
|---|---|
| landed ring (bypass on bits 2 to 5) | 904.9 MHz |
| band_cell left empty | 1147.9 MHz |
| two of the three tap buffers of every node removed | 1052.9 MHz |

The bank's off state cost 12 fF a node, because the bypass PMOS of bits 2 to 5 puts each off unit's bottom-plate junctions and wiring on the node. Each tap buffer input costs about 3.3 fF.

## 3. Fix

Every bit now switches the units' top plates through a PMOS driven active low from dco_core, and an NMOS grounds the unit while it is off. The bottom plate stays on VSS, so neither its junctions nor its wiring reach the node, and an off bit leaves only its switch's drain and overlap there (6 to 7 fF for the whole bank).

A first sizing with switches of 0.42 to 3.36 um put band 16 above band 15 and band 32 above band 31 at ss_hot. The switches sit at the node's DC level, 1.26 V at ss_hot, where a PMOS with its body on VDD conducts weakly (about 18 kOhm for W 0.42). An AC sweep of one band_cell at that level showed each bit's capacitance falling with frequency, by 26% at 750 MHz for bit 2, and unequally from bit to bit, so the weights were no longer binary. From bit 1 up every switch now has the same width per unit (0.2625 um), so all bits share one RC and their weights stay binary at every corner and band frequency. The wide switches of bits 4 and 5 use two and four fingers with the node on the shared inner drain.

The ring was then made faster at the same swing. With the first drawn leaf cells and the floorplan's routes (doc/layout.md), each ring node carries 17.4 to 17.9 fF of wiring instead of the 4 fF estimated, and band 0 at fine 127 fell to 815.27 MHz at ss_hot. The load resistors went from 2.5 to 1.6 kOhm, the input pairs from W 5 to W 6 and the latches from W 2.5 to W 3, the tails from 9 and 5 to 14 and 8 units of vbn, and the fine mirrors from 7:2 to 9:3 (6:1 into each stage tail), so that the fine range kept pace with the tail current while the fine LSB stays near 0.6 MHz (doc/failures/model-relock-tracking-drift.md section 4). dco_core and bias_gen draw 6.32 mW at tt against 5.16 mW before.

The dco bench gave the figures below with the wire loads from the drawn cells, 17.9 fF a ring node, and the fine mirrors at 6:1 (`signoff sim` of the dco bench at each corner on the sources of the commit that set them, after 5cfc1bf).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_highest_mhz (band 0, fine 127) | 1114.9 | 955.36 | 1307.7 |
| f_lowest_mhz (band 63, fine 0) | 238.85 | 184.30 | 324.63 |
| smallest overlap_pct | 66.8 | 46.1 | 107.5 |
| band_order_errors | 0 | 0 | 0 |
| coarse step, band 31 to 32 at fine 64 | 0.70% | 1.17% | 0.35% |
| fine LSB near 800 MHz | 0.591 MHz | 0.475 MHz | 0.676 MHz |
| dco_core and bias_gen power | 6.317 mW | 6.426 mW | 6.339 mW |

Band 63 at fine 0 runs at 325 MHz at ff_cold against the 360 MHz allowed. The bank cannot shrink below its 63 units, because its LSB is already the smallest MIM that the kit draws (1 x 1 um, capm.1).

## 4. Cost

The ring draws 1.16 mW more at tt. A first version with 4 fF of wiring and tails of 11 and 6 units had a fine LSB of 0.99 MHz near 800 MHz at tt and a fine-LSB part of the jitter of 15.60 ps (`signoff sim` of the model bench on commit 803a83a); with the drawn wire loads and the 6:1 mirrors the LSB is 0.591 MHz. The band history bench needed a new period estimate, because the bank's weight now falls with frequency and the period no longer runs linearly from band 0 to band 63 (doc/failures/dco-band-history.md section 6).
