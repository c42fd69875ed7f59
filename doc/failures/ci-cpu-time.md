# CI: CPU time of the block benches

## 1. Failure

A whole CI run must stay within 200 CPU-minutes on 8 cores, so that a 2-core machine finishes inside 120 minutes. The CI run of 5f0dbf3 took 241.7 CPU-minutes, and the CI run of ee623ce 187.9 CPU-minutes on the same decks. A step-settling bench of about 11 CPU-minutes is still to be added, so about 60 CPU-minutes must be cut. The CPU time of the five block benches in the CI run of 5f0dbf3, summed over tt, ss_hot and ff_cold, is listed below.

| Bench | CPU minutes |
|---|---|
| band_history | 35.7 |
| buffer | 24.8 |
| arrival | 20.7 |
| drift | 10.9 |
| counter | 8.9 |

## 2. Cause

Every deck runs at a fixed time step, so its CPU time follows its simulated time over its step. Four causes were found in these benches:

- The counter bench ran at 20 ps over a window sized for 800 MHz, where band 0 at fine 127 must reach 880 MHz (row range_high_margin).
- The band history probe read each band 35 ns after its change over 25 ns, although it only sizes steps and windows. Each group's downward and upward steps were split over two runs, which cost a further pass and a further pass through the last band a group.
- The arrival bench skipped six cycles before its sweep where three are enough, and the buffer bench searched its band at 50 steps a cycle.
- NumPy's OpenBLAS starts a thread a core on import. A call of bench/measure.py or bench/detector.py took 0.79 s user and 0.07 s system with its default threads against 0.16 s and 0.07 s on one thread (frequency of one window, idle machine), and 0.55 s against 0.20 s under the load of the runs below. The buffer bench made eight such calls a sample and the drift bench fifty a corner.

Further cuts were tried and not kept, because they moved the figures. At 15 steps a cycle the band history read 1.14 LSB at tt (band 60) against 0.71 LSB, and reading its windows over two cycles in place of four moved single bands by up to 0.89 LSB. In the arrival bench 20 steps a period moved the count read at the retiming edge by one in one cycle at N = 4, 5 and 6 and changed the retiming code at N = 7. A relative tolerance of 1e-2 moved the retiming code at N = 8 from 4.12 to 4.38. In the drift bench 25 steps a cycle with four cycles a window read the margin at tt as -3.01% against -2.94%, but took it at ss_hot to -14.77% (band 63 at fine 64, 125 C and 1.71 V read 213.4 against about 190 MHz), and 25 steps with eight cycles to -12.54% there, against -5.64% at 50 steps. The buffer's duty run at 40 steps a period moved samples that kept their band by up to 0.08%, and its window lies in the settling of the bias (at tt sample 1 the duty falls from 50.59% at 20 ns to 50.06% at 45 ns), so neither its step nor its window was changed.

## 3. Fix

The changes are listed below.

| Bench | Change |
|---|---|
| band_history | probe reads the first band 30 ns after the enable and the others 5 ns after their change over 12 ns; one run steps down through the whole group, one up, and the third holds the chain of bands 4 and 5 alone |
| buffer | search at 25 steps a cycle of 800 MHz; its three windows read in one call |
| arrival | sweep judged after four skipped cycles in place of six |
| drift | the windows of a run read in one call |
| counter | 25 ps step; window sized for 64 counts at 880 MHz |
| all five | measurement calls on one thread (OPENBLAS_NUM_THREADS=1) |

