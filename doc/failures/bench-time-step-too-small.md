# Benches: transient stopped on a time step too small

## 1. Failure

The model bench at ss_hot stopped in its band table, where the deck of bands 56 to 63 ended at 647.9 ns with "Timestep too small ... trouble with node vf6#branch". At that instant b0 falls and b1 rises through the kit's buffers.

## 2. Cause

The same deck with the band_cell of commit a08f1cf, whose plates float, stopped at the same instant, and the CI runs of that commit had passed the deck only because their probe frequencies put the code edges elsewhere on the step grid. Read with Gear integration the deck ran to its end, and so it did at 0.9 of its step with the trapezoidal rule. The stop is a numerical one of the code edges against the fixed step, not of the bank.

## 3. Fix

bench::ngspice and bench::ngspice_all run a deck that stops on a time step too small once more at 0.9 of its step, keep its first log as NAME.first.log, and fail where the second run stops too (tests/test_bench_retry.py). Any other failure ends the bench as before.
