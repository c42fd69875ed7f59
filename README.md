# VINTAP

VINTAP is an all-digital PLL clock generator for the fabric of a network-on-chip
switch on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 °C). It synthesises 400 to
800 MHz from a 100 MHz reference with integer control words N of 4 to 8. It
carries the DCO-based synthesizer of "HDL based Simulation of digital RF
Frequency Synthesizers" (Section 2) to this kit. Phase is kept in digital words.
A reference accumulator sums N, and a TSPC edge counter and eight
sense-amplifier samplers on the ring's eight phases give the oscillator phase
in steps of one eighth of a period. An adder is the phase detector, and a
two-gear PI filter, normalised by the DCO gain that the logic measures, sets
the fine code of a CML ring DCO with a MIM band bank and a current DAC. The
logic calibrates the loop by itself: it searches the band by counting,
measures the gain per fine LSB, divides the filter coefficients once, and then
acquires, shifts gear and tracks.

The band bank has six bits where the specification names five. The sixth bit
is the coarse range that band search treats as the top bit of the band, so
that the ring covers 400 to 800 MHz at every corner with the margin that
extraction needs.

## 1. Block diagram

```
            +--------------------------------------------------------------+
 FREF ----->| sequencer: BIAS, BAND (search), GAIN (K), ACQUIRE, TRACK      |
 100 MHz    | reference accumulator R_R += N                               |
            |        |                                                     |
            |        v              logic (SystemVerilog, FREF falling)    |
            |  phi_E = R_R - R_V + 1/16 --> PI filter (2 gears) --> fine   |
            |        ^                     coefficients divided by K      |
            |        | R_V = count + eps                          | band  |
            +--------|--------------------------------------------|-------+
                     |                                            v
   +------------+  count  +--------------+   ckb   +-------------------------+
   | retime flop|<--------| edge counter |<--------|  dco_core               |
   | + count reg|  (TSPC) |  (5-bit TSPC)|  clock  |  4-stage CML ring       |
   +------------+         +--------------+  buffer |  6-bit MIM band bank    |
        ^ FREF through replica_buffer              |  7-bit current DAC      |
   +------------------+    eps (1/8 UI)            |  8 tap buffers          |
   | 8 phase samplers |<---------------------------|                         |
   | StrongARM, FREF  |       tap0..tap7           +-------------------------+
   +------------------+                                   | cka
                                                          v
                                         clock_buffer --> clk_out (150 fF)
```

## 2. Results

Every transistor figure below comes from a schematic run (xschem netlists
with the kit's junction-area formulas and estimated wire loads, no layout
yet). Unless a row says otherwise, the run is the bench of
signoff/vintap.toml at each corner in one `signoff run signoff/vintap.toml`
through .ci/run in a fresh clone of commit 9d5e320 (started 15:44 on
2026-12-21, called "the CI run" below). The CI runs of 3089bd0 and 39fac96
earlier that day gave the same least and greatest figure of every row at
every corner outside the loop bench, whose decks changed since. Rows that are not met or have no
figure are listed in signoff/pending with their reason.

