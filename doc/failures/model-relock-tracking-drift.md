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
