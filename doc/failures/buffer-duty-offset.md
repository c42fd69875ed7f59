# Clock buffer: duty offset and slicer mismatch

## 1. Failure

The 20 mismatch samples of the buffer bench spanned 48.36 to 53.20% at tt, 49.40 to 53.30% at ss_hot and 46.97 to 53.80% at ff_cold. That is about 1.8% rms at ff_cold on a systematic offset of +0.4 to +1.35%, so the 54% limit of duty_cycle lay about two sigma out. With the plate bias in the band bank one ff_cold sample read 45.604%.

## 2. Cause

The slicers and the inverters after them were at L 0.15. At that length the kit's mismatch model spreads the trip points far more than their area alone would suggest, and the duty follows the difference between the trip point of a self-biased slicer and that of its next inverter. In a deck of the tap buffer and clock_buffer on a sine at the ring's swing, ten samples at ff_cold gave 0.82% rms with only the output stage changed, and 0.27% rms with the slicers and inverters at L 0.25.

The offset came from the two driver stages after the edge alignment. The cross-coupled inverters pull the two slicer paths together, which removes an offset that both slicers share, but nothing corrects the stages that follow. M16 and M17 drove the output stage at a fanout of about 2 and M20 and M21 drove 150 fF at about 4, so the p/n skew of the output stage was not cancelled by the stage before it, and it moved with the corner. On the same deck without mismatch the duty read 50.35% at tt, 50.93% at ss_hot and 49.74% at ff_cold.

## 3. Fix

The slicers and inverters (M4 to M11) went to L 0.25 at the same W/L (8.4 and 3.36 um), so their current and trip point stay as they were with 2.8 times the gate area. The output stage went to W 26 and 12 um, which brings its fanout near that of M16 and M17 and sets p/n to 2.2. The same deck then reads 50.25% at tt, 49.97% at ss_hot and 49.96% at ff_cold without mismatch. replica_buffer took the same devices, so that its delay still tracks the internal clock buffer.

With the plate bias in the band bank, the buffer bench gave the figures below over its 20 samples (rows duty_cycle, duty_mean and duty_spread).

| Corner | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|
| tt | 49.76 to 50.75% | 50.28% | 0.28% | 49.43% | 51.13% |
| ss_hot | 49.73 to 50.52% | 50.15% | 0.21% | 49.52% | 50.79% |
| ff_cold | 49.07 to 50.74% | 50.00% | 0.44% | 48.67% | 51.33% |

The tap duty of the same samples spreads over 44.3 to 54.2%, and the slicers' self-bias removes nearly all of it.
