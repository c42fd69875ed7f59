# Oscillator: PMOS diode loads too slow

## 1. Failure

The first cml_stage had diode-connected pfet_01v8 loads with a cross-coupled PMOS pair beside them, so that the tail current from the fine DAC would set the load conductance. At tt the ring ran at about 285 MHz with its nodes swinging from 0.42 to 1.8 V, far below the 800 MHz it must reach.

## 2. Cause

The threshold of pfet_01v8 is near 0.95 V at L 0.3 and above. A W 8 / L 0.3 diode needs 1.0 V at 10 uA and 1.25 V at 100 uA, so any diode or symmetric load sets a swing of more than 1 V. The tail devices then run out of headroom and the stage is slow. The specification keeps the ring on nfet_01v8 and pfet_01v8, so the low-threshold PMOS was not an option.

## 3. Fix

The loads became res_xhigh_po resistors and each stage got a cross-coupled NMOS latch on its own tail. The fine DAC steers a fixed total current between the input-pair tails and the latch tails, so a higher code weakens the latch and shortens the delay while the swing stays put. At tt the ring now spans 311 MHz (band 31, fine 0) to 998 MHz (band 0, fine 127).
