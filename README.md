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
yet). These runs had 4 fF of wiring on each ring node and 3 fF on each tap.
spice/wires_dco.spice now holds 17.9 fF and 2.4 fF, taken from the drawn
leaf cells and a routing estimate (doc/layout.md). Of the benches only the
dco bench has been run with them (doc/layout.md section 6).
Unless a row says otherwise, the run is the bench of
signoff/vintap.toml at each corner in one `signoff run signoff/vintap.toml`
through .ci/run in a fresh clone of commit 67c3254 (started 21:09 on
2026-12-21, called "the CI run" below), the first with every off unit of the
band bank held and the band history bench in sign-off. Rows that are not met
or have no figure are listed in signoff/pending with their reason.

The specification's rows with a figure are listed below.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| range_low (f_lowest_mhz) | at most 400 MHz | 189.48 | 137.67 | 273.95 | dco bench, band 63 at fine 0 |
| range_high (f_highest_mhz) | at least 800 MHz | 1078.19 | 905.82 | 1277.80 | dco bench, band 0 at fine 127 |
| band_overlap (smallest overlap_pct) | at least 10% | 49.8 | 44.4 | 87.0 | dco bench, 63 adjacent pairs |
| duty_cycle (duty_pct, 20 mismatch samples) | 46 to 54% | 49.909 to 50.849 | 49.787 to 50.547 | 49.183 to 50.958 | buffer bench |
| bw_tracking (N = 4 to 8) | 1.5 to 2.5 MHz | 1.663 to 1.846 | 1.846 to 2.048 | 1.734 to 2.056 | model bench |
| bw_acquisition | 3.75 to 6.25 MHz | 5.227 to 5.337 | 5.227 to 5.337 | 5.227 to 5.337 | model bench |
| peaking_tracking | at most 1.5 dB | 0.86 | 0.86 | 0.85 | model bench |
| peaking_acquisition | at most 3 dB | 2.03 | 2.04 | 2.01 | model bench |
| gear_shift | at most 1 step | 0.68 | 0.70 | 0.70 | model bench |
| cold_start | at most 8 us | 2.31 | 2.34 | 2.31 | model bench |
| relock | at most 2 us | 1.81 | 1.81 | 1.81 | model bench |
| jitter | at most 15 ps, tt | 22.33 (missed) | | | model bench, `signoff sim` on commit 7658df6 |
| lock_tt, lock_corners (wander_steps, last 20 cycles locked in tracking) | at most 2 steps | 0.246 | 0.396 | 0.213 | loop bench, settling run |
| ref_spur (ref_spur_dbc, ten held cycles) | at most -35 dBc | -37.38 | -43.78 | -40.28 | loop bench, transistor run |
| power (power_mw, analog top, ten held cycles) | at most 16 mW, tt | 8.52 | 8.48 (no row) | 8.78 (no row) | loop bench, transistor run |
| model_agreement (model_error_pct, 20 cycles from the step) | at most 20% | 10.4 | 14.6 | 8.3 | loop bench, transistor run against the noiseless model |
| logic_failures, logic_cases | 0, at least 8 | 0, 29 | | | logic bench (cocotb on Icarus around the model) |
| logic_reset (reset_unknown_bits) | 0 | 0 | | | logic bench (Icarus reset test) |

The bandwidth and peaking figures are each the worse of the linearised loop
and the quantised loop under reference modulation of 2 and 4 steps, over N =
4 to 8. They are model figures from block measurements on the schematic.
Random jitter and phase noise are estimates from simulated device noise:
ngspice devices are silent in transient. The ring's noise is taken by source
group (bench/ring_noise.tcl, doc/failures/ring-noise-time-scale.md), and the
reference is taken as noiseless. The bias lines and every tail and mirror
source are slow against the cycle, so their transfer to frequency is
measured by small steps of both signs in a running ring and their noise by
.noise at the ring's DC point with the real load. Only the devices that
switch with the cycle are weighted by the impulse sensitivity of charge
kicks, taken with the lines held. A kit resistor at an inner node of the
first stage checks one method against the other (row noise_method_db). The
kick method used before read vbn's transfer 3.7 times too high, which gave
45.94 ps in the CI run of 67c3254, and every off state of the band bank
judged on it (doc/failures/dco-floating-plates.md section 5) was judged on
that error.

