# Model: filtered bias noise lost in the white and flicker fit

## 1. Failure

The first model bench at tt with the bias filter closed in the ring noise
decks (`signoff sim` on the working tree after commit 5ee6e10, bias_gen's
core pair at W 2, L 1) gave a jitter of 10.80 ps, with 0.78 ps from the bias
group (white 0.011 Hz^2/Hz, flicker 1.11e7 Hz^3). The same group's
spectrum from the bench's lines deck, taken point by point through the same
linearised loop, gives 8.74 ps.

## 2. Cause

Every group was fitted as S = W + F / f from 1 kHz to 20 MHz, each point
weighted by its own size. Behind the filter the bias group follows that
form only below its corner and falls as 1 / f^2 above it (6.3e5 Hz^2/Hz at
10 kHz, 289 at 1 MHz, 1.25 at 10 MHz). The fit found no white term and a
flicker term 500 times too small, and read the group about ten times low
from 0.5 to 3 MHz, where the loop passes the ring's noise.

## 3. Fix

The bias group, which holds bias_gen and bias_filter, is fitted as
S = (W + F / f) / (1 + (f / fc)^2), with fc taken from a grid of 20 points a
decade (model/ring_noise.py, fit_low_pass), and a spectrum that the plain
form fits as well keeps no corner. The corner file carries it as corner_hz
of the group, and the model applies it wherever it draws or integrates the
ring's noise (model/corner.py, RingNoise). On the same lines deck the fit
gives W 2853 Hz^2/Hz, F 5.84e9 Hz^3 and fc 190 kHz, and 8.60 ps through the
linearised loop against 8.74 ps from the spectrum itself.
