# Transistor loop deck stalled in the co-simulated logic

## 1. Failure

With the self-calibrating logic in d_cosim, the loop deck of the loop bench
(bench/loop_run.tcl) no longer ran in its time. At tt, preset band 7, fine 81,
the preset run of the deck had not finished after 36 minutes. The same deck,
cut to a short stop, was timed on one thread at tt. The results are listed
below.

| Deck | Stop | Time |
|---|---|---|
| logic replaced by a constant d_source on its 33 outputs | 30 ns | 77 s |
| logic of the first loop in d_cosim (32 outputs, five band bits) | 6 ns | 22 s |
| self-calibrating logic in d_cosim, one 33-bit output port | 6 ns | not finished after 500 s |
| self-calibrating logic in d_cosim, 32-bit and 1-bit output ports | 6 ns | 26 s |

An event dump of the deck with the constant source showed the logic's inputs
quiet (5 FREF edges and at most 3 changes on any sampler or count bit in
30 ns), and a profile of the stalled run put 99.8% of the time in the step
function of the Icarus shim of d_cosim.

## 2. Cause

The shim keeps each port's value in 32-bit words. The sixth band bit made the
wrapper's output vector 33 bits wide (dout[0:32]). For a port that wide the
shim's starting mask (one shifted by the port width less one) overflows, and
its loop over the changed output bits can then run on without end. The
profile and the timings above agree with that reading of the shim's code, and
the split port below removes the stall.

## 3. Fix

vintap_logic_cosim keeps dout[0:31] and puts the gear output on a one-bit
port of its own (dout_gear) after it. The ports are taken in order, so the
decks list the same 33 nodes as before. The wrapper testbench still compares
every output bit with the bare logic over 3000 cycles.
