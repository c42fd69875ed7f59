# Loop step placed before the loop ran

## 1. Failure

A trial transistor run from lock at tt (preset band 7, fine 81, tracking
gear, FREF step at cycle 28) showed the logic's phase error at 0 and the gear
low until cycle 28, although the enable was written at cycle 14. The step of
1 UI at cycle 28 never appeared as a phase error: the loop's first captures
came after it and took it as the starting phase. The phase error then grew
by 1/8 to 1/4 UI a cycle as the fine code climbed from 81 to 95, a frequency
error of the table preset, which that trial had not measured in the deck.

## 2. Cause

In preset mode the sequencer goes from IDLE to DIVIDE, where the serial
dividers form the normalised coefficients in DIVIDE_CYCLES (16) cycles, and
only then to ACQUIRE or TRACK. The bench had placed its FREF step four cycles
after the enable, as for the first loop's logic, which had no DIVIDE state.

## 3. Fix

bench/loop_run.tcl writes the enable right after the preset writes and
counts the loop's start from enable + DIVIDE_CYCLES, read from the package.
The settling run's step comes four cycles after that start and the transistor
run's held cycles begin two cycles after it, so both steps meet a running
loop. The oscillator, on since the last preset write, settles during DIVIDE.
