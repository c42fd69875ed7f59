# Phase detector: sampler offset of the first sizing

## 1. Failure

The first phase_sampler had an input pair of W 6 / L 0.5 and minimum cross-coupled devices (W 1 / L 0.15). Twenty fixed-seed mismatch samples at tt gave an offset of 5.8 mV rms and 11 mV at worst, about 4 ps rms of tap phase at 800 MHz against a 5 ps budget.

## 2. Cause

A 10 mV threshold shift in the cross-coupled NMOS moved the input threshold by 2 mV, and at W 1 / L 0.15 the kit's mismatch model gives that pair about 29 mV rms of threshold difference. It contributed more than the input pair.

## 3. Fix

The cross-coupled NMOS became W 2 / L 0.5 and the PMOS W 1 / L 0.3. The input pair became W 12 / L 0.5 in two fingers (6 um2 of gate). The same 20 samples now give 2.0 mV rms at tt, 2.4 mV at ss_hot and 1.9 mV at ff_cold, with 5.3 mV at worst. The input capacitance grew to 12 fF with clk low and 50 fF with clk high, equal on inp and inn.
