# Bias filter

## 1. Design

bias_filter (xschem/bias_filter.sch) is an RC low-pass on each of the two
bias lines that feed the ring, vbn for the stage and tap buffer tails and
vbd for the DAC units and keep-alive sources. It sits between bias_gen and
dco_core in the analog top (spice/vintap_analog.spice). The detector and the
clock buffer keep the unfiltered vbn. Its corner lies a decade below the
tracking bandwidth of 2 MHz, so that the loop no longer passes bias_gen's
noise from 1 to 10 MHz to the ring.

A bypass switch across each resistor shorts the filter whenever calibration
needs a settled line. The logic holds bypass_in high from reset through BIAS,
BAND and GAIN and for 10 FREF cycles after the DCO starts, and low through
ACQUIRE and TRACK. With the bypass on, a line settles in a few ns. With it
off, the line's time constant is about 1.2 us.

## 2. Ports

The cell has the ports below. bypass comes from the kit buffer
sky130_fd_sc_hd__buf_2 on the analog top's input bypass_in.

| Port | Direction | Function |
|---|---|---|
| bypass | input | high shorts both resistors |
| vbn, vbd | input | lines from bias_gen |
| vbn_filtered, vbd_filtered | output | lines to dco_core |
| VDD, VSS | supply | supply of the dummy drive |

## 3. Devices

Each line has its own resistor, switch, dummy and capacitor, sized as listed.

| Device | Size | Reason |
|---|---|---|
| R1, R2 (res_xhigh_po_0p35) | L 48 | 354 kOhm at tt, 407 kOhm at ss_hot, 301 kOhm at ff_cold |
| M3, M6 (nfet_01v8, S, D and B on VSS) | W 10, L 10, m 2 | 1.5 pF in inversion, the line 0.27 V or more above threshold at every corner |
| M1, M4 (nfet_01v8_lvt) | W 10, L 0.15 | 0.53 kOhm at ss_hot with vbn at 0.91 V |
| M2, M5 (nfet_01v8_lvt, S and D shorted) | W 5, L 0.15 | takes back half of the switch's channel and overlap charge |
| M7, M8 | minimum inverter | drives the dummies' gates |

The switch and its dummy sit in their own p-well in deep n-well, tied to the
unfiltered line. Their junctions on the filtered side then hold no voltage,
so no leakage flows through the resistor, and the switch has no body effect
(doc/failures/bias-filter-bypass-switch.md). The junction of that well to the
deep n-well hangs on the unfiltered line, where bias_gen supplies its
leakage, and is not in the schematic.

No device of dco_core on vbn or vbd is switched by a code. The stage tails
(14 and 8 units in each stage), the tap buffer tails (5 units in each of 12
buffers), the 127 DAC units and the two keep-alive sources always conduct.
Each DAC unit steers its current between fine_sum and fine_dump, and the
band bank switches capacitors on the ring nodes only. A code step therefore
reaches a filtered line only through the gate-to-drain capacitance of those
devices, as their drains follow the new currents and waveforms. The settle
bench measures what that leaves.

## 4. Measured figures

The corners, on-resistances and leakage below come from development decks
outside the benches (bias_gen, bias_filter and dco_core at band 5, fine 64,
the ring at its DC point, the loads of the DCO bench) on the working tree of
commit 5ee6e10. The corner is taken from the bias_gen output to the filtered
line with every load in place.

| Corner | vbn (V) | Corner on vbn (kHz) | Corner on vbd (kHz) | Bypass on (Ohm) | Closed line below bias_gen's (uV) |
|---|---|---|---|---|---|
| tt | 0.873 | 128.6 | 161.8 | 187 | below 0.1 |
| ss_hot | 0.911 | 107.4 | 142.5 | 526 | below 0.1 |
| ff_cold | 0.850 | 150.0 | 188.2 | 88 | below 0.1 |

The settle bench (bench/settle.tcl, row bias_filter_settle) runs bias_gen,
the filter and dco_core with the loads of the DCO bench in two decks that
differ only in the bypass. In one, the bypass opens 80 ns after the enable,
and the codes then step by full scale, band 0 to 63 at fine 0, fine 0 to 127
at band 63, band 63 to 0 at fine 127 and fine 127 to 0 at band 0, one step
every 65 ns. In the other, the bypass stays on. The frequency in a window of
15 ns that opens 50 ns after each step is compared between the two decks, in
fine LSBs of that band from the held deck. The held deck stands in for the
closed line five time constants (about 6 us) later, because the closed
line's DC level is that of the bypassed line to within the leakage above,
and 6 us of a running ring would cost about 45 CPU-minutes a corner. The
bench also prints the step in frequency from just before the bypass opens to
40 ns after, which has no row.

The figures below come from `signoff sim signoff/vintap.toml settle` at each
corner on commit 0f90e63, with the CPU time of that command. The row allows
2 LSB.

| Corner | Step error (LSB) | Worst step | Bypass release (LSB) | CPU time (s) |
|---|---|---|---|---|
| tt | 0.574 | fine 0 to 127 at band 63 | -0.334 | 193 |
| ss_hot | 0.544 | band 0 to 63 at fine 0 | -0.060 | 202 |
| ff_cold | 0.680 | fine 0 to 127 at band 63 | -0.701 | 215 |

The worst errors fall at band 63, whose fine LSB is the smallest, and they
still hold part of the release, which decays with the filter's time
constant.

## 5. Jitter

The ring noise of the model bench is taken with the filter in place
(bench/ring_noise.tcl). The transfers come from the staircase with the
bypass on, and the noise from .noise with the filter closed, so that
bias_gen's noise reaches the tails through the filter and the filter's own
resistors count with bias_gen. The bias group is fitted behind a first-order
low-pass (doc/failures/model-noise-fit-low-pass.md). bias_gen's core pair (M1, M2) stays at W 2, L 1: the larger pair of the
last column below rang on vbn after each staircase step long enough to stop
the planted fault's run at ss_hot (doc/failures/bias-larger-devices.md
section 5).

The table compares the model bench at tt before the filter (CI run of
5f0dbf3) with `signoff sim signoff/vintap.toml model --corner tt` on commit
0f90e63 and on the same tree with bias_gen's core pair at W 2, L 1.

| Figure | No filter | Filter, core W 2 / L 1 | Filter, core W 2.8 / L 1.4 |
|---|---|---|---|
| jitter_ps (row jitter, at most 15 ps) | 22.83 | 10.76 | 11.66 |
| mean over the code fraction (ps) | 21.97 | 10.41 | 11.30 |
| ring part, linearised loop (ps) | 29.49 | 14.44 | 13.38 |
| from switching devices (ps) | 10.67 | 10.67 | 11.03 |
| from stage tails (ps) | 4.17 | 4.17 | 1.72 |
| from DAC units, keep-alive sources and fine mirrors (ps) | 1.82 | 1.83 | 1.81 |
| from bias_gen and the filter (ps) | 27.11 | 8.60 | 7.14 |
| quantiser, fine LSB (ps) | 9.49, 5.37 | 9.49, 5.37 | 9.82, 4.39 |
| bias group corner (kHz) | | 190 | 190 |
| noise_method_db | 0.33 | 0.28 | 0.09 |

The larger core pair lowers the bias part by 1.5 ps and the ring part by
1.1 ps. Its bias current is 1.5% lower, which moves the band table, and the
time-domain figure, which is dominated by the quantiser and the fine code's
rounding, rose by 0.9 ps. The tails part fell from 4.17 to 1.72 ps with the
same transfers, because the tails deck of the smaller core stood on a
lopsided DC point (doc/failures/ring-noise-tails-dc-point.md).