The specification's rows with a figure are listed below.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| range_low (f_lowest_mhz) | at most 400 MHz | 191.33 | 138.44 | 277.93 | dco bench, band 63 at fine 0 |
| range_high (f_highest_mhz) | at least 800 MHz | 1158.22 | 961.36 | 1385.72 | dco bench, band 0 at fine 127 |
| band_overlap (smallest overlap_pct) | at least 10% | 80.5 | 49.5 | 144.0 | dco bench, 63 adjacent pairs |
| duty_cycle (duty_pct, 20 mismatch samples) | 46 to 54% | 48.36 to 53.20 | 49.40 to 53.30 | 46.97 to 53.80 | buffer bench |
| bw_tracking (N = 4 to 8) | 1.5 to 2.5 MHz | 1.595 to 2.226 | 1.770 to 2.226 | 1.698 to 2.180 | model bench |
| bw_acquisition | 3.75 to 6.25 MHz | 5.120 to 5.449 | 5.227 to 5.337 | 5.227 to 5.337 | model bench |
| peaking_tracking | at most 1.5 dB | 0.85 | 0.86 | 0.86 | model bench |
| peaking_acquisition | at most 3 dB | 2.05 | 2.04 | 2.01 | model bench |
| gear_shift | at most 1 step | 0.72 | 0.69 | 0.67 | model bench |
| cold_start | at most 8 us | 2.22 | 2.22 | 2.22 | model bench |
| relock | at most 2 us | 1.72 | 1.72 | 1.72 | model bench |
| jitter | at most 15 ps, tt | 26.64 (missed) | | | model bench |
| lock_tt, lock_corners (wander_steps, last 20 cycles locked in tracking) | at most 2 steps | 0.166 | 0.198 | 0.285 | loop bench, settling run |
| ref_spur (ref_spur_dbc, ten held cycles) | at most -35 dBc | -42.25 | -42.90 | -40.54 | loop bench, transistor run |
| power (power_mw, analog top, ten held cycles) | at most 16 mW, tt | 8.30 | 8.20 (no row) | 8.84 (no row) | loop bench, transistor run |
| model_agreement (model_error_pct, 20 cycles from the step) | at most 20% | 8.3 | 8.3 | 8.3 | loop bench, transistor run against the noiseless model |
| logic_failures, logic_cases | 0, at least 8 | 0, 29 | | | logic bench (cocotb on Icarus around the model) |
| logic_reset (reset_unknown_bits) | 0 | 0 | | | logic bench (Icarus reset test) |

The bandwidth and peaking figures are each the worse of the linearised loop
and the quantised loop under reference modulation of 2 and 4 steps, over N =
4 to 8. They are model figures from block measurements on the schematic.
Random jitter and phase noise are estimates from simulated device noise:
ngspice devices are silent in transient. The ring's noise is measured by
charge kicks for its impulse sensitivity and .noise at the cycle's bias
points (bench/ring_noise.tcl), and the reference is taken as noiseless. The
model bench also prints a jitter of 12.42 ps at ss_hot and 63.78 ps at
ff_cold, which no row holds. The jitter estimate is dominated by the noise of
bias_gen on vbn, which modulates every tail current of the ring
(doc/failures/dco-ring-flicker.md).

The loop bench is the specification's two-run method (doc/loop_closure.md
sections 5 and 6) and gives its figures in the CI run at every corner. A
settling run with a behavioural oscillator fitted to the preset run and the
logic co-simulated starts 6 fine codes below the needed code and takes a
FREF step of 1.5 UI four cycles into the loop. A transistor run starts in
lock in the tracking gear, holds ten cycles and takes a FREF step of 1.5 UI.
The power figure is the analog top's supply alone, because the logic draws
no current in co-simulation. The logic's own figure of 2.067 mW at tt comes
from the timing bench before the clock tree, and the routed figure is still
open (signoff/pending, review_logic_power).

The waveforms of the CI run were read at every FREF edge. In the settling run
at tt the logic's phase error reads +27/16 UI at the step, falls through the
acquisition gear, and lock rises at the 76th FREF edge, 44 cycles after the
step. The gear shifts at the 94th edge, and from there to the end of the
run, 67 edges, lock and the tracking gear stay asserted with the phase error
at +-1/16 UI and the fine code at 95 to 97. ss_hot and ff_cold give the same
picture (lock at edges 74 and 75, tracking from 92 and 93 for 69 and 68
edges, fine 79 to 81 and 72 to 74). In the transistor runs the tracking gear
is asserted from the 29th edge, the phase error reads +1/16 UI over the ten
held cycles at every corner, +25/16 UI at the step, and +1/16 UI again within
22 cycles, with the fine code raised by 15 to 21 codes at the step. The lock
bit, which needs 32 cycles within 3/16 UI, does not rise in the transistor
runs, which last 36 cycles from the aligning cycle.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| preset band, fine, gain | 7, 95, 0.7773 MHz | 3, 80, 0.6671 MHz | 13, 73, 0.9226 MHz | preset run |
| largest phase error before lock, lock after the step | 27/16 UI, 44 cycles | 27/16 UI, 42 cycles | 27/16 UI, 43 cycles | settling run |
| cycles locked in tracking, mean fine code there | 67, 95.15 | 69, 79.94 | 68, 73.27 | settling run |
| mean fine code over the held cycles | 95.90 | 81.00 | 73.90 | transistor run |
| sampler code over the held cycles | 4 | 0 | 5 | transistor run |
| block stage, preset run, transistor run | 2.2, 5.7, 15.0 min | 2.1, 5.0, 11.4 min | 2.7, 5.5, 16.3 min | loop bench in the CI run, one thread each beside the other benches |

