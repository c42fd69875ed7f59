# Oscillator: instance multiplier skips kit resistors

## 1. Failure

A first composition wrote the two dummy tap buffers of a stage as one tap_buffer instance with m = 2. In a DC check a tap_buffer instance with m = 3 pulled its low output to 0.31 V, where three separate instances gave 1.18 V.

## 2. Cause

ngspice scales the transistors and MIM capacitors inside a subcircuit instance by m, but not the body resistor of the kit's res_xhigh_po model, whose value is an expression. The instance kept the resistance of one buffer while its tail current grew threefold.

## 3. Fix

Every tap buffer, dummies included, is its own instance in dco_core. The band bank and the fine DAC hold no resistors and keep their binary weights as m.
