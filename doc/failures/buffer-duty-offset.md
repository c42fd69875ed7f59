# Clock buffer: duty offset and slicer mismatch

## 1. Failure

The 20 mismatch samples of the buffer bench spanned 48.36 to 53.20% at tt, 49.40 to 53.30% at ss_hot and 46.97 to 53.80% at ff_cold. That is about 1.8% rms at ff_cold on a systematic offset of +0.4 to +1.35%, so the 54% limit of duty_cycle lay about two sigma out. With the plate bias in the band bank one ff_cold sample read 45.604%.

## 2. Cause

The slicers and the inverters after them were at L 0.15. At that length the kit's mismatch model spreads the trip points far more than their area alone would suggest, and the duty follows the difference between the trip point of a self-biased slicer and that of its next inverter. In a deck of the tap buffer and clock_buffer on a sine at the ring's swing, ten samples at ff_cold gave 0.82% rms with only the output stage changed, and 0.27% rms with the slicers and inverters at L 0.25.

The offset came from the two driver stages after the edge alignment. The cross-coupled inverters pull the two slicer paths together, which removes an offset that both slicers share, but nothing corrects the stages that follow. M16 and M17 drove the output stage at a fanout of about 2 and M20 and M21 drove 150 fF at about 4, so the p/n skew of the output stage was not cancelled by the stage before it, and it moved with the corner. On the same deck without mismatch the duty read 50.35% at tt, 50.93% at ss_hot and 49.74% at ff_cold.

## 3. Fix

The slicers and inverters (M4 to M11) went to L 0.25 at the same W/L (8.4 and 3.36 um), so their current and trip point stay as they were with 2.8 times the gate area. The output stage went to W 26 and 12 um, which brings its fanout near that of M16 and M17 and sets p/n to 2.2. The same deck then reads 50.25% at tt, 49.97% at ss_hot and 49.96% at ff_cold without mismatch. replica_buffer took the same devices, so that its delay still tracks the internal clock buffer.

With the plate bias in the band bank, the buffer bench gave the figures below over its 20 samples in the CI run of commit 67c3254 (rows duty_cycle, duty_mean and duty_spread).

| Corner | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|
| tt | 49.91 to 50.85% | 50.24% | 0.24% | 49.51% | 50.96% |
| ss_hot | 49.79 to 50.55% | 50.07% | 0.20% | 49.47% | 50.66% |
| ff_cold | 49.18 to 50.96% | 49.91% | 0.44% | 48.59% | 51.24% |

In a buffer bench run with the bypass on bits 1 to 5, the tap duty of the samples spread over 44.3 to 54.2%, and the slicers' self-bias removed nearly all of it.
