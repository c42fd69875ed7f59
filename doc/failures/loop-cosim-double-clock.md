# Logic clocked twice by each FREF falling edge

## 1. Symptom

The first behavioural loop run never aligned its reference phase. The phase
error ran through its whole range every few cycles, and the fine code swung
between its rails.

## 2. Cause

The adc_bridge in front of the co-simulated logic had different low and high
thresholds (0.8 V and 1.0 V). Between them it drives the unknown state, so a
falling FREF went 1, X, 0. Icarus takes both 1 to X and X to 0 as negative
edges, and every register of the logic was clocked twice, about 13 ps apart.
The alignment flag was set by the first edge and cleared by the second.

## 3. Fix

Every adc_bridge into the logic has equal thresholds at half the supply
(bench/loop.tcl, bench/loop_behavioural.tcl), so no input ever passes
through the unknown state. The behavioural loop then settled from the 0.4 UI
step within 12 reference cycles.
