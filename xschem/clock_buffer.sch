v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------------------
clock_buffer.sch   CML to CMOS converter and 150 fF clock driver
-----------------------------------------------------------------------------} -400 -900 0 0 0.3 0.3 {font=monospace}
T {Preamplifier} -40 -760 0 0 0.5 0.5 {}
T {AC coupling and self-biased slicers} 800 -760 0 0 0.5 0.5 {}
T {Edge alignment} 1640 -760 0 0 0.5 0.5 {}
T {Output driver} 2480 -760 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -560 0 0 {name=R1 L=4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -590 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -530 0 0 {name=l2 sig_type=std_logic lab=pn}
C {lab_pin.sym} -20 -560 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {2 kOhm: gain 2, 0.4 V swing on each side} 60 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 -560 0 0 {name=R2 L=4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -590 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -530 0 0 {name=l5 sig_type=std_logic lab=pp}
C {lab_pin.sym} 400 -560 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {equal to R1 so both sides swing alike} 480 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=M1 L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -410 0 0 {name=l7 sig_type=std_logic lab=pn}
C {lab_pin.sym} -20 -380 0 1 {name=l8 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -350 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -380 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {W 4: gm 1 mS at 100 uA, small tap load} 60 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -380 0 0 {name=M2 L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -410 0 0 {name=l11 sig_type=std_logic lab=pp}
C {lab_pin.sym} 400 -380 0 1 {name=l12 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 -350 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 -380 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {equal to M1} 480 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 -200 0 0 {name=M3 L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 -230 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 190 -200 0 1 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 230 -170 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 -200 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {ten vbn units: 200 uA tail} 270 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -560 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -590 0 0 {name=l19 sig_type=std_logic lab=pp}
C {lab_pin.sym} 840 -530 0 0 {name=l20 sig_type=std_logic lab=ga}
T {130 fF: 6 times the slicer input} 900 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -260 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -290 0 0 {name=l21 sig_type=std_logic lab=pn}
C {lab_pin.sym} 840 -230 0 0 {name=l22 sig_type=std_logic lab=gb}
T {equal to C1} 900 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -600 0 0 {name=M4 L=0.25 W=8.4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -570 0 0 {name=l23 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1240 -600 0 1 {name=l24 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1280 -630 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -600 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {p/n 2.5: trip point near vdd/2; L 0.25 for matching} 1320 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -500 0 0 {name=M5 L=0.25 W=3.36 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -530 0 0 {name=l27 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1240 -500 0 1 {name=l28 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1280 -470 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -500 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {60 uA class-A bias; 2.8 times the gate area at L 0.15, a third of its duty spread} 1320 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 -550 0 0 {name=R3 L=5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -580 0 0 {name=l31 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1480 -520 0 0 {name=l32 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1460 -550 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {34 kOhm with C1: bias settles in 4.5 ns} 1540 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=M6 L=0.25 W=8.4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -270 0 0 {name=l34 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1240 -300 0 1 {name=l35 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1280 -330 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -300 0 0 {name=l37 sig_type=std_logic lab=VDD}
T {equal to M4} 1320 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -200 0 0 {name=M7 L=0.25 W=3.36 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -230 0 0 {name=l38 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1240 -200 0 1 {name=l39 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1280 -170 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -200 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {equal to M5} 1320 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 -250 0 0 {name=R4 L=5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -280 0 0 {name=l42 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1480 -220 0 0 {name=l43 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1460 -250 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {equal to R3} 1540 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -600 0 0 {name=M8 L=0.25 W=8.4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -570 0 0 {name=l45 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1660 -600 0 1 {name=l46 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1700 -630 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -600 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {slicer size: trip tracks the slicer bias} 1740 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -500 0 0 {name=M9 L=0.25 W=3.36 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -530 0 0 {name=l49 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1660 -500 0 1 {name=l50 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1700 -470 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -500 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {slicer size: trip tracks the slicer bias} 1740 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -300 0 0 {name=M10 L=0.25 W=8.4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -270 0 0 {name=l53 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1660 -300 0 1 {name=l54 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1700 -330 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -300 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {equal to M8} 1740 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -200 0 0 {name=M11 L=0.25 W=3.36 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 0 {name=l57 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1660 -200 0 1 {name=l58 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1700 -170 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -200 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {equal to M9} 1740 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=M12 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -570 0 0 {name=l61 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2080 -600 0 1 {name=l62 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2120 -630 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -600 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {0.4 of M8: pulls edges together, never latches} 2160 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -500 0 0 {name=M13 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 0 {name=l65 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2080 -500 0 1 {name=l66 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2120 -470 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -500 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {0.4 of M9} 2160 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M14 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -270 0 0 {name=l69 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2080 -300 0 1 {name=l70 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2120 -330 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -300 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {equal to M12} 2160 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=M15 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 0 {name=l73 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2080 -200 0 1 {name=l74 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2120 -170 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -200 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {equal to M13} 2160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -600 0 0 {name=M16 L=0.15 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -570 0 0 {name=l77 sig_type=std_logic lab=da}
C {lab_pin.sym} 2500 -600 0 1 {name=l78 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2540 -630 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2540 -600 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {fanout 2 into the output stage} 2580 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -500 0 0 {name=M17 L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -530 0 0 {name=l81 sig_type=std_logic lab=da}
C {lab_pin.sym} 2500 -500 0 1 {name=l82 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2540 -470 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 -500 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {fanout 2 into the output stage} 2580 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -300 0 0 {name=M18 L=0.15 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -270 0 0 {name=l85 sig_type=std_logic lab=db}
C {lab_pin.sym} 2500 -300 0 1 {name=l86 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2540 -330 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2540 -300 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {dummy: loads xb exactly as xa} 2580 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -200 0 0 {name=M19 L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -230 0 0 {name=l89 sig_type=std_logic lab=db}
C {lab_pin.sym} 2500 -200 0 1 {name=l90 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2540 -170 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 -200 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {dummy: loads xb exactly as xa} 2580 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -600 0 0 {name=M20 L=0.15 W=26 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -570 0 0 {name=l93 sig_type=std_logic lab=out}
C {lab_pin.sym} 2920 -600 0 1 {name=l94 sig_type=std_logic lab=da}
C {lab_pin.sym} 2960 -630 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2960 -600 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {p/n 2.2 centres the duty at every corner} 3000 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -500 0 0 {name=M21 L=0.15 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -530 0 0 {name=l97 sig_type=std_logic lab=out}
C {lab_pin.sym} 2920 -500 0 1 {name=l98 sig_type=std_logic lab=da}
C {lab_pin.sym} 2960 -470 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 -500 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {fanout of M16 and M17: their edge skew cancels ours over corners} 3000 -520 0 0 0.2 0.2 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=vbn sim_pinnumber=3}
C {opin.sym} -400 -440 0 0 {name=p4 lab=out sim_pinnumber=4}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=VDD sim_pinnumber=5}
C {iopin.sym} -400 -360 0 0 {name=p6 lab=VSS sim_pinnumber=6}