The model bench gives the figures below from `signoff sim` of the model
bench at each corner on commit 7658df6, which holds main's ring of c73774e
with the drawn wire loads (tails of 14 and 8 vbn units). No other bench has
been run on that ring with the ring noise by source group. Each group's part
passes the linearised loop, so the parts add in power to the ring part, and
the jitter row takes the time-domain run with the quantiser and the fine
code's rounding, over 20 positions of the needed code. On commit 7996de7,
the ring of 67c3254, the tt figures were 16.49 ps in all and 17.23 ps from
bias, with vbn's transfer at 1.21e12 Hz/A against 1.84e12 Hz/A now. The
free ring's phase noise by group at tt is plotted in
doc/plots/ring-noise-tt.png (model/plot_noise.py, from the tt corner file
of the same run).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| jitter_ps (row jitter at tt) | 22.33 | 18.15 | 18.22 |
| ring part, linearised loop | 29.26 ps | 20.63 ps | 24.09 ps |
| from switching devices (kicks) | 10.55 ps | 9.72 ps | 11.24 ps |
| from stage tails | 1.95 ps | 1.55 ps | 2.79 ps |
| from DAC units, keep-alive sources and fine mirrors | 1.99 ps | 1.39 ps | 2.35 ps |
| from bias_gen (vbn and vbd) | 27.15 ps | 18.08 ps | 21.00 ps |
| quantiser, fine LSB | 9.98, 9.43 ps | 9.77, 11.44 ps | 9.77, 11.86 ps |
| vbn transfer, staircase | 1.84e12 Hz/A | 1.12e12 Hz/A | 1.50e12 Hz/A |
| noise_method_db | 0.56 | | |
| ring noise measurement, one thread | 102 s | 83 s | 82 s |
| model bench, CPU time | 7.4 min | 6.6 min | 6.7 min |

The ring noise measurement took 62 s of one thread at tt before (the kicks
and bias point decks alone, on commit 3dbac66). The staircase and, at tt,
the known-answer kicks are added, while the kicked decks now take 100 steps
a period instead of 200, so the measurement takes 20 to 40 s more a corner.
The model bench thus grows by about 1.4 CPU-minutes over the three corners,
and by as much again in the fault stage, where dac_unit_length runs the
model bench at every corner.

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
acquisition gear, and lock rises at the 74th FREF edge, 42 cycles after the
step. The gear shifts at the 92nd edge, and from there to the end of the
run, 69 edges, lock and the tracking gear stay asserted with the phase error
at +-1/16 UI and the fine code at 73 to 76. ss_hot gives the same picture
(lock at edge 74, tracking from 92 for 69 edges, fine 46 to 50), and ff_cold
reads +23/16 UI at the step, with lock at edge 78 and tracking from 96 for
65 edges, fine 70 to 73. In the transistor runs the tracking gear is
asserted from the 29th edge, the phase error reads +-1/16 UI over the ten
held cycles at every corner, +23/16 UI (tt) or +25/16 UI at the step, and
+-1/16 UI again within 17 to 19 cycles, with the fine code raised by 16 to
20 codes at the step. The lock bit, which needs 32 cycles within 3/16 UI,
does not rise in the transistor runs, which last 36 cycles from the aligning
cycle.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| preset band, fine, gain | 5, 75, 0.7330 MHz | 2, 48, 0.6833 MHz | 11, 72, 0.8407 MHz | preset run |
| largest phase error before lock, lock after the step | 27/16 UI, 42 cycles | 27/16 UI, 42 cycles | 23/16 UI, 46 cycles | settling run |
| cycles locked in tracking, mean fine code there | 69, 74.61 | 69, 48.12 | 65, 71.75 | settling run |
| mean fine code over the held cycles | 76.00 | 48.20 | 71.90 | transistor run |
| sampler code over the held cycles | 3 | 0 | 3 | transistor run |
| block stage, preset run, transistor run | 1.1, 2.2, 8.2 min | 1.1, 1.9, 7.2 min | 1.4, 3.0, 9.3 min | loop bench in the CI run, one thread each beside the other benches |