The project's own rows are listed below.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| range_low_margin (f_lowest_mhz) | at most 360 MHz | 191.33 | 138.44 | 277.93 | dco bench |
| range_high_margin (f_highest_mhz) | at least 880 MHz | 1158.22 | 961.36 | 1385.72 | dco bench |
| band_monotonic (band_order_errors) | 0 | 0 | 0 | 0 | dco bench |
| drift_margin (drift_margin_pct) | at least 0% | -3.73 (missed) | -5.89 (missed) | -2.35 (missed) | drift bench |
| band_history (history_lsb) | at most 2 LSB | 70.96 (missed) | 58.34 (missed) | | band history bench, `signoff sim` outside the CI run (tt from a run at 25 steps a cycle) |
| counter_misses (count_misses) | 0 | 0 at 1155.3 MHz | 0 at 978.8 MHz | 0 at 1408.7 MHz | counter bench, band 0 at fine 127 |
| counter_wrong_cycle (wrong_cycle_reads, six FREF cycles) | 0 | 0 at 345.0 MHz | 0 at 256.2 MHz | 0 at 367.6 MHz | counter bench, slowest band trial read at the next FREF rising edge |
| arrival_jumps (whole_cycle_jumps, N = 4 to 8) | 0 | 0 | 0 | 0 | arrival bench, one period in 1/32 steps |
| timing_setup_slack, timing_hold_slack | at least 0 ns | +0.158, +0.018 | | | timing bench, Yosys and OpenSTA at ss_100C_1v60 and ff_n40C_1v95, 5% derate, count and code valid 4.3 ns after the FREF rise, unplaced |
| logic_power (logic_power_mw) | at most 4 mW | 2.067 | | | timing bench, OpenSTA at tt_025C_1v80, locked-loop activity, before the clock tree |
| loop_settle_error (settle_phase_peak) | at least 16/16 UI | 27 | 27 | 27 | loop bench, settling run |
| loop_preset (preset_error_codes) | at most 2 codes | 0.90 | 1.00 | 0.90 | loop bench, transistor run |
| loop_held_phase (held_phase_peak) | at most 3/16 UI | 1 | 1 | 1 | loop bench, transistor run |
| loop_held_wander (held_wander_steps) | at most 2 steps | 0.081 | 0.159 | 0.189 | loop bench, transistor run |

The band history bench reads every band at fine 64, the code of band
search, as the first band after a supply ramp, from the band one code lower
and from the band one code higher after every bit has been on. It reads
each band 25 ns after the code change, where band search starts its count,
and divides the spread of a band by its own fine gain from the same run.
On the floating plates of band_cell a band reached from above runs up to
4.5% below the same band after the ramp (doc/failures/dco-band-history.md).
The bench took 9.1 to 13.4 minutes of one thread a corner beside
other runs on this machine, three to four times the 3 minutes a corner
that CI has room for (signoff/pending, band_history_time).

The locked loop holds about one fine code above the preset at every corner
(doc/failures/loop-preset-warm-up.md). In the CI runs before the loop decks'
fast cycles that left the phase error at ff_cold at +3/16 UI for two of the
ten held cycles, the edge of the lock window.

