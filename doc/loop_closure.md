# Closing the VINTAP loop

## 1. Behavioural loop

The loop was first closed in ngspice with a behavioural oscillator and
detector (spice/loop_model.spice) around the co-simulated logic
(`make loop-behavioural`, bench/loop_behavioural.tcl). The oscillator is a
phase integrator whose taps are the signs of sines one eighth of a period
apart, and the detector is XSPICE flip-flops and gates with the structure of
the transistor detector: eight samplers on FREF, a 5-bit synchronous counter,
the retime flop on the clock's falling edge and the count register on its
output. The register stimulus and FREF are the ones of the transistor loop
bench.

| Run | Result |
|---|---|
| first run | failed: the logic was clocked twice by every FREF falling edge (doc/failures/loop-cosim-double-clock.md) |
| equal bridge thresholds, N = 8, band 2, fine preset 73 | locked: 0.4 UI step settled within 12 reference cycles, gear shift after 48 quiet cycles, phase error +-1/16 UI afterwards, wander 0.20 steps over the last 20 cycles |

The signs and word widths of the detector, the filter and the code bits were
settled by this run.
