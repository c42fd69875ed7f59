# Oscillator: fine code settling through vbn

## 1. Failure

With the DAC unit sources biased from vbn, a fine code step from 0 to 127 at band 0 (tt) brought the frequency within 5 MHz of its final value in 2 ns, after which it crept the last 5 MHz with a time constant of about 4 ns. A step of 8 codes left an error of 0.4 MHz, half an LSB, for more than 7 ns.

## 2. Cause

vbn carries about 2 pF of gate (ring tails, tap buffers and 127 DAC units). The steering edges couple charge into it through the unit sources and move it by 0.6 to 2 mV, and the bias output recovers with a time constant of about 4 ns. Every tail current of the ring follows vbn.

## 3. Fix

bias_gen got a second output, vbd, with its own mirror and diode, for the DAC units and the keep-alive sources of the fine mirrors. The ring tails and tap buffers stay on vbn, and the slow tail is gone. The PMOS mirror diodes were then shrunk to W 6 / L 0.35 and the NMOS diodes doubled, which moved both mirror poles near 0.25 ns. At tt, band 3, a step of 8 codes and a step of 127 codes are now within 2% of the step in the period that ends 3.5 ns after the code change, about one period of which is the cycle already under way.
