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

Every transistor figure below comes from a schematic run: xschem netlists
with the kit's junction-area formulas, and wire loads on the oscillator taken
from the drawn leaf cells and a routing estimate of its floorplan (17.9 fF a
ring node, 2.4 fF a tap, doc/layout.md). Unless a row says otherwise, the run
is the bench of signoff/vintap.toml at each corner in one
`signoff run signoff/vintap.toml` through .ci/run in a fresh clone of commit
5f0dbf3 (started 17:22 on 2026-12-22, called "the CI run" below), which
holds the ring and bank of ee623ce and judges the gear shift over the code
fraction. Rows that are not met or have no figure are listed in
signoff/pending with their reason.

The specification's rows with a figure are listed below.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| range_low (f_lowest_mhz) | at most 400 MHz | 238.85 | 184.30 | 324.63 | dco bench, band 63 at fine 0 |
| range_high (f_highest_mhz) | at least 800 MHz | 1114.91 | 955.36 | 1307.65 | dco bench, band 0 at fine 127 |
| band_overlap (smallest overlap_pct) | at least 10% | 66.8 | 46.1 | 107.50 | dco bench, 63 adjacent pairs |
| duty_cycle (duty_pct, 20 mismatch samples) | 46 to 54% | 49.611 to 50.838 | 49.436 to 50.717 | 49.441 to 50.845 | buffer bench |
| bw_tracking (N = 4 to 8) | 1.5 to 2.5 MHz | 1.734 to 2.048 | 1.734 to 2.226 | 1.77 to 2.18 | model bench |
| bw_acquisition | 3.75 to 6.25 MHz | 5.12 to 5.337 | 5.227 to 5.474 | 5.227 to 5.337 | model bench |
| peaking_tracking | at most 1.5 dB | 0.85 | 0.86 | 0.84 | model bench |
| peaking_acquisition | at most 3 dB | 2.03 | 2.04 | 2.02 | model bench |
| gear_shift | at most 1 step | 0.61 | 0.61 | 0.99 | model bench |
| cold_start | at most 8 us | 2.31 | 2.31 | 2.31 | model bench |
| relock | at most 2 us | 1.81 | 1.81 | 1.81 | model bench |
| jitter | at most 15 ps, tt | 22.83 (missed) | | | model bench |
| lock_tt, lock_corners (wander_steps, last 20 cycles locked in tracking) | at most 2 steps | 0.2 | 0.333 | 0.378 | loop bench, settling run |
| ref_spur (ref_spur_dbc, ten held cycles) | at most -35 dBc | -40.135 | -47.234 | -38.942 | loop bench, transistor run |
| power (power_mw, analog top, ten held cycles) | at most 16 mW, tt | 9.668 | | | loop bench, transistor run |
| model_agreement (model_error_pct, 20 cycles from the step) | at most 20% | 10.4 | 8.3 | 2.1 | loop bench, transistor run against the noiseless model |
| logic_failures, logic_cases | 0, at least 8 | 0, 29 | | | logic bench (cocotb on Icarus around the model) |
| logic_reset (reset_unknown_bits) | 0 | 0 | | | logic bench (Icarus reset test) |

The bandwidth and peaking figures are each the worse of the linearised loop
and the quantised loop under reference modulation of 2 and 4 steps, over N =
4 to 8. They are model figures from block measurements on the schematic.
Random jitter and phase noise are estimates from simulated device noise:

The bandwidth and peaking figures are each the worse of the linearised loop
and the quantised loop under reference modulation of 2 and 4 steps, over N =
4 to 8. They are model figures from block measurements on the schematic. The
gear shift is the largest move over N = 4 to 8 and 20 fractions of the
needed fine code (doc/failures/model-gear-shift-fraction.md section 4).
Random jitter and phase noise are estimates from simulated device noise:
ngspice devices are silent in transient, and the reference is taken as
noiseless. The ring's noise is taken by source group (bench/ring_noise.tcl,
doc/failures/ring-noise-time-scale.md). The bias lines and every tail and
mirror source are slow against the cycle, so their transfer to frequency is
measured by small steps of both signs in a running ring and their noise by
.noise at the ring's DC point with the real load. Only the devices that
switch with the cycle are weighted by the impulse sensitivity of charge
kicks, taken with the lines held. A kit resistor at an inner node of the
first stage checks one method against the other (row noise_method_db). The
kick method used before read vbn's transfer 3.7 times too high, which gave
45.94 ps in the CI run of 67c3254, and every off state of the band bank was
judged on that error (doc/failures/dco-floating-plates.md section 5).

