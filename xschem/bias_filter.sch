v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias_filter.sch    RC low-pass of vbn and vbd with bypass
------------------------------------------------------------} 0 -420 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=bypass sim_pinnumber=1}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=vbn sim_pinnumber=2}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=vbd sim_pinnumber=3}
C {opin.sym} -400 -180 0 0 {name=p4 lab=vbn_filtered sim_pinnumber=4}
C {opin.sym} -400 -140 0 0 {name=p5 lab=vbd_filtered sim_pinnumber=5}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VDD sim_pinnumber=6}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VSS sim_pinnumber=7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 150 0 0 {name=R1
L=48
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 0 120 0 90 {lab=vbn}
C {lab_pin.sym} 0 90 0 1 {name=l11 sig_type=std_logic lab=vbn}
N 0 180 0 210 {lab=vbn_filtered}
C {lab_pin.sym} 0 210 0 1 {name=l13 sig_type=std_logic lab=vbn_filtered}
N -20 150 -50 150 {lab=VSS}
C {lab_pin.sym} -50 150 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {350 k, corner 107 to 150 kHz on the tails and tap buffers} -60 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 150 0 0 {name=M1
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 280 150 240 150 {lab=bypass}
C {lab_pin.sym} 240 150 0 0 {name=l19 sig_type=std_logic lab=bypass}
N 320 120 380 120 {lab=vbn_filtered}
C {lab_pin.sym} 380 120 0 1 {name=l21 sig_type=std_logic lab=vbn_filtered}
N 320 180 380 180 {lab=vbn}
C {lab_pin.sym} 380 180 0 1 {name=l23 sig_type=std_logic lab=vbn}
N 320 150 350 150 {lab=vbn}
C {lab_pin.sym} 350 150 0 1 {name=l25 sig_type=std_logic lab=vbn}
T {bypass, 0.53 k at ss_hot. Its p-well sits in deep n-well on vbn, so the
filtered side's junctions hold no voltage and leak nothing into 350 k} 240 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 150 0 0 {name=M2
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 580 150 540 150 {lab=bypass_n}
C {lab_pin.sym} 540 150 0 0 {name=l29 sig_type=std_logic lab=bypass_n}
N 620 120 680 120 {lab=vbn_filtered}
C {lab_pin.sym} 680 120 0 1 {name=l31 sig_type=std_logic lab=vbn_filtered}
N 620 180 680 180 {lab=vbn_filtered}
C {lab_pin.sym} 680 180 0 1 {name=l33 sig_type=std_logic lab=vbn_filtered}
N 620 150 650 150 {lab=vbn}
C {lab_pin.sym} 650 150 0 1 {name=l35 sig_type=std_logic lab=vbn}
T {half-size dummy takes back M1's charge, same well} 540 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M3
L=10
W=10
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
N 880 150 840 150 {lab=vbn_filtered}
C {lab_pin.sym} 840 150 0 0 {name=l39 sig_type=std_logic lab=vbn_filtered}
N 920 120 980 120 {lab=VSS}
C {lab_pin.sym} 980 120 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 920 180 980 180 {lab=VSS}
C {lab_pin.sym} 980 180 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 920 150 950 150 {lab=VSS}
C {lab_pin.sym} 950 150 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {1.5 pF MOS cap, inverted 0.27 V or more above threshold at every corner} 840 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 550 0 0 {name=R2
L=48
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 0 520 0 490 {lab=vbd}
C {lab_pin.sym} 0 490 0 1 {name=l51 sig_type=std_logic lab=vbd}
N 0 580 0 610 {lab=vbd_filtered}
C {lab_pin.sym} 0 610 0 1 {name=l53 sig_type=std_logic lab=vbd_filtered}
N -20 550 -50 550 {lab=VSS}
C {lab_pin.sym} -50 550 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {same as R1, 142 to 188 kHz on the DAC units} -60 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 550 0 0 {name=M4
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 280 550 240 550 {lab=bypass}
C {lab_pin.sym} 240 550 0 0 {name=l59 sig_type=std_logic lab=bypass}
N 320 520 380 520 {lab=vbd_filtered}
C {lab_pin.sym} 380 520 0 1 {name=l61 sig_type=std_logic lab=vbd_filtered}
N 320 580 380 580 {lab=vbd}
C {lab_pin.sym} 380 580 0 1 {name=l63 sig_type=std_logic lab=vbd}
N 320 550 350 550 {lab=vbd}
C {lab_pin.sym} 350 550 0 1 {name=l65 sig_type=std_logic lab=vbd}
T {same as M1, well on vbd} 240 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 550 0 0 {name=M5
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 580 550 540 550 {lab=bypass_n}
C {lab_pin.sym} 540 550 0 0 {name=l69 sig_type=std_logic lab=bypass_n}
N 620 520 680 520 {lab=vbd_filtered}
C {lab_pin.sym} 680 520 0 1 {name=l71 sig_type=std_logic lab=vbd_filtered}
N 620 580 680 580 {lab=vbd_filtered}
C {lab_pin.sym} 680 580 0 1 {name=l73 sig_type=std_logic lab=vbd_filtered}
N 620 550 650 550 {lab=vbd}
C {lab_pin.sym} 650 550 0 1 {name=l75 sig_type=std_logic lab=vbd}
T {same as M2, well on vbd} 540 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=M6
L=10
W=10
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
N 880 550 840 550 {lab=vbd_filtered}
C {lab_pin.sym} 840 550 0 0 {name=l79 sig_type=std_logic lab=vbd_filtered}
N 920 520 980 520 {lab=VSS}
C {lab_pin.sym} 980 520 0 1 {name=l81 sig_type=std_logic lab=VSS}
N 920 580 980 580 {lab=VSS}
C {lab_pin.sym} 980 580 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 920 550 950 550 {lab=VSS}
C {lab_pin.sym} 950 550 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {same as M3, beside 1.2 pF of DAC gates} 840 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M7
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
N 1180 -100 1140 -100 {lab=bypass}
C {lab_pin.sym} 1140 -100 0 0 {name=l89 sig_type=std_logic lab=bypass}
N 1220 -70 1280 -70 {lab=bypass_n}
C {lab_pin.sym} 1280 -70 0 1 {name=l91 sig_type=std_logic lab=bypass_n}
N 1220 -130 1280 -130 {lab=VDD}
C {lab_pin.sym} 1280 -130 0 1 {name=l93 sig_type=std_logic lab=VDD}
N 1220 -100 1250 -100 {lab=VDD}
C {lab_pin.sym} 1250 -100 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {dummy drive, min size} 1140 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M8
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
N 1180 150 1140 150 {lab=bypass}
C {lab_pin.sym} 1140 150 0 0 {name=l99 sig_type=std_logic lab=bypass}
N 1220 120 1280 120 {lab=bypass_n}
C {lab_pin.sym} 1280 120 0 1 {name=l101 sig_type=std_logic lab=bypass_n}
N 1220 180 1280 180 {lab=VSS}
C {lab_pin.sym} 1280 180 0 1 {name=l103 sig_type=std_logic lab=VSS}
N 1220 150 1250 150 {lab=VSS}
C {lab_pin.sym} 1250 150 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {dummy drive, min size} 1140 200 0 0 0.25 0.25 {}
