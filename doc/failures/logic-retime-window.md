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

The window in which the count is checked against the phase predicted from
the last two captures now runs from code 3 to code 7, so it holds the
retiming edge for any buffer delay up to almost half a period. Outside it
the count is taken as it is. A first attempt used the prediction at every
code. It misread more, because one wrong count at the wrap from code 7 to
code 0 entered the prediction and the next captures followed it, 14 jumps
at N = 4. tests/rtl/capture_test.sv sweeps the retiming edge at 0.20, 0.35
and 0.45 UI of delay for N = 4 to 8, which the window of codes 3 to 5
fails.
