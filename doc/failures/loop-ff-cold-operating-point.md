# Oscillator stopped in the ff_cold loop run

## 1. Symptom

At ff_cold the transistor loop deck never oscillated. The output clock stayed
high for the whole run, the supply current did not rise when the logic
enabled the oscillator, and the wander measurement found no clock edge. The
oscillator measurements of the same bench, at the same corner and with the
same analog top, ran normally.

## 2. Cause

The operating point of the whole loop deck at full supply did not converge
at ff_cold: dynamic and true gmin stepping and source stepping all failed,
with a singular matrix reported at the output clock buffer's coupled slicer
node. ngspice then took a transient operating point, which left the ring in
a state from which enabling it did not start it. The same deck converged in
an operating-point analysis alone, so the failure depends on the start-up
path of the solver rather than on a missing DC path.

## 3. Fix

The loop deck's supply ramps from 0 V to its corner value in 2 ns, so the
operating point is taken with every node at 0 V and the circuit powers up
in the transient. The bias block starts from such a ramp at every corner.
With the ramp the ff_cold loop locked (wander 0.80 steps, reference spur
-40.8 dBc in a run of the bench's deck outside sign-off) and tt still
locked (0.69 steps, -42.0 dBc). In the sign-off run that followed, every
corner locked (tt 0.69, ss_hot 1.63 and ff_cold 0.44 steps).