The model bench of the CI run gives the jitter by source group below. Each
group's part passes the linearised loop, so the parts add in power to the
ring part, and the jitter row takes the time-domain run with the quantiser
and the fine code's rounding over 20 positions of the needed code. The free
ring's phase noise by group at tt is plotted in doc/plots/ring-noise-tt.png
(model/plot_noise.py, from a tt corner file of `signoff sim` of the model
bench on commit 7658df6).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| jitter_ps, worst over the code fraction (row jitter at tt) | 22.83 ps | 15.98 ps | 17.75 ps |
| mean over the code fraction | 21.97 ps | 15.64 ps | 17.34 ps |
| ring part, linearised loop | 29.49 ps | 20.9 ps | 24.45 ps |
| from switching devices (kicks) | 10.67 ps | 9.73 ps | 11.27 ps |
| from stage tails | 4.17 ps | 1.55 ps | 4.66 ps |
| from DAC units, keep-alive sources and fine mirrors | 1.82 ps | 1.3 ps | 2.07 ps |
| from bias_gen (vbn and vbd) | 27.11 ps | 18.38 ps | 21.09 ps |
| quantiser, fine LSB | 9.49, 5.37 ps | 9.22, 8.13 ps | 8.75, 8.92 ps |
| vbn transfer, staircase | 1.8003e+12 Hz/A | 1.1387e+12 Hz/A | 1.5531e+12 Hz/A |
| noise_method_db | 0.33 | | |

The bias_gen part dominates, because vbn modulates every tail of the ring. A
low-pass on the bias (xschem/bias_filter.sch) is drawn but not wired
(signoff/pending, bias_filter). The logic now carries a first-order
sigma-delta on the fraction of the fine code (DITHER_BITS = 4), which the
CI run above predates. `signoff sim` of the model bench at tt on commit
761dd37 gives 19.77 ps and a gear shift of 0.45 steps with it. The model
alone, on the corner files of the CI run of ee623ce, gave 15.56 ps at
ss_hot and 16.85 ps at ff_cold with the gear shift at 0.34 and 0.35 steps
(signoff/pending, fine_sigma_delta).

The loop bench is the specification's two-run method (doc/loop_closure.md
sections 5 and 6) and gives its figures in the CI run at every corner. A
settling run with a behavioural oscillator fitted to the preset run and the
logic co-simulated starts 6 fine codes below the needed code and takes a
FREF step of 1.5 UI four cycles into the loop. A transistor run starts in
lock in the tracking gear, holds ten cycles and takes a FREF step of 1.5 UI.
The power figure is the analog top's supply alone, because the logic draws
no current in co-simulation. The logic's own figure of 2.121 mW at
tt comes from the timing bench before the clock tree, and the routed figure
is still open (signoff/pending, review_logic_power).

