# Bias: larger reference devices slow the start

## 1. Failure

bias_gen was to be quieted by giving its flicker devices more area. Most of
the flicker on vbn comes from the beta multiplier's core, not from the vbn
diode. Noise analysis of bias_gen with dco_core as its load (tt, band 5,
fine 64, ring at its DC point) puts 1.27 uV/rtHz of the 1.67 uV/rtHz at
1 kHz on the core diode M1 (W 2, L 1), 0.71 on the PMOS diode M4, 0.60 on M2,
0.45 on M3, 0.32 on the vbn diode M6 and 0.11 on its mirror M5.

Each variant below was run in a development testbench outside the project's
benches, on the schematic at tt: bias_gen with dco_core at band 0 and fine
127, the supply ramped in 2 ns, the enable at 5 ns and no bias filter. The
start is the time from the enable until vbn stays within 1% of its final
value, and the noise is that of vbn at 1 kHz and 1 MHz from the same noise
analysis. The model's block stage allows 30 ns from the enable to its first
window, and ss_hot started 4 ns later than tt before any change.

| Core M1, M2 (W / L) | PMOS mirrors (W / L) | Start (ns) | vbn at 1 kHz (uV/rtHz) | vbn at 1 MHz (nV/rtHz) |
|---|---|---|---|---|
| 2 / 1 | 8 / 0.5 | 19.4 | 1.67 | 103 |
| 2.8 / 1.4 | 8 / 0.5 | 22.3 | 1.42 | 92 |
| 4 / 2 | 8 / 0.5 | 27.4 | 1.23 | 85 |
| 2.8 / 1.4 | 16 / 0.5 | 27.5 | 1.35 | 93 |
| 2.8 / 1.4 | 11.2 / 0.7 | 32.4 | 1.35 | 92 |
| 4 / 2 | 16 / 0.5 | 32.3 | 1.13 | 86 |
| 4 / 2 | 11.2 / 0.7 | 37.1 | 1.13 | 85 |
| 2 / 1 | 16 / 1 | 42.1 | 1.58 | 104 |
| 4 / 2 | 16 / 1 | 46.1 | not measured | not measured |

## 2. Cause

The start-up device pulls the mirror gate far down, the core overshoots, and
the multiplier then settles on its own slow loop, whose time constant grows
with the gate and drain capacitance of the core and the mirrors. Longer PMOS
mirrors cost the most, because four of them share the gate node, so a
quarter of the noise power costs more than the start budget allows.

## 3. Earlier trial

On a trial that was not kept, the core pair alone was enlarged to W 2.8 and L 1.4 (twice the area at the same W/L, 1.5 dB less noise), with the vbn and vbd diodes left at W 2 and L 1 to match the tail and DAC devices that mirror them. The filter's MOS capacitors, on the line through the bypass at start-up, then damped the overshoot enough to keep the bias start within the model's budget. Without the filter that enlargement costs start time that the budget does not have, so bias_gen stays as it was until the filter is wired (signoff/pending, bias_filter). The filter cell is xschem/bias_filter.sch.

## 4. Fix

With the filter wired, the core pair alone was enlarged to W 2.8, L 1.4 and
the start measured again in the block stage's probe deck of the model bench
(bench/blocks.tcl, band 0 at fine 127 from the enable at 5 ns), copied from
`signoff sim` of the model bench at tt on the working tree of commit
5ee6e10 and run at tt and ss_hot. With the filter, bias_filter sits between
bias_gen and dco_core with its bypass driven high from the supply ramp
through the kit buffer, as the analog top has it, and the start is read on
the filtered vbn at the tails. The model's block stage allows 30 ns from the
enable to its first window.

| Core M1, M2 (W / L) | Filter | Corner | Bias start (ns) | DCO start (ns) |
|---|---|---|---|---|
| 2 / 1 | none | tt | 20.43 | 7.05 |
| 2 / 1 | bypassed | tt | 15.23 | 13.83 |
| 2.8 / 1.4 | none | tt | 23.16 | 6.72 |
| 2.8 / 1.4 | bypassed | tt | 22.29 | 10.64 |
| 2 / 1 | none | ss_hot | 24.41 | 9.43 |
| 2 / 1 | bypassed | ss_hot | 24.23 | 19.43 |
| 2.8 / 1.4 | none | ss_hot | 27.71 | 9.36 |
| 2.8 / 1.4 | bypassed | ss_hot | 17.55 | 15.57 |

Every start stays within the 30 ns, so the larger core pair is kept. In
`signoff sim` of the model bench at tt with the filter closed in the ring
noise decks, it lowered the bias part of the jitter from 8.60 to 7.14 ps and
the ring part from 14.44 to 13.38 ps, while the jitter row's time-domain
figure moved from 10.76 to 11.66 ps with the band table (doc/bias_filter.md
section 5). The dco bench meets every row with it at tt and ss_hot. The
decks that calibrate run bias_gen without the filter, where it now starts
2.3 ns before the block stage's first window at ss_hot. The filter's
capacitors delay the ring's own start by 4 to 10 ns, which the block stage,
run without the filter, does not see.


## 5. Status

The larger core pair was taken out again, and bias_gen is back at W 2, L 1.
In the CI run of commit 19a756f the planted fault dac_unit_length stopped
the model bench at ss_hot in the ring noise staircase ("source vfine:
slopes of 2.563e+11 and 3.853e+11 Hz/A for the two signs"), so signoff
counted no catch. The staircase's own waves show vbn ringing by about
0.5 mV with a period near 100 ns after each of its steps with the larger
core, which still moved the ring 40 ns after the step, inside the vfine
windows that follow. The same patched model bench at ss_hot with the core
at W 2, L 1 (`signoff sim` on a patched copy of the tree after 19a756f) ran
through, with cold_start met there and the catch left to tt and ff_cold.
The bias part of the jitter is then the filter's figure with the smaller
core (doc/bias_filter.md section 5).