The figures that no row holds are listed below.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| band-0 step | 5.94% | 5.79% | 4.77% | dco bench |
| coarse step, band 31 to 32 at fine 64 | 2.64% | 2.65% | 2.65% | dco bench |
| fine range, smallest band | 11.09% | 9.68% | 12.89% | dco bench |
| fine LSB near 800 MHz | 0.773 MHz | 0.641 MHz | 0.896 MHz | dco bench |
| dco_core and bias_gen power | 5.156 mW | 5.265 mW | 5.176 mW | dco bench |
| fixed-band drift, -40 to 125 C / supply | 6.37% / 5.40% | 7.74% / 7.67% | 5.60% / 3.26% | drift bench |
| retiming edge in sampler code, N = 4 to 8 | 4.12 to 4.38 | 4.12 to 4.38 | 3.62 to 3.88 | arrival bench |
| counter bits settled after the clock edge | 0.208 UI | 0.233 UI | 0.209 UI | counter bench |
| slowest band trial at fine 64 | band 32, 345.0 MHz | band 32, 256.2 MHz | band 48, 367.6 MHz | counter bench |
| count settled after the FREF rise at that trial, latest seen / bound | 3.566 / 3.899 ns | 4.735 / 5.268 ns | 2.893 / 3.710 ns | counter bench |
| counts not settled 1 ns before the FREF falling edge at that trial | 0 of 6 | 1 of 6 | 0 of 6 | counter bench |
| sampler code settled after the FREF rise | 0.979 ns | 1.253 ns | 0.759 ns | counter bench |
| count settled after the FREF rise at band 16, fine 64, latest seen / bound | | 3.378 / 3.827 ns at 419.3 MHz | | counter bench with COUNTER_TRIAL="16 64 415e6" |
| bandwidth spread before / after normalisation | 46.4% / 4.8% | 51.7% / 2.3% | 41.7% / 2.7% | model bench |
| bias start, DCO start, code delay | 19.52 / 5.92 / 1.799 ns | 23.68 / 8.56 / 2.001 ns | 16.41 / 4.23 / 1.606 ns | model bench |
| model bench time | 12.1 min | 11.9 min | 12.8 min | model bench in the CI run, beside the other benches |
| logic cells, flip-flops, clock gates | 11,458, 1,282, 8 | | | timing bench |
| arrival, two periods in 1/64 steps, N = 4 to 8 | no jump, edge at codes 4.06 to 4.44 | N = 4 only, no jump | N = 4 only, no jump | `make arrival-full`, an earlier run on the same detector netlists |

The count reaches the logic one DCO period after the earliest retiming at
most, so the bound above is that earliest retiming plus one period and the
count registers, whatever DCO phases the six cycles happened to hold. Band
trials read code and count at the FREF rising edge after their sample, and
the loop at the falling edge (doc/failures/detector-count-arrival.md). The
counter rows, the trial figures and the timing figures come from `signoff
sim` of the counter bench at each corner and from `make timing` on the
working tree after commit 39fac96, not from the CI run. A band or gain trial
now takes one cycle more, and model/run.py on the tt corner file of an
earlier model bench gives a cold start of 2.31 us and a relock of 1.81 us
against the 2.22 and 1.72 us above. The model bench was not rerun. The
arrival deck of the counter bench took 65 s of one thread at tt, 50 s at
ss_hot and 182 s at ff_cold, where its time step is held by the circuit
rather than by the step limit, beside 150 to 260 s for its first deck.

The dco bench now measures each point over three ring cycles instead of
five, which changed its figures by at most 0.7 points of overlap and 0.3 MHz
(`signoff sim` of the dco bench at each corner against the CI run of
3b1185d).

The CI run took 3393 s (56.6 minutes) on 8 cores and 15,948 s (266 minutes)
of CPU time, user and system together: spec stage 2166 s, fault stage
1137 s with all three faults caught. The CPU time of its ngspice processes,
sampled every second, is listed below by bench, summed over the corners.

| Bench | loop | buffer | model | arrival | drift | dco | counter | dac_unit_length fault | dco_coarse_weight fault |
|---|---|---|---|---|---|---|---|---|---|
| CPU minutes | 63.0 | 36.4 | 30.7 | 29.9 | 15.8 | 14.5 | 9.1 | 27.0 | 17.6 |

The 200 CPU-minutes that keep a 2-core machine within CI's 120 minutes are
missed in four recorded runs: 3089bd0 (270 minutes), 39fac96 without the
model-row fault (226 minutes), 9d5e320 (266 minutes) and 0ed72b6, whose
sources differ from 9d5e320 in documents only (252 minutes in 3076 s, every
figure the same), and the 30 minutes
that the specification aims at are missed too (signoff/pending, ci_time).
The same deck takes widely different CPU time on this machine. The tt
preset deck of 39fac96 took 158 and 166 s of one thread alone at two times
of the day, 193 s on average with seven copies beside it, and 264 s in that
commit's CI run. With the fast cycles of 9d5e320 the preset deck took 130 s
alone, 234 s alone half an hour earlier, and 292 s in the CI run. Eight
different decks side by side took no longer than each alone, so the spread
is not the number of processes, and its cause has not been found.

## 3. Use