The waveforms of the CI run were read at every FREF edge. In the settling
run at tt lock rises at the 85th FREF edge and the gear shifts at the 103rd,
and from there to the end of the run, 58 edges, lock and the tracking gear
stay asserted with the phase error at +-1/16 UI and the fine code at 50 to
52. ss_hot gives lock at edge 88 and tracking for the last 55 edges (fine 31
to 36), and ff_cold lock at edge 74 and tracking for the last 69 edges (fine
45 to 48), both at +-1/16 UI. In the transistor runs the tracking gear is
asserted from the 29th edge, the phase error reads +-1/16 UI or 0 over the
held cycles at every corner, +25/16 UI (tt, ss_hot) or +23/16 UI (ff_cold)
at the step, and falls by 2/16 UI a cycle after it. The lock bit, which
needs 32 cycles within 3/16 UI, does not rise in the transistor runs.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| preset band, fine, gain | 8, 52, 0.587 MHz | 4, 34, 0.44 MHz | 14, 46, 0.672 MHz | preset run |
| largest phase error before lock, lock after the step | 27/16 UI, 53 cycles | 25/16 UI, 56 cycles | 27/16 UI, 42 cycles | settling run |
| cycles locked in tracking, mean fine code there | 58, 51.47 | 55, 33.56 | 69, 45.79 | settling run |
| mean fine code over the held cycles | 53 | 35.1 | 47 | transistor run |
| sampler code over the held cycles | 1 | 4 | 1 | transistor run |
| power of the analog top, ten held cycles | 9.67 mW | 9.62 mW (no row) | 9.95 mW (no row) | transistor run |
| block stage, preset run, transistor run | 1.9, 3.6, 10.3 min | 1.6, 3, 9.7 min | 1.8, 3.8, 10.2 min | loop bench in the CI run, one thread each beside the other benches |

The project's own rows are listed below.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| range_low_margin (f_lowest_mhz) | at most 360 MHz | 238.85 | 184.30 | 324.63 | dco bench |
| range_high_margin (f_highest_mhz) | at least 880 MHz | 1114.91 | 955.36 | 1307.65 | dco bench |
| band_monotonic (band_order_errors) | 0 | 0 | 0 | 0 | dco bench |
| drift_margin (drift_margin_pct) | at least 0% | -2.94 (missed) | -5.64 (missed) | -2.59 (missed) | drift bench |
| band_history (history_lsb) | at most 2 LSB | 0.71 (band 0) | 0.79 (band 1) | 0.52 (band 61) | band history bench |
| duty_mean (mean of duty_pct) | 49.5 to 50.5% | 50.34 | 50.08 | 50.13 | buffer bench, 20 samples |
| duty_spread (mean minus and plus 3 sigma) | 46 to 54% | 49.41 to 51.26 | 49.17 to 50.99 | 48.88 to 51.38 | buffer bench, 20 samples |
| counter_misses (count_misses) | 0 | 0 at 1118.00 MHz | 0 at 956.60 MHz | 0 at 1310.00 MHz | counter bench, band 0 at fine 127 |
| counter_wrong_cycle (wrong_cycle_reads, six FREF cycles) | 0 | 0 at 312.40 MHz | 0 at 337.10 MHz | 0 at 375.80 MHz | counter bench, slowest band trial read at the next FREF rising edge |
| arrival_jumps (whole_cycle_jumps, N = 4 to 8) | 0 | 0 | 0 | 0 | arrival bench, one period in 1/32 steps |
| timing_setup_slack, timing_hold_slack | at least 0 ns | 0.158, 0.018 | | | timing bench, Yosys and OpenSTA at ss_100C_1v60 and ff_n40C_1v95, 5% derate, count and code valid 4.3 ns after the FREF rise, unplaced |
| logic_power (logic_power_mw) | at most 4 mW | 2.121 | | | timing bench, OpenSTA at tt_025C_1v80, locked-loop activity, before the clock tree |
| loop_settle_error (settle_phase_peak) | at least 16/16 UI | 27 | 25 | 27 | loop bench, settling run |
| loop_preset (preset_error_codes) | at most 2 codes | 1 | 1.1 | 1 | loop bench, transistor run |
| loop_held_phase (held_phase_peak) | at most 3/16 UI | 1 | 1 | 1 | loop bench, transistor run |
| loop_held_wander (held_wander_steps) | at most 2 steps | 0.625 | 0.084 | 0.717 | loop bench, transistor run |
| noise_method_db (noise_method_db) | at most 2 dB, tt | 0.33 | | | model bench, a kit resistor at the first stage's latch tail by the staircase and by kicks on that node |

The band bank switches every bit at the top plate through a PMOS whose
width follows the bit's units, and grounds the units of an off bit through
a small NMOS, so no bottom-plate wiring sits on the ring node
(doc/failures/dco-top-plate-switches.md). The band history bench reads every
band at fine 64, the code of band search, as the first band after a supply
ramp, from the band one code lower and from the band one code higher after
every bit has been on, and divides the spread of a band by its own fine gain
from the same run (doc/failures/dco-band-history.md).

