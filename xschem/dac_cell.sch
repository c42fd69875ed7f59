v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dac_cell.sch    current-steering unit of the fine DAC
------------------------------------------------------------} 0 -420 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=bit sim_pinnumber=1}
C {opin.sym} -400 -260 0 0 {name=p2 lab=out sim_pinnumber=4}
C {opin.sym} -400 -220 0 0 {name=p3 lab=dump sim_pinnumber=5}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=vbd sim_pinnumber=6}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDD sim_pinnumber=7}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS sim_pinnumber=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2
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
N -20 0 -60 0 {lab=bit}
C {lab_pin.sym} -60 0 0 0 {name=l8 sig_type=std_logic lab=bit}
N 20 -30 80 -30 {lab=out}
C {lab_pin.sym} 80 -30 0 1 {name=l10 sig_type=std_logic lab=out}
N 20 30 80 30 {lab=unit}
C {lab_pin.sym} 80 30 0 1 {name=l12 sig_type=std_logic lab=unit}
N 20 0 50 0 {lab=VSS}
C {lab_pin.sym} 50 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {steers the unit to out} -60 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3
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
N 280 0 240 0 {lab=bitn}
C {lab_pin.sym} 240 0 0 0 {name=l18 sig_type=std_logic lab=bitn}
N 320 -30 380 -30 {lab=dump}
C {lab_pin.sym} 380 -30 0 1 {name=l20 sig_type=std_logic lab=dump}
N 320 30 380 30 {lab=unit}
C {lab_pin.sym} 380 30 0 1 {name=l22 sig_type=std_logic lab=unit}
N 320 0 350 0 {lab=VSS}
C {lab_pin.sym} 350 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {steers the unit to dump} 240 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 250 0 0 {name=M1
L=4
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
N 130 250 90 250 {lab=vbd}
C {lab_pin.sym} 90 250 0 0 {name=l28 sig_type=std_logic lab=vbd}
N 170 220 230 220 {lab=unit}
C {lab_pin.sym} 230 220 0 1 {name=l30 sig_type=std_logic lab=unit}
N 170 280 230 280 {lab=VSS}
C {lab_pin.sym} 230 280 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 170 250 200 250 {lab=VSS}
C {lab_pin.sym} 200 250 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {1.1 uA unit, long L for matching} 90 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M4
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
N 580 -100 540 -100 {lab=bit}
C {lab_pin.sym} 540 -100 0 0 {name=l38 sig_type=std_logic lab=bit}
N 620 -70 680 -70 {lab=bitn}
C {lab_pin.sym} 680 -70 0 1 {name=l40 sig_type=std_logic lab=bitn}
N 620 -130 680 -130 {lab=VDD}
C {lab_pin.sym} 680 -130 0 1 {name=l42 sig_type=std_logic lab=VDD}
N 620 -100 650 -100 {lab=VDD}
C {lab_pin.sym} 650 -100 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {local inverter, min size} 540 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M5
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
N 580 150 540 150 {lab=bit}
C {lab_pin.sym} 540 150 0 0 {name=l48 sig_type=std_logic lab=bit}
N 620 120 680 120 {lab=bitn}
C {lab_pin.sym} 680 120 0 1 {name=l50 sig_type=std_logic lab=bitn}
N 620 180 680 180 {lab=VSS}
C {lab_pin.sym} 680 180 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 620 150 650 150 {lab=VSS}
C {lab_pin.sym} 650 150 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {local inverter, min size} 540 200 0 0 0.25 0.25 {}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=bitn sim_pinnumber=2}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=unit sim_pinnumber=3}
