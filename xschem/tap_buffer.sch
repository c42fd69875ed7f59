v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tap_buffer.sch  CML buffer from a ring stage to its loads
------------------------------------------------------------} 0 -420 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {opin.sym} -400 -220 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=vbn sim_pinnumber=5}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VDD sim_pinnumber=6}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VSS sim_pinnumber=7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -200 0 0 {name=R1
L=0.9
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 0 -230 0 -260 {lab=VDD}
C {lab_pin.sym} 0 -260 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 0 -170 0 -140 {lab=outp}
C {lab_pin.sym} 0 -140 0 1 {name=l11 sig_type=std_logic lab=outp}
N -20 -200 -50 -200 {lab=VSS}
C {lab_pin.sym} -50 -200 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {6.4 k, 0.64 V swing at 100 uA} -60 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -200 0 0 {name=R2
L=0.9
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 300 -230 300 -260 {lab=VDD}
C {lab_pin.sym} 300 -260 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 300 -170 300 -140 {lab=outn}
C {lab_pin.sym} 300 -140 0 1 {name=l19 sig_type=std_logic lab=outn}
N 280 -200 250 -200 {lab=VSS}
C {lab_pin.sym} 250 -200 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {same as R1} 240 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1
L=0.15
W=2.5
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
N -20 100 -60 100 {lab=inp}
C {lab_pin.sym} -60 100 0 0 {name=l25 sig_type=std_logic lab=inp}
N 20 70 80 70 {lab=outn}
C {lab_pin.sym} 80 70 0 1 {name=l27 sig_type=std_logic lab=outn}
N 20 130 80 130 {lab=tail}
C {lab_pin.sym} 80 130 0 1 {name=l29 sig_type=std_logic lab=tail}
N 20 100 50 100 {lab=VSS}
C {lab_pin.sym} 50 100 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {min L for speed, W part of ring load} -60 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M2
L=0.15
W=2.5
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
N 280 100 240 100 {lab=inn}
C {lab_pin.sym} 240 100 0 0 {name=l35 sig_type=std_logic lab=inn}
N 320 70 380 70 {lab=outp}
C {lab_pin.sym} 380 70 0 1 {name=l37 sig_type=std_logic lab=outp}
N 320 130 380 130 {lab=tail}
C {lab_pin.sym} 380 130 0 1 {name=l39 sig_type=std_logic lab=tail}
N 320 100 350 100 {lab=VSS}
C {lab_pin.sym} 350 100 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {same as M1} 240 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 350 0 0 {name=M3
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
N 130 350 90 350 {lab=vbn}
C {lab_pin.sym} 90 350 0 0 {name=l45 sig_type=std_logic lab=vbn}
N 170 320 230 320 {lab=tail}
C {lab_pin.sym} 230 320 0 1 {name=l47 sig_type=std_logic lab=tail}
N 170 380 230 380 {lab=VSS}
C {lab_pin.sym} 230 380 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 170 350 200 350 {lab=VSS}
C {lab_pin.sym} 200 350 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {5 vbn units, 100 uA for two sampler inputs} 90 400 0 0 0.25 0.25 {}
