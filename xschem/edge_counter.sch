v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------------------
edge_counter.sch   five-bit synchronous TSPC edge counter
-----------------------------------------------------------------------------} -400 -640 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -360 0 0 {name=p2 lab=q0}
C {opin.sym} -400 -320 0 0 {name=p3 lab=q1}
C {opin.sym} -400 -280 0 0 {name=p4 lab=q2}
C {opin.sym} -400 -240 0 0 {name=p5 lab=q3}
C {opin.sym} -400 -200 0 0 {name=p6 lab=q4}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=VSS}
T {bit flops} -260 -470 0 0 0.4 0.4 {}
T {Bit 0 toggles from its own qb. The others take the increment d1 to d4.} -260 -435 0 0 0.25 0.25 {}
C {tspc_flop.sym} -100 -240 0 0 {name=xbit0}
C {lab_pin.sym} -180 -270 0 0 {name=lf1 sig_type=std_logic lab=qb0}
C {lab_pin.sym} -180 -230 0 0 {name=lf2 sig_type=std_logic lab=clk}
C {lab_pin.sym} -20 -270 0 1 {name=lf3 sig_type=std_logic lab=q0}
C {lab_pin.sym} -20 -230 0 1 {name=lf4 sig_type=std_logic lab=qb0}
C {lab_pin.sym} -100 -310 0 0 {name=lf5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 -170 0 0 {name=lf6 sig_type=std_logic lab=VSS}
C {tspc_flop.sym} 380 -240 0 0 {name=xbit1}
C {lab_pin.sym} 300 -270 0 0 {name=lf7 sig_type=std_logic lab=d1}
C {lab_pin.sym} 300 -230 0 0 {name=lf8 sig_type=std_logic lab=clk}
C {lab_pin.sym} 460 -270 0 1 {name=lf9 sig_type=std_logic lab=q1}
C {lab_pin.sym} 460 -230 0 1 {name=lf10 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 380 -310 0 0 {name=lf11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -170 0 0 {name=lf12 sig_type=std_logic lab=VSS}
C {tspc_flop.sym} 860 -240 0 0 {name=xbit2}
C {lab_pin.sym} 780 -270 0 0 {name=lf13 sig_type=std_logic lab=d2}
C {lab_pin.sym} 780 -230 0 0 {name=lf14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 940 -270 0 1 {name=lf15 sig_type=std_logic lab=q2}
C {lab_pin.sym} 940 -230 0 1 {name=lf16 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 860 -310 0 0 {name=lf17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -170 0 0 {name=lf18 sig_type=std_logic lab=VSS}
C {tspc_flop.sym} 1340 -240 0 0 {name=xbit3}
C {lab_pin.sym} 1260 -270 0 0 {name=lf19 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1260 -230 0 0 {name=lf20 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1420 -270 0 1 {name=lf21 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1420 -230 0 1 {name=lf22 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 1340 -310 0 0 {name=lf23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 -170 0 0 {name=lf24 sig_type=std_logic lab=VSS}
C {tspc_flop.sym} 1820 -240 0 0 {name=xbit4}
C {lab_pin.sym} 1740 -270 0 0 {name=lf25 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1740 -230 0 0 {name=lf26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1900 -270 0 1 {name=lf27 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1900 -230 0 1 {name=lf28 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 1820 -310 0 0 {name=lf29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -170 0 0 {name=lf30 sig_type=std_logic lab=VSS}
T {increment, bits 1 and 2} 2540 -470 0 0 0.4 0.4 {}
T {Pass gates carry driven nodes only. qb floats while clk is low,
so it is used as a gate control and never passed.} 2540 -435 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=Mi0p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2540 -200 2580 -200 {lab=q0}
C {lab_pin.sym} 2540 -200 0 0 {name=l221 sig_type=std_logic lab=q0}
N 2620 -230 2660 -230 {lab=VDD}
C {lab_pin.sym} 2660 -230 0 1 {name=l222 sig_type=std_logic lab=VDD}
N 2620 -170 2660 -170 {lab=nq0}
C {lab_pin.sym} 2660 -170 0 1 {name=l223 sig_type=std_logic lab=nq0}
N 2620 -200 2640 -200 {lab=VDD}
C {lab_pin.sym} 2640 -200 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {W 0.84: driven copy of qb0} 2770 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -40 0 0 {name=Mi0n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2540 -40 2580 -40 {lab=q0}
C {lab_pin.sym} 2540 -40 0 0 {name=l225 sig_type=std_logic lab=q0}
N 2620 -70 2660 -70 {lab=nq0}
C {lab_pin.sym} 2660 -70 0 1 {name=l226 sig_type=std_logic lab=nq0}
N 2620 -10 2660 -10 {lab=VSS}
C {lab_pin.sym} 2660 -10 0 1 {name=l227 sig_type=std_logic lab=VSS}
N 2620 -40 2640 -40 {lab=VSS}
C {lab_pin.sym} 2640 -40 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {W 0.42: driven copy of qb0} 2770 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 120 0 0 {name=Mx1n0
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2540 120 2580 120 {lab=qb1}
C {lab_pin.sym} 2540 120 0 0 {name=l229 sig_type=std_logic lab=qb1}
N 2620 90 2660 90 {lab=d1}
C {lab_pin.sym} 2660 90 0 1 {name=l230 sig_type=std_logic lab=d1}
N 2620 150 2660 150 {lab=q0}
C {lab_pin.sym} 2660 150 0 1 {name=l231 sig_type=std_logic lab=q0}
N 2620 120 2640 120 {lab=VSS}
C {lab_pin.sym} 2640 120 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {W 0.84: d1 settles by 0.3 UI} 2770 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 280 0 0 {name=Mx1p0
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2540 280 2580 280 {lab=q1}
C {lab_pin.sym} 2540 280 0 0 {name=l233 sig_type=std_logic lab=q1}
N 2620 250 2660 250 {lab=q0}
C {lab_pin.sym} 2660 250 0 1 {name=l234 sig_type=std_logic lab=q0}
N 2620 310 2660 310 {lab=d1}
C {lab_pin.sym} 2660 310 0 1 {name=l235 sig_type=std_logic lab=d1}
N 2620 280 2640 280 {lab=VDD}
C {lab_pin.sym} 2640 280 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {W 0.84: d1 settles by 0.3 UI} 2770 270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 440 0 0 {name=Mx1n1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2540 440 2580 440 {lab=q1}
C {lab_pin.sym} 2540 440 0 0 {name=l237 sig_type=std_logic lab=q1}
N 2620 410 2660 410 {lab=d1}
C {lab_pin.sym} 2660 410 0 1 {name=l238 sig_type=std_logic lab=d1}
N 2620 470 2660 470 {lab=nq0}
C {lab_pin.sym} 2660 470 0 1 {name=l239 sig_type=std_logic lab=nq0}
N 2620 440 2640 440 {lab=VSS}
C {lab_pin.sym} 2640 440 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {W 0.84: d1 settles by 0.3 UI} 2770 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 600 0 0 {name=Mx1p1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2540 600 2580 600 {lab=qb1}
C {lab_pin.sym} 2540 600 0 0 {name=l241 sig_type=std_logic lab=qb1}
N 2620 570 2660 570 {lab=nq0}
C {lab_pin.sym} 2660 570 0 1 {name=l242 sig_type=std_logic lab=nq0}
N 2620 630 2660 630 {lab=d1}
C {lab_pin.sym} 2660 630 0 1 {name=l243 sig_type=std_logic lab=d1}
N 2620 600 2640 600 {lab=VDD}
C {lab_pin.sym} 2640 600 0 1 {name=l244 sig_type=std_logic lab=VDD}
T {W 0.84: d1 settles by 0.3 UI} 2770 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 760 0 0 {name=Mc1pa
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2540 760 2580 760 {lab=q0}
C {lab_pin.sym} 2540 760 0 0 {name=l245 sig_type=std_logic lab=q0}
N 2620 730 2660 730 {lab=VDD}
C {lab_pin.sym} 2660 730 0 1 {name=l246 sig_type=std_logic lab=VDD}
N 2620 790 2660 790 {lab=nc1}
C {lab_pin.sym} 2660 790 0 1 {name=l247 sig_type=std_logic lab=nc1}
N 2620 760 2640 760 {lab=VDD}
C {lab_pin.sym} 2640 760 0 1 {name=l248 sig_type=std_logic lab=VDD}
T {W 0.84: carry path has slack} 2770 750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 920 0 0 {name=Mc1pb
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2540 920 2580 920 {lab=q1}
C {lab_pin.sym} 2540 920 0 0 {name=l249 sig_type=std_logic lab=q1}
N 2620 890 2660 890 {lab=VDD}
C {lab_pin.sym} 2660 890 0 1 {name=l250 sig_type=std_logic lab=VDD}
N 2620 950 2660 950 {lab=nc1}
C {lab_pin.sym} 2660 950 0 1 {name=l251 sig_type=std_logic lab=nc1}
N 2620 920 2640 920 {lab=VDD}
C {lab_pin.sym} 2640 920 0 1 {name=l252 sig_type=std_logic lab=VDD}
T {W 0.84: carry path has slack} 2770 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1080 0 0 {name=Mc1na
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2540 1080 2580 1080 {lab=q0}
C {lab_pin.sym} 2540 1080 0 0 {name=l253 sig_type=std_logic lab=q0}
N 2620 1050 2660 1050 {lab=nc1}
C {lab_pin.sym} 2660 1050 0 1 {name=l254 sig_type=std_logic lab=nc1}
N 2620 1110 2660 1110 {lab=sc1}
C {lab_pin.sym} 2660 1110 0 1 {name=l255 sig_type=std_logic lab=sc1}
N 2620 1080 2640 1080 {lab=VSS}
C {lab_pin.sym} 2640 1080 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {W 0.84: series pair, carry path has slack} 2770 1070 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1240 0 0 {name=Mc1nb
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2540 1240 2580 1240 {lab=q1}
C {lab_pin.sym} 2540 1240 0 0 {name=l257 sig_type=std_logic lab=q1}
N 2620 1210 2660 1210 {lab=sc1}
C {lab_pin.sym} 2660 1210 0 1 {name=l258 sig_type=std_logic lab=sc1}
N 2620 1270 2660 1270 {lab=VSS}
C {lab_pin.sym} 2660 1270 0 1 {name=l259 sig_type=std_logic lab=VSS}
N 2620 1240 2640 1240 {lab=VSS}
C {lab_pin.sym} 2640 1240 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {W 0.84: series pair, carry path has slack} 2770 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1400 0 0 {name=Mi1p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2540 1400 2580 1400 {lab=nc1}
C {lab_pin.sym} 2540 1400 0 0 {name=l261 sig_type=std_logic lab=nc1}
N 2620 1370 2660 1370 {lab=VDD}
C {lab_pin.sym} 2660 1370 0 1 {name=l262 sig_type=std_logic lab=VDD}
N 2620 1430 2660 1430 {lab=c1}
C {lab_pin.sym} 2660 1430 0 1 {name=l263 sig_type=std_logic lab=c1}
N 2620 1400 2640 1400 {lab=VDD}
C {lab_pin.sym} 2640 1400 0 1 {name=l264 sig_type=std_logic lab=VDD}
T {W 0.84: carry path has slack} 2770 1390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1560 0 0 {name=Mi1n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2540 1560 2580 1560 {lab=nc1}
C {lab_pin.sym} 2540 1560 0 0 {name=l265 sig_type=std_logic lab=nc1}
N 2620 1530 2660 1530 {lab=c1}
C {lab_pin.sym} 2660 1530 0 1 {name=l266 sig_type=std_logic lab=c1}
N 2620 1590 2660 1590 {lab=VSS}
C {lab_pin.sym} 2660 1590 0 1 {name=l267 sig_type=std_logic lab=VSS}
N 2620 1560 2640 1560 {lab=VSS}
C {lab_pin.sym} 2640 1560 0 1 {name=l268 sig_type=std_logic lab=VSS}
T {W 0.42: carry path has slack} 2770 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1720 0 0 {name=Mx2n0
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2540 1720 2580 1720 {lab=qb2}
C {lab_pin.sym} 2540 1720 0 0 {name=l269 sig_type=std_logic lab=qb2}
N 2620 1690 2660 1690 {lab=d2}
C {lab_pin.sym} 2660 1690 0 1 {name=l270 sig_type=std_logic lab=d2}
N 2620 1750 2660 1750 {lab=c1}
C {lab_pin.sym} 2660 1750 0 1 {name=l271 sig_type=std_logic lab=c1}
N 2620 1720 2640 1720 {lab=VSS}
C {lab_pin.sym} 2640 1720 0 1 {name=l272 sig_type=std_logic lab=VSS}
T {W 0.84: same as bit 1 pass gates} 2770 1710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1880 0 0 {name=Mx2p0
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2540 1880 2580 1880 {lab=q2}
C {lab_pin.sym} 2540 1880 0 0 {name=l273 sig_type=std_logic lab=q2}
N 2620 1850 2660 1850 {lab=c1}
C {lab_pin.sym} 2660 1850 0 1 {name=l274 sig_type=std_logic lab=c1}
N 2620 1910 2660 1910 {lab=d2}
C {lab_pin.sym} 2660 1910 0 1 {name=l275 sig_type=std_logic lab=d2}
N 2620 1880 2640 1880 {lab=VDD}
C {lab_pin.sym} 2640 1880 0 1 {name=l276 sig_type=std_logic lab=VDD}
T {W 0.84: same as bit 1 pass gates} 2770 1870 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2040 0 0 {name=Mx2n1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2540 2040 2580 2040 {lab=q2}
C {lab_pin.sym} 2540 2040 0 0 {name=l277 sig_type=std_logic lab=q2}
N 2620 2010 2660 2010 {lab=d2}
C {lab_pin.sym} 2660 2010 0 1 {name=l278 sig_type=std_logic lab=d2}
N 2620 2070 2660 2070 {lab=nc1}
C {lab_pin.sym} 2660 2070 0 1 {name=l279 sig_type=std_logic lab=nc1}
N 2620 2040 2640 2040 {lab=VSS}
C {lab_pin.sym} 2640 2040 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {W 0.84: same as bit 1 pass gates} 2770 2030 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2200 0 0 {name=Mx2p1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2540 2200 2580 2200 {lab=qb2}
C {lab_pin.sym} 2540 2200 0 0 {name=l281 sig_type=std_logic lab=qb2}
N 2620 2170 2660 2170 {lab=nc1}
C {lab_pin.sym} 2660 2170 0 1 {name=l282 sig_type=std_logic lab=nc1}
N 2620 2230 2660 2230 {lab=d2}
C {lab_pin.sym} 2660 2230 0 1 {name=l283 sig_type=std_logic lab=d2}
N 2620 2200 2640 2200 {lab=VDD}
C {lab_pin.sym} 2640 2200 0 1 {name=l284 sig_type=std_logic lab=VDD}
T {W 0.84: same as bit 1 pass gates} 2770 2190 0 0 0.25 0.25 {}
T {increment, bits 3 and 4} 3100 -470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 -240 0 0 {name=Mc2pa
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3100 -240 3140 -240 {lab=c1}
C {lab_pin.sym} 3100 -240 0 0 {name=l285 sig_type=std_logic lab=c1}
N 3180 -270 3220 -270 {lab=VDD}
C {lab_pin.sym} 3220 -270 0 1 {name=l286 sig_type=std_logic lab=VDD}
N 3180 -210 3220 -210 {lab=nc2}
C {lab_pin.sym} 3220 -210 0 1 {name=l287 sig_type=std_logic lab=nc2}
N 3180 -240 3200 -240 {lab=VDD}
C {lab_pin.sym} 3200 -240 0 1 {name=l288 sig_type=std_logic lab=VDD}
T {W 0.84: carry path has slack} 3330 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 -80 0 0 {name=Mc2pb
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3100 -80 3140 -80 {lab=q2}
C {lab_pin.sym} 3100 -80 0 0 {name=l289 sig_type=std_logic lab=q2}
N 3180 -110 3220 -110 {lab=VDD}
C {lab_pin.sym} 3220 -110 0 1 {name=l290 sig_type=std_logic lab=VDD}
N 3180 -50 3220 -50 {lab=nc2}
C {lab_pin.sym} 3220 -50 0 1 {name=l291 sig_type=std_logic lab=nc2}
N 3180 -80 3200 -80 {lab=VDD}
C {lab_pin.sym} 3200 -80 0 1 {name=l292 sig_type=std_logic lab=VDD}
T {W 0.84: carry path has slack} 3330 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 80 0 0 {name=Mc2na
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3100 80 3140 80 {lab=c1}
C {lab_pin.sym} 3100 80 0 0 {name=l293 sig_type=std_logic lab=c1}
N 3180 50 3220 50 {lab=nc2}
C {lab_pin.sym} 3220 50 0 1 {name=l294 sig_type=std_logic lab=nc2}
N 3180 110 3220 110 {lab=sc2}
C {lab_pin.sym} 3220 110 0 1 {name=l295 sig_type=std_logic lab=sc2}
N 3180 80 3200 80 {lab=VSS}
C {lab_pin.sym} 3200 80 0 1 {name=l296 sig_type=std_logic lab=VSS}
T {W 0.84: series pair, carry path has slack} 3330 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 240 0 0 {name=Mc2nb
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3100 240 3140 240 {lab=q2}
C {lab_pin.sym} 3100 240 0 0 {name=l297 sig_type=std_logic lab=q2}
N 3180 210 3220 210 {lab=sc2}
C {lab_pin.sym} 3220 210 0 1 {name=l298 sig_type=std_logic lab=sc2}
N 3180 270 3220 270 {lab=VSS}
C {lab_pin.sym} 3220 270 0 1 {name=l299 sig_type=std_logic lab=VSS}
N 3180 240 3200 240 {lab=VSS}
C {lab_pin.sym} 3200 240 0 1 {name=l300 sig_type=std_logic lab=VSS}
T {W 0.84: series pair, carry path has slack} 3330 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 400 0 0 {name=Mi2p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3100 400 3140 400 {lab=nc2}
C {lab_pin.sym} 3100 400 0 0 {name=l301 sig_type=std_logic lab=nc2}
N 3180 370 3220 370 {lab=VDD}
C {lab_pin.sym} 3220 370 0 1 {name=l302 sig_type=std_logic lab=VDD}
N 3180 430 3220 430 {lab=c2}
C {lab_pin.sym} 3220 430 0 1 {name=l303 sig_type=std_logic lab=c2}
N 3180 400 3200 400 {lab=VDD}
C {lab_pin.sym} 3200 400 0 1 {name=l304 sig_type=std_logic lab=VDD}
T {W 0.84: carry path has slack} 3330 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 560 0 0 {name=Mi2n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3100 560 3140 560 {lab=nc2}
C {lab_pin.sym} 3100 560 0 0 {name=l305 sig_type=std_logic lab=nc2}
N 3180 530 3220 530 {lab=c2}
C {lab_pin.sym} 3220 530 0 1 {name=l306 sig_type=std_logic lab=c2}
N 3180 590 3220 590 {lab=VSS}
C {lab_pin.sym} 3220 590 0 1 {name=l307 sig_type=std_logic lab=VSS}
N 3180 560 3200 560 {lab=VSS}
C {lab_pin.sym} 3200 560 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {W 0.42: carry path has slack} 3330 550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 720 0 0 {name=Mx3n0
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3100 720 3140 720 {lab=qb3}
C {lab_pin.sym} 3100 720 0 0 {name=l309 sig_type=std_logic lab=qb3}
N 3180 690 3220 690 {lab=d3}
C {lab_pin.sym} 3220 690 0 1 {name=l310 sig_type=std_logic lab=d3}
N 3180 750 3220 750 {lab=c2}
C {lab_pin.sym} 3220 750 0 1 {name=l311 sig_type=std_logic lab=c2}
N 3180 720 3200 720 {lab=VSS}
C {lab_pin.sym} 3200 720 0 1 {name=l312 sig_type=std_logic lab=VSS}
T {W 0.84: same as bit 1 pass gates} 3330 710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 880 0 0 {name=Mx3p0
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3100 880 3140 880 {lab=q3}
C {lab_pin.sym} 3100 880 0 0 {name=l313 sig_type=std_logic lab=q3}
N 3180 850 3220 850 {lab=c2}
C {lab_pin.sym} 3220 850 0 1 {name=l314 sig_type=std_logic lab=c2}
N 3180 910 3220 910 {lab=d3}
C {lab_pin.sym} 3220 910 0 1 {name=l315 sig_type=std_logic lab=d3}
N 3180 880 3200 880 {lab=VDD}
C {lab_pin.sym} 3200 880 0 1 {name=l316 sig_type=std_logic lab=VDD}
T {W 0.84: same as bit 1 pass gates} 3330 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 1040 0 0 {name=Mx3n1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3100 1040 3140 1040 {lab=q3}
C {lab_pin.sym} 3100 1040 0 0 {name=l317 sig_type=std_logic lab=q3}
N 3180 1010 3220 1010 {lab=d3}
C {lab_pin.sym} 3220 1010 0 1 {name=l318 sig_type=std_logic lab=d3}
N 3180 1070 3220 1070 {lab=nc2}
C {lab_pin.sym} 3220 1070 0 1 {name=l319 sig_type=std_logic lab=nc2}
N 3180 1040 3200 1040 {lab=VSS}
C {lab_pin.sym} 3200 1040 0 1 {name=l320 sig_type=std_logic lab=VSS}
T {W 0.84: same as bit 1 pass gates} 3330 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 1200 0 0 {name=Mx3p1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3100 1200 3140 1200 {lab=qb3}
C {lab_pin.sym} 3100 1200 0 0 {name=l321 sig_type=std_logic lab=qb3}
N 3180 1170 3220 1170 {lab=nc2}
C {lab_pin.sym} 3220 1170 0 1 {name=l322 sig_type=std_logic lab=nc2}
N 3180 1230 3220 1230 {lab=d3}
C {lab_pin.sym} 3220 1230 0 1 {name=l323 sig_type=std_logic lab=d3}
N 3180 1200 3200 1200 {lab=VDD}
C {lab_pin.sym} 3200 1200 0 1 {name=l324 sig_type=std_logic lab=VDD}
T {W 0.84: same as bit 1 pass gates} 3330 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 1360 0 0 {name=Mhpa
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3100 1360 3140 1360 {lab=q2}
C {lab_pin.sym} 3100 1360 0 0 {name=l325 sig_type=std_logic lab=q2}
N 3180 1330 3220 1330 {lab=VDD}
C {lab_pin.sym} 3220 1330 0 1 {name=l326 sig_type=std_logic lab=VDD}
N 3180 1390 3220 1390 {lab=nh}
C {lab_pin.sym} 3220 1390 0 1 {name=l327 sig_type=std_logic lab=nh}
N 3180 1360 3200 1360 {lab=VDD}
C {lab_pin.sym} 3200 1360 0 1 {name=l328 sig_type=std_logic lab=VDD}
T {W 0.84: carry path has slack} 3330 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 1520 0 0 {name=Mhpb
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3100 1520 3140 1520 {lab=q3}
C {lab_pin.sym} 3100 1520 0 0 {name=l329 sig_type=std_logic lab=q3}
N 3180 1490 3220 1490 {lab=VDD}
C {lab_pin.sym} 3220 1490 0 1 {name=l330 sig_type=std_logic lab=VDD}
N 3180 1550 3220 1550 {lab=nh}
C {lab_pin.sym} 3220 1550 0 1 {name=l331 sig_type=std_logic lab=nh}
N 3180 1520 3200 1520 {lab=VDD}
C {lab_pin.sym} 3200 1520 0 1 {name=l332 sig_type=std_logic lab=VDD}
T {W 0.84: carry path has slack} 3330 1510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 1680 0 0 {name=Mhna
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3100 1680 3140 1680 {lab=q2}
C {lab_pin.sym} 3100 1680 0 0 {name=l333 sig_type=std_logic lab=q2}
N 3180 1650 3220 1650 {lab=nh}
C {lab_pin.sym} 3220 1650 0 1 {name=l334 sig_type=std_logic lab=nh}
N 3180 1710 3220 1710 {lab=sh}
C {lab_pin.sym} 3220 1710 0 1 {name=l335 sig_type=std_logic lab=sh}
N 3180 1680 3200 1680 {lab=VSS}
C {lab_pin.sym} 3200 1680 0 1 {name=l336 sig_type=std_logic lab=VSS}
T {W 0.84: series pair, carry path has slack} 3330 1670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 1840 0 0 {name=Mhnb
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3100 1840 3140 1840 {lab=q3}
C {lab_pin.sym} 3100 1840 0 0 {name=l337 sig_type=std_logic lab=q3}
N 3180 1810 3220 1810 {lab=sh}
C {lab_pin.sym} 3220 1810 0 1 {name=l338 sig_type=std_logic lab=sh}
N 3180 1870 3220 1870 {lab=VSS}
C {lab_pin.sym} 3220 1870 0 1 {name=l339 sig_type=std_logic lab=VSS}
N 3180 1840 3200 1840 {lab=VSS}
C {lab_pin.sym} 3200 1840 0 1 {name=l340 sig_type=std_logic lab=VSS}
T {W 0.84: series pair, carry path has slack} 3330 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 2000 0 0 {name=Mc3pa
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3100 2000 3140 2000 {lab=nc1}
C {lab_pin.sym} 3100 2000 0 0 {name=l341 sig_type=std_logic lab=nc1}
N 3180 1970 3220 1970 {lab=VDD}
C {lab_pin.sym} 3220 1970 0 1 {name=l342 sig_type=std_logic lab=VDD}
N 3180 2030 3220 2030 {lab=sc3}
C {lab_pin.sym} 3220 2030 0 1 {name=l343 sig_type=std_logic lab=sc3}
N 3180 2000 3200 2000 {lab=VDD}
C {lab_pin.sym} 3200 2000 0 1 {name=l344 sig_type=std_logic lab=VDD}
T {W 1.68: series pair, carry path has slack} 3330 1990 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 2160 0 0 {name=Mc3pb
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3100 2160 3140 2160 {lab=nh}
C {lab_pin.sym} 3100 2160 0 0 {name=l345 sig_type=std_logic lab=nh}
N 3180 2130 3220 2130 {lab=sc3}
C {lab_pin.sym} 3220 2130 0 1 {name=l346 sig_type=std_logic lab=sc3}
N 3180 2190 3220 2190 {lab=c3}
C {lab_pin.sym} 3220 2190 0 1 {name=l347 sig_type=std_logic lab=c3}
N 3180 2160 3200 2160 {lab=VDD}
C {lab_pin.sym} 3200 2160 0 1 {name=l348 sig_type=std_logic lab=VDD}
T {W 1.68: series pair, carry path has slack} 3330 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 2320 0 0 {name=Mc3na
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3100 2320 3140 2320 {lab=nc1}
C {lab_pin.sym} 3100 2320 0 0 {name=l349 sig_type=std_logic lab=nc1}
N 3180 2290 3220 2290 {lab=c3}
C {lab_pin.sym} 3220 2290 0 1 {name=l350 sig_type=std_logic lab=c3}
N 3180 2350 3220 2350 {lab=VSS}
C {lab_pin.sym} 3220 2350 0 1 {name=l351 sig_type=std_logic lab=VSS}
N 3180 2320 3200 2320 {lab=VSS}
C {lab_pin.sym} 3200 2320 0 1 {name=l352 sig_type=std_logic lab=VSS}
T {W 0.42: carry path has slack} 3330 2310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 2480 0 0 {name=Mc3nb
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3100 2480 3140 2480 {lab=nh}
C {lab_pin.sym} 3100 2480 0 0 {name=l353 sig_type=std_logic lab=nh}
N 3180 2450 3220 2450 {lab=c3}
C {lab_pin.sym} 3220 2450 0 1 {name=l354 sig_type=std_logic lab=c3}
N 3180 2510 3220 2510 {lab=VSS}
C {lab_pin.sym} 3220 2510 0 1 {name=l355 sig_type=std_logic lab=VSS}
N 3180 2480 3200 2480 {lab=VSS}
C {lab_pin.sym} 3200 2480 0 1 {name=l356 sig_type=std_logic lab=VSS}
T {W 0.42: carry path has slack} 3330 2470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 2640 0 0 {name=Mi3p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3100 2640 3140 2640 {lab=c3}
C {lab_pin.sym} 3100 2640 0 0 {name=l357 sig_type=std_logic lab=c3}
N 3180 2610 3220 2610 {lab=VDD}
C {lab_pin.sym} 3220 2610 0 1 {name=l358 sig_type=std_logic lab=VDD}
N 3180 2670 3220 2670 {lab=nc3}
C {lab_pin.sym} 3220 2670 0 1 {name=l359 sig_type=std_logic lab=nc3}
N 3180 2640 3200 2640 {lab=VDD}
C {lab_pin.sym} 3200 2640 0 1 {name=l360 sig_type=std_logic lab=VDD}
T {W 0.84: carry path has slack} 3330 2630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 2800 0 0 {name=Mi3n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3100 2800 3140 2800 {lab=c3}
C {lab_pin.sym} 3100 2800 0 0 {name=l361 sig_type=std_logic lab=c3}
N 3180 2770 3220 2770 {lab=nc3}
C {lab_pin.sym} 3220 2770 0 1 {name=l362 sig_type=std_logic lab=nc3}
N 3180 2830 3220 2830 {lab=VSS}
C {lab_pin.sym} 3220 2830 0 1 {name=l363 sig_type=std_logic lab=VSS}
N 3180 2800 3200 2800 {lab=VSS}
C {lab_pin.sym} 3200 2800 0 1 {name=l364 sig_type=std_logic lab=VSS}
T {W 0.42: carry path has slack} 3330 2790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 2960 0 0 {name=Mx4n0
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3100 2960 3140 2960 {lab=qb4}
C {lab_pin.sym} 3100 2960 0 0 {name=l365 sig_type=std_logic lab=qb4}
N 3180 2930 3220 2930 {lab=d4}
C {lab_pin.sym} 3220 2930 0 1 {name=l366 sig_type=std_logic lab=d4}
N 3180 2990 3220 2990 {lab=c3}
C {lab_pin.sym} 3220 2990 0 1 {name=l367 sig_type=std_logic lab=c3}
N 3180 2960 3200 2960 {lab=VSS}
C {lab_pin.sym} 3200 2960 0 1 {name=l368 sig_type=std_logic lab=VSS}
T {W 0.84: same as bit 1 pass gates} 3330 2950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 3120 0 0 {name=Mx4p0
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3100 3120 3140 3120 {lab=q4}
C {lab_pin.sym} 3100 3120 0 0 {name=l369 sig_type=std_logic lab=q4}
N 3180 3090 3220 3090 {lab=c3}
C {lab_pin.sym} 3220 3090 0 1 {name=l370 sig_type=std_logic lab=c3}
N 3180 3150 3220 3150 {lab=d4}
C {lab_pin.sym} 3220 3150 0 1 {name=l371 sig_type=std_logic lab=d4}
N 3180 3120 3200 3120 {lab=VDD}
C {lab_pin.sym} 3200 3120 0 1 {name=l372 sig_type=std_logic lab=VDD}
T {W 0.84: same as bit 1 pass gates} 3330 3110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 3280 0 0 {name=Mx4n1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3100 3280 3140 3280 {lab=q4}
C {lab_pin.sym} 3100 3280 0 0 {name=l373 sig_type=std_logic lab=q4}
N 3180 3250 3220 3250 {lab=d4}
C {lab_pin.sym} 3220 3250 0 1 {name=l374 sig_type=std_logic lab=d4}
N 3180 3310 3220 3310 {lab=nc3}
C {lab_pin.sym} 3220 3310 0 1 {name=l375 sig_type=std_logic lab=nc3}
N 3180 3280 3200 3280 {lab=VSS}
C {lab_pin.sym} 3200 3280 0 1 {name=l376 sig_type=std_logic lab=VSS}
T {W 0.84: same as bit 1 pass gates} 3330 3270 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 3440 0 0 {name=Mx4p1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3100 3440 3140 3440 {lab=qb4}
C {lab_pin.sym} 3100 3440 0 0 {name=l377 sig_type=std_logic lab=qb4}
N 3180 3410 3220 3410 {lab=nc3}
C {lab_pin.sym} 3220 3410 0 1 {name=l378 sig_type=std_logic lab=nc3}
N 3180 3470 3220 3470 {lab=d4}
C {lab_pin.sym} 3220 3470 0 1 {name=l379 sig_type=std_logic lab=d4}
N 3180 3440 3200 3440 {lab=VDD}
C {lab_pin.sym} 3200 3440 0 1 {name=l380 sig_type=std_logic lab=VDD}
T {W 0.84: same as bit 1 pass gates} 3330 3430 0 0 0.25 0.25 {}
