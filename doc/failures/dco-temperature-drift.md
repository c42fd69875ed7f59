# Oscillator: drift over temperature at a fixed code

## 1. Failure

The drift bench misses its margin at every corner. The fine range left at -40 C or 125 C, beyond a target within half a band step of fine 64, falls short by 3.73% at tt, 5.89% at ss_hot and 2.35% at ff_cold. The worst case is band 0 calibrated cold and run hot at 1.89 V, where fine 64 moves from 1143.3 MHz to 1074.8 MHz at tt (-6.0%) and from 1021.1 MHz to 947.8 MHz at ss_hot (-7.2%). Band 63 drifts the other way, from 201.8 MHz at -40 C to 210.2 MHz at 125 C (tt, 1.71 V). A loop calibrated cold would reach the fine rail when hot and restart band search.

## 2. Cause

With the bias currents held constant, band 0 falls by 12% from -40 C to 125 C, because the transistors set most of its delay, while band 63, whose delay is set by the loads and the MIM bank, stays within 0.7%. At 27 C both ends speed up with bias current, band 0 by 0.13% and band 63 by 0.075% for each percent of current. The beta multiplier of bias_gen raises its current by about 30% from 27 C to 125 C, which already splits the drift about evenly between the two ends. A common temperature coefficient of the bias current cannot bring both ends within the fine range, because they need corrections of opposite sign.

The kit's res_xhigh_po has no temperature coefficient in simulation, because its body is a voltage-dependent expression that ngspice does not scale with temperature. Only res_high_po (+0.5e-3 per K) and the diffusion and well resistors move.

## 3. Status

Open. Two trials at tt, band 0 and band 63 at fine 64, 1.8 V, did not help, and neither was kept.

| Trial | band 0, -40 C / 125 C (MHz) | band 63, -40 C / 125 C (MHz) |
|---|---|---|
| loads of res_high_po (2.49 kOhm) | 1113.6 / 997.4 | 206.0 / 194.2 |
| the same, bias resistor of res_xhigh_po | 1106.6 / 985.5 | 205.7 / 195.6 |

The loads with a positive coefficient bring both ends to the same sign, but the steeper bias current then slows band 0 further, because the larger swing at 125 C pushes the tail devices towards triode. A compensation must act on the low bands without raising the swing, for example a PTAT share in the fine DAC or in the latch current alone.
