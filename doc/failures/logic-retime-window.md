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

FREF now reaches the retime flop through a replica of the clock_buffer path, which keeps the retiming edge at code 4 at every frequency and corner. The window is therefore back to codes 3 to 5, and a prediction of the previous phase plus N replaced the one from the last two captures in the loop. tests/rtl/capture_test.sv moves the retiming edge by up to one code either way instead.

## 4. Resolution

The replica path is an inverter from the sampler clock, replica_buffer and an inverter like the one that drives dclk_b, in front of the retime flop's data input. replica_buffer is clock_buffer with ten times its slicer feedback resistance, so that it holds its output through a 5 ns FREF phase. The counter clock and the reference now reach the retime flop through the same stages, and the place of the retiming edge in sampler code no longer depends on the period.

The position of the retiming edge was measured with the arrival deck at 1/128 UI steps, one sweep of 64 cycles for each point. The position is the sampler code at which the count steps one further, with the fraction within the code.

| Corner | 400 MHz | 800 MHz | 1200 MHz |
|---|---|---|---|
| tt | 4.06 | 4.25 | 4.47 |
| ss_hot | 4.19 | | 4.84 |
| ff_cold | 3.88 | | 4.25 |

The arrival bench (1/64 UI steps over two periods) reads the edge at the following codes and finds no whole-cycle jump in any of these sweeps.

| Corner | N = 4 | N = 5 | N = 6 | N = 7 | N = 8 |
|---|---|---|---|---|---|
| tt | 4.06 | 4.19 | 4.31 | 4.19 | 4.44 |
| ss_hot | 4.19 | | | | |
| ff_cold | 3.81 | | | | |
