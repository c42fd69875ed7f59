* -----------------------------------------------------------------------------
* dco_core.spice  four-stage CML ring oscillator with band bank and fine DAC
* -----------------------------------------------------------------------------

.subckt dco_core en b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 vbn vbd
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 cka_p cka_n ckb_p ckb_n VDD VSS

* -----------------------------------------------------------------------------
* Ring
* -----------------------------------------------------------------------------

* Stage j drives (pj, nj), one eighth of a period after stage j-1. The
* crossed inputs of stage 0 close the ring with an odd inversion.

xstage0  n3 p3 p0 n0 vbn vfine vlatch VDD VSS cml_stage
xstage1  p0 n0 p1 n1 vbn vfine vlatch VDD VSS cml_stage
xstage2  p1 n1 p2 n2 vbn vfine vlatch VDD VSS cml_stage
xstage3  p2 n2 p3 n3 vbn vfine vlatch VDD VSS cml_stage

* -----------------------------------------------------------------------------
* Band bank
* -----------------------------------------------------------------------------

* band = {b5..b0} adds that many MIM units to every ring node, so the
* frequency falls monotonically with the code. b5 is the coarse range. Each
* bit switches the units' top plates through a PMOS, so the bank takes its
* codes active low.

xband_p0  p0 b0n b1n b2n b3n b4n b5n VDD VSS band_cell
xband_p1  p1 b0n b1n b2n b3n b4n b5n VDD VSS band_cell
xband_p2  p2 b0n b1n b2n b3n b4n b5n VDD VSS band_cell
xband_p3  p3 b0n b1n b2n b3n b4n b5n VDD VSS band_cell
xband_n0  n0 b0n b1n b2n b3n b4n b5n VDD VSS band_cell
xband_n1  n1 b0n b1n b2n b3n b4n b5n VDD VSS band_cell
xband_n2  n2 b0n b1n b2n b3n b4n b5n VDD VSS band_cell
xband_n3  n3 b0n b1n b2n b3n b4n b5n VDD VSS band_cell

* Active-low drive, twice as strong on the wide switches of bits 4 and 5
xb0_up    b0n b0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xb0_down  b0n b0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xb1_up    b1n b1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xb1_down  b1n b1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xb2_up    b2n b2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xb2_down  b2n b2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xb3_up    b3n b3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xb3_down  b3n b3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xb4_up    b4n b4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726
xb4_down  b4n b4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xb5_up    b5n b5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726
xb5_down  b5n b5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452

* -----------------------------------------------------------------------------
* Tap buffers
* -----------------------------------------------------------------------------

* Every stage carries three buffers so that the ring nodes see equal
* loads. Stage 0 feeds the samplers and both clock buffers, the other
* stages feed their samplers and two dummies.

xtap0       p0 n0 tap0 tap4 vbn VDD VSS tap_buffer
xtap1       p1 n1 tap1 tap5 vbn VDD VSS tap_buffer
xtap2       p2 n2 tap2 tap6 vbn VDD VSS tap_buffer
xtap3       p3 n3 tap3 tap7 vbn VDD VSS tap_buffer
xclock_a    p0 n0 cka_p cka_n vbn VDD VSS tap_buffer
xclock_b    p0 n0 ckb_p ckb_n vbn VDD VSS tap_buffer
xdummy1a    p1 n1 dummy1a_p dummy1a_n vbn VDD VSS tap_buffer
xdummy1b    p1 n1 dummy1b_p dummy1b_n vbn VDD VSS tap_buffer
xdummy2a    p2 n2 dummy2a_p dummy2a_n vbn VDD VSS tap_buffer
xdummy2b    p2 n2 dummy2b_p dummy2b_n vbn VDD VSS tap_buffer
xdummy3a    p3 n3 dummy3a_p dummy3a_n vbn VDD VSS tap_buffer
xdummy3b    p3 n3 dummy3b_p dummy3b_n vbn VDD VSS tap_buffer

* -----------------------------------------------------------------------------
* Fine DAC
* -----------------------------------------------------------------------------

* Each unit steers its current to fine_sum (input pairs) or fine_dump
* (latches), so a higher code moves tail current from the latches to the
* input pairs and the total stays fixed. Both sides are mirrored 6:1 into
* each stage tail, which sets the fine LSB near 0.6 MHz at 800 MHz. The
* keep-alive sources hold both mirrors on at the code ends, so that they
* settle as fast at the ends as in the middle.

xdac0  f0 f0n unit0 fine_sum fine_dump vbd VDD VSS dac_cell m=1
xdac1  f1 f1n unit1 fine_sum fine_dump vbd VDD VSS dac_cell m=2
xdac2  f2 f2n unit2 fine_sum fine_dump vbd VDD VSS dac_cell m=4
xdac3  f3 f3n unit3 fine_sum fine_dump vbd VDD VSS dac_cell m=8
xdac4  f4 f4n unit4 fine_sum fine_dump vbd VDD VSS dac_cell m=16
xdac5  f5 f5n unit5 fine_sum fine_dump vbd VDD VSS dac_cell m=32
xdac6  f6 f6n unit6 fine_sum fine_dump vbd VDD VSS dac_cell m=64

* Keep-alive currents
xkeep_sum     fine_sum vbd VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xkeep_dump    fine_dump vbd VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* Mirrors to the input-pair tails
xsum_diode    fine_sum fine_sum VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=6 nf=1 m=9
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xsum_mirror   vfine fine_sum VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=6 nf=1 m=3
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xfine_diode   vfine vfine VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* Mirrors to the latch tails
xdump_diode   fine_dump fine_dump VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=6 nf=1 m=9
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xdump_mirror  vlatch fine_dump VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=6 nf=1 m=3
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
xlatch_diode  vlatch vlatch VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* Disable
xsum_off      fine_sum en VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xdump_off     fine_dump en VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

xwires p0 p1 p2 p3 n0 n1 n2 n3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ cka_p cka_n ckb_p ckb_n dummy1a_p dummy1a_n dummy1b_p dummy1b_n dummy2a_p dummy2a_n dummy2b_p dummy2b_n
+ dummy3a_p dummy3a_n dummy3b_p dummy3b_n
+ vbn vbd vfine vlatch fine_sum fine_dump VSS wires_dco
.ends dco_core
