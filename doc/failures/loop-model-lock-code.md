# Loop: model cannot hold the transistor run's lock code

## 1. Failure

The loop bench at tt on a trial with the bias filter wired and held
bypassed, which was not kept (`signoff sim`, on the ring of 7658df6) ended in its comparison
stage: the transistor run held sampler code 1 over its ten cycles, and the
model's step response, moved four times towards that code, held code 2
(model/run.py refused it). Every figure printed before it was within its
row: settle_phase_peak 27/16 UI, 69 cycles locked in tracking, wander 0.711
steps, held phase error 1/16 UI, held wander 0.701 steps, spur -39.30 dBc,
power 9.64 mW, preset error 1.00 code. model_agreement has no figure.

## 2. Cause

Not found. The same bench on the earlier ring, with the filter also held bypassed,
held code 4 and met every loop row
with a model error of 8.3%. Code 1 lies three codes from the retiming edge,
where the model's moves of a quarter step each may step over it.

## 3. Status

Open. The comparison of the loop bench can fail wherever the transistor run
holds a code that the model's quarter-step moves pass over. On main the
loop bench held codes that the model reached at every corner (README
section 2), and the trial's lock code 1 was not reproduced there.
