v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
band_cell.sch   switched MIM unit of the band bank
------------------------------------------------------------} 0 -420 0 0 0.3 0.3 {font=monospace}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=node sim_pinnumber=1}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=bit sim_pinnumber=2}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VSS sim_pinnumber=3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 0 -30 0 -60 {lab=node}
C {lab_pin.sym} 0 -60 0 1 {name=l5 sig_type=std_logic lab=node}
N 0 30 0 60 {lab=bottom}
C {lab_pin.sym} 0 60 0 1 {name=l7 sig_type=std_logic lab=bottom}
T {smallest MIM, one band step} -60 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M1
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
N -20 250 -60 250 {lab=bit}
C {lab_pin.sym} -60 250 0 0 {name=l11 sig_type=std_logic lab=bit}
N 20 220 80 220 {lab=bottom}
C {lab_pin.sym} 80 220 0 1 {name=l13 sig_type=std_logic lab=bottom}
N 20 280 80 280 {lab=VSS}
C {lab_pin.sym} 80 280 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 20 250 50 250 {lab=VSS}
C {lab_pin.sym} 50 250 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {min size, off C small, on R x C 3 ps} -60 300 0 0 0.25 0.25 {}
