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
acquires, shifts gear and tracks. At slow transistors, 1.71 V and -40 °C the
output and counter clock buffers stop toggling for control words 6 to 8, so
clk_out holds one level and the loop cannot lock at those words there. At
N = 5 band search passes through a band where the counter clock has stopped,
and that case has not been run. This crossing fails and is not mended.

The band bank has six bits where the specification names five. The sixth bit
is the coarse range that band search treats as the top bit of the band, so
that the ring covers 400 to 800 MHz at each corner that the benches run, with
the margin that extraction needs.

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
with the kit's junction-area formulas, and wire loads on the oscillator from
the drawn layout (doc/layout.md section 6): the ring nodes and the DAC's bias
lines as extracted from dco_ring and dac_array (22.6 to 23.7 fF a ring node
with the coupling to its partner counted twice), and 2.4 fF a tap from the
tap buffer and an estimate. Unless a row says otherwise, the run is the bench
of signoff/vintap.toml at each corner in one `signoff run
signoff/vintap.toml` through .ci/run in a fresh clone of commit 98e0793
(started 00:02 on 2026-12-22, called "the CI run" below). It holds the bias
filter between bias_gen and the DCO, the first-order sigma-delta on the fine
code and the wire loads of the drawn ring. Rows that are not met or have no
figure are listed in signoff/pending with their reason.

The specification's rows with a figure are listed below.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| range_low (f_lowest_mhz) | at most 400 MHz | 235.20 | 181.84 | 318.86 | dco bench, band 63 at fine 0 |
| range_high (f_highest_mhz) | at least 800 MHz | 1051.66 | 903.91 | 1232.09 | dco bench, band 0 at fine 127 |
| band_overlap (smallest overlap_pct) | at least 10% | 75.0 | 50.2 | 119.7 | dco bench, 63 adjacent pairs |
| duty_cycle (duty_pct, 20 mismatch samples) | 46 to 54% | 49.641 to 50.840 | 49.447 to 50.776 | 49.470 to 50.840 | buffer bench |
| bw_tracking (N = 4 to 8) | 1.5 to 2.5 MHz | 1.734 to 2.091 | 1.924 to 2.101 | 1.77 to 2.055 | model bench |
| bw_acquisition | 3.75 to 6.25 MHz | 5.12 to 5.337 | 5.227 to 5.439 | 5.227 to 5.255 | model bench |
| peaking_tracking | at most 1.5 dB | 0.84 | 0.84 | 0.86 | model bench |
| peaking_acquisition | at most 3 dB | 2.02 | 2.03 | 2.02 | model bench |
| gear_shift | at most 1 step | 0.33 | 0.38 | 0.36 | model bench |
| cold_start | at most 8 us | 2.31 | 2.31 | 2.31 | model bench |
| relock | at most 2 us | 1.81 | 1.81 | 1.81 | model bench |
| jitter | at most 15 ps, tt | 11.09 | 11.11 (no row) | 11.39 (no row) | model bench |
| lock_tt, lock_corners (wander_steps, last 20 cycles locked in tracking) | at most 2 steps | 0.202 | 0.232 | 0.241 | loop bench, settling run |
| ref_spur (ref_spur_dbc, ten held cycles) | at most -35 dBc | -41.59 | -44.48 | -36.32 | loop bench, transistor run |
| power (power_mw, analog top, ten held cycles) | at most 16 mW, tt | 9.672 | | | loop bench, transistor run |
| model_agreement (model_error_pct, 20 cycles from the step) | at most 20% | 8.3 | 8.3 | 8.3 | loop bench, transistor run against the noiseless model |
| logic_failures, logic_cases | 0, at least 8 | 0, 30 | | | logic bench (cocotb on Icarus around the model) |
| logic_reset (reset_unknown_bits) | 0 | 0 | | | logic bench (Icarus reset test) |

The range and duty-cycle rows hold at tt, ss_hot and ff_cold, the three
corners that every bench runs. At slow transistors, 1.71 V and -40 °C the
output and counter clock buffers stop toggling for control words 6 to 8, so
clk_out holds one level and the loop cannot lock at those words there. At
N = 5 band search passes through a band where the counter clock has stopped,
and that case has not been run. This crossing fails and is not mended
(signoff/pending, crossings).

The cold_start and relock rows are timed to the phase error staying within
one sampler step (1/8 UI), the usual settling definition. The lock bit is
asserted after 32 consecutive reference cycles within 3/16 UI, so it rises
about 32 cycles (0.32 us) after those times.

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
measured by small steps of both signs in a running ring with the filter's
bypass on, and their noise by .noise at the ring's DC point with the filter
closed and its real load. Only the devices that switch with the cycle are
weighted by the impulse sensitivity of charge kicks. A kit resistor at an
inner node of the first stage checks one method against the other (row
noise_method_db, 0.62 dB at tt). The bias group is fitted behind the
filter's first-order corner (149 to 215 kHz, doc/bias_filter.md).

