v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
band_cell.sch   six-bit switched MIM bank of one ring node
------------------------------------------------------------} 0 -420 0 0 0.3 0.3 {font=monospace}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=node sim_pinnumber=1}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=b0n sim_pinnumber=2}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=b1n sim_pinnumber=3}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=b2n sim_pinnumber=4}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=b3n sim_pinnumber=5}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=b4n sim_pinnumber=6}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=b5n sim_pinnumber=7}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=VDD sim_pinnumber=8}
C {iopin.sym} -400 20 0 0 {name=p9 lab=VSS sim_pinnumber=9}
T {Never place this cell with an instance multiplier. ngspice then drops the MF and mult
of the devices inside, so the bank would shrink to one unit a bit.} -400 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 0 170 0 140 {lab=top0}
C {lab_pin.sym} 0 140 0 1 {name=l10 sig_type=std_logic lab=top0}
N 0 230 0 260 {lab=VSS}
C {lab_pin.sym} 0 260 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {one unit, the band step, min cap} -60 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=M1
L=0.15
W=0.42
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
N -20 450 -60 450 {lab=b0n}
C {lab_pin.sym} -60 450 0 0 {name=l12 sig_type=std_logic lab=b0n}
N 20 420 80 420 {lab=top0}
C {lab_pin.sym} 80 420 0 1 {name=l13 sig_type=std_logic lab=top0}
N 20 480 80 480 {lab=node}
C {lab_pin.sym} 80 480 0 1 {name=l14 sig_type=std_logic lab=node}
N 20 450 50 450 {lab=VDD}
C {lab_pin.sym} 50 450 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {min p-switch} -60 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M7
L=0.15
W=0.42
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
N -20 750 -60 750 {lab=b0n}
C {lab_pin.sym} -60 750 0 0 {name=l16 sig_type=std_logic lab=b0n}
N 20 720 80 720 {lab=top0}
C {lab_pin.sym} 80 720 0 1 {name=l17 sig_type=std_logic lab=top0}
N 20 780 80 780 {lab=VSS}
C {lab_pin.sym} 80 780 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 20 750 50 750 {lab=VSS}
C {lab_pin.sym} 50 750 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {grounds the off unit} -60 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C2 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
N 300 170 300 140 {lab=top1}
C {lab_pin.sym} 300 140 0 1 {name=l20 sig_type=std_logic lab=top1}
N 300 230 300 260 {lab=VSS}
C {lab_pin.sym} 300 260 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {two units} 240 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=M2
L=0.15
W=0.525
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
N 280 450 240 450 {lab=b1n}
C {lab_pin.sym} 240 450 0 0 {name=l22 sig_type=std_logic lab=b1n}
N 320 420 380 420 {lab=top1}
C {lab_pin.sym} 380 420 0 1 {name=l23 sig_type=std_logic lab=top1}
N 320 480 380 480 {lab=node}
C {lab_pin.sym} 380 480 0 1 {name=l24 sig_type=std_logic lab=node}
N 320 450 350 450 {lab=VDD}
C {lab_pin.sym} 350 450 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {units share one RC} 240 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=M8
L=0.15
W=0.42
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
N 280 750 240 750 {lab=b1n}
C {lab_pin.sym} 240 750 0 0 {name=l26 sig_type=std_logic lab=b1n}
N 320 720 380 720 {lab=top1}
C {lab_pin.sym} 380 720 0 1 {name=l27 sig_type=std_logic lab=top1}
N 320 780 380 780 {lab=VSS}
C {lab_pin.sym} 380 780 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 320 750 350 750 {lab=VSS}
C {lab_pin.sym} 350 750 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {grounds the off unit} 240 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C3 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
N 600 170 600 140 {lab=top2}
C {lab_pin.sym} 600 140 0 1 {name=l30 sig_type=std_logic lab=top2}
N 600 230 600 260 {lab=VSS}
C {lab_pin.sym} 600 260 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {four units} 540 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=M3
L=0.15
W=1.05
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
N 580 450 540 450 {lab=b2n}
C {lab_pin.sym} 540 450 0 0 {name=l32 sig_type=std_logic lab=b2n}
N 620 420 680 420 {lab=top2}
C {lab_pin.sym} 680 420 0 1 {name=l33 sig_type=std_logic lab=top2}
N 620 480 680 480 {lab=node}
C {lab_pin.sym} 680 480 0 1 {name=l34 sig_type=std_logic lab=node}
N 620 450 650 450 {lab=VDD}
C {lab_pin.sym} 650 450 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {same RC} 540 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=M9
L=0.15
W=0.42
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
N 580 750 540 750 {lab=b2n}
C {lab_pin.sym} 540 750 0 0 {name=l36 sig_type=std_logic lab=b2n}
N 620 720 680 720 {lab=top2}
C {lab_pin.sym} 680 720 0 1 {name=l37 sig_type=std_logic lab=top2}
N 620 780 680 780 {lab=VSS}
C {lab_pin.sym} 680 780 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 620 750 650 750 {lab=VSS}
C {lab_pin.sym} 650 750 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {grounds the off unit} 540 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=C4 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
N 900 170 900 140 {lab=top3}
C {lab_pin.sym} 900 140 0 1 {name=l40 sig_type=std_logic lab=top3}
N 900 230 900 260 {lab=VSS}
C {lab_pin.sym} 900 260 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {eight units} 840 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=M4
L=0.15
W=2.1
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
N 880 450 840 450 {lab=b3n}
C {lab_pin.sym} 840 450 0 0 {name=l42 sig_type=std_logic lab=b3n}
N 920 420 980 420 {lab=top3}
C {lab_pin.sym} 980 420 0 1 {name=l43 sig_type=std_logic lab=top3}
N 920 480 980 480 {lab=node}
C {lab_pin.sym} 980 480 0 1 {name=l44 sig_type=std_logic lab=node}
N 920 450 950 450 {lab=VDD}
C {lab_pin.sym} 950 450 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {same RC} 840 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=M10
L=0.15
W=0.42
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
N 880 750 840 750 {lab=b3n}
C {lab_pin.sym} 840 750 0 0 {name=l46 sig_type=std_logic lab=b3n}
N 920 720 980 720 {lab=top3}
C {lab_pin.sym} 980 720 0 1 {name=l47 sig_type=std_logic lab=top3}
N 920 780 980 780 {lab=VSS}
C {lab_pin.sym} 980 780 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 920 750 950 750 {lab=VSS}
C {lab_pin.sym} 950 750 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {grounds the off unit} 840 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C5 model=cap_mim_m3_1 W=1 L=1 MF=16 spiceprefix=X}
N 1200 170 1200 140 {lab=top4}
C {lab_pin.sym} 1200 140 0 1 {name=l50 sig_type=std_logic lab=top4}
N 1200 230 1200 260 {lab=VSS}
C {lab_pin.sym} 1200 260 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {16 units} 1140 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=M5
L=0.15
W=4.2
nf=2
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
N 1180 450 1140 450 {lab=b4n}
C {lab_pin.sym} 1140 450 0 0 {name=l52 sig_type=std_logic lab=b4n}
N 1220 420 1280 420 {lab=top4}
C {lab_pin.sym} 1280 420 0 1 {name=l53 sig_type=std_logic lab=top4}
N 1220 480 1280 480 {lab=node}
C {lab_pin.sym} 1280 480 0 1 {name=l54 sig_type=std_logic lab=node}
N 1220 450 1250 450 {lab=VDD}
C {lab_pin.sym} 1250 450 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {two fingers, node inside} 1140 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=M11
L=0.15
W=0.42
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
N 1180 750 1140 750 {lab=b4n}
C {lab_pin.sym} 1140 750 0 0 {name=l56 sig_type=std_logic lab=b4n}
N 1220 720 1280 720 {lab=top4}
C {lab_pin.sym} 1280 720 0 1 {name=l57 sig_type=std_logic lab=top4}
N 1220 780 1280 780 {lab=VSS}
C {lab_pin.sym} 1280 780 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 1220 750 1250 750 {lab=VSS}
C {lab_pin.sym} 1250 750 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {grounds the off unit} 1140 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=C6 model=cap_mim_m3_1 W=1 L=1 MF=32 spiceprefix=X}
N 1500 170 1500 140 {lab=top5}
C {lab_pin.sym} 1500 140 0 1 {name=l60 sig_type=std_logic lab=top5}
N 1500 230 1500 260 {lab=VSS}
C {lab_pin.sym} 1500 260 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {32 units, coarse range} 1440 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 450 0 0 {name=M6
L=0.15
W=8.4
nf=4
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
N 1480 450 1440 450 {lab=b5n}
C {lab_pin.sym} 1440 450 0 0 {name=l62 sig_type=std_logic lab=b5n}
N 1520 420 1580 420 {lab=top5}
C {lab_pin.sym} 1580 420 0 1 {name=l63 sig_type=std_logic lab=top5}
N 1520 480 1580 480 {lab=node}
C {lab_pin.sym} 1580 480 0 1 {name=l64 sig_type=std_logic lab=node}
N 1520 450 1550 450 {lab=VDD}
C {lab_pin.sym} 1550 450 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {four fingers, node inside} 1440 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=M12
L=0.15
W=0.42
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
N 1480 750 1440 750 {lab=b5n}
C {lab_pin.sym} 1440 750 0 0 {name=l66 sig_type=std_logic lab=b5n}
N 1520 720 1580 720 {lab=top5}
C {lab_pin.sym} 1580 720 0 1 {name=l67 sig_type=std_logic lab=top5}
N 1520 780 1580 780 {lab=VSS}
C {lab_pin.sym} 1580 780 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 1520 750 1550 750 {lab=VSS}
C {lab_pin.sym} 1550 750 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {grounds the off unit} 1440 800 0 0 0.25 0.25 {}
T {Switches} -60 880 0 0 0.4 0.4 {}
T {Every bit switches the top plate through a PMOS driven active low (b0n to b5n), and an NMOS
grounds the unit while it is off, so no plate floats and the ring node sees only the open
switch's drain. The bottom plate (metal3) stays on VSS, so its wiring never loads the node.
The switches sit in series with their units at the node's DC level (1.26 V at ss_hot), where
a PMOS is weak. From bit 1 up each switch has the same width per unit, so every bit keeps the
same RC and the weights stay binary at every corner and band frequency. Bits 4 and 5 use
even finger counts with the node on the inner, shared drain.} -60 910 0 0 0.25 0.25 {}
