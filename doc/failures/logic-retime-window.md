# Whole cycles misread at N = 4

## 1. Symptom

The FREF arrival sweep at the typical corner read two whole-cycle jumps at
N = 4 (401.6 MHz) and none at N = 8. The misread capture had sampler code 6,
outside the window of codes 3 to 5 where the count was checked against the
predicted phase.

## 2. Cause

The edge counter and the retime flop are clocked through the internal
clock_buffer and an inverter, and the samplers see the taps directly. The
retiming edge therefore sits at 1/2 UI plus that delay in sampler phase, and
the delay is a different share of the period at every frequency and corner.
A fixed window around code 4 missed the boundary where it had moved.

## 3. Fix

Once three captures from a running DCO exist, the capture takes whichever of
the count minus one, the count and the count plus one lies nearest the phase
predicted from the last two captures, for every sampler code. The fixed rule
serves only for the first three captures, which the alignment of the
reference absorbs. tests/rtl/capture_test.sv sweeps the retiming edge at
0.20, 0.35 and 0.45 UI of delay for N = 4 to 8; the earlier logic fails the
last two.
