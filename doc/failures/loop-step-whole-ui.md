# Whole-UI step read as none

## 1. Failure

In the transistor runs of the loop bench from lock (sources of c3d1224), the
FREF step of exactly 1 UI showed at ss_hot but not at tt or ff_cold. There
the logic's phase error read +1/16 UI before the step and -1/16 to +1/16 UI
after it, so the model comparison found no step and the bench gave no
figure.

## 2. Cause

A whole-UI step leaves the sampler code where it was and moves only the
count. Within the ambiguity window of the capture (codes 3 to 5, around the
retiming edge) the count candidate nearest the prediction is taken, and the
prediction is the last phase plus N. Locked at code 4, a step of +1 UI
therefore reads as none. The loop is still in phase, because every FREF edge
again meets a DCO edge.

The model, started at the tt run's corner file with the sampler code held at
4 (`model/run.py --lock-code 4`), gives the same response: +1/16 before the
step, then -1/16 and +1/16 in turn, as the tt transistor run did. Held at
codes 0 to 2 or 5 to 7 it reads the step in full.

## 3. Fix

The transistor run's step is 1.5 UI. It moves the sampler code by four, so
the step reads in full from every lock code in the model. The bench reads
the sampler code that the transistors held over the ten held cycles
(`measure.py sampler-code`), and the model's step response starts at that
code, so both meet the same count choice. tests/test_model_loop.py holds the
model to both cases at codes 0 and 4. With the fix the loop bench read sampler codes 4, 0 and 4 at tt, ss_hot and ff_cold, the step in full at each, and a model error of 8.3% at each.
