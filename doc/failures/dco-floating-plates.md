# Oscillator: floating plates of the band bank

## 1. Failure

A band unit that is switched off leaves its bottom plate on the junction of its switch, so the frequency of a band depends on the codes that came before it. At band 3, fine 56, tt the analog top ran at 800.3 MHz from an operating point and at 825.5 MHz after a supply ramp, and 200 ns after a step from band 16 the frequency was still moving. Band search measures each band in one history and the loop runs it in another, and on silicon the plates drift by leakage after every band change.

## 2. Cause

Only leakage discharges an off plate, so it keeps whatever voltage the supply ramp or an earlier code left on it (0.08 V after the bit was on, 1.24 V after a ramp with it off). That voltage sets the junction capacitance in series with the unit (doc/failures/loop-preset-start-state.md).

## 3. Fix

Bits 2 to 5 keep their switch at the bottom plate, and a minimum PMOS (W 0.42, L 0.15) across each unit, gated by the bit with its well on VDD, holds the plate of an off unit at the ring node's DC level. While the bit is high the PMOS is off and the switch grounds the plate.

Such a bypass puts the plate's junctions on the ring node, and the top frequency (band 0, fine 127) pays for it. The table below gives that frequency at ss_hot for the banks that were tried. The deck figures come from a deck of dco_core with bias_gen and the dco bench's loads, which reads 1 to 2% below the dco bench.

| Bank | Band 0, fine 127 at ss_hot | Run |
|---|---|---|
| floating plates | 944.03 MHz | deck |
| bypass on b2 to b5 | 887.67 MHz | deck |
| bypass on b1 to b5 | 870.76 / 881.45 MHz | deck / dco bench |
| bypass on b0 to b5 | 852.71 MHz | deck |
| bypass on b2 to b5, b0 and b1 switched at the top plate | 905.82 MHz | dco bench |

A bypass on every bit takes band 0 below the 880 MHz of range_high_margin, and with b0 left floating the band history bench still read bits 0 and 1 as the spread left (doc/failures/dco-band-history.md). Bits 0 and 1 therefore switch the top plate. A minimum PMOS joins the ring node to the unit, whose bottom plate is grounded, and takes its gate from an inverter in dco_core (b0n, b1n). An off unit sits behind the open switch, and the ring node sees only the switch's drain junction at the node's DC level.

While the switch is open the unit's own node would float and keep whatever charge it last held, which a unit turning on would share with the ring node. A minimum NMOS on the same gate grounds the unit while it is off.

## 4. Bit weights

A top-switched unit adds the channel and junctions of its switches when it is on, 0.4 to 0.8 of a unit of bit 2 more than its capacitor, while the bypassed bits lose part of theirs. With bit 1 at two units bits 0 and 1 together outweighed bit 2, and the bank went out of order at ss_hot (5 order errors, bands 28 to 60 in steps of 8). At 1.5 units with a two-finger switch it was in order at ss_hot but not at ff_cold (8 errors, bands 4 to 60). Bit 1 is now a single unit of 1 x 1.3 um behind a minimum switch. The weights below are fitted to 1/f of the dco bench's table at fine 0, in units of bit 2.

| Corner | b0 | b1 | b2 | b3 | b4 | b5 | Smallest step of the fine-range centre |
|---|---|---|---|---|---|---|---|
| tt | 1.57 | 1.81 | 4 | 8.39 | 17.19 | 34.88 | 0.34%, band 61 to 62 |
| ss_hot | 1.43 | 1.62 | 4 | 8.31 | 17.04 | 34.64 | 0.32%, band 61 to 62 |
| ff_cold | 1.76 | 2.06 | 4 | 8.50 | 17.53 | 35.61 | 0.16%, band 59 to 60 |

The dco bench met every row at every corner with this bank (`signoff sim` of the dco bench on the working tree after commit a08f1cf).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_highest_mhz (band 0, fine 127) | 1078.2 | 905.82 | 1277.8 |
| f_lowest_mhz (band 63, fine 0) | 189.48 | 137.67 | 273.95 |
| smallest overlap_pct | 49.8 | 44.4 | 87.0 |
| band_order_errors | 0 | 0 | 0 |

## 5. Noise of the bypass

The bypass raised the model's jitter estimate. The runs below give it at tt with the ring noise terms of the model bench and the transfer from vbn to frequency at the first bias point of the cycle. The third run removed the bypass of bits 2 to 5 from the kept bank on a copy, so that those plates float again, and the last three tried other off states on git branches.

| Bank | Run | Band | jitter_ps | Flicker term | vbn transfer |
|---|---|---|---|---|---|
| floating plates | CI run of 0ed72b6 | 7 | 26.64 | 2.16e10 Hz^3 | 2.69e12 |
| bypass on b2 to b5, b0 and b1 switched at the top plate | CI run of 67c3254 | 5 | 45.94 | 4.61e10 Hz^3 | 4.73e12 |
| b0 and b1 switched at the top plate, b2 to b5 floating | `signoff sim` of the model bench on a copy of ffc31d8 | 7 | 19.91 | 1.34e10 Hz^3 | 1.68e12 |
| b0 and b1 switched at the top plate, b2 to b5 held at ground through 100 to 400 kOhm of poly | `signoff sim` of the model bench on git branch wip-plate-resistor | 7 | 86.90 | 1.37e11 Hz^3 | 7.55e12 |
| the same resistors to VDD | `signoff sim` of the model bench on git branch wip-plate-resistor-vdd | 7 | 76.27 | 1.12e11 Hz^3 | 7.12e12 |
| every bit switched at the top plate, its unit grounded while off | `signoff sim` of the model bench on git branch wip-top-switched-bank | 3 | 71.87 | 9.55e10 Hz^3 | 6.31e12 |

The bypass tripled the tail-noise transfer against the top-switched bank with floating plates. A plate held at ground through a poly resistor, with a time constant of 4 to 8 ns, raised it further, although that bank kept band 0 at fine 127 at 955.29 MHz at ss_hot and stayed in order (dco bench on the same branch). With the resistors to VDD the switch junctions sit at full reverse bias and band 0 at fine 127 reached 1001.6 MHz at ss_hot, but the estimate stayed at 76.27 ps. A bank switched at the top plate on every bit, its PMOS switches sized with their units, gave 71.87 ps and 846.71 MHz at ss_hot, below range_high_margin. The estimate thus grows wherever an off unit is held at a defined potential, whatever that potential, and the floating plate, which the band history row refuses, gives the lowest figure. Every figure of this table came from the kick method, which read the bias-borne noise through the kicks. Kicks on a tail node of the bank with the plate bias agree with a direct measurement, so the plates' relaxation was not the cause. The kicks took in the relaxation of the shared bias lines after each kick, and the mapping of the tail sources through the held ring nodes left out the charge of the stages' inner nodes (doc/failures/ring-noise-time-scale.md). The ring noise is now taken by source group, and the jitter row is open in any case (signoff/pending).