The project's own rows are listed below.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| range_low_margin (f_lowest_mhz) | at most 360 MHz | 189.48 | 137.67 | 273.95 | dco bench |
| range_high_margin (f_highest_mhz) | at least 880 MHz | 1078.19 | 905.82 | 1277.80 | dco bench |
| band_monotonic (band_order_errors) | 0 | 0 | 0 | 0 | dco bench |
| drift_margin (drift_margin_pct) | at least 0% | -4.16 (missed) | -6.56 (missed) | -2.85 (missed) | drift bench |
| band_history (history_lsb) | at most 2 LSB | 0.78 (band 54) | 0.61 (band 53) | 0.75 (band 45) | band history bench |
| duty_mean (mean of duty_pct) | 49.5 to 50.5% | 50.24 | 50.07 | 49.91 | buffer bench, 20 samples |
| duty_spread (mean minus and plus 3 sigma) | 46 to 54% | 49.51 to 50.96 | 49.47 to 50.66 | 48.59 to 51.24 | buffer bench, 20 samples |
| counter_misses (count_misses) | 0 | 0 at 1079.9 MHz | 0 at 905.7 MHz | 0 at 1279.6 MHz | counter bench, band 0 at fine 127 |
| counter_wrong_cycle (wrong_cycle_reads, six FREF cycles) | 0 | 0 at 336.9 MHz | 0 at 251.4 MHz | 0 at 360.5 MHz | counter bench, slowest band trial read at the next FREF rising edge |
| arrival_jumps (whole_cycle_jumps, N = 4 to 8) | 0 | 0 | 0 | 0 | arrival bench, one period in 1/32 steps |
| timing_setup_slack, timing_hold_slack | at least 0 ns | +0.158, +0.018 | | | timing bench, Yosys and OpenSTA at ss_100C_1v60 and ff_n40C_1v95, 5% derate, count and code valid 4.3 ns after the FREF rise, unplaced |
| logic_power (logic_power_mw) | at most 4 mW | 2.067 | | | timing bench, OpenSTA at tt_025C_1v80, locked-loop activity, before the clock tree |
| loop_settle_error (settle_phase_peak) | at least 16/16 UI | 27 | 27 | 23 | loop bench, settling run |
| loop_preset (preset_error_codes) | at most 2 codes | 1.00 | 0.20 | 0.10 | loop bench, transistor run |
| loop_held_phase (held_phase_peak) | at most 3/16 UI | 1 | 1 | 1 | loop bench, transistor run |
| loop_held_wander (held_wander_steps) | at most 2 steps | 0.842 | 0.363 | 0.346 | loop bench, transistor run |
| noise_method_db (noise_method_db) | at most 2 dB, tt | 0.56 | | | model bench, `signoff sim` on commit 7658df6, a kit resistor at the first stage's latch tail by the staircase and by kicks on that node |

The band bank holds the bottom plate of every off unit of bits 2 to 5 at
the ring node through a PMOS across the unit, and switches bits 0 and 1 at
the top plate, grounding their units while off
(doc/failures/dco-floating-plates.md). The band history bench reads every
band at fine 64, the code of band search, as the first band after a supply
ramp, from the band one code lower and from the band one code higher after
every bit has been on. It reads each band over four whole cycles from 35 ns
after the code change, where band search starts its count, and divides the
spread of a band by its own fine gain from the same run. On the floating
plates a band reached from above ran up to 4.5% below the same band after
the ramp, 70.96 fine LSBs at tt (doc/failures/dco-band-history.md). The
bench took 8.2 to 10.6 CPU-minutes a corner in the CI run.

