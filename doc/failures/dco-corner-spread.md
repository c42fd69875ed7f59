# Oscillator: frequency spread between the corners

## 1. Failure

The dco bench gives 815.6 MHz at band 0, fine 127 at ss_hot and 1210.7 MHz at ff_cold, a ratio of 1.48 against the 1.35 that one set of 32 bands can cover. At ff_cold the lowest frequency (band 31, fine 0) is 437.0 MHz, above the 400 MHz of the specification's range_low row. The other corners meet both range rows (tt 310.7 to 997.9 MHz, ss_hot 228.3 to 815.6 MHz).

## 2. Cause

The stage delay follows the resistor load times the node capacitance, and the corners tie high resistance to high capacitance (ss_hot) and low to low (ff_cold). The res_xhigh_po loads read 13% high at ss_hot and 15% low at ff_cold, with no temperature compensation in the model. The 1 um by 1 um MIM unit of the bank moves by +31% and -25%, because the kit's edge bias (0.15 um nominal, 0.245 um high, 0.055 um low) weighs heavily on so small a plate. Transistor speed adds the rest.

## 3. Status

Ring-node capacitance was moved from fixed MIM capacitors into the tap buffer input devices, which cut the ratio from 1.57 to 1.48 and keeps the band-0 step at 5.8% (tt) and 6.5% (ss_hot). The remedy that remains is the 2-bit bias current range of the architecture, searched as the top bits of the band. It is not built, so range_low is missed at ff_cold.
