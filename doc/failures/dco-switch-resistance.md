# Oscillator: switch resistance in the shared bank

## 1. Failure

To cut the off-state capacitance of the bank, a trial bank put eight MIM units on each minimum switch for b3 to b5, with one switch for each of b0 to b2. At tt, fine 64, band 32 ran at 347.4 MHz and band 31 at 344.6 MHz, so the frequency no longer fell with the band code at the coarse step.

## 2. Cause

A minimum nfet_01v8 switch conducts 2.4 kOhm at tt and 4.0 kOhm at ss_hot. With eight units (21 fF) behind it, the time constant is 51 ps at tt and 111 ps at ss_hot, which hides part of the capacitance from the ring. Band 31 holds seven units behind faster switches, and band 32 holds all 32 units behind the slow ones.

## 3. Fix

Every bit from b2 up puts four units on each minimum switch, and the switches of b0 (one unit, L 0.6) and b1 (two units, L 0.3) are lengthened so that every unit sees about the same time constant. At fine 64 the dco bench now puts band 31 2.64% above band 32 at tt, 2.70% at ss_hot and 2.66% at ff_cold, and the bank still has 17 switches on each node instead of 63.
