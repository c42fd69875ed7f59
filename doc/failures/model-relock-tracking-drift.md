# Loop model: relock held up by drift in the tracking gear

## 1. Failure

With an intermediate version of the held plates in the band bank, whose top-switched units floated while off (doc/failures/dco-floating-plates.md), and band trials one cycle longer (doc/failures/detector-count-arrival.md), the model bench at tt gave a relock of 2.74 us against the 2 us of the relock row, and a cold start of 3.16 us at N = 7. Both had been 1.72 and 2.22 us (`signoff sim` of the model bench at tt on the working tree after commit a08f1cf).

## 2. Cause

A relock from N = 6 to 8 searches the bands again and reaches the tracking gear 230 cycles after the word step, so the row is met only where the phase error has settled within 2/16 UI in the acquisition gear and stays there in tracking. At band 5 the needed code lies about 0.4 of a code above 73. In the tracking gear the code moves only about every 40 cycles while the sampler reads +1/16 UI, so the phase drifts across that sampler bin and reads +3/16 UI for three cycles, 42 cycles after the shift, before the code moves.

model/run.py was run on the corner file of that bench from ten start phases of the DCO. The runs are listed below.

| Corner file | Package | Relock over ten start phases |
|---|---|---|
| this bench | BAND_SETTLE_CYCLES 5 | 1.81 us at two, 2.57 to 2.75 us at eight |
| this bench | BAND_SETTLE_CYCLES 4 | 1.72 us at all ten |
| CI run of 0ed72b6 | BAND_SETTLE_CYCLES 5 | 1.81 us at all ten |
| CI run of 0ed72b6 | BAND_SETTLE_CYCLES 4 | 1.72 us at all ten |

The figure therefore depends on where the needed code falls between two fine codes and on the timing of the search that leads to it. Either change of the bank or of the trial length can move it across the limit.

## 3. Fix

None is built. With the bank as kept, whose off units of bits 0 and 1 are grounded, the model bench at tt gives 1.81 us, and model/run.py gives 1.81 us from all ten start phases, so the row is met there. The drift in the tracking gear stays, and another change of the bank or of the trial length can bring it back across the limit. A first-order sigma-delta on the fraction of the fine code, proposed in design review R4-6 for the jitter, would hold the mean frequency in the tracking gear at the needed code, so that the phase no longer drifts across a sampler bin.

## 4. The faster ring

With the ring and bank resized for the drawn wire loads, the CI run of commit 7d2839c gave a relock of 2.64 us at ff_cold. The model on that run's corner file relocked at band 14 with the needed code about 0.4 of a code below 52: in the tracking gear the code sat at 52 for 30 cycles while the phase drifted from -1/16 to -3/16 UI, 261 cycles after the word step. The phase that such a drift reaches grows with the square of the fine LSB, because the integrator's rate in codes is normalised by K while the drift per cycle grows with K. The fine mirrors were therefore set to 6:1 instead of 14:3, which takes the fine LSB near 800 MHz from 0.741 to 0.591 MHz at tt and from 0.849 to 0.676 MHz at ff_cold. The model on the same corner files with the fine gain scaled by that ratio (7/9) relocked in 1.81 us at every corner, and so did the model bench at every corner with the mirrors built (`signoff sim` of the model bench on the working tree after commit 5cfc1bf). The lower gain also needed a tighter gain bound (doc/failures/model-fault-gain-bound.md). The drift itself stays until the sigma-delta of design review R4-6 is built (signoff/pending, vintap:spec:jitter and gear_shift_fraction).
