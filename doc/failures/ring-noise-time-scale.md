# Ring noise: bias-borne noise read through the kicks

## 1. Failure

The model bench weighted every noise source of the ring by the impulse sensitivity curve of 16 charge kicks on ring node p0, through .noise at eight bias points of the cycle with the ring nodes held. At tt, band 5, fine 64 (789 MHz) it read 4.73e12 Hz per ampere into vbn at the first bias point (4.41e12 as the mean of the eight points), and its flicker term was 4.61e10 Hz^3, which gave 45.94 ps in the CI run of 67c3254. A small DC step on vbn in a running ring gives 8.5e8 Hz/V, or 1.2e12 Hz/A, so the kicks read vbn's transfer about 3.7 times too high.

The kick method was also not repeatable. The same deck, with kick trains timed for 789.00, 789.13 and 789.93 MHz, read 6.44e12, 5.72e12 and 4.41e12 Hz/A on vbn, and the DC term of the sensitivity curve moved from -7.6e10 to -3.1e11 UI/C.

## 2. Cause

Two faults add up. Both were found with ring_noise::measure and its decks, run at tt on band 5, fine 64 with the model bench's tt header on the working tree after commit 3dbac66, and compared with the direct transfers of a staircase of small steps in the same running ring (section 3). The transfers in the table below are in Hz per ampere injected into the node. A current into an inner node of a stage takes the same current from its input pair or latch, so the tail transfer is negative.

| Run | Kicks | vbn | latch0 | tail0 | DC term of the curve (UI/C) |
|---|---|---|---|---|---|
| direct, staircase | | 1.20e12 | 6.49e11 | -6.08e11 | |
| kicks, lines free, train for 789.93 MHz (as the model bench) | 16 on p0 | 4.41e12 | 3.79e11 | -8.70e11 | -7.59e10 |
| kicks, lines free, train for 789.00 MHz | 16 on p0 | 6.44e12 | 1.44e11 | -1.04e12 | -3.14e11 |
| kicks, lines free, train for 789.13 MHz | 16 on p0 | 5.72e12 | 2.34e11 | -9.82e11 | -3.09e11 |
| kicks, lines held | 16 on p0 | 3.29e12 | 4.87e11 | -7.69e11 | -2.96e10 |
| kicks, lines held, 8 periods between kicks | 16 on p0 | 3.27e12 | 4.97e11 | -7.72e11 | -3.19e10 |
| kicks, lines held, 5 harmonics | 32 on p0 | 3.41e12 | 5.09e11 | -8.04e11 | -2.46e10 |
| kicks on the node itself, lines held, train for 789.00 MHz | 16 on tail0 or latch0 | | 6.61e11 | -6.13e11 | |

The first fault is the kick's spread to all four stages through the shared lines. A kick on p0 reaches the tail node of its stage and, through the overlap capacitance of the tail devices, vbn, vfine and vlatch. Each of these lines feeds all four stages and relaxes over several ns (vbn settles with a time constant of about 6 ns). The ring's frequency follows the lines, so the fitted phase step of each kick took in part of that relaxation, and how much depended on where the earlier kicks of the train had fallen. Holding the lines at their running values during the kicks (an ideal source on each line, in the kicked deck only) moved the latch tail's transfer from 4.7 to 13.1 dB below the staircase to 2.1 to 2.5 dB below, in three runs whose trains were timed alike.

The second fault is the mapping of a source behind a stage through the held ring nodes. The bias point decks take the current that a tail or latch source drives into the held ring nodes at 1 kHz. An inner node of a stage swings at twice the ring frequency, and its own charge is left out of that mapping. With the lines held, the kicks still read the input-pair tail 2.0 dB high and the latch tail 2.5 dB low. The departure grows with the ring frequency: 0.1 and 1.9 dB at band 63 (203 MHz) and 4.5 and 2.7 dB at band 0 (1021 MHz). vbn feeds both tails with opposite effects (the input-pair tails speed the ring and the latch tails slow it), so its transfer is the difference of two large terms, and errors of 2 dB in opposite directions grow to a factor of 2.7 on vbn. Kicks on the inner node itself read its transfer within 0.2 dB of the staircase in the run listed. Over four trains timed for 789.00 and 789.93 MHz, the DC term of the latch tail's curve came within -1.2 to +0.5 dB of the staircase, which is the scatter of the kick method on a single node.