The model bench of the CI run gives the jitter by source group below. Each
group's part passes the linearised loop, so the parts add in power to the
ring part, and the jitter row takes the time-domain run with the quantiser,
the fine code's sigma-delta and its rounding over 20 positions of the needed
code.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| jitter_ps, worst over the code fraction (row jitter at tt) | 11.09 ps | 11.11 ps | 11.39 ps |
| mean over the code fraction | 10.85 ps | 10.82 ps | 10.94 ps |
| ring part, linearised loop | 13.30 ps | 10.36 ps | 13.31 ps |
| from switching devices (kicks) | 10.46 ps | 9.26 ps | 10.80 ps |
| from stage tails | 1.93 ps | 1.35 ps | 2.14 ps |
| from DAC units, keep-alive sources and fine mirrors | 1.79 ps | 1.29 ps | 2.10 ps |
| from bias_gen and the bias filter | 7.78 ps | 4.25 ps | 7.17 ps |
| quantiser, fine LSB | 9.75, 6.37 ps | 9.14, 7.57 ps | 8.70, 8.90 ps |
| noiseless time-domain run | 11.65 ps | 11.87 ps | 12.44 ps |

The filter took the bias_gen part at tt from 27.11 ps (CI run of 5f0dbf3,
no filter) to 7.78 ps, and the jitter row from 22.83 to 11.09 ps, which also
meets the 13 ps stretch row. The time-domain figure is now set by the
quantiser and the fine LSB, and the noiseless run alone gives 11.65 ps. The free ring's phase noise by group at tt is plotted in
doc/plots/ring-noise-tt.png (model/plot_noise.py, from a tt corner file of
the model bench of the CI run).

The loop bench is the specification's two-run method (doc/loop_closure.md
sections 5 and 6) and gives its figures in the CI run at every corner. A
settling run with a behavioural oscillator fitted to the preset run and the
logic co-simulated starts 6 fine codes below the needed code and takes a
FREF step of 1.5 UI four cycles into the loop. A transistor run starts in
lock in the tracking gear, holds ten cycles and takes a FREF step of 1.5 UI.
The bias filter's bypass conducts for the first 10 cycles after the DCO
starts and is open through the held cycles. The power figure is the analog
top's supply alone, because the logic draws no current in co-simulation.
The logic's own figure of 2.421 mW at tt comes from the timing bench before
the clock tree, and the routed figure is still open (signoff/pending,
review_logic_power).

The waveforms of the CI run were read at every FREF edge. In the settling
run lock rises at the 73rd FREF edge at tt (75th at ss_hot, 72nd at
ff_cold) and the gear shifts at the 91st (93rd, 90th). From there to the end
of the run, 69 edges at tt (67, 70), lock and the tracking gear stay
asserted with the phase error at +-1/16 UI and the fine code at 84 to 87
(87 to 91, 68 to 71), dithered by the sigma-delta. In the transistor runs
the tracking gear is asserted from the 27th edge. The phase error reads
+1/16 UI over the held cycles at tt and ss_hot and +1 to +3/16 UI at
ff_cold, and +25/16 UI (tt, ss_hot) or +27/16 UI (ff_cold) at the step. The
lock bit, which needs 32 cycles within 3/16 UI, does not rise in the
transistor runs.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| preset band, fine, gain | 7, 86, 0.567 MHz | 3, 88, 0.440 MHz | 13, 69, 0.636 MHz | preset run |
| largest phase error before lock, lock after the step | 27/16 UI, 43 cycles | 25/16 UI, 45 cycles | 27/16 UI, 42 cycles | settling run |
| mean fine code over the held cycles, sampler code | 87.4, code 1 | 89.6, code 1 | 70.6, code 2 | transistor run |
| power of the analog top, ten held cycles | 9.67 mW | 9.59 mW (no row) | 9.92 mW (no row) | transistor run |
| preset run, transistor run | 3.4, 11.8 min | 3.7, 10.3 min | 4.0, 12.6 min | loop bench in the CI run, one thread each beside the other benches |

