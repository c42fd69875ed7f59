# Logic: a whole-cycle slip after a start at the retime code

## 1. Failure

The transistor run of the loop bench at ss_hot stopped in its spur measurement ("largest line at 7.9e+08 Hz is not a multiple of the reference") after the faster ring went in (`signoff sim` of the loop bench at ss_hot on commit 803a83a with the bench changes after it). The run held sampler code 4 from its start. Eight FREF cycles into the held cycles the logic's phase error went from +1/16 to -15/16 UI with the code unchanged, and the loop slewed the fine code from 52 to 40 and back, so the ten held cycles and the step never ran in lock.

## 2. Cause

A rerun of the same deck with the counter outputs saved showed the count changing 1.35 ns after every FREF rise and then, at 223.5 ns, 2.50 ns after it, one DCO period later: FREF had crossed the retiming edge. At ss_hot that edge lies at sampler code 4.12 to 4.38 (arrival bench), inside the retime code, and the held phase sat between the code's start and the edge.

The first capture after a start has no prediction and takes the fixed rule, which reads code 4 as after the edge and takes the count one lower. With FREF before the edge that first phase, and every prediction after it, lay one UI low. Later counts then read one or two above the prediction instead of zero or one, and the two-candidate choice could only take one off, so the first count after the crossing slipped the phase by a whole cycle. The same holds the other way where the edge lies just below code 4 (3.88 at tt and ff_cold) and the first capture falls in code 3 after it. The settling run did not show it, because acquisition moves the phase across the edge and the loop absorbs the slip there, but a loop that locks without crossing the edge would slip once in TRACK when the phase first drifts across it.

## 3. Fix

The capture keeps a flag that the side of the edge is unsure, set when the first captures after a start fall in the window of codes 3 to 5 in the loop. While it is set, a count two above the predicted integer part, or one below it, can only mean that the first side was wrong. The phase is then taken two lower or one higher, so that it stays with its prediction, and the capture reports a slip, by which the reference moves one UI with the next phases into the right frame, so the phase error does not see it. The flag clears once counts equal to and one above the prediction have both been read, after a slip, or when the code leaves the window. Outside the loop (band and gain trials) nothing changes.

The phase detector forms its integer part for all four count choices in parallel and the choice picks one, and the prediction is still formed for both frame counts before the choice picks it, so the unplaced timing stays at +0.158 ns at ss_100C_1v60 on the detector inputs (`make timing`). tests/rtl/capture_test.sv first_side starts in the loop at code 4 with the first counts low and at code 3 with them high, then lets the retime flop resolve at random. It requires exactly one slip and every later phase right, and it fails on the logic before the fix (no slip, 55 to 57 phases off their frame).

A 1 UI reference step that arrives while the flag is set, with the phase in the window, is taken as a slip and not followed, so the output keeps its phase against the stepped reference. An integer-N reference does not step by whole periods, and the reference step cases of the logic and capture tests, whose first captures resolve cleanly, still follow their steps.
