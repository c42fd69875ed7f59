# Clock buffer: slicer bias too slow

## 1. Failure

The first cut of clock_buffer gave 54.4% duty cycle at tt on a differential CML stimulus at 800 MHz (1.2 V common mode, 300 mV swing on each side). After 40 ns the mean of each slicer input was still 90 mV above the trip point, so the slicers cut the coupled waveform off centre.

## 2. Cause

The feedback resistor was 200 kOhm and the coupling capacitor 128 fF. With a full swing at the slicer output the feedback loop has no gain to speed it up, so the bias settled with a time constant of about 26 ns. The preamplifier loads were 3.8 kOhm, which put a 0.73 V swing on each side and drove the input pair into triode at the top of the input range, so its output edges were not alike.

## 3. Fix

The feedback resistor was cut to 34 kOhm with a 130 fF coupling capacitor. The bias now settles with a time constant of about 4.5 ns. The ramp that the feedback current adds at the slicer input stays well below the signal slope at 400 MHz, so every edge still crosses once. The preamplifier loads were cut to 2 kOhm, which gives a 0.4 V swing and keeps the input pair saturated. On the same stimulus the duty cycle is now 50.2% at tt, 50.6% at ss_hot and 49.7% at ff_cold.