The project's own rows are listed below.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| range_low_margin (f_lowest_mhz) | at most 360 MHz | 234.57 | 180.69 | 320.97 | dco bench |
| range_high_margin (f_highest_mhz) | at least 880 MHz | 1049.06 | 902.00 | 1242.32 | dco bench |
| band_monotonic (band_order_errors) | 0 | 0 | 0 | 0 | dco bench |
| bias_filter_settle (step_error_lsb) | at most 2 LSB | 0.551 | 0.610 | 0.660 | settle bench, full-scale band and fine steps with the filter closed |
| drift_margin (drift_margin_pct) | at least 0% | -2.39 (missed) | -4.70 (missed) | -2.25 (missed) | drift bench |
| band_history (history_lsb) | at most 2 LSB | 0.89 (band 35) | 0.67 (band 10) | 0.57 (band 0) | band history bench |
| duty_mean (mean of duty_pct) | 49.5 to 50.5% | 50.34 | 50.10 | 50.12 | buffer bench, 20 samples |
| duty_spread (mean minus and plus 3 sigma) | 46 to 54% | 49.39 to 51.29 | 49.19 to 51.00 | 48.92 to 51.31 | buffer bench, 20 samples |
| counter_misses (count_misses) | 0 | 0 at 1055.4 MHz | 0 at 905.9 MHz | 0 at 1234.7 MHz | counter bench, band 0 at fine 127 |
| counter_wrong_cycle (wrong_cycle_reads, six FREF cycles) | 0 | 0 at 306.1 MHz | 0 at 328.8 MHz | 0 at 368.5 MHz | counter bench, slowest band trial read at the next FREF rising edge |
| arrival_jumps (whole_cycle_jumps, N = 4 to 8) | 0 | 0 | 0 | 0 | arrival bench, one period in 1/32 steps |
| timing_setup_slack, timing_hold_slack | at least 0 ns | 0.158, 0.018 | | | timing bench, Yosys and OpenSTA at ss_100C_1v60 and ff_n40C_1v95, 5% derate, count and code valid 4.3 ns after the FREF rise, unplaced |
| logic_power (logic_power_mw) | at most 4 mW | 2.421 | | | timing bench, OpenSTA at tt_025C_1v80, locked-loop activity, before the clock tree |
| loop_settle_error (settle_phase_peak) | at least 16/16 UI | 27 | 25 | 27 | loop bench, settling run |
| loop_preset (preset_error_codes) | at most 2 codes | 1.4 | 1.6 | 1.6 | loop bench, transistor run |
| loop_held_phase (held_phase_peak) | at most 3/16 UI | 1 | 1 | 3 | loop bench, transistor run |
| loop_held_wander (held_wander_steps) | at most 2 steps | 0.335 | 0.111 | 1.003 | loop bench, transistor run |
| noise_method_db (noise_method_db) | at most 2 dB, tt | 0.62 | | | model bench, a kit resistor at the first stage's latch tail by the staircase and by kicks on that node |

The settle bench compares the frequency 50 ns after each step with the
same window of a twin deck whose bypass stays on, which stands for the
value five filter time constants later: the closed line sits within 0.1 uV
of bias_gen's at every corner, and 6 us of running ring would cost about 45
CPU-minutes a corner (doc/bias_filter.md section 4). The band bank switches
every bit at the top plate and grounds the units of an off bit
(doc/failures/dco-top-plate-switches.md). The band history bench reads
every band at fine 64 as the first band after a supply ramp, from the band
one code lower and from the band one code higher after every bit has been
on, and divides the spread of a band by its own fine gain from the same run
(doc/failures/dco-band-history.md).

The figures that no row holds are listed below.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| band-0 step | 4.88% | 4.66% | 4.45% | dco bench |
| coarse step, band 31 to 32 at fine 64 | 0.67% | 1.06% | 0.34% | dco bench |
| fine range, smallest band | 8.33% | 6.67% | 9.70% | dco bench |
| fine LSB near 800 MHz | 0.574 MHz | 0.448 MHz | 0.654 MHz | dco bench |
| dco_core and bias_gen power | 6.318 mW | 6.424 mW | 6.338 mW | dco bench |
| frequency step as the bias filter's bypass opens | -0.298 LSB | +0.020 LSB | -0.734 LSB | settle bench |
| fixed-band drift, -40 to 125 C / supply | 5.37% / 3.90% | 5.92% / 6.38% | 5.86% / 2.69% | drift bench |
| retiming edge in sampler code, N = 4 to 8 | 4.12 | 4.38 | 3.88 | arrival bench |
| counter bits settled after the clock edge | 0.192 UI | 0.217 UI | 0.185 UI | counter bench |
| count settled after the FREF rise at the slowest trial | 4.277 ns | 4.206 ns | 3.577 ns | counter bench |
| sampler code settled after the FREF rise | 1.103 ns | 1.317 ns | 0.767 ns | counter bench |
| bandwidth spread before / after normalisation | 58.6% / 3.4% | 63.4% / 5.0% | 55.6% / 2.7% | model bench |
| bias start, DCO start, code delay | 20.32 / 5.37 / 2.056 ns | 24.28 / 6.93 / 2.380 ns | 17.12 / 3.47 / 1.875 ns | model bench |
| logic cells, flip-flops, clock gates | 12,777, 1,308, 8 | | | timing bench |
| arrival, two periods in 1/64 steps, N = 4 to 8 | no jump, edge at codes 4.06 to 4.44 | N = 4 only, no jump | N = 4 only, no jump | `make arrival-full`, an earlier run on the same detector netlists |

