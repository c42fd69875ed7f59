# Closing the VINTAP loop

## 1. Behavioural loop

The loop was first closed in ngspice with a behavioural oscillator and
detector (spice/loop_model.spice) around the co-simulated logic
(`make loop-behavioural`, bench/loop_behavioural.tcl). The oscillator is a
phase integrator whose taps are the signs of sines one eighth of a period
apart, and the detector is XSPICE flip-flops and gates with the structure of
the transistor detector: eight samplers on FREF, a 5-bit synchronous counter,
the retime flop on the clock's falling edge and the count register on its
output. The register stimulus and FREF are the ones of the transistor loop
bench.

| Run | Result |
|---|---|
| first run | failed: the logic was clocked twice by every FREF falling edge (doc/failures/loop-cosim-double-clock.md) |
| equal bridge thresholds, N = 8, band 2, fine preset 73 | locked: 0.4 UI step settled within 12 reference cycles, gear shift after 48 quiet cycles, phase error +-1/16 UI afterwards, wander 0.20 steps over the last 20 cycles |

| N = 4, 150 ps counter clock delay | failed: the first register write fell inside the logic's synchronous reset release and was lost, so the word stayed 8; writes now start at cycle 4 |
| N = 4, after that fix | failed after lock: an XSPICE sampler flop clocked exactly on its data edge gave an unknown bit, which Verilog carried into every register; the co-simulation wrappers now read an unknown input as 0, as an input flop would resolve it |
| N = 4, 5, 6, 7, 8, 150 ps counter clock delay | locked: wander 0.17, 0.00, 0.20, 0.27 and 0.35 steps over the last 20 cycles |

The signs and word widths of the detector, the filter and the code bits were
settled by these runs.

## 2. Transistor blocks

The transistor cells were returned to the loop in two steps.

| Run | Blocks on transistors | Result |
|---|---|---|
| `tclsh bench/loop_behavioural.tcl 8 0 transistor`, tt | samplers, edge counter, retime and count flops, internal clock buffer, bias; oscillator behavioural with taps through 2 kOhm | locked: wander 0.43 steps over the last 20 cycles |
| `signoff sim signoff/vintap.toml loop --corner tt` (bench/loop.tcl, since removed), first run | every analog block: bias_gen, dco_core, samplers, counter, retime flops, both clock buffers, kit code drivers and FREF buffer | preset band 3, fine 57, K 0.762 MHz per LSB; wander 0.41 steps, reference spur -42.1 dBc, power 7.76 mW (about 15 minutes for the loop run); the record of this run read lock and a gear shift at 790 ns, which section 3 withdraws |

## 3. Figures withdrawn

The first transistor loop runs were later read again from their waveforms
(doc/failures/loop-preset-start-state.md). The DCO at its preset code ran
2 to 3% fast, 0.2 UI a reference cycle at tt. The loop spent the run pulling
that in: phi_E reached -17/16 UI at tt and -21/16 UI at ss_hot, the 48 quiet
cycles of the gear shift never came, the gear never shifted and lock never
rose. The start error did not settle within about ten reference cycles, as
the records above and the earlier sign-off record said. Every wander, spur
and power figure of those runs was taken outside lock and is withdrawn. The
table below is kept only as the record of what those runs printed.

| Corner | Preset band, fine, K | Wander | Reference spur | Power |
|---|---|---|---|---|
| tt | 3, 56, 0.751 MHz | 0.69 steps | -41.9 dBc | 7.82 mW |
| ss_hot | 0, 101, 0.581 MHz | 1.63 steps | -38.7 dBc | 7.72 mW |
| ff_cold | 9, 51, 0.796 MHz | 0.44 steps | -41.2 dBc | 8.23 mW |

## 4. Self-calibrating loop

The loop bench (`tclsh bench/model.tcl loop`, bench/loop_run.tcl) now takes
its preset from the loop deck itself, starts one UI off, and takes its
figures only from at least 20 cycles with lock asserted in the tracking gear.
With the self-calibrating logic in co-simulation its first runs stalled in
the Icarus shim of d_cosim (doc/failures/loop-cosim-speed.md). The logic
bench closes the same logic around the model (29 cases, no failure).

