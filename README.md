# VINTAP

VINTAP is an all-digital PLL clock generator for the fabric of a network-on-chip
switch on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 °C). It synthesises 400 to
800 MHz from a 100 MHz reference with integer control words N of 4 to 8. It
carries the DCO-based synthesizer of "HDL based Simulation of digital RF
Frequency Synthesizers" (Section 2) to this kit. Phase is kept in digital words:
a reference accumulator sums N, a TSPC edge counter and eight sense-amplifier
samplers on the ring's eight phases give the oscillator phase in steps of one
eighth of a period, an adder is the phase detector, and a two-gear PI filter,
normalised by the measured DCO gain, sets the fine code of a CML ring DCO with a
MIM band bank and a current DAC.

## 1. Block diagram

```
            +--------------------------------------------------------------+
 FREF ----->| reference accumulator R_R += N                               |
 100 MHz    |        |                                                     |
            |        v              logic (SystemVerilog, FREF falling)    |
            |  phi_E = R_R - R_V + 1/16 --> PI filter (2 gears) --> fine   |
            |        ^                     alpha, rho normalised by K      |
            |        | R_V = count + eps                          | band  |
            +--------|--------------------------------------------|-------+
                     |                                            v
   +------------+  count  +--------------+   ckb   +-------------------------+
   | retime flop|<--------| edge counter |<--------|  dco_core               |
   | + count reg|  (TSPC) |  (5-bit TSPC)|  clock  |  4-stage CML ring       |
   +------------+         +--------------+  buffer |  5-bit MIM band bank    |
   +------------------+    eps (1/8 UI)            |  7-bit current DAC      |
   | 8 phase samplers |<---------------------------|  8 tap buffers          |
   | StrongARM, FREF  |       tap0..tap7           +-------------------------+
   +------------------+                                   | cka
                                                          v
                                         clock_buffer --> clk_out (150 fF)
```

## 2. Results

Every figure below comes from a transistor-level schematic run (xschem
netlists with the kit's junction-area formulas and estimated wire loads, no
layout yet) unless it says otherwise. The run is named beside each figure:
the bench of signoff/vintap.toml and its corners, all from one `signoff run
signoff/vintap.toml` in a fresh clone through .ci/run. Rows that are not met
or not built are listed in signoff/pending with their reason.

The specification's rows that have a figure are listed below.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| range_low (f_lowest_mhz) | at most 400 MHz | 310.69 | 228.33 | 436.95 (missed) | dco bench |
| range_high (f_highest_mhz) | at least 800 MHz | 997.90 | 815.59 | 1210.72 | dco bench |
| band_overlap (smallest overlap_pct) | at least 10% | 108.2 | 56.4 | 199.9 | dco bench |
| duty_cycle (duty_pct, 20 mismatch samples) | 46 to 54% | 48.95 to 52.34 | 49.81 to 52.60 | 47.86 to 52.56 | buffer bench |
| lock_tt, lock_corners (wander_steps) | at most 2 steps | 0.69 | 1.63 | 0.44 | loop bench |
| ref_spur (ref_spur_dbc) | at most -35 dBc | -41.9 | -38.7 | -41.2 | loop bench |
| power (power_mw) | at most 16 mW | 7.82 | | | loop bench, tt, analog top only |
| logic_reset (reset_unknown_bits) | 0 | 0 | | | logic bench (Icarus) |

The project's own row and the figures that no row holds are listed below.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| whole-cycle jumps of the arrival sweep, N = 8 / N = 4 (project row, limit 0) | 0 / 2 | 0 / 2 | 0 / 2 | arrival bench |
| band-0 step | 5.80% | 6.46% | 4.55% | dco bench |
| fine range, smallest band | 11.96% | 10.13% | 13.74% | dco bench |
| fine LSB near 800 MHz | 0.759 MHz | 0.591 MHz | 0.896 MHz | dco bench |
| dco_core and bias_gen power, band 0, fine 64 | 5.15 mW | 5.24 mW | 5.17 mW | dco bench |
| loop preset: band, fine, K (MHz per LSB) | 3, 56, 0.751 | 0, 101, 0.581 | 9, 51, 0.796 | loop bench |
| wander, behavioural loop, N = 4 to 8 | 0.17 to 0.35 steps | | | make loop-behavioural (model of oscillator and detector) |

The loop deck powers up from a 2 ns supply ramp
(doc/failures/loop-ff-cold-operating-point.md). The loop bench at
tt takes about 5 minutes for its oscillator measurements and 15 minutes for
the closed-loop run on one thread on an otherwise idle machine, and 32
minutes in all when CI runs eight benches side by side (about 35 minutes
at ff_cold). The
power figure is the supply of the analog top with its kit code drivers. The
logic runs in co-simulation and draws no current there, so its power is not
included (signoff/pending, review_logic_power). Random jitter and phase noise
have not been estimated yet: ngspice devices are silent in transient, and the
loop runs above are noiseless.

The transistor deck holds about 700 device instances (oscillator and bias 243,
samplers 152, edge counter 95, retime and count flops 66, two clock buffers
54, kit cells). That is more than the 400 planned, mostly because every ring
node carries three tap buffers for equal loading.

## 3. Use

Two commands do all the set-up and runs on a fresh machine with the SKY130 PDK
in $PDK_ROOT and the tools of this machine (ngspice with d_cosim, Icarus
Verilog, xschem, Tcl, Python 3):

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the packages, runs the tests and the whole sign-off |
| `make loop` | builds netlists and logic, then runs the transistor loop at the typical corner and prints its figures |

The test command is `make test` (pytest for the measurement code and the gain
fit, and the Icarus tests of the logic).

The Makefile holds the targets below.

| Target | Action |
|---|---|
| `netlists` | xschem netlists of every leaf cell into build/netlist |
| `rtl` | co-simulation images of the logic into build/rtl |
| `gains` | refits the loop gains and rewrites rtl/vintap_gains.svh |
| `test` | unit tests |
| `loop` | transistor loop at tt |
| `loop-behavioural` | loop with behavioural oscillator and detector |
| `signoff` | `signoff run` on every configuration in signoff/ |

## 4. Sign-off

The project needs the `signoff` command of this machine. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check which fails is
listed in signoff/pending, which CI prints. signoff/vintap.toml includes the
specification's limits (signoff/vintap.limits.toml, an unchanged copy of the
locked file) and adds the cells, the benches and the project rows.

## 5. Repository

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics |
| spice | compositions above the leaf cells, estimated wire loads, behavioural models |
| rtl | loop logic in SystemVerilog |
| model | gain fit of the sampled loop |
| bench | bench drivers in Tcl and the measurement code |
| tests | unit tests, cases and fixtures |
| signoff | sign-off configuration, locked limits, pending list |
| doc | design review, loop closure record, design failure notes |
