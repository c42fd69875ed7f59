# Oscillator: Vgs-over-R reference without headroom

## 1. Failure

The first bias_gen set its current as the gate-source voltage of an NMOS over a res_xhigh_po resistor. At tt it settled in a second state with the drain of the reference NMOS at the supply and the second NMOS in triode, giving 11 uA instead of 20 uA, and the state moved with the resistor value.

## 2. Cause

The loop needs the PMOS diode drop (1.1 to 1.2 V for pfet_01v8), the drain-source saturation voltage of the second NMOS and the gate-source voltage of the first NMOS in series, about 1.85 V. That exceeds 1.8 V, and the 1.71 V of ss_hot leaves even less.

## 3. Fix

bias_gen became a beta multiplier (one W 2 / L 1 diode against four with a 6 kOhm res_high_po source resistor), which needs only the PMOS drop and one NMOS gate-source voltage. It gives 19.6 uA at tt, 21.8 uA at ss_hot and 18.4 uA at ff_cold in a W 2 / L 1 device at vbn, and it starts from supply ramps of 10 ns, 1 us and 10 us and after an enable toggle at all three corners.
