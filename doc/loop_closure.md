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
