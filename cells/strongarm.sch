v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=THP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=THN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=CK}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=Q}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=QB}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {signal input, standard vt for 40 % less mismatch than low vt} 30 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {signal input, standard vt for 40 % less mismatch than low vt} 290 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=THP}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {threshold input, matched to the signal inputs} 550 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=THN}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {threshold input, matched to the signal inputs} 810 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M26 W=0.5 L=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {always on, about 6 kohm, linearizes the branch} 1070 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M27 W=0.5 L=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {always on, about 6 kohm, linearizes the branch} 1330 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M28 W=0.5 L=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l26 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {always on, about 6 kohm, linearizes the branch} 1590 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=M29 W=0.5 L=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l30 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {always on, about 6 kohm, linearizes the branch} 1850 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 330 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l35 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {tail switch, sets the integration current} 30 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=M5 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 0 {name=l37 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 280 330 0 0 {name=l38 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 240 300 0 0 {name=l39 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 280 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {latch nmos, long for matching} 290 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=M6 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l41 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 540 330 0 0 {name=l42 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 500 300 0 0 {name=l43 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 540 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {latch nmos, long for matching} 550 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 300 0 0 {name=M7 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 330 0 0 {name=l46 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 760 300 0 0 {name=l47 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 800 300 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {latch pmos, long for matching} 810 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=M8 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l50 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l51 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {latch pmos, long for matching} 1070 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l54 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l55 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {precharge, minimum width} 1330 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 300 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l58 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l59 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {precharge, minimum width} 1590 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 300 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 270 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 330 0 0 {name=l62 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 1800 300 0 0 {name=l63 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {precharge, minimum width} 1850 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 630 0 0 {name=l66 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l67 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {precharge, minimum width} 30 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 630 0 0 {name=l70 sig_type=std_logic lab=SETQ}
C {devices/lab_pin.sym} 240 600 0 0 {name=l71 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 280 600 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {buffer, same load on both outputs in either state} 290 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l73 sig_type=std_logic lab=SETQ}
C {devices/lab_pin.sym} 540 630 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 600 0 0 {name=l75 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 540 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {buffer, same load on both outputs in either state} 550 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 630 0 0 {name=l78 sig_type=std_logic lab=CLRQ}
C {devices/lab_pin.sym} 760 600 0 0 {name=l79 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 800 600 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {buffer, same load on both outputs in either state} 810 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l81 sig_type=std_logic lab=CLRQ}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l83 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {buffer, same load on both outputs in either state} 1070 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l86 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l87 sig_type=std_logic lab=CLRQ}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {nor, series pmos sized for 30 fF} 1330 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l89 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l90 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l91 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {nor, series pmos sized for 30 fF} 1590 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l93 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l95 sig_type=std_logic lab=CLRQ}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {nor, drives 30 fF} 1850 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l97 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 930 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 900 0 0 {name=l99 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 900 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {nor, drives 30 fF} 30 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 900 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 870 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 930 0 0 {name=l102 sig_type=std_logic lab=NQB}
C {devices/lab_pin.sym} 240 900 0 0 {name=l103 sig_type=std_logic lab=SETQ}
C {devices/lab_pin.sym} 280 900 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {nor, mirror of the q side} 290 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 900 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 870 0 0 {name=l105 sig_type=std_logic lab=NQB}
C {devices/lab_pin.sym} 540 930 0 0 {name=l106 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 500 900 0 0 {name=l107 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 540 900 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {nor, mirror of the q side} 550 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 900 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 0 {name=l109 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 800 930 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 900 0 0 {name=l111 sig_type=std_logic lab=SETQ}
C {devices/lab_pin.sym} 800 900 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {nor, mirror of the q side} 810 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 900 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l113 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l115 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {nor, mirror of the q side} 1070 950 0 0 0.2 0.2 {}
T {generated by scripts/draft/leaf.tcl from scripts/draft/strongarm.tcl} -400 -60 0 0 0.3 0.3 {}