Two commands do all the set-up and runs on a fresh machine with the SKY130 PDK
in $PDK_ROOT and the tools of this machine (ngspice with d_cosim, Icarus
Verilog, xschem, Yosys, OpenSTA, Tcl, Python 3). The Python packages are
pinned in requirements.txt.

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the packages, runs the tests and the whole sign-off |
| `make loop` | installs the Python packages, builds netlists and logic, then runs the loop bench at tt (block stage, preset run, settling run, transistor run from lock) |

`make loop` shows each stage of the bench as it starts and ends, and signoff
prints the figures at the end. At tt it took 15.9 minutes alone on the
machine (`signoff sim` of the bench on the sources of commit 9d5e320): block
stage 1.5, preset run 3.9, settling run 0.4 and transistor run 10.0 minutes.
The same bench took 10.1 minutes on the sources of commit 272d45d at another
time, which is within the spread of CPU time described in section 2.

The test command is `make test` (pytest for the model, the measurement code,
the gain fit and the logic bench's runner, and the Icarus tests of the logic).

The Makefile holds the targets below.

| Target | Action |
|---|---|
| `packages` | installs the Python packages of requirements.txt |
| `netlists` | xschem netlists of every leaf cell into build/netlist |
| `rtl` | co-simulation images of the logic into build/rtl |
| `gains` | refits the loop gains and rewrites rtl/vintap_gains.svh |
| `timing` | Yosys synthesis and OpenSTA timing of the logic at ss_100C_1v60 and ff_n40C_1v95, and its power at tt_025C_1v80 in a locked loop |
| `test` | unit tests |
| `loop` | loop bench at tt |
| `arrival-full` | arrival sweep of two periods in 1/64 steps at every corner |
| `loop-behavioural` | loop with behavioural oscillator and detector |
| `signoff` | `signoff run` on every configuration in signoff/ |

## 4. Sign-off

The project needs the `signoff` command of this machine. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check which fails is
listed in signoff/pending, which CI prints. signoff/vintap.toml includes the
specification's limits (signoff/vintap.limits.toml, an unchanged copy of the
locked file) and adds the cells, the benches, the project rows and the planted
faults. signoff/dco_core.limits.toml is the locked file of the drawn DCO,
whose configuration does not exist yet.

The planted faults are patches under tests/faults, each applied by signoff to
a copy of the project. They are listed below with what the CI run's fault
stage gave.

| Fault | Slip | Caught by | Run |
|---|---|---|---|
| dco_coarse_weight | the coarse bit of the band bank written as 16 units instead of 32 | dco bench, row band_monotonic | caught in the CI run's fault stage |
| dac_unit_length | the fine DAC unit drawn at L 1 instead of 4, about four times the fine gain | model bench, row cold_start at tt: the gain count passes GAIN_COUNT_MAX at N = 7 and 8, calibration ends in FAIL, and those cold starts stand at the model's whole span of 20 us | caught in the CI run's fault stage (cold_start 20 us at tt, 9 values from 2.22 to 20, 2 outside). At ss_hot the patched ring ran 3.4% slower in the ring noise deck than in the band table, and the kick train ran a second time on the measured period (doc/failures/model-fault-no-value.md) |
| logic_farther_band | band search keeps the farther band of the bracketing pair | logic bench, row logic_failures | caught in the CI run's fault stage |
| dac_unit_width | the fine DAC unit drawn at W 0.84 instead of 0.42, twice the fine gain | not caught: `signoff sim` of the model bench at tt on a patched copy met every row (gear_shift 0.99 steps, bw_tracking 2.369 MHz, peaking_tracking 1.10 dB), because the loop measures the gain and normalises its coefficients | a listed miss in signoff/pending (fault_dac_unit_width), not a [[fault]] of signoff/vintap.toml |

## 5. Repository

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics, and the tspc_flop symbol |
| spice | compositions above the leaf cells, estimated wire loads, behavioural models |
| rtl | loop logic in SystemVerilog |
| timing | Yosys and OpenSTA scripts of `make timing` |
| model | phase-domain model, corner data, gain fit |
| bench | bench drivers in Tcl and the measurement code |
| tests | unit tests, the logic bench (tests/logic), cases, fixtures and planted faults |
| signoff | sign-off configuration, locked limits, pending list |
| doc | design review, loop closure record, design failure notes |