The band bank's plates were not the cause. Kicks on the tail node at band 5, where four bits are off and held, agree with the staircase. Eight periods between kicks instead of four moved the transfers by 0.2 dB at most, so nothing relaxes after a kick once the lines are held.

## 3. Fix

The ring's noise is taken by source group, each by the method that suits its time scale (bench/ring_noise.tcl, model/ring_noise.py). The groups are found from the netlists of dco_core and its cells.

| Group | Sources | Method |
|---|---|---|
| switching | devices with a terminal on a ring node: input pairs, latches, loads, band bank, tap buffer inputs | kicks on p0 with the lines held, .noise at eight bias points with each device's part kept |
| tails | stage devices fed from a line: input-pair and latch tails, fine copies | staircase transfer of the first stage's inner nodes, .noise at the DC point with every inner node shorted for AC |
| mirrors | devices of dco_core off the ring: DAC units, keep-alive sources, fine mirrors, code drivers | staircase transfer of vfine and vlatch, .noise of their weighted sum at the DC point |
| bias | bias_gen | staircase transfer of vbn (and vfine and vlatch for vbd's path), .noise of the same weighted sum |

The staircase is one transient: a current of +1 uA and then -1 uA into every line (vbn, vfine, vlatch, vbd) and into the first stage's inner nodes, one source after the other, each window of 8 ring periods opening 6 ns after its step, between two base windows from which a linear drift is taken out. It fails where the two signs' slopes differ by more than a quarter or the base drifts by more than a quarter of the largest step. The weighted sum adds a source seen on several lines in amplitude, such as bias_gen's core on vbn and vbd. A device's white noise at the bias points is averaged over the cycle, and its flicker noise adds in amplitude over the cycle, an upper estimate because the sign is not kept.

A kit resistor (sky130_fd_pr__res_xhigh_po_0p35, L 100) from the first stage's latch tail to ground is the known source. Its frequency noise by the staircase transfer times .noise is compared with the same current noise times the DC term of the sensitivity curve from kicks on that node, and the project row noise_method_db holds the two within 2 dB at tt (model bench). In `signoff sim` of the model bench at tt on commit 7996de7 the staircase read 6.50e11 Hz/A and the kicks 6.89e11 Hz/A there, 0.51 dB apart.

The same run gave the groups below at 789.1 MHz, and a jitter of 16.49 ps against 45.94 ps before.

| Group | White (Hz^2/Hz) | Flicker (Hz^3) | Ring part in the loop (ps) |
|---|---|---|---|
| switching | 498 | 1.18e9 | 9.47 |
| tails | 71 | 1.64e7 | 2.17 |
| mirrors | 63 | 5.90e7 | 2.56 |
| bias | 2936 | 2.58e9 | 17.23 |

The bias group is mostly vbn. Its staircase transfer of 8.45e8 Hz/V and its flicker term of 2.6e9 Hz^3 agree with an earlier direct measurement at the same code, 8.52e8 Hz/V with a series offset of +-0.5 and +-1 mV on vbn, and about 3e9 Hz^3 from .noise of vbn. The bias point decks still print the transfers that the kicks would read for each line and inner node (ring_kick_* figures of the model bench), which keep the mapping fault in view: 4.23e12 Hz/A on vbn in the same run.

On commit 7658df6, which holds main's ring with the drawn wire loads and tails of 14 and 8 vbn units, with the kicked decks at 100 steps a period and the staircase's first window at 70 ns with a base window half-way, the same bench read 0.56 dB for the check at tt and a jitter of 22.33 ps, with 27.15 ps of the ring part from the bias group and vbn's transfer at 1.84e12 Hz/A (README section 2).

The input pairs and latches of the switching group also drive the inner node of their stage, so their terms may carry a departure of the same kind, about 2 dB at 789 MHz. That has not been measured.
