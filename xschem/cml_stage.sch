v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cml_stage.sch   differential CML delay stage of the ring
------------------------------------------------------------} 0 -420 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {opin.sym} -400 -220 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=vbn sim_pinnumber=5}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=vfine sim_pinnumber=6}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=vlatch sim_pinnumber=7}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=VDD sim_pinnumber=8}
C {iopin.sym} -400 20 0 0 {name=p9 lab=VSS sim_pinnumber=9}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 -200 0 0 {name=R1
L=0.52
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 0 -230 0 -260 {lab=VDD}
C {lab_pin.sym} 0 -260 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 0 -170 0 -140 {lab=outp}
C {lab_pin.sym} 0 -140 0 1 {name=l13 sig_type=std_logic lab=outp}
N -20 -200 -50 -200 {lab=VSS}
C {lab_pin.sym} -50 -200 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {1.6 k, band-0 speed with drawn wires} -60 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 300 -200 0 0 {name=R2
L=0.52
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 300 -230 300 -260 {lab=VDD}
C {lab_pin.sym} 300 -260 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 300 -170 300 -140 {lab=outn}
C {lab_pin.sym} 300 -140 0 1 {name=l21 sig_type=std_logic lab=outn}
N 280 -200 250 -200 {lab=VSS}
C {lab_pin.sym} 250 -200 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {same as R1} 240 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1
L=0.3
W=6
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
C {lab_pin.sym} -60 100 0 0 {name=l27 sig_type=std_logic lab=inp}
N 20 70 80 70 {lab=outn}
C {lab_pin.sym} 80 70 0 1 {name=l29 sig_type=std_logic lab=outn}
N 20 130 80 130 {lab=tail}
C {lab_pin.sym} 80 130 0 1 {name=l31 sig_type=std_logic lab=tail}
N 20 100 50 100 {lab=VSS}
C {lab_pin.sym} 50 100 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {L 0.3 for flicker, W for gain 2} -60 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M2
L=0.3
W=6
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
C {lab_pin.sym} 240 100 0 0 {name=l37 sig_type=std_logic lab=inn}
N 320 70 380 70 {lab=outp}
C {lab_pin.sym} 380 70 0 1 {name=l39 sig_type=std_logic lab=outp}
N 320 130 380 130 {lab=tail}
C {lab_pin.sym} 380 130 0 1 {name=l41 sig_type=std_logic lab=tail}
N 320 100 350 100 {lab=VSS}
C {lab_pin.sym} 350 100 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {same as M1} 240 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M3
L=0.3
W=3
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
N 580 100 540 100 {lab=outn}
C {lab_pin.sym} 540 100 0 0 {name=l47 sig_type=std_logic lab=outn}
N 620 70 680 70 {lab=outp}
C {lab_pin.sym} 680 70 0 1 {name=l49 sig_type=std_logic lab=outp}
N 620 130 680 130 {lab=latch}
C {lab_pin.sym} 680 130 0 1 {name=l51 sig_type=std_logic lab=latch}
N 620 100 650 100 {lab=VSS}
C {lab_pin.sym} 650 100 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {latch, its current sets the delay} 540 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M4
L=0.3
W=3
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
N 880 100 840 100 {lab=outp}
C {lab_pin.sym} 840 100 0 0 {name=l57 sig_type=std_logic lab=outp}
N 920 70 980 70 {lab=outn}
C {lab_pin.sym} 980 70 0 1 {name=l59 sig_type=std_logic lab=outn}
N 920 130 980 130 {lab=latch}
C {lab_pin.sym} 980 130 0 1 {name=l61 sig_type=std_logic lab=latch}
N 920 100 950 100 {lab=VSS}
C {lab_pin.sym} 950 100 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {same as M3} 840 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=M5
L=1
W=2
nf=1
mult=14
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -20 350 -60 350 {lab=vbn}
C {lab_pin.sym} -60 350 0 0 {name=l67 sig_type=std_logic lab=vbn}
N 20 320 80 320 {lab=tail}
C {lab_pin.sym} 80 320 0 1 {name=l69 sig_type=std_logic lab=tail}
N 20 380 80 380 {lab=VSS}
C {lab_pin.sym} 80 380 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 20 350 50 350 {lab=VSS}
C {lab_pin.sym} 50 350 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {14 vbn units, 280 uA, L 1 as reference} -60 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=M6
L=1
W=2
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
N 280 350 240 350 {lab=vbn}
C {lab_pin.sym} 240 350 0 0 {name=l77 sig_type=std_logic lab=vbn}
N 320 320 380 320 {lab=latch}
C {lab_pin.sym} 380 320 0 1 {name=l79 sig_type=std_logic lab=latch}
N 320 380 380 380 {lab=VSS}
C {lab_pin.sym} 380 380 0 1 {name=l81 sig_type=std_logic lab=VSS}
N 320 350 350 350 {lab=VSS}
C {lab_pin.sym} 350 350 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {8 vbn units, 160 uA} 240 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=M7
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
N 580 350 540 350 {lab=vfine}
C {lab_pin.sym} 540 350 0 0 {name=l87 sig_type=std_logic lab=vfine}
N 620 320 680 320 {lab=tail}
C {lab_pin.sym} 680 320 0 1 {name=l89 sig_type=std_logic lab=tail}
N 620 380 680 380 {lab=VSS}
C {lab_pin.sym} 680 380 0 1 {name=l91 sig_type=std_logic lab=VSS}
N 620 350 650 350 {lab=VSS}
C {lab_pin.sym} 650 350 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {copies the fine diode 1:1} 540 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=M8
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
N 880 350 840 350 {lab=vlatch}
C {lab_pin.sym} 840 350 0 0 {name=l97 sig_type=std_logic lab=vlatch}
N 920 320 980 320 {lab=latch}
C {lab_pin.sym} 980 320 0 1 {name=l99 sig_type=std_logic lab=latch}
N 920 380 980 380 {lab=VSS}
C {lab_pin.sym} 980 380 0 1 {name=l101 sig_type=std_logic lab=VSS}
N 920 350 950 350 {lab=VSS}
C {lab_pin.sym} 950 350 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {copies the latch diode 1:1} 840 400 0 0 0.25 0.25 {}
