# Loop logic: whole cycle misread when the DCO starts in preset mode

## 1. Failure

In the logic bench case reference_step_codes (preset starts at N = 8, one for every 1/16 UI of starting phase) two of the starts that locked at sampler code 3 read a phase error step of -16/16 UI in the loop, 10 and 14 periods after the enable, one of them once more 115 periods later, with no step of the DCO or of the reference. The loop answered each with a one-UI phase excursion.

## 2. Cause

With oscillator_on set, dco_en rises in IDLE, but the ring starts only after the bias has settled, 100 ns (10 reference periods) in the nominal corner data. The capture trusted its prediction two captures after the enable, while the ring still stood, so the first capture of the running ring was chosen against a prediction with no increment. At sampler code 3 it took the count less one, one cycle low. Inside the window of codes 3 to 5 the next captures took the candidate nearest the prediction, so the offset was carried into the alignment of the reference. When the locked phase reached code 4 with the count already incremented, neither candidate held the offset any more, the true count was taken and phi_E jumped by one UI.

## 3. Fix

The prediction is now distrusted in IDLE and DIVIDE, in the waiting cycle and while the DCO is off, so the reference is aligned to captures taken by the fixed rule. The 16 starts of reference_step_codes lock at every boundary between sampler codes, and phi_E follows the DCO phase in every period of each run.
