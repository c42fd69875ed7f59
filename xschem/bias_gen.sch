v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias_gen.sch    self-biased reference with start-up and enable
------------------------------------------------------------} 0 -420 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=en sim_pinnumber=1}
C {opin.sym} -400 -260 0 0 {name=p2 lab=vbn sim_pinnumber=2}
C {opin.sym} -400 -220 0 0 {name=p3 lab=vbd sim_pinnumber=3}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VDD sim_pinnumber=4}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VSS sim_pinnumber=5}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M3
L=0.5
W=8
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
N -20 -100 -60 -100 {lab=gate}
C {lab_pin.sym} -60 -100 0 0 {name=l7 sig_type=std_logic lab=gate}
N 20 -70 80 -70 {lab=core}
C {lab_pin.sym} 80 -70 0 1 {name=l9 sig_type=std_logic lab=core}
N 20 -130 80 -130 {lab=VDD}
C {lab_pin.sym} 80 -130 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 20 -100 50 -100 {lab=VDD}
C {lab_pin.sym} 50 -100 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {mirror, wide for headroom} -60 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M4
L=0.5
W=8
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
N 280 -100 240 -100 {lab=gate}
C {lab_pin.sym} 240 -100 0 0 {name=l17 sig_type=std_logic lab=gate}
N 320 -70 380 -70 {lab=gate}
C {lab_pin.sym} 380 -70 0 1 {name=l19 sig_type=std_logic lab=gate}
N 320 -130 380 -130 {lab=VDD}
C {lab_pin.sym} 380 -130 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 320 -100 350 -100 {lab=VDD}
C {lab_pin.sym} 350 -100 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {same as M3} 240 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M1
L=1
W=2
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
N -20 150 -60 150 {lab=core}
C {lab_pin.sym} -60 150 0 0 {name=l27 sig_type=std_logic lab=core}
N 20 120 80 120 {lab=core}
C {lab_pin.sym} 80 120 0 1 {name=l29 sig_type=std_logic lab=core}
N 20 180 80 180 {lab=VSS}
C {lab_pin.sym} 80 180 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 20 150 50 150 {lab=VSS}
C {lab_pin.sym} 50 150 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {one vbn unit, 20 uA} -60 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M2
L=1
W=2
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
N 280 150 240 150 {lab=core}
C {lab_pin.sym} 240 150 0 0 {name=l37 sig_type=std_logic lab=core}
N 320 120 380 120 {lab=gate}
C {lab_pin.sym} 380 120 0 1 {name=l39 sig_type=std_logic lab=gate}
N 320 180 380 180 {lab=source}
C {lab_pin.sym} 380 180 0 1 {name=l41 sig_type=std_logic lab=source}
N 320 150 350 150 {lab=VSS}
C {lab_pin.sym} 350 150 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {4x M1, sets the beta ratio} 240 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 400 0 0 {name=R1
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 300 370 300 340 {lab=source}
C {lab_pin.sym} 300 340 0 1 {name=l47 sig_type=std_logic lab=source}
N 300 430 300 460 {lab=VSS}
C {lab_pin.sym} 300 460 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 280 400 250 400 {lab=VSS}
C {lab_pin.sym} 250 400 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {6 k sets 20 uA} 240 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M5
L=0.5
W=8
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 580 -100 540 -100 {lab=gate}
C {lab_pin.sym} 540 -100 0 0 {name=l55 sig_type=std_logic lab=gate}
N 620 -70 680 -70 {lab=vbn}
C {lab_pin.sym} 680 -70 0 1 {name=l57 sig_type=std_logic lab=vbn}
N 620 -130 680 -130 {lab=VDD}
C {lab_pin.sym} 680 -130 0 1 {name=l59 sig_type=std_logic lab=VDD}
N 620 -100 650 -100 {lab=VDD}
C {lab_pin.sym} 650 -100 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {5x mirror, 100 uA into vbn} 540 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M6
L=1
W=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 580 150 540 150 {lab=vbn}
C {lab_pin.sym} 540 150 0 0 {name=l65 sig_type=std_logic lab=vbn}
N 620 120 680 120 {lab=vbn}
C {lab_pin.sym} 680 120 0 1 {name=l67 sig_type=std_logic lab=vbn}
N 620 180 680 180 {lab=VSS}
C {lab_pin.sym} 680 180 0 1 {name=l69 sig_type=std_logic lab=VSS}
N 620 150 650 150 {lab=VSS}
C {lab_pin.sym} 650 150 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {5 vbn units, low impedance} 540 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M7
L=0.5
W=8
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 880 -100 840 -100 {lab=gate}
C {lab_pin.sym} 840 -100 0 0 {name=l75 sig_type=std_logic lab=gate}
N 920 -70 980 -70 {lab=vbd}
C {lab_pin.sym} 980 -70 0 1 {name=l77 sig_type=std_logic lab=vbd}
N 920 -130 980 -130 {lab=VDD}
C {lab_pin.sym} 980 -130 0 1 {name=l79 sig_type=std_logic lab=VDD}
N 920 -100 950 -100 {lab=VDD}
C {lab_pin.sym} 950 -100 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {own line for the DAC} 840 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M8
L=1
W=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 880 150 840 150 {lab=vbd}
C {lab_pin.sym} 840 150 0 0 {name=l85 sig_type=std_logic lab=vbd}
N 920 120 980 120 {lab=vbd}
C {lab_pin.sym} 980 120 0 1 {name=l87 sig_type=std_logic lab=vbd}
N 920 180 980 180 {lab=VSS}
C {lab_pin.sym} 980 180 0 1 {name=l89 sig_type=std_logic lab=VSS}
N 920 150 950 150 {lab=VSS}
C {lab_pin.sym} 950 150 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {keeps DAC kicks off vbn} 840 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M9
L=2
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
N 1180 -100 1140 -100 {lab=enable_n}
C {lab_pin.sym} 1140 -100 0 0 {name=l95 sig_type=std_logic lab=enable_n}
N 1220 -70 1280 -70 {lab=start}
C {lab_pin.sym} 1280 -70 0 1 {name=l97 sig_type=std_logic lab=start}
N 1220 -130 1280 -130 {lab=VDD}
C {lab_pin.sym} 1280 -130 0 1 {name=l99 sig_type=std_logic lab=VDD}
N 1220 -100 1250 -100 {lab=VDD}
C {lab_pin.sym} 1250 -100 0 1 {name=l101 sig_type=std_logic lab=VDD}
T {weak pull-up, 4 uA when running} 1140 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M10
L=1
W=1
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
N 1180 150 1140 150 {lab=core}
C {lab_pin.sym} 1140 150 0 0 {name=l105 sig_type=std_logic lab=core}
N 1220 120 1280 120 {lab=start}
C {lab_pin.sym} 1280 120 0 1 {name=l107 sig_type=std_logic lab=start}
N 1220 180 1280 180 {lab=VSS}
C {lab_pin.sym} 1280 180 0 1 {name=l109 sig_type=std_logic lab=VSS}
N 1220 150 1250 150 {lab=VSS}
C {lab_pin.sym} 1250 150 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {turns start-up off once core runs} 1140 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=M11
L=0.15
W=1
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
N 1480 150 1440 150 {lab=start}
C {lab_pin.sym} 1440 150 0 0 {name=l115 sig_type=std_logic lab=start}
N 1520 120 1580 120 {lab=gate}
C {lab_pin.sym} 1580 120 0 1 {name=l117 sig_type=std_logic lab=gate}
N 1520 180 1580 180 {lab=VSS}
C {lab_pin.sym} 1580 180 0 1 {name=l119 sig_type=std_logic lab=VSS}
N 1520 150 1550 150 {lab=VSS}
C {lab_pin.sym} 1550 150 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {pulls the mirror on at start} 1440 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=M12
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
N 1480 -100 1440 -100 {lab=en}
C {lab_pin.sym} 1440 -100 0 0 {name=l125 sig_type=std_logic lab=en}
N 1520 -70 1580 -70 {lab=gate}
C {lab_pin.sym} 1580 -70 0 1 {name=l127 sig_type=std_logic lab=gate}
N 1520 -130 1580 -130 {lab=VDD}
C {lab_pin.sym} 1580 -130 0 1 {name=l129 sig_type=std_logic lab=VDD}
N 1520 -100 1550 -100 {lab=VDD}
C {lab_pin.sym} 1550 -100 0 1 {name=l131 sig_type=std_logic lab=VDD}
T {off: mirror gate high} 1440 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=M13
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
N 1780 150 1740 150 {lab=enable_n}
C {lab_pin.sym} 1740 150 0 0 {name=l135 sig_type=std_logic lab=enable_n}
N 1820 120 1880 120 {lab=vbn}
C {lab_pin.sym} 1880 120 0 1 {name=l137 sig_type=std_logic lab=vbn}
N 1820 180 1880 180 {lab=VSS}
C {lab_pin.sym} 1880 180 0 1 {name=l139 sig_type=std_logic lab=VSS}
N 1820 150 1850 150 {lab=VSS}
C {lab_pin.sym} 1850 150 0 1 {name=l141 sig_type=std_logic lab=VSS}
T {off: vbn low} 1740 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=M14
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
N 2080 150 2040 150 {lab=enable_n}
C {lab_pin.sym} 2040 150 0 0 {name=l145 sig_type=std_logic lab=enable_n}
N 2120 120 2180 120 {lab=vbd}
C {lab_pin.sym} 2180 120 0 1 {name=l147 sig_type=std_logic lab=vbd}
N 2120 180 2180 180 {lab=VSS}
C {lab_pin.sym} 2180 180 0 1 {name=l149 sig_type=std_logic lab=VSS}
N 2120 150 2150 150 {lab=VSS}
C {lab_pin.sym} 2150 150 0 1 {name=l151 sig_type=std_logic lab=VSS}
T {off: vbd low} 2040 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=M15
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
N 2380 150 2340 150 {lab=enable_n}
C {lab_pin.sym} 2340 150 0 0 {name=l155 sig_type=std_logic lab=enable_n}
N 2420 120 2480 120 {lab=start}
C {lab_pin.sym} 2480 120 0 1 {name=l157 sig_type=std_logic lab=start}
N 2420 180 2480 180 {lab=VSS}
C {lab_pin.sym} 2480 180 0 1 {name=l159 sig_type=std_logic lab=VSS}
N 2420 150 2450 150 {lab=VSS}
C {lab_pin.sym} 2450 150 0 1 {name=l161 sig_type=std_logic lab=VSS}
T {off: start-up held} 2340 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=M16
L=0.15
W=0.84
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
N 1780 -100 1740 -100 {lab=en}
C {lab_pin.sym} 1740 -100 0 0 {name=l165 sig_type=std_logic lab=en}
N 1820 -70 1880 -70 {lab=enable_n}
C {lab_pin.sym} 1880 -70 0 1 {name=l167 sig_type=std_logic lab=enable_n}
N 1820 -130 1880 -130 {lab=VDD}
C {lab_pin.sym} 1880 -130 0 1 {name=l169 sig_type=std_logic lab=VDD}
N 1820 -100 1850 -100 {lab=VDD}
C {lab_pin.sym} 1850 -100 0 1 {name=l171 sig_type=std_logic lab=VDD}
T {enable inverter} 1740 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=M17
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
N 2080 -100 2040 -100 {lab=en}
C {lab_pin.sym} 2040 -100 0 0 {name=l175 sig_type=std_logic lab=en}
N 2120 -130 2180 -130 {lab=enable_n}
C {lab_pin.sym} 2180 -130 0 1 {name=l177 sig_type=std_logic lab=enable_n}
N 2120 -70 2180 -70 {lab=VSS}
C {lab_pin.sym} 2180 -70 0 1 {name=l179 sig_type=std_logic lab=VSS}
N 2120 -100 2150 -100 {lab=VSS}
C {lab_pin.sym} 2150 -100 0 1 {name=l181 sig_type=std_logic lab=VSS}
T {enable inverter} 2040 -50 0 0 0.25 0.25 {}