## 5. Two runs

The whole loop on transistors, from the preset through the gear shift to 20
cycles locked in tracking, takes about 100 reference cycles. At about 1.6 s
of one thread for each nanosecond with the oscillator running (tt, idle
machine), that is over 25 minutes a corner before the block stage and the
preset, and with the other sign-off benches beside it the run does not fit
the 60 minutes that .ci/run is allowed. The loop bench therefore uses the
specification's two runs at every corner (bench/loop_run.tcl):

| Run | Deck | Start | Figures |
|---|---|---|---|
| preset | whole transistor deck, loop off | codes fine - 16, fine + 16 and fine written in turn | frequency of each code over two whole reference cycles, the needed fine code and the DCO gain |
| settling | behavioural oscillator of the preset band, its line through fine 64 and gain taken from the preset run, code delay from the block stage, behavioural detector, logic co-simulated | preset band, fine preset 6 codes below the needed code, acquisition gear, FREF step of 1.5 UI four cycles into the loop | largest phase error before lock (loop_settle_error), cycles locked in the tracking gear (at least 20), wander over the last 20 (lock_tt, lock_corners) |
| transistor | whole transistor deck, logic co-simulated | preset band and fine, tracking gear (test register 0x0B) | over ten cycles held from lock: largest phase error read by the logic, clk_out wander against 8 FREF, reference spur, power, mean fine code (loop_preset), sampler code; then a FREF step of 1.5 UI and the 20 cycles from the logic's reading of it (model_agreement) |

The logic's lock bit needs 32 cycles within 3/16 UI and does not rise in the
ten held cycles of the transistor run. Those cycles count as locked because
the logic's phase error stays within its lock window there, which the
project row loop_held_phase holds, and the DCO keeps N times FREF, which
loop_held_wander holds.

The model's step response is compared as a response: each run's phase error
less its mean over the four cycles before its step, so that a steady offset
of the samplers does not count. The model starts at the sampler code that the
transistors held over the ten cycles (`model/run.py --lock-code`), because
near the retiming edge the capture resolves the count towards its prediction,
and a step of a whole UI then reads as none (doc/failures/loop-step-whole-ui.md).

