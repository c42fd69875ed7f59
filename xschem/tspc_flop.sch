v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------------------
tspc_flop.sch      TSPC flop of the edge counter
-----------------------------------------------------------------------------} -400 -640 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=clk}
C {opin.sym} -400 -320 0 0 {name=p3 lab=q}
C {opin.sym} -400 -280 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
T {first stage} -260 -470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -240 0 0 {name=Mp1
W=1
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
N -260 -240 -220 -240 {lab=d}
C {lab_pin.sym} -260 -240 0 0 {name=l1 sig_type=std_logic lab=d}
N -180 -270 -140 -270 {lab=VDD}
C {lab_pin.sym} -140 -270 0 1 {name=l2 sig_type=std_logic lab=VDD}
N -180 -210 -140 -210 {lab=top}
C {lab_pin.sym} -140 -210 0 1 {name=l3 sig_type=std_logic lab=top}
N -180 -240 -160 -240 {lab=VDD}
C {lab_pin.sym} -160 -240 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W 1: series PMOS sets fall setup} -30 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -80 0 0 {name=Mp2
W=1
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
N -260 -80 -220 -80 {lab=clk}
C {lab_pin.sym} -260 -80 0 0 {name=l5 sig_type=std_logic lab=clk}
N -180 -110 -140 -110 {lab=top}
C {lab_pin.sym} -140 -110 0 1 {name=l6 sig_type=std_logic lab=top}
N -180 -50 -140 -50 {lab=first}
C {lab_pin.sym} -140 -50 0 1 {name=l7 sig_type=std_logic lab=first}
N -180 -80 -160 -80 {lab=VDD}
C {lab_pin.sym} -160 -80 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {W 1: same as input pull-up} -30 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 80 0 0 {name=Mn1
W=0.5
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
N -260 80 -220 80 {lab=d}
C {lab_pin.sym} -260 80 0 0 {name=l9 sig_type=std_logic lab=d}
N -180 50 -140 50 {lab=first}
C {lab_pin.sym} -140 50 0 1 {name=l10 sig_type=std_logic lab=first}
N -180 110 -140 110 {lab=VSS}
C {lab_pin.sym} -140 110 0 1 {name=l11 sig_type=std_logic lab=VSS}
N -180 80 -160 80 {lab=VSS}
C {lab_pin.sym} -160 80 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {W 0.5: single NMOS, half the stack} -30 70 0 0 0.25 0.25 {}
T {second stage} 300 -470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -240 0 0 {name=Mp3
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
N 300 -240 340 -240 {lab=clk}
C {lab_pin.sym} 300 -240 0 0 {name=l13 sig_type=std_logic lab=clk}
N 380 -270 420 -270 {lab=VDD}
C {lab_pin.sym} 420 -270 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 380 -210 420 -210 {lab=second}
C {lab_pin.sym} 420 -210 0 1 {name=l15 sig_type=std_logic lab=second}
N 380 -240 400 -240 {lab=VDD}
C {lab_pin.sym} 400 -240 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {precharges second in clk low} 530 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -80 0 0 {name=Mn2
W=1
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
N 300 -80 340 -80 {lab=first}
C {lab_pin.sym} 300 -80 0 0 {name=l17 sig_type=std_logic lab=first}
N 380 -110 420 -110 {lab=second}
C {lab_pin.sym} 420 -110 0 1 {name=l18 sig_type=std_logic lab=second}
N 380 -50 420 -50 {lab=mid}
C {lab_pin.sym} 420 -50 0 1 {name=l19 sig_type=std_logic lab=mid}
N 380 -80 400 -80 {lab=VSS}
C {lab_pin.sym} 400 -80 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {W 1: second falls before qb dips} 530 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 80 0 0 {name=Mn3
W=1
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
N 300 80 340 80 {lab=clk}
C {lab_pin.sym} 300 80 0 0 {name=l21 sig_type=std_logic lab=clk}
N 380 50 420 50 {lab=mid}
C {lab_pin.sym} 420 50 0 1 {name=l22 sig_type=std_logic lab=mid}
N 380 110 420 110 {lab=VSS}
C {lab_pin.sym} 420 110 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 380 80 400 80 {lab=VSS}
C {lab_pin.sym} 400 80 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {W 1: second falls before qb dips} 530 70 0 0 0.25 0.25 {}
T {third stage} 860 -470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -240 0 0 {name=Mp4
W=1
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
N 860 -240 900 -240 {lab=second}
C {lab_pin.sym} 860 -240 0 0 {name=l25 sig_type=std_logic lab=second}
N 940 -270 980 -270 {lab=VDD}
C {lab_pin.sym} 980 -270 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 940 -210 980 -210 {lab=qb}
C {lab_pin.sym} 980 -210 0 1 {name=l27 sig_type=std_logic lab=qb}
N 940 -240 960 -240 {lab=VDD}
C {lab_pin.sym} 960 -240 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {W 1: qb rise within tcq} 1090 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -80 0 0 {name=Mn5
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
N 860 -80 900 -80 {lab=second}
C {lab_pin.sym} 860 -80 0 0 {name=l29 sig_type=std_logic lab=second}
N 940 -110 980 -110 {lab=qb}
C {lab_pin.sym} 980 -110 0 1 {name=l30 sig_type=std_logic lab=qb}
N 940 -50 980 -50 {lab=low}
C {lab_pin.sym} 980 -50 0 1 {name=l31 sig_type=std_logic lab=low}
N 940 -80 960 -80 {lab=VSS}
C {lab_pin.sym} 960 -80 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {W 0.42: limits qb dip at clk rise} 1090 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 80 0 0 {name=Mn4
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
N 860 80 900 80 {lab=clk}
C {lab_pin.sym} 860 80 0 0 {name=l33 sig_type=std_logic lab=clk}
N 940 50 980 50 {lab=low}
C {lab_pin.sym} 980 50 0 1 {name=l34 sig_type=std_logic lab=low}
N 940 110 980 110 {lab=VSS}
C {lab_pin.sym} 980 110 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 940 80 960 80 {lab=VSS}
C {lab_pin.sym} 960 80 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {W 0.42: limits qb dip at clk rise} 1090 70 0 0 0.25 0.25 {}
T {output inverter} 1420 -470 0 0 0.4 0.4 {}
T {qb floats while clk is low. It may drive gates only, never a pass gate
or a wire of more than a few fF.} 1420 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -240 0 0 {name=Mp6
W=1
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
N 1420 -240 1460 -240 {lab=qb}
C {lab_pin.sym} 1420 -240 0 0 {name=l37 sig_type=std_logic lab=qb}
N 1500 -270 1540 -270 {lab=VDD}
C {lab_pin.sym} 1540 -270 0 1 {name=l38 sig_type=std_logic lab=VDD}
N 1500 -210 1540 -210 {lab=q}
C {lab_pin.sym} 1540 -210 0 1 {name=l39 sig_type=std_logic lab=q}
N 1500 -240 1520 -240 {lab=VDD}
C {lab_pin.sym} 1520 -240 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {W 1/0.5: logic and one flop load} 1650 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -80 0 0 {name=Mn6
W=0.5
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
N 1420 -80 1460 -80 {lab=qb}
C {lab_pin.sym} 1420 -80 0 0 {name=l41 sig_type=std_logic lab=qb}
N 1500 -110 1540 -110 {lab=q}
C {lab_pin.sym} 1540 -110 0 1 {name=l42 sig_type=std_logic lab=q}
N 1500 -50 1540 -50 {lab=VSS}
C {lab_pin.sym} 1540 -50 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 1500 -80 1520 -80 {lab=VSS}
C {lab_pin.sym} 1520 -80 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {W 1/0.5: logic and one flop load} 1650 -90 0 0 0.25 0.25 {}