The locked loop holds up to one fine code above the preset
(doc/failures/loop-preset-warm-up.md). In the CI runs before the loop decks'
fast cycles that left the phase error at ff_cold at +3/16 UI for two of the
ten held cycles, the edge of the lock window.

The figures that no row holds are listed below.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| band-0 step | 8.23% | 7.35% | 7.42% | dco bench |
| coarse step, band 31 to 32 at fine 64 | 3.56% | 4.13% | 2.99% | dco bench |
| fine range, smallest band | 11.37% | 9.74% | 13.30% | dco bench |
| fine LSB near 800 MHz | 0.771 MHz | 0.648 MHz | 0.886 MHz | dco bench |
| dco_core and bias_gen power | 5.157 mW | 5.267 mW | 5.176 mW | dco bench |
| fixed-band drift, -40 to 125 C / supply | 5.92% / 4.39% | 8.04% / 6.91% | 4.62% / 2.29% | drift bench |
| retiming edge in sampler code, N = 4 to 8 | 3.88 to 4.12 | 4.12 to 4.38 | 3.88 | arrival bench |
| counter bits settled after the clock edge | 0.195 UI | 0.215 UI | 0.191 UI | counter bench |
| slowest band trial at fine 64 | band 32, 336.9 MHz | band 32, 251.4 MHz | band 48, 360.5 MHz | counter bench |
| count settled after the FREF rise at that trial, latest seen / bound | 3.718 / 4.198 ns | 4.629 / 6.355 ns | 3.425 / 3.939 ns | counter bench |
| counts not settled 1 ns before the FREF falling edge at that trial | 0 of 6 | 3 of 6 | 0 of 6 | counter bench |
| sampler code settled after the FREF rise | 0.960 ns | 1.354 ns | 0.749 ns | counter bench |
| count settled after the FREF rise at band 16, fine 64, latest seen / bound | | 3.378 / 3.827 ns at 419.3 MHz | | counter bench with COUNTER_TRIAL="16 64 415e6" on the floating plates |
| bandwidth spread before / after normalisation | 46.8% / 3.9% | 51.3% / 2.3% | 41.5% / 3.1% | model bench |
| bias start, DCO start, code delay | 19.56 / 6.39 / 1.808 ns | 23.63 / 8.10 / 2.031 ns | 16.39 / 4.22 / 1.636 ns | model bench |
| model bench time | 7.3 min | 7.2 min | 7.6 min | model bench in the CI run, beside the other benches |
| logic cells, flip-flops, clock gates | 11,458, 1,282, 8 | | | timing bench |
| arrival, two periods in 1/64 steps, N = 4 to 8 | no jump, edge at codes 4.06 to 4.44 | N = 4 only, no jump | N = 4 only, no jump | `make arrival-full`, an earlier run on the same detector netlists |

The count reaches the logic one DCO period after the earliest retiming at
most, so the bound above is that earliest retiming plus one period and the
count registers, whatever DCO phases the six cycles happened to hold. Band
trials read code and count at the FREF rising edge after their sample, and
the loop at the falling edge (doc/failures/detector-count-arrival.md). The
band 16 figure comes from `signoff sim` of the counter bench on the working
tree after commit 39fac96, before the plate bias. Band search run in the
model on the corner files of the CI run still has band 32 (tt, ss_hot) and
band 48 (ff_cold) as its slowest trial over N = 4 to 8, the trials that the
counter bench lists. A band or gain trial now takes one cycle more, 90 ns
over a calibration. The arrival deck of the counter bench took 65 s of one
thread at tt, 50 s at ss_hot and 182 s at ff_cold in an earlier run, where
its time step is held by the circuit rather than by the step limit.

