# Ring noise fit broken at ff_cold by kicks that pulled the ring

## 1. Failure

A dev run of the model bench at ff_cold printed a jitter of 1.4e14 ps
(12.38 ps at ss_hot, 50.64 ps at tt). Its corner file held a white frequency
noise of 1.35e24 Hz^2/Hz, some twenty decades above the tt value, and the
sensitivity curve of the kicked transient (ring_kicks.json) had Fourier
terms near 1e22 UI/C where tt had 1e12.

## 2. Cause

All 16 kicks of that run landed between phases 0.130 and 0.138 of the
cycle, where they should have stepped by 1/16 of a cycle each. The kicks
came one every 4 1/16 expected periods, an even train. The ring in the kick
deck ran about 1.5% away from the band table's frequency, near enough that
the train's own step of 1/16 a kick was cancelled by the detuning, and the
ring, kicked 0.0015 to 0.002 UI each time, was pulled into step with the
train. Every kick then met the same phase, and the least-squares fit of a
three-harmonic curve to points at one phase had no bound.

## 3. Fix

- bench/ring_noise.tcl places the kicks a whole number of expected periods
  apart plus a fraction taken in bit-reversed order (0, 8, 4, 12, ... of
  16), so the phases cover the cycle whatever the detuning, and the train is
  no longer periodic.
- model/ring_noise.py fails when the kick phases leave more than a quarter
  of the cycle unsampled (tests/test_model_ring_noise.py holds a case of
  kicks at one phase).
