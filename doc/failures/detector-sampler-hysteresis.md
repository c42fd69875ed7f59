# Phase detector: sampler hysteresis from the NAND latch

## 1. Failure

The first phase_sampler switched at +10.5 mV of differential input on a slow upward ramp and at -10.3 mV on a downward ramp, at tt with no mismatch (200 MHz clock, 0.25 mV a cycle, 1.2 V common mode). A ±10 mV dead band is about ±7 ps of tap phase at 800 MHz, larger than the whole offset budget.

## 2. Cause

outn and outp drove the upper NMOS of the series pair in each latch NAND. In the NAND whose output is low both NMOS conduct and the upper gate sees the full channel. In the other NAND the lower NMOS is off, the node between the pair floats up to about one threshold below the gate and the upper gate sees almost no channel. The sense amplifier output next to the low latch output therefore carried about 1 fF more, which slowed that side and favoured the previous decision.

## 3. Fix

outn and outp now drive the grounded lower NMOS of each NAND, and q and qb drive the upper ones. With both sense amplifier outputs precharged high, both lower devices conduct to ground in either latch state, so the two loads are equal. The same ramps now switch within one 0.25 mV step of zero at 1.0, 1.2 and 1.4 V common mode.