The dco bench now measures each point over three ring cycles instead of
five, which changed its figures by at most 0.7 points of overlap and 0.3 MHz
(`signoff sim` of the dco bench at each corner against the CI run of
3b1185d).

The CI run took 2390 s (39.8 minutes) on 8 cores and 12,340 s (205.7
minutes) of CPU time, user and system together: spec stage 1531 s, fault
stage 808 s with all three faults caught. The CPU time of its ngspice
processes, sampled every second, is listed below by bench, summed over the
corners.

| Bench | loop | buffer | band_history | model | arrival | drift | dco | counter | dac_unit_length fault | dco_coarse_weight fault |
|---|---|---|---|---|---|---|---|---|---|---|
| CPU minutes | 34.7 | 28.6 | 27.9 | 19.7 | 18.7 | 10.1 | 9.8 | 7.0 | 18.8 | 13.4 |

The 200 CPU-minutes that keep a 2-core machine within CI's 120 minutes are
missed in five recorded runs: 3089bd0 (270 minutes), 39fac96 without the
model-row fault (226 minutes), 9d5e320 (266 minutes), 0ed72b6 (252 minutes)
and 67c3254 (205.7 minutes with the band history bench added), and the 30
minutes that the specification aims at are missed too (signoff/pending,
ci_time). The same deck takes widely different CPU time on this machine.
The loop bench took 34.7 CPU-minutes in the CI run against 63.0 in that of
9d5e320, on decks of the same length. The tt preset deck of 39fac96 took
158 and 166 s of one thread alone at two times of the day, 193 s on average
with seven copies beside it, and 264 s in that commit's CI run. Eight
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
| `layout` | draws the DCO leaf cells in Magic into build/layout, checks each in Magic's full DRC and by netgen LVS against its schematic, and prints the wiring capacitance on its ring and tap ports (doc/layout.md) |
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
| dac_unit_length | the fine DAC unit drawn at L 1 instead of 4, about four times the fine gain | model bench, row cold_start at tt: the gain count passes GAIN_COUNT_MAX at N = 7 and 8, calibration ends in FAIL, and those cold starts stand at the model's whole span of 20 us | caught in the CI run's fault stage (cold_start 20 us at tt, 9 values from 2.31 to 20, 2 outside). In the CI run of 9d5e320 the patched ring at ss_hot ran 3.4% slower in the ring noise deck than in the band table, and the kick train ran a second time on the measured period (doc/failures/model-fault-no-value.md) |
| logic_farther_band | band search keeps the farther band of the bracketing pair | logic bench, row logic_failures | caught in the CI run's fault stage |
| dac_unit_width | the fine DAC unit drawn at W 0.84 instead of 0.42, twice the fine gain | not caught: `signoff sim` of the model bench at tt on a patched copy met every row (gear_shift 0.99 steps, bw_tracking 2.369 MHz, peaking_tracking 1.10 dB), because the loop measures the gain and normalises its coefficients | a listed miss in signoff/pending (fault_dac_unit_width), not a [[fault]] of signoff/vintap.toml |

## 5. Repository

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics, and the tspc_flop symbol |
| spice | compositions above the leaf cells, estimated wire loads, behavioural models |
| rtl | loop logic in SystemVerilog |
| timing | Yosys and OpenSTA scripts of `make timing` |
| model | phase-domain model, corner data, gain fit, ring noise plot |
| bench | bench drivers in Tcl and the measurement code |
| tests | unit tests, the logic bench (tests/logic), cases, fixtures and planted faults |
| signoff | sign-off configuration, locked limits, pending list |
| layout | Magic script of the DCO leaf cells and the scripts of `make layout` |
| doc | design review, loop closure record, leaf cell layout, design failure notes, plots generated by scripts in model |
