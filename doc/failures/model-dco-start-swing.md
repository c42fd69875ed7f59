# Model: DCO start read on the slow band's swing

## 1. Failure

With the faster ring, the probe deck of the loop bench at ss_hot read a DCO start of 48.07 ns after the enable (`signoff sim` of the loop bench on commit 803a83a with the bench changes after it), against 8.10 ns in the CI run of 67c3254. A deck of dco_core with bias_gen at band 0, fine 127 reached its full swing about 9 ns after the enable at the same corner.

## 2. Cause

The probe deck runs band 0 at fine 127 and then the last band at fine 0, and the start measurement took its full swing from the last five cycles of the whole waveform, which lie in the last band. That band swings wider than band 0, so no band-0 cycle reached 90% of it until the bias had overshot or the band had changed.

## 3. Fix

`measure.py start` takes `--stop`, and the probe judges the start on the cycles before its code change (tests/test_measure.py test_start_judged_before_a_wider_swing). The model uses the later of bias and DCO start, so the figure reaches the cold start and relock rows.
