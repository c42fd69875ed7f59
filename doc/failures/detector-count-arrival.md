# Phase detector: count read a cycle late in slow band trials

## 1. Failure

A detector deck at ss_hot with the DCO at 256 MHz showed the count bits settling up to 4.9 ns after the FREF rising edge, 0.1 ns before the falling edge at which the logic registers them, while the timing check took code and count as valid 3.0 ns after the rising edge. Every band search starts at band 32, fine 64, which runs at 257 MHz at ss_hot, so the first trial of every cold start could read the count of the cycle before, or bits of two cycles at once.

## 2. Cause

The count reaches the logic through the retime flop, which takes FREF at the first dclk_b edge after the replica path, and through the count registers behind it. The retime flop waits up to one DCO period, so the count settles about 1 ns plus one DCO period after the FREF rising edge. The loop never runs below 400 MHz, but band search does. It is a binary search over the 6-bit band code from band 32, and the band code is far from linear in frequency, so its trials reach well below the target. Band search run on the dco bench's table at fine 64 for N = 4 to 8 gives the slowest trials below.

| Corner | Slowest trial | Frequency in the dco table | Word |
|---|---|---|---|
| tt | band 32 | 345 MHz | every N |
| ss_hot | band 32 | 257 MHz | every N |
| ff_cold | band 48 | 368 MHz | N = 4 |

## 3. Fix

Band trials kept above the frequency where the count settles 1 ns before the falling edge (about 370 MHz at ss_hot, where the count settles 1.3 to 1.4 ns plus one DCO period after the rising edge) were rejected. At ss_hot that allows bands 0 to 19 at fine 64, while ff_cold needs band 43 for 400 MHz, so no fixed range of the band code serves both corners. A search that never steps far below the target needs more trials, and the map from band code to frequency moves with extraction, which slows the ring to 0.45 to 0.8 of the schematic. A PLL designer expects the frequency count to be right at any code the logic can set, because band search, restarts after a loss of lock and a cold start can put the DCO anywhere in the bank.

Band trials therefore read code and count at the FREF rising edge after their sample, where the count of the slowest band has settled. The loop and the gain trials run within a band step of N times FREF and keep the falling edge and the latency of 1.5 periods. In vintap_capture, 13 flip-flops on the rising edge hold code and count, and the input registers take them while the sequencer is in BAND. The step flag that distrusts the count choice's prediction is delayed by the same cycle there, and BIAS asserts it, so that the repeated sample at the first trial is not trusted. BAND_SETTLE_CYCLES went from 4 to 5, so that the first phase of a trial is again the third sample after the band change and is chosen against a trusted prediction. The model's sequencer follows through the package constant alone, because its DCO changes frequency at the code edge, so a window one sample earlier counts the same. Every trial takes one cycle more, 90 ns over a calibration, and the model at tt gives a cold start of 2.31 us and a relock of 1.81 us instead of 2.22 and 1.72 us.

The testbenches changed with it. Code and count now follow the FREF rising edge by 0.5 ns in tests/rtl and the logic bench, as they do on the chip, where they had changed at the edge itself and raced the new rising-edge registers. The steered phase error of 1/16 UI in tests/rtl/sequencer_test.sv may take -1, 3 or -3 instead, because with the longer calibration the reference held a code where the +1 error fell into the retiming window and the old rule moved it to 5/16 UI, outside the lock window.

## 4. Resolution

The counter bench now runs the slowest band trial of each corner with FREF at 100 MHz and reads, over six cycles, when the count and the sampler code settle after the FREF rising edge. The bound is the earliest retiming seen plus one DCO period and the count registers, the latest settling at any DCO phase. A read is wrong when the count has not settled 1 ns before the edge.

| Corner | Trial | Count settled, latest seen / bound | Wrong reads at the falling edge | Wrong reads at the next rising edge |
|---|---|---|---|---|
| tt | band 32, 345.0 MHz | 3.566 / 3.899 ns | 0 | 0 |
| ss_hot | band 32, 256.2 MHz | 4.735 / 5.268 ns | 1 | 0 |
| ff_cold | band 48, 367.6 MHz | 2.893 / 3.710 ns | 0 | 0 |

At ss_hot and band 16, fine 64 (419.3 MHz) the count settled at 3.378 ns at the latest and is bounded by 3.827 ns, of which 1.44 ns does not scale with the period. At 400 MHz that gives 3.94 ns, and timing/sta.tcl takes code and count as valid 4.3 ns after the FREF rising edge. make timing then gives +0.158 ns of setup slack, on the detector inputs at ss_100C_1v60, and +0.018 ns of hold slack, which the new rising-edge registers set at ff_n40C_1v95 with code and count taken as changing at the rising edge itself.