The before and after runs are `signoff sim signoff/vintap.toml BENCH --corner C` in the worktree of branch cpu-cuts, the before runs on 08a6751 and the after runs on the benches as committed on that branch, the band history's and the arrival sweep's before their measurement calls went to one thread. The buffer ran its 20 samples with -j 1 before and -j 2 after. CPU time is user plus system of the whole process tree. Other work shared the machine throughout, and the same deck varied by up to 20% between runs (the buffer's search deck of sample 1 took 7.1 s and 8.5 s in two runs), so the time steps of the decks and the number of measurement calls are given as well. The figures of ss_hot and ff_cold before are those of the CI run of 5f0dbf3.

| Bench | Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|---|
| band_history | history_lsb (band) | 0.71 (0) | 0.56 (41) | 0.79 (1) | 0.53 (60) | 0.52 (61) | 0.54 (18) |
| buffer | duty_mean, % | 50.336 | 50.325 | 50.08 | 50.084 | 50.13 | 50.117 |
| buffer | duty_spread (mean -+3 sigma), % | 49.412 to 51.259 | 49.403 to 51.246 | 49.17 to 50.99 | 49.179 to 50.989 | 48.88 to 51.38 | 48.881 to 51.353 |
| arrival | whole_cycle_jumps, retiming code | 0, 3.88 to 4.12 | 0, 3.88 to 4.12 | 0, 4.12 to 4.38 | 0, 4.12 to 4.38 | 0, 3.88 | 0, 3.88 |
| drift | drift_margin_pct | -2.94 | -2.94 (same decks) | -5.64 | -5.64 | -2.59 | not run |
| counter | count_misses, wrong_cycle_reads | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

The CPU time at tt and the work behind it are listed below.

| Bench | CPU s before | CPU s after | Time steps before | Time steps after | Measurement calls before | after |
|---|---|---|---|---|---|---|
| band_history | 642 | 607 | 144,000 | 129,000 | 26 | 26 |
| buffer | 398 | 429 | 73,400 | 57,200 | 160 | 120 |
| arrival | 210 | 247 | 30,500 | 29,000 | 15 | 15 |
| drift | 217 | not run | 60,600 | 60,600 | 50 | 14 |
| counter | 102 | 108 | 5,600 | 4,300 | 2 | 2 |

The band history kept every group's step at tt, so its ramp and gain readings did not change. The readings moved into other runs changed by up to 0.5 LSB, within the scatter seen between runs at other steps. In the buffer at tt 17 of the 20 samples kept their band and moved by 0.03% or less with the step of their duty run, and three moved to the band nearer 800 MHz (samples 2, 6 and 20: 780.8 to 802.1, 778.1 to 813.1 and 790.3 to 807.6 MHz). The arrival bench's code and count sequences at tt are unchanged at every N, and with three cycles skipped they gave no jump and the same retiming codes, with two a jump at every N. The drift bench runs the same decks as before and reads the same windows, and reading a run's windows in one call gave the same figures as one call a window (tt, at 25 steps), so its figures are unchanged (at ss_hot -5.64%, drift 9.99% and supply drift 6.56%, as in the CI run). The counter's bits settled 0.203 UI after the clock edge against 0.202 UI, and its count arrival figures at the slowest trial are unchanged.

Measured under equal load, one after the other, the counter's fastest-code deck took 63.3 s before and 53.2 s after (29,800 against 26,200 Newton iterations).

The CPU time of the after runs at the other corners was 559 s (ss_hot) and 723 s (ff_cold) for the band history, 330 s and 560 s for the buffer, 208 s and 646 s for the arrival sweep, 200 s at ss_hot for the drift bench, and 92 s and 187 s for the counter.

## 4. Status

The cuts remove about a tenth of the time steps of the band history, a fifth of the buffer's, 5% of the arrival sweep's, none of the drift bench's and a fifth of the counter's, and about 0.35 s of CPU time from every measurement call under load. Scaled to the CI run of 5f0dbf3 that is roughly 12 to 15 CPU-minutes, well short of the 60 needed. The rest of the time of these benches sits in the readings that their rows define: the band history's 35 ns wait where band search starts its count and its four-cycle windows at 20 steps a cycle, the buffer's 20 samples and its duty window in the settling of the bias, and the arrival sweep of one period in 1/32 steps at 25 steps a DCO period at N = 4 to 8. The remaining cut must come from the loop and model benches and the fault stage.

At ff_cold every deck of the arrival sweep runs about three times as long as at tt, at N = 4 as at N = 8. Its operating point fails (gmin and source stepping, singular matrix at xdetector.xreplica.ga), the run starts from a transient operating point, and the deck at N = 4 writes 6,787 time points against 4,460 at tt. The cause has not been found. The loop and model benches call bench/measure.py and bench/detector.py as well, and bench/lib.tcl could set OPENBLAS_NUM_THREADS for every bench.
