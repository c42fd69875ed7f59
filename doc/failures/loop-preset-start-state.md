# Transistor loop: preset measured in another state of the oscillator

## 1. Failure

In the transistor loop run at tt (bench/loop.tcl, preset band 3, fine 56, K 0.751 MHz per LSB) the DCO ran at 818 to 827 MHz over the cycles around the enable, 2 to 3% above the 800 MHz that the preset was chosen for. The loop spent the run pulling that in. The fine code fell from 56 to between 30 and 34, phi_E reached -17/16 UI and then crept back to -1/16 UI, so the 48 quiet cycles of the gear shift never came, the gear never shifted and lock never rose in the 880 ns run. The wander (0.69 steps), reference spur (-42.0 dBc) and power (7.82 mW) that the bench printed were taken on that tail, outside lock. The same run took 52 minutes on the shared machine.

## 2. Cause

The preset came from separate 60 ns runs of the analog top, started from an operating point at full supply with FREF held low, and measured 30 to 60 ns after the enable. The loop deck powers up from a 2 ns supply ramp, passes through the logic's reset band, and clocks the samplers from the start. Each step was repeated at band 3, fine 56 at tt. The results are listed below.

| Run | Frequency |
|---|---|
| analog top, preset deck (operating point at full supply, FREF low) | 800.3 MHz |
| analog top, supply ramp, band 16 then band 3 as the logic drives them, FREF low | 814.8 MHz |
| the same with FREF running | 816.8 MHz |
| dco_core and bias_gen, operating point at full supply | 793.2 MHz |
| dco_core and bias_gen, supply ramp | 825.5 MHz |

Most of the shift comes from the band bank. A unit that is switched off leaves its bottom plate floating on the junction of its switch, and the voltage of that plate sets the junction capacitance in series with the unit. From an operating point at full supply the plates sit near 0.1 V. After a supply ramp with the switch off they follow the ring nodes up to about 1.24 V and keep that voltage, because only leakage discharges them (about 1 mV in 400 ns). Plates of a bit that was on before, such as bit 4 of the reset band, sit near 0.08 V. The sampler clock adds about 0.25%. The bias is within 1% of its final value 19.6 ns after the enable, so the 60 ns window did not catch it still settling.

## 3. Fix

The loop bench now takes its preset from the loop deck itself. The preset run has the same supply ramp, logic, register writes and FREF as the loop run up to the enable, leaves the loop off and rewrites the fine code three times, 16 codes below and above the predicted code and at it, three reference cycles each. The fine code for 800 MHz and the gain_count preset come from those three frequencies. The band table of the model is measured on dco_core with bias_gen and the kit code drivers, also from a supply ramp with every code low. The bench prints the difference between the preset and the mean fine code over the cycles locked in tracking (preset_error_codes), which the project row loop_preset holds to two codes. No loop run on the six-bit oscillator has finished yet, so that row has no figure.

The floating plates remain in band_cell. A band bit that has been on and is switched off leaves its units in another state than a bit that has never been on, so the frequency at a given code depends on the band codes that came before it, as in band search.

## 4. Plate bias tried

A bypass across the capacitor was tried for bits 2 to 5 and not kept. A minimum PMOS (W 0.42, L 0.15) across each capacitor, gated by the bit, is on while the bit is low and ties the plate to the ring node's DC level (1.41 to 1.45 V at tt). It only has to be far below the impedance of the MIM capacitor, about 5 kOhm for bit 5 at 330 MHz, so a minimum device settles the plate within 10 ns (20 ns at ss_hot for bit 5) and the unit still looks off. A pull-up from the plate to VDD does not serve, because one strong enough to settle the plate in tens of ns makes the unit look partly on (6.1 fF and 83 uS for bit 5 with a minimum device, against 3.35 fF with the bypass).

A deck of dco_core with bias_gen and the dco bench's loads, band 3, fine 56 at tt, gave the results below.

| Start | Without bypass | With bypass |
|---|---|---|
| operating point | 926.00 MHz | 865.43 MHz |
| supply ramp | 956.84 MHz | 865.55 MHz |
| band 16, then band 3 | 923.06 to 923.59 MHz, still moving at 200 ns | 865.33 to 865.43 MHz |

The dco bench met every row with it at every corner, with the top frequency about 7% lower (band 0, fine 127: 1074.4 MHz at tt, 901.35 MHz at ss_hot, 1275.7 MHz at ff_cold). Bits 0 and 1 were left without a bypass, because theirs would take band 0 below the 880 MHz margin at ss_hot (862 MHz in the same deck). The other benches at ff_cold then failed. The buffer bench read a duty cycle of 45.604% in mismatch sample 7 (limit 46%), and the samplers' threshold run at the taps' common mode (1.624 V) found the decisions turning over 3.0 mV of a 5.9 mV input span, so the model bench stopped there. Both passed with the floating plates on the same sampler and buffer netlists. The bypass was therefore removed, and the plates still float.

The bypass is now kept for bits 1 to 5, after the clock buffer was repaired (doc/failures/dco-floating-plates.md and doc/failures/buffer-duty-offset.md).
