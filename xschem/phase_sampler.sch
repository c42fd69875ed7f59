v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------------------
phase_sampler.sch  StrongARM phase sampler and NAND latch
-----------------------------------------------------------------------------} -400 -640 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inn}
C {opin.sym} -400 -280 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
T {tail and input pair} -260 -470 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -240 0 0 {name=Mtail
W=2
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
N -260 -240 -220 -240 {lab=clk}
C {lab_pin.sym} -260 -240 0 0 {name=l1 sig_type=std_logic lab=clk}
N -180 -270 -140 -270 {lab=tail}
C {lab_pin.sym} -140 -270 0 1 {name=l2 sig_type=std_logic lab=tail}
N -180 -210 -140 -210 {lab=VSS}
C {lab_pin.sym} -140 -210 0 1 {name=l3 sig_type=std_logic lab=VSS}
N -180 -240 -160 -240 {lab=VSS}
C {lab_pin.sym} -160 -240 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {W 2: 0.6 ns decision at 10 mV} -30 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -80 0 0 {name=Minp
W=12
L=0.5
nf=2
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
N -260 -80 -220 -80 {lab=inp}
C {lab_pin.sym} -260 -80 0 0 {name=l5 sig_type=std_logic lab=inp}
N -180 -110 -140 -110 {lab=xn}
C {lab_pin.sym} -140 -110 0 1 {name=l6 sig_type=std_logic lab=xn}
N -180 -50 -140 -50 {lab=tail}
C {lab_pin.sym} -140 -50 0 1 {name=l7 sig_type=std_logic lab=tail}
N -180 -80 -160 -80 {lab=VSS}
C {lab_pin.sym} -160 -80 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {WL 6 um2: offset sigma near 2 mV} -30 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 80 0 0 {name=Minn
W=12
L=0.5
nf=2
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
N -260 80 -220 80 {lab=inn}
C {lab_pin.sym} -260 80 0 0 {name=l9 sig_type=std_logic lab=inn}
N -180 50 -140 50 {lab=xp}
C {lab_pin.sym} -140 50 0 1 {name=l10 sig_type=std_logic lab=xp}
N -180 110 -140 110 {lab=tail}
C {lab_pin.sym} -140 110 0 1 {name=l11 sig_type=std_logic lab=tail}
N -180 80 -160 80 {lab=VSS}
C {lab_pin.sym} -160 80 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {same as Minp, equal input C} -30 70 0 0 0.25 0.25 {}
T {cross-coupled pair} 300 -470 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -240 0 0 {name=Mcn1
W=2
L=0.5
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
N 300 -240 340 -240 {lab=outp}
C {lab_pin.sym} 300 -240 0 0 {name=l13 sig_type=std_logic lab=outp}
N 380 -270 420 -270 {lab=outn}
C {lab_pin.sym} 420 -270 0 1 {name=l14 sig_type=std_logic lab=outn}
N 380 -210 420 -210 {lab=xn}
C {lab_pin.sym} 420 -210 0 1 {name=l15 sig_type=std_logic lab=xn}
N 380 -240 400 -240 {lab=VSS}
C {lab_pin.sym} 400 -240 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {L 0.5: its offset referred down 5x} 530 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -80 0 0 {name=Mcn2
W=2
L=0.5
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
N 300 -80 340 -80 {lab=outn}
C {lab_pin.sym} 300 -80 0 0 {name=l17 sig_type=std_logic lab=outn}
N 380 -110 420 -110 {lab=outp}
C {lab_pin.sym} 420 -110 0 1 {name=l18 sig_type=std_logic lab=outp}
N 380 -50 420 -50 {lab=xp}
C {lab_pin.sym} 420 -50 0 1 {name=l19 sig_type=std_logic lab=xp}
N 380 -80 400 -80 {lab=VSS}
C {lab_pin.sym} 400 -80 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {same as Mcn1} 530 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 80 0 0 {name=Mcp1
W=1
L=0.3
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
N 300 80 340 80 {lab=outp}
C {lab_pin.sym} 300 80 0 0 {name=l21 sig_type=std_logic lab=outp}
N 380 50 420 50 {lab=VDD}
C {lab_pin.sym} 420 50 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 380 110 420 110 {lab=outn}
C {lab_pin.sym} 420 110 0 1 {name=l23 sig_type=std_logic lab=outn}
N 380 80 400 80 {lab=VDD}
C {lab_pin.sym} 400 80 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {L 0.3 for matching, weak offset weight} 530 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 240 0 0 {name=Mcp2
W=1
L=0.3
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
N 300 240 340 240 {lab=outn}
C {lab_pin.sym} 300 240 0 0 {name=l25 sig_type=std_logic lab=outn}
N 380 210 420 210 {lab=VDD}
C {lab_pin.sym} 420 210 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 380 270 420 270 {lab=outp}
C {lab_pin.sym} 420 270 0 1 {name=l27 sig_type=std_logic lab=outp}
N 380 240 400 240 {lab=VDD}
C {lab_pin.sym} 400 240 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {same as Mcp1} 530 230 0 0 0.25 0.25 {}
T {precharge} 860 -470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -240 0 0 {name=Mpo1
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
model=pfet_01v8
spiceprefix=X
}
N 860 -240 900 -240 {lab=clk}
C {lab_pin.sym} 860 -240 0 0 {name=l29 sig_type=std_logic lab=clk}
N 940 -270 980 -270 {lab=VDD}
C {lab_pin.sym} 980 -270 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 940 -210 980 -210 {lab=outn}
C {lab_pin.sym} 980 -210 0 1 {name=l31 sig_type=std_logic lab=outn}
N 940 -240 960 -240 {lab=VDD}
C {lab_pin.sym} 960 -240 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {small: resets outn well within clk low} 1090 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -80 0 0 {name=Mpo2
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
model=pfet_01v8
spiceprefix=X
}
N 860 -80 900 -80 {lab=clk}
C {lab_pin.sym} 860 -80 0 0 {name=l33 sig_type=std_logic lab=clk}
N 940 -110 980 -110 {lab=VDD}
C {lab_pin.sym} 980 -110 0 1 {name=l34 sig_type=std_logic lab=VDD}
N 940 -50 980 -50 {lab=outp}
C {lab_pin.sym} 980 -50 0 1 {name=l35 sig_type=std_logic lab=outp}
N 940 -80 960 -80 {lab=VDD}
C {lab_pin.sym} 960 -80 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {same as Mpo1} 1090 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 80 0 0 {name=Mpx1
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
model=pfet_01v8
spiceprefix=X
}
N 860 80 900 80 {lab=clk}
C {lab_pin.sym} 860 80 0 0 {name=l37 sig_type=std_logic lab=clk}
N 940 50 980 50 {lab=VDD}
C {lab_pin.sym} 980 50 0 1 {name=l38 sig_type=std_logic lab=VDD}
N 940 110 980 110 {lab=xn}
C {lab_pin.sym} 980 110 0 1 {name=l39 sig_type=std_logic lab=xn}
N 940 80 960 80 {lab=VDD}
C {lab_pin.sym} 960 80 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {small: clears xn, no memory of last decision} 1090 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 240 0 0 {name=Mpx2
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
model=pfet_01v8
spiceprefix=X
}
N 860 240 900 240 {lab=clk}
C {lab_pin.sym} 860 240 0 0 {name=l41 sig_type=std_logic lab=clk}
N 940 210 980 210 {lab=VDD}
C {lab_pin.sym} 980 210 0 1 {name=l42 sig_type=std_logic lab=VDD}
N 940 270 980 270 {lab=xp}
C {lab_pin.sym} 980 270 0 1 {name=l43 sig_type=std_logic lab=xp}
N 940 240 960 240 {lab=VDD}
C {lab_pin.sym} 960 240 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {same as Mpx1} 1090 230 0 0 0.25 0.25 {}
T {NAND latch} 1420 -470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -240 0 0 {name=Mlp1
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
model=pfet_01v8
spiceprefix=X
}
N 1420 -240 1460 -240 {lab=outn}
C {lab_pin.sym} 1420 -240 0 0 {name=l45 sig_type=std_logic lab=outn}
N 1500 -270 1540 -270 {lab=VDD}
C {lab_pin.sym} 1540 -270 0 1 {name=l46 sig_type=std_logic lab=VDD}
N 1500 -210 1540 -210 {lab=q}
C {lab_pin.sym} 1540 -210 0 1 {name=l47 sig_type=std_logic lab=q}
N 1500 -240 1520 -240 {lab=VDD}
C {lab_pin.sym} 1520 -240 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {minimum: drives only q load} 1650 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -80 0 0 {name=Mlp2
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
model=pfet_01v8
spiceprefix=X
}
N 1420 -80 1460 -80 {lab=qb}
C {lab_pin.sym} 1420 -80 0 0 {name=l49 sig_type=std_logic lab=qb}
N 1500 -110 1540 -110 {lab=VDD}
C {lab_pin.sym} 1540 -110 0 1 {name=l50 sig_type=std_logic lab=VDD}
N 1500 -50 1540 -50 {lab=q}
C {lab_pin.sym} 1540 -50 0 1 {name=l51 sig_type=std_logic lab=q}
N 1500 -80 1520 -80 {lab=VDD}
C {lab_pin.sym} 1520 -80 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {minimum: holds q} 1650 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 80 0 0 {name=Mln1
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
N 1420 80 1460 80 {lab=qb}
C {lab_pin.sym} 1420 80 0 0 {name=l53 sig_type=std_logic lab=qb}
N 1500 50 1540 50 {lab=q}
C {lab_pin.sym} 1540 50 0 1 {name=l54 sig_type=std_logic lab=q}
N 1500 110 1540 110 {lab=sq}
C {lab_pin.sym} 1540 110 0 1 {name=l55 sig_type=std_logic lab=sq}
N 1500 80 1520 80 {lab=VSS}
C {lab_pin.sym} 1520 80 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {W 0.84: series pair as fast as pull-up} 1650 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 240 0 0 {name=Mln2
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
N 1420 240 1460 240 {lab=outn}
C {lab_pin.sym} 1420 240 0 0 {name=l57 sig_type=std_logic lab=outn}
N 1500 210 1540 210 {lab=sq}
C {lab_pin.sym} 1540 210 0 1 {name=l58 sig_type=std_logic lab=sq}
N 1500 270 1540 270 {lab=VSS}
C {lab_pin.sym} 1540 270 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 1500 240 1520 240 {lab=VSS}
C {lab_pin.sym} 1520 240 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {outn on the grounded device, no hysteresis} 1650 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 400 0 0 {name=Mlp3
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
model=pfet_01v8
spiceprefix=X
}
N 1420 400 1460 400 {lab=outp}
C {lab_pin.sym} 1420 400 0 0 {name=l61 sig_type=std_logic lab=outp}
N 1500 370 1540 370 {lab=VDD}
C {lab_pin.sym} 1540 370 0 1 {name=l62 sig_type=std_logic lab=VDD}
N 1500 430 1540 430 {lab=qb}
C {lab_pin.sym} 1540 430 0 1 {name=l63 sig_type=std_logic lab=qb}
N 1500 400 1520 400 {lab=VDD}
C {lab_pin.sym} 1520 400 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {same as Mlp1} 1650 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 560 0 0 {name=Mlp4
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
model=pfet_01v8
spiceprefix=X
}
N 1420 560 1460 560 {lab=q}
C {lab_pin.sym} 1420 560 0 0 {name=l65 sig_type=std_logic lab=q}
N 1500 530 1540 530 {lab=VDD}
C {lab_pin.sym} 1540 530 0 1 {name=l66 sig_type=std_logic lab=VDD}
N 1500 590 1540 590 {lab=qb}
C {lab_pin.sym} 1540 590 0 1 {name=l67 sig_type=std_logic lab=qb}
N 1500 560 1520 560 {lab=VDD}
C {lab_pin.sym} 1520 560 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {same as Mlp2} 1650 550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 720 0 0 {name=Mln3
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
N 1420 720 1460 720 {lab=q}
C {lab_pin.sym} 1420 720 0 0 {name=l69 sig_type=std_logic lab=q}
N 1500 690 1540 690 {lab=qb}
C {lab_pin.sym} 1540 690 0 1 {name=l70 sig_type=std_logic lab=qb}
N 1500 750 1540 750 {lab=sqb}
C {lab_pin.sym} 1540 750 0 1 {name=l71 sig_type=std_logic lab=sqb}
N 1500 720 1520 720 {lab=VSS}
C {lab_pin.sym} 1520 720 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {same as Mln1} 1650 710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 880 0 0 {name=Mln4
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
N 1420 880 1460 880 {lab=outp}
C {lab_pin.sym} 1420 880 0 0 {name=l73 sig_type=std_logic lab=outp}
N 1500 850 1540 850 {lab=sqb}
C {lab_pin.sym} 1540 850 0 1 {name=l74 sig_type=std_logic lab=sqb}
N 1500 910 1540 910 {lab=VSS}
C {lab_pin.sym} 1540 910 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 1500 880 1520 880 {lab=VSS}
C {lab_pin.sym} 1520 880 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {same as Mln2, outp grounded side} 1650 870 0 0 0.25 0.25 {}
