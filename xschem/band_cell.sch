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
C {ipin.sym} -400 -180 0 0 {name=p4 lab=b2 sim_pinnumber=4}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=b3 sim_pinnumber=5}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=b4 sim_pinnumber=6}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=b5 sim_pinnumber=7}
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
T {min p-switch, 25 ps on} -60 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C2 model=cap_mim_m3_1 W=1 L=1.3 MF=1 spiceprefix=X}
N 300 170 300 140 {lab=top1}
C {lab_pin.sym} 300 140 0 1 {name=l16 sig_type=std_logic lab=top1}
N 300 230 300 260 {lab=VSS}
C {lab_pin.sym} 300 260 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {1.3 units, its switch adds the rest} 240 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=M2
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
N 280 450 240 450 {lab=b1n}
C {lab_pin.sym} 240 450 0 0 {name=l18 sig_type=std_logic lab=b1n}
N 320 420 380 420 {lab=top1}
C {lab_pin.sym} 380 420 0 1 {name=l19 sig_type=std_logic lab=top1}
N 320 480 380 480 {lab=node}
C {lab_pin.sym} 380 480 0 1 {name=l20 sig_type=std_logic lab=node}
N 320 450 350 450 {lab=VDD}
C {lab_pin.sym} 350 450 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {min p-switch, 35 ps on} 240 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C3 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
N 600 170 600 140 {lab=node}
C {lab_pin.sym} 600 140 0 1 {name=l22 sig_type=std_logic lab=node}
N 600 230 600 260 {lab=bottom2}
C {lab_pin.sym} 600 260 0 1 {name=l23 sig_type=std_logic lab=bottom2}
T {four units} 540 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=M3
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
N 580 450 540 450 {lab=b2}
C {lab_pin.sym} 540 450 0 0 {name=l24 sig_type=std_logic lab=b2}
N 620 420 680 420 {lab=bottom2}
C {lab_pin.sym} 680 420 0 1 {name=l25 sig_type=std_logic lab=bottom2}
N 620 480 680 480 {lab=VSS}
C {lab_pin.sym} 680 480 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 620 450 650 450 {lab=VSS}
C {lab_pin.sym} 650 450 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {four units a min switch, 25 ps on} 540 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=C4 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
N 900 170 900 140 {lab=node}
C {lab_pin.sym} 900 140 0 1 {name=l28 sig_type=std_logic lab=node}
N 900 230 900 260 {lab=bottom3}
C {lab_pin.sym} 900 260 0 1 {name=l29 sig_type=std_logic lab=bottom3}
T {eight units} 840 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=M4
L=0.15
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 880 450 840 450 {lab=b3}
C {lab_pin.sym} 840 450 0 0 {name=l30 sig_type=std_logic lab=b3}
N 920 420 980 420 {lab=bottom3}
C {lab_pin.sym} 980 420 0 1 {name=l31 sig_type=std_logic lab=bottom3}
N 920 480 980 480 {lab=VSS}
C {lab_pin.sym} 980 480 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 920 450 950 450 {lab=VSS}
C {lab_pin.sym} 950 450 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {same four units a switch} 840 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C5 model=cap_mim_m3_1 W=1 L=1 MF=16 spiceprefix=X}
N 1200 170 1200 140 {lab=node}
C {lab_pin.sym} 1200 140 0 1 {name=l34 sig_type=std_logic lab=node}
N 1200 230 1200 260 {lab=bottom4}
C {lab_pin.sym} 1200 260 0 1 {name=l35 sig_type=std_logic lab=bottom4}
T {16 units} 1140 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=M5
L=0.15
W=0.42
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1180 450 1140 450 {lab=b4}
C {lab_pin.sym} 1140 450 0 0 {name=l36 sig_type=std_logic lab=b4}
N 1220 420 1280 420 {lab=bottom4}
C {lab_pin.sym} 1280 420 0 1 {name=l37 sig_type=std_logic lab=bottom4}
N 1220 480 1280 480 {lab=VSS}
C {lab_pin.sym} 1280 480 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 1220 450 1250 450 {lab=VSS}
C {lab_pin.sym} 1250 450 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {same four units a switch} 1140 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=C6 model=cap_mim_m3_1 W=1 L=1 MF=32 spiceprefix=X}
N 1500 170 1500 140 {lab=node}
C {lab_pin.sym} 1500 140 0 1 {name=l40 sig_type=std_logic lab=node}
N 1500 230 1500 260 {lab=bottom5}
C {lab_pin.sym} 1500 260 0 1 {name=l41 sig_type=std_logic lab=bottom5}
T {32 units, coarse range} 1440 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=M6
L=0.15
W=0.42
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1480 450 1440 450 {lab=b5}
C {lab_pin.sym} 1440 450 0 0 {name=l42 sig_type=std_logic lab=b5}
N 1520 420 1580 420 {lab=bottom5}
C {lab_pin.sym} 1580 420 0 1 {name=l43 sig_type=std_logic lab=bottom5}
N 1520 480 1580 480 {lab=VSS}
C {lab_pin.sym} 1580 480 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 1520 450 1550 450 {lab=VSS}
C {lab_pin.sym} 1550 450 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {same four units a switch} 1440 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M13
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
N -20 1000 -60 1000 {lab=b0n}
C {lab_pin.sym} -60 1000 0 0 {name=l70 sig_type=std_logic lab=b0n}
N 20 970 80 970 {lab=top0}
C {lab_pin.sym} 80 970 0 1 {name=l71 sig_type=std_logic lab=top0}
N 20 1030 80 1030 {lab=VSS}
C {lab_pin.sym} 80 1030 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 20 1000 50 1000 {lab=VSS}
C {lab_pin.sym} 50 1000 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {grounds the off unit} -60 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=M14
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
N 280 1000 240 1000 {lab=b1n}
C {lab_pin.sym} 240 1000 0 0 {name=l76 sig_type=std_logic lab=b1n}
N 320 970 380 970 {lab=top1}
C {lab_pin.sym} 380 970 0 1 {name=l77 sig_type=std_logic lab=top1}
N 320 1030 380 1030 {lab=VSS}
C {lab_pin.sym} 380 1030 0 1 {name=l78 sig_type=std_logic lab=VSS}
N 320 1000 350 1000 {lab=VSS}
C {lab_pin.sym} 350 1000 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {grounds the off unit} 240 1050 0 0 0.25 0.25 {}
T {Plate bias} -60 580 0 0 0.4 0.4 {}
T {While bit 2 to 5 is low its PMOS ties the bottom plate to the ring node, so an off
unit keeps the node's DC level whatever codes came before it. Without it the plate floats
on the switch junction and holds any voltage that an earlier code or the supply ramp left.
Bits 0 and 1 switch the top plate instead (active low b0n, b1n), so no plate of theirs
floats on the node, and an NMOS grounds the unit while it is off. Their bypass would cost
more load than their units switch.} -60 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M9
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
C {lab_pin.sym} 620 770 0 1 {name=l54 sig_type=std_logic lab=node}
C {lab_pin.sym} 580 800 0 0 {name=l55 sig_type=std_logic lab=b2}
C {lab_pin.sym} 620 800 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 830 0 1 {name=l57 sig_type=std_logic lab=bottom2}
T {minimum: least load on the node} 540 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=M10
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
C {lab_pin.sym} 920 770 0 1 {name=l58 sig_type=std_logic lab=node}
C {lab_pin.sym} 880 800 0 0 {name=l59 sig_type=std_logic lab=b3}
C {lab_pin.sym} 920 800 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 830 0 1 {name=l61 sig_type=std_logic lab=bottom3}
T {minimum: least load on the node} 840 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M11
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
C {lab_pin.sym} 1220 770 0 1 {name=l62 sig_type=std_logic lab=node}
C {lab_pin.sym} 1180 800 0 0 {name=l63 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1220 800 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 830 0 1 {name=l65 sig_type=std_logic lab=bottom4}
T {minimum: least load on the node} 1140 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=M12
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
C {lab_pin.sym} 1520 770 0 1 {name=l66 sig_type=std_logic lab=node}
C {lab_pin.sym} 1480 800 0 0 {name=l67 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1520 800 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 830 0 1 {name=l69 sig_type=std_logic lab=bottom5}
T {minimum: 32 units settle within 20 ns at ss_hot} 1440 850 0 0 0.25 0.25 {}
