# Preset frequencies biased by the samplers' kicks on the taps

## 1. Failure

In the transistor run from lock at tt (preset band 7, fine 89) the logic's
phase error rose from 1/16 to 5/16 UI over the ten held cycles while the fine
code climbed from 89 to 92, and the clk_out wander over those cycles was 2.97
steps. The DCO at the preset code ran about 3.6 MHz slow: the preset lay
about five codes below the code that the loop needed. At ff_cold the first
preset run gave a gain of 2.2 MHz a code, 2.5 times the band table's.

## 2. Cause

The preset run read each code's frequency from the rising crossings of
tap0 - tap4 inside its window, first crossing to last. The samplers kick the
taps at every FREF edge: on the taps the first DCO period after a FREF rising
edge is up to 6% long and one period near the falling edge 4% short, while
the ring's own period varies by 0.5% (ring nodes p0 - n0 of the same deck).
A window that starts and ends next to FREF edges loses part of the long
period, so each code read up to 0.5% fast (804.6 MHz against 800.9 MHz for
code 97), and the gain came out 0.876 against 0.78 MHz a code. At ff_cold a
runt of 45 ps through zero added a crossing, a whole period in a window.

## 3. Fix

bench/measure.py frequency takes --span, the phase interpolated at both ends
of the window, and --hysteresis, a crossing counted only after a dip below
the band. The preset run reads each code over two whole reference cycles
from a FREF edge with both. The same tt waveform then gives 776.0, 800.9
and 789.2 MHz for codes 65, 97 and 81, a gain of 0.78 MHz a code and a
needed code of 95.
