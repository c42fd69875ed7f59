# Ring noise: staircase too short for the filtered lines

## 1. Failure

With bias_filter placed in the ring noise decks (bypass on for the
staircase), the model bench at tt on the working tree after commit 5ee6e10
stopped in the staircase: "source vfine: slopes of 4.895e+11 and 8.454e+11
Hz/A for the two signs". With the larger core pair of bias_gen the same run
stopped on vbn, at 1.789e+12 and 1.305e+12 Hz/A.

## 2. Cause

The filter's MOS capacitors add 1.5 pF to each bypassed line. At tt vbn then
recovers from a 1 uA step with a time constant of about 6 ns, so the window
that opened 6 ns after the step saw +1.37 mV for +1 uA and -1.10 mV for
-1 uA. The transfer per volt of the two signs agreed (1.30e9 Hz/V), but the
check works per ampere. The window of vfine that followed vbn's last step
still carried 0.27 mV of vbn's tail, which moved the ring by about 0.35 MHz
against vfine's own 0.5 to 0.8 MHz.

## 3. Fix

Every window of the staircase now opens 20 ns after its step (bench/ring_noise.tcl,
step_settle), where vbn is within 0.05 mV of its level. The staircase
transient grows by 14 ns a window.
