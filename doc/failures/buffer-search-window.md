# Clock buffer bench: band search window too short

## 1. Failure

The buffer bench stopped at ss_hot in mismatch sample 2 because the frequency measurement of band 16 found a single rising crossing of cka_p minus cka_n.

## 2. Cause

The search measured bands 0 and 16 first, each in an 8 ns window of which the first 3 ns were left for settling. At ss_hot band 16 runs near 360 MHz, so the remaining 5 ns held less than two periods.

## 3. Fix

The first guess now comes from bands 4 and 12, and every window is 10 ns long, which leaves at least three periods of the slower band at every corner. The period is still close to linear in the band, so the guess and its two neighbours bracket the band nearest 800 MHz.
