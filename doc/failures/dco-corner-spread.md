# Oscillator: frequency spread between the corners

## 1. Failure

The dco bench gave 815.6 MHz at band 0, fine 127 at ss_hot and 1210.7 MHz at ff_cold, a ratio of 1.48 against the 1.35 that one set of 32 bands can cover. At ff_cold the lowest frequency (band 31, fine 0) was 437.0 MHz, above the 400 MHz of the specification's range_low row. Extraction slows the ring further, so the schematic with wire loads must also reach at least 880 MHz at ss_hot and at most 360 MHz at ff_cold.

## 2. Cause

The stage delay follows the resistor load times the node capacitance, and the corners tie high resistance to high capacitance (ss_hot) and low to low (ff_cold). The res_xhigh_po loads read 13% high at ss_hot and 15% low at ff_cold. The 1 um by 1 um MIM unit of the bank moves by +31% and -25%, because the kit's edge bias (0.15 um nominal, 0.245 um high, 0.055 um low) weighs heavily on so small a plate. Transistor speed adds the rest.

The top was held down by the bank itself. Each minimum switch adds about 0.3 fF of junction and overlap capacitance in series with its unit when off, and the 31 switches of every node made up a quarter of the band-0 node capacitance. Removing the bank raised band 0, fine 127 at tt from 1005 MHz to 1324 MHz.

## 3. Fix

The bank gained a sixth bit (b5, 32 units), and every bit from b2 up shares one switch among four units, so a node carries 17 switches for 63 units (dco-switch-resistance.md). The off-state capacitance at band 0 fell by about 4 fF a node, which raised the top by 11% while the lowest band gained twice the capacitance. The load resistors went from 2.7 kOhm to 2.5 kOhm for the rest of the top margin. The power of dco_core and bias_gen stays at 5.16 mW (tt).

The dco bench on the schematic with wire loads now gives the results below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band 0, fine 127 (MHz) | 1157.9 | 961.7 | 1385.6 |
| band 63, fine 0 (MHz) | 191.3 | 138.4 | 277.9 |
| smallest overlap (% of the band step) | 81.2 | 50.0 | 145.3 |
| coarse step, band 31 to 32 at fine 64 | 2.64% | 2.70% | 2.66% |

The faster band 0 also narrowed its fine range. The smallest fine range over the bands is 11.11% at tt, 9.69% at ss_hot and 12.91% at ff_cold, so ss_hot misses the 10% of the plan, and the fine LSB of the band nearest 800 MHz at tt grew to 0.774 MHz (band 6).