Band trials read code and count at the FREF rising edge after their sample,
and the loop at the falling edge (doc/failures/detector-count-arrival.md).
The counter bench's slowest trials (band, fine and frequency per corner)
come from band search run in the model on the corner files of the model
bench on commit a332ee2, with the loads of the drawn ring and bias_gen's
larger core pair of that commit. The frequencies size the bench's time step
and window, and band search was not run again on the CI run's corner files.

The CI run took 2879 s (48.0 minutes) on 8 cores and 15,006 s (250.1
minutes) of CPU time, user and system together: spec stage 1739 s, fault
stage 1047 s with all three faults caught. The CPU time of its processes,
sampled every second, is listed below by bench, summed over the corners.

| Bench | loop | band_history | model | buffer | arrival | dco | settle | drift | counter | dac_unit_length fault | dco_coarse_weight fault |
|---|---|---|---|---|---|---|---|---|---|---|---|
| CPU minutes | 49.9 | 31.4 | 25.3 | 20.3 | 20.1 | 14.4 | 11.0 | 10.5 | 8.2 | 25.0 | 15.9 |

The 200 CPU-minutes that keep a 2-core machine within CI's 120 minutes are
missed (signoff/pending, ci_time). The cuts of doc/failures/ci-cpu-time.md
took about 12 CPU-minutes from the block benches, less than the settle
bench adds, and the loop bench took 49.9 CPU-minutes against 46.1 in the CI
run of 5f0dbf3 on a deck with the filter and the heavier ring.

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

The IP is the analog top (spice/vintap_analog.spice) and the logic
(rtl/vintap_logic.sv), joined by the band, fine, enable and bypass codes and
the detector's sampler code and count. Its ports are listed below.

| Port | Direction | Width | Description |
|---|---|---|---|
| VDD, VSS | supply | | 1.8 V |
| fref | in | 1 | 100 MHz reference, 50% duty cycle, high for at least 4.85 ns |
| rst_n | in | 1 | asynchronous reset, released inside on the second FREF falling edge after it rises |
| reg_addr, reg_wdata, reg_we | in | 3, 8, 1 | register write, sampled on the FREF falling edge |
| reg_rdata | out | 8 | register read, decoded from reg_addr without a clock |
| clk_out | out | 1 | output clock, 150 fF |
| lock, cal_fail | out | 1, 1 | lock, failed calibration |
| phase_error, gear | out | 8, 1 | phase error in 1/16 UI, tracking gear |

The high time of FREF is bounded because the logic takes the detector's code
and count on the FREF falling edge. The timing bench leaves +0.158 ns of
setup slack there at ss_100C_1v60 with a 5 ns high time, before placement
and the clock tree.

The register bus must be valid from 1 ns after a FREF rising edge and held
through the falling edge that follows, and a written setting changes on the
next falling edge. Writes are taken from the third FREF falling edge after
rst_n rises. A write before it is dropped without a flag, and the register
keeps its reset value. The registers are listed below.

| Address | Register | Reset | Write | Read |
|---|---|---|---|---|
| 0 | control | 0 | bit 0 enable, bit 1 restart (a one-cycle pulse) | the same bits |
| 1 | word | 8 | N in bits 3:0, taken for 4 to 8 and otherwise refused | N |
| 2 | status | | | bit 0 lock, bit 1 cal_fail, bit 2 word refused, bit 3 tracking gear, bits 7:4 sequencer state |
| 3 | band | 32 | preset band | band driven |
| 4 | fine | 64 | preset fine code | fine code driven |
| 5 | gain | 77 | preset gain count | gain count in use |
| 6 | test | 0 | bit 0 preset start, bit 1 start in the tracking gear, bit 2 hold the acquisition gear, bit 3 ring on while disabled in a preset start | the same bits |
| 7 | restarts | | | bits 7:6 loss-of-lock restarts, bits 5:0 bubbled sampler codes |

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
| dac_unit_length | the fine DAC unit drawn at L 1 instead of 4, about four times the fine gain | model bench, row cold_start at tt: the gain count passes GAIN_COUNT_MAX at N = 7 and 8, calibration ends in FAIL, and those cold starts stand at the model's whole span of 20 us | caught in the CI run's fault stage (cold_start 20 us at ff_cold and tt for N = 6 to 8, met at ss_hot). In the CI run of 19a756f, with bias_gen's larger core pair, the patched model bench stopped at ss_hot in the ring noise staircase and signoff counted no catch (doc/failures/bias-larger-devices.md section 5) |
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
