# Bench: the dco bench read its first point before the bias settled

## 1. Failure

With the wire loads of the drawn cells (17.9 fF a ring node) the dco bench at ss_hot counted one band order error (`signoff sim` of the dco bench on commit 5b3c1c0). Band 56 at fine 0 read 210.93 MHz, above band 55 at 205.38 MHz, while its value at fine 127 lay in order. Every band that opens a run of eight (0, 8, 16 and on) read a fine range 5 to 10% narrower than the band after it.

## 2. Cause

Each run of the bench starts from the enable at 1 ns, and its first point was read from 23 ns. With the tails of the faster ring bias_gen settles 24 ns after the enable at ss_hot (model bench probe), so the first point of every run was read on a bias that was still rising, and the first band's low fine code ran fast.

## 3. Fix

The first point of a run now starts at 32 ns. The bench then met every row at every corner with the drawn wire loads, with no order error (`signoff sim` of the dco bench on commit 5b3c1c0 with the change), at about 12 ns more of ring time a run.
