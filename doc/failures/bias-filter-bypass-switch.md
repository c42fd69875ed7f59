# Bias filter: bypass switch too resistive, then too leaky

## 1. Failure

The drawn bias_filter bypassed each line with an nfet_01v8_lvt of W 4, L 0.15,
its body on VSS. With the filter between bias_gen and dco_core at band 5,
fine 64, the ring at its DC point and the bypass high, the switch conducted
2.58 kOhm at ss_hot with vbn at 0.911 V, against the well below 1 kOhm that
a settled line in calibration needs. Its body effect raised its threshold to
0.66 V there, which left 0.17 V of overdrive.

A switch of W 20 with a dummy of W 10 conducted 0.49 kOhm at ss_hot, but its
junctions on the filtered side then leaked enough to hold the closed vbn
176 uV below bias_gen's vbn at ss_hot. A tenth of a fine LSB on vbn is
about 86 uV.

The figures come from development decks outside the benches, on the working
tree after commit 08a6751, at each corner's header. The table below gives
the on-resistance with the bypass high and the drop of the filtered line with
the bypass low (operating point), and the change of the filtered lines 30 to
40 ns after the bypass opens at 70 ns in a running ring, less that of a deck
whose bypass stays high.

| Switch and dummy (W, um) | Body | Corner | On (Ohm) | Leakage drop (uV) | Release, vbn / vbd (uV) |
|---|---|---|---|---|---|
| 4, 2 | VSS | tt | 668 | 1.0 | +27 / -2 |
| 4, 2 | VSS | ss_hot | 2581 | 38.9 | not settled at 70 ns |
| 4, 2 | VSS | ff_cold | 273 | 0.7 | -31 / -44 |
| 20, 10 | VSS | tt | 127 | 1.0 | not measured |
| 20, 10 | VSS | ss_hot | 489 | 176 | not measured |
| 16, 8 | VSS | tt | not measured | not measured | -214 / -297 |
| 16, 8 | VSS | ff_cold | not measured | not measured | -572 / -699 |
| 10, 5 | own line | tt | 187 | below 0.1 | -175 / -256 |
| 10, 5 | own line | ss_hot | 526 | below 0.1 | +131 / -73 |
| 10, 5 | own line | ff_cold | 88 | below 0.1 | -422 / -517 |

A transmission gate (nfet_01v8_lvt W 8 with pfet_01v8_lvt W 8, L 0.35, and
their dummies) was also tried. At ff_cold bias_gen held vbn at 0.15 V until
the bypass opened, so it was not kept and its cause was not sought.

## 2. Cause

The filtered node is fed only through 350 kOhm, so any DC current into it
moves the line by that current times 350 kOhm. The reverse-biased junctions
of the switch and its dummy on that node carried about 0.5 nA at 125 C with
W 20 and W 10, and they grow with the width that the on-resistance asks for.

## 3. Fix

The switch and its half-size dummy sit in their own p-well in deep n-well,
and that well is tied to the unfiltered line of its filter (vbn or vbd).
The junctions on the filtered side then hold no voltage and leak nothing,
and the switch has no body effect, so W 10 conducts 0.53 kOhm at ss_hot.
The well's own junction to the deep n-well hangs on the unfiltered line,
where bias_gen supplies its leakage. The schematic does not model that
junction.

The charge that the larger switch leaves as it opens is larger than with W 4.
The settle bench prints it in fine LSBs as bypass_release_lsb (section 5 of
doc/bias_filter.md). No row holds it, and it decays with the filter's time
constant.