The figures that no row holds are listed below.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| band-0 step | 5.12% | 4.78% | 4.68% | dco bench |
| coarse step, band 31 to 32 at fine 64 | 0.7% | 1.17% | 0.35% | dco bench |
| fine range, smallest band | 8.28% | 6.64% | 9.62% | dco bench |
| fine LSB near 800 MHz | 0.591 MHz | 0.475 MHz | 0.676 MHz | dco bench |
| dco_core and bias_gen power | 6.317 mW | 6.426 mW | 6.339 mW | dco bench |
| fixed-band drift, -40 to 125 C / supply | 5.6% / 4.03% | 9.99% / 6.56% | 5.85% / 2.78% | drift bench |
| retiming edge in sampler code, N = 4 to 8 | 3.88 to 4.12 | 4.12 to 4.38 | 3.88 to 3.88 | arrival bench |
| counter bits settled after the clock edge | 0.202 UI | 0.227 UI | 0.196 UI | counter bench |
| count settled after the FREF rise at the slowest trial, latest seen / bound | 4.24 / 4.632 ns | 4.114 / 4.877 ns | 3.483 / 3.615 ns | counter bench |
| counts not settled 1 ns before the FREF falling edge at that trial | 1 of 6 | 1 of 6 | 0 of 6 | counter bench |
| sampler code settled after the FREF rise | 1.021 ns | 1.28 ns | 0.78 ns | counter bench |
| bandwidth spread before / after normalisation | 58.3% / 3.6% | 62.8% / 6.1% | 55.8% / 3.6% | model bench |
| bias start, DCO start, code delay | 20.41 / 7.13 / 1.814 ns | 24.45 / 10.28 / 2.059 ns | 17.18 / 4.94 / 1.643 ns | model bench |
| logic cells, flip-flops, clock gates | 11595.00, 1294.00, 8 | | | timing bench |
| arrival, two periods in 1/64 steps, N = 4 to 8 | no jump, edge at codes 4.06 to 4.44 | N = 4 only, no jump | N = 4 only, no jump | `make arrival-full`, an earlier run on the same detector netlists |

The count reaches the logic one DCO period after the earliest retiming at
most, so the bound above is that earliest retiming plus one period and the
count registers, whatever DCO phases the six cycles happened to hold. Band
trials read code and count at the FREF rising edge after their sample, and
the loop at the falling edge (doc/failures/detector-count-arrival.md). The
counter bench's slowest trials (band, fine and frequency per corner) come
from band search run in the model on the corner files of the CI run of
ee623ce.

The CI run took 2786 s (46.4 minutes) on 8 cores and 14,500 s (241.7
minutes) of CPU time, user and system together: spec stage 1795 s, fault
stage 904 s with all three faults caught. The CPU time of its ngspice
processes, sampled every second, is listed below by bench, summed over the
corners.

| Bench | loop | band_history | model | buffer | arrival | drift | dco | counter | dac_unit_length fault | dco_coarse_weight fault |
|---|---|---|---|---|---|---|---|---|---|---|
| CPU minutes | 46.1 | 35.7 | 26.3 | 24.8 | 20.7 | 10.9 | 14.6 | 8.9 | 20.7 | 14.1 |

The CI run of ee623ce, on the same decks apart from the gear shift's
fractions, which add about 0.5 s of model time a corner, took 38.0 minutes
and 187.9 CPU-minutes. The same deck takes widely different CPU time on this
machine, and its cause has not been found, so the 200 CPU-minutes are missed
in this run (signoff/pending, ci_time).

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
| `layout` | draws the DCO core and its cells in Magic into build/layout, checks each in Magic's full DRC, compares the leaf cells and dco_core by netgen LVS against their netlists, and prints the wiring capacitance on the ring, tap and bias nets (doc/layout.md) |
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
| layout | Magic script of the DCO core and the scripts of `make layout` |
| doc | design review, loop closure record, DCO core layout, design failure notes, plots generated by scripts in model and layout |