The first runs of this bench found three faults, each with its note:
doc/failures/loop-preset-code-latency.md (preset windows one period early),
doc/failures/loop-start-after-divide.md (step before the loop ran) and
doc/failures/loop-preset-tap-kicks.md (preset frequencies biased by the
samplers' kicks on the taps, five codes at tt).

Runs of the loop bench with the sources of commit c3d1224 (`signoff sim`,
three corners side by side, bound lifted) took a FREF step of exactly one
UI. At ss_hot the step showed and the model error was 12.5%. At tt and
ff_cold the logic's phase error stayed at +-1/16 UI, because the loop had
locked at sampler code 4, where a whole-UI step reads as none
(doc/failures/loop-step-whole-ui.md).

With the step of 1.5 UI and the model started at the held sampler code, the
runs on the sources of commit dd590b0 met every loop row at every corner.
The figures are listed below, each with its run.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| cycles locked in tracking, wander over the last 20 | 71, 0.416 steps | 71, 0.208 steps | 71, 0.142 steps | settling |
| phase error over the held cycles | 1/16 UI | 1/16 UI | 1/16 UI | transistor |
| clk_out wander against 8 FREF, held cycles | 0.195 steps | 0.146 steps | 0.155 steps | transistor |
| reference spur | -42.48 dBc | -43.20 dBc | -41.41 dBc | transistor |
| power, analog top | 8.30 mW | 8.20 mW | 8.84 mW | transistor |
| preset against held mean fine code | 0.60 codes | 0.70 codes | 0.60 codes | transistor |
| sampler code held | 4 | 0 | 4 | transistor |
| model error, 20 cycles from the step | 8.3% | 8.3% | 8.3% | transistor against the model |
| transistor run time, one thread | 44.8 min | 36.1 min | 46.9 min | beside a whole .ci/run |

The waveforms of the transistor runs show the same shape at every corner:
the phase error reads +1/16 UI over the held cycles, +25/16 UI at the step
and +1/16 UI again 20 cycles later, and the fine code rises by 15 to 21
codes at the step, the correction of the right sign for an early FREF. The
model's response differs by at most one sampler step (2/16 UI).

## 6. Loop bench in sign-off

The loop bench now runs whole in sign-off at every corner. In the runs of
section 5 the transistor run spent 28 of its 63 reference cycles in register
writes and the coefficient division with the ring running, and sign-off ran
each bench's decks up to eight at a time beside the other benches, so the
bench had no room in CI. Four changes bring it in.

| Change | Effect |
|---|---|
| The preset writes leave the oscillator off (test register bit 3 clear). A second test write starts it ten cycles before the enable, and the enable comes about two cycles before the coefficient division ends (loop::run_table). | ring running from cycle 17 to the end of the transistor run at cycle 66, against the whole run from cycle 10 |
| The loop bench measures only the eight bands around the target that the probe's period line gives, and the model's corner file leaves the other bands out (`model/corner.py --partial`). The model's step response needs only the preset band. | block stage of one band run, about 2 minutes |
| The loop decks run at a relative tolerance of 3e-3, as the arrival bench does (comparison in the comment of loop::deck). | transistor run at tt in 8.5 against 21.8 minutes of one thread |
| A bench runs its decks one at a time, because sign-off already runs one bench command a core. | at most one ngspice process a core in sign-off |
| The cycles before the oscillator starts run at 2.5 ns instead of 10 ns (loop::at), because the logic takes its writes and divides cycle by cycle whatever the period, and ring and bias are off. | preset deck at tt 202 against 262 ns, 130 against 166 s of one thread alone; transistor deck 547 against 659 ns |

The cycles of both runs are listed below. The logic reads and writes its
registers on the FREF falling edge, and the sequencer holds its state in
the preset mode until the enable.

| Cycle | Event |
|---|---|
| 0 to 14 | fast cycles of 2.5 ns (0 to 7 in the preset run, whose fifth write starts the oscillator at cycle 8) |
| 4 to 8 | preset writes: word, band, fine, gain count, test register with the oscillator off |
| 7 | the gain write starts the coefficient division (16 cycles) |
| 15 | test register with the oscillator on (ring running from about 17.6) |
| 25 | enable |
| 28 | loop state (ACQUIRE in the settling run, TRACK in the transistor run), waiting cycle |
| 29 | aligning cycle, R_R set to R_V |
| 30 to 39 | transistor run: the ten held cycles |
| 32 | settling run: FREF 1.5 UI early from here |
| 40 | transistor run: FREF 1.5 UI early from here |

The settling run now starts with a real error. Its fine preset lies 6 codes
below the code of the preset run, so the behavioural oscillator starts about
4 MHz slow, and the FREF step of 1.5 UI four cycles into the loop reads in
full from every lock code. The bench prints the largest phase error that the
logic read before lock rose (settle_phase_peak) and fails where it never
left the lock window of 3/16 UI. The project row loop_settle_error holds it
at one UI or more. A first run of the new start misread whole cycles, because
the behavioural detector put the retiming edge at code 4.96
(doc/failures/loop-settling-retime-edge.md), and a shorter warm-up before the
preset windows read the preset two codes low at tt
(doc/failures/loop-preset-warm-up.md).

The figures of the loop bench in the CI run of commit 67c3254 are listed in
the README (section 2), with the waveforms read at every FREF edge. That run
is the first with every off unit of the band bank held, band trials one
cycle longer and the resized clock buffer. Every loop row stayed met at
every corner. Against the CI run of 9d5e320 the spur at tt rose from -42.25
to -37.38 dBc, 2.4 dB inside its limit, the held wander at tt from 0.081 to
0.842 steps with the held fine code one code above the preset, the settling
wander at ss_hot from 0.198 to 0.396 steps, the model error at ss_hot from
8.3 to 14.6%, and the power at tt from 8.30 to 8.52 mW. The largest phase
error before lock at ff_cold fell from 27/16 to 23/16 UI, still above the
16/16 UI of loop_settle_error. In the CI run the bench took 10.6 to 14.1
minutes a corner beside the other benches.
