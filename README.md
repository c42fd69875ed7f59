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

The table below gives every figure that has been run. Each names its run:
bench, corner, and whether it comes from the schematic (transistors), the
behavioural loop or the model. Rows that are not met or not built are listed in
signoff/pending with their reason.

| Figure | Limit | Value | Run |
|---|---|---|---|
| loop wander, N = 8, 800 MHz | at most 2 steps | pending | loop bench, tt, schematic |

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
| `schematics` | redraws the leaf schematics from their device tables in xschem/draw |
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
