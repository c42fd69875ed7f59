# Loop logic: clock gate enables late at the rising edge

## 1. Failure

The first clock-gated logic took each gate's enable from the signals that decide a write. With the kit's dlclkp on FREF, `make timing` read -0.460 ns of setup slack at ss_100C_1v60 on the GATE pin of the predictor's divider, where the enable was the division start of the sequencer. With the start replaced, the enable of the filter's prepared words still read +0.399 ns and, with load decoded from the state, +0.765 ns. The enable of the trial results, a compare of the cycle count, read +0.98 ns.

## 2. Cause

Every register takes the FREF falling edge, so the gate's latch is transparent while FREF is low and closes at the rising edge. An enable launched on a falling edge therefore has half a period, not one. ABC maps every path against its 7 ns target and knows nothing of the half period, so it built the enables from slow gates shared with the sequencer's decode.

## 3. Fix

Every enable now comes from registers, with at most one OR in front of the gate. The enables are listed below.

| Gate | Enable |
|---|---|
| dividers | stale, because a division starts only while the coefficients are stale, or busy |
| prepared words | words_open, the settle counter's state registered a cycle ahead, aligning and settle_full |
| trial and gain results | results_open, the cycle count compared on cycle_next, or gain_write |
| register settings | write |

The base steps follow gear_next, which load sets within the cycle, so they were taken back onto FREF. `make timing` then gives +1.010 ns at ss_100C_1v60, with +1.82 ns as the worst slack at a GATE pin.

## 4. Test reference

The gated logic is compared with a copy whose clock gates are held open. The first copy forced the gates' enable ports, and Icarus merged the settings gate's port with the net that drives it, so the reference took every cycle as a register write and differed from cycle 24. The test now forces the latch inside each gate model.
