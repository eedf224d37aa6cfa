v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=VRP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=VRN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VRC}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=IBANK}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=REFP}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=REFN}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=VCM}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=THH}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=THL}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IBANK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IBANK}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input diode, 10 uA, unit of the column bias} 30 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MB1 W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=IBANK}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {10 uA into the PMOS diode} 290 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MB2 W=24 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS diode, 10 uA at about 0.17 V overdrive} 550 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MPT W=400 L=4 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=IBANK}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {tail, forty units for 400 uA, gm for the crossover and slew for the start-up} 810 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MP1 W=80 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {feedback half of the pair, weak inversion, 80 um2 for about 0.6 mV offset sigma, small so that its tail drags the 10 kohm reference pin little} 1070 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MP2 W=80 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=XREFP}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=VRP}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {reference half of the pair} 1330 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MP3 W=160 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l26 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l27 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {mirror diode, low overdrive so that the pair keeps 0.2 V at 1.62 V} 1590 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=MP4 W=160 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l30 sig_type=std_logic lab=XREFP}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l31 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {mirror output} 1850 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MP5 W=160 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 330 0 0 {name=l34 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l35 sig_type=std_logic lab=XREFP}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {pass device, one mirror unit, so no systematic offset at the idle 200 uA of the ladder} 30 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 300 0 0 {name=RPZ W=2 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 270 0 0 {name=l37 sig_type=std_logic lab=XREFP}
C {devices/lab_pin.sym} 260 330 0 0 {name=l38 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 240 300 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {2.4 kohm, sets the gate node impedance at the crossover, gate pole well above it} 290 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 300 0 0 {name=MPZ W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 330 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 300 0 0 {name=l42 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 540 300 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {about 30 pF to VDD, zero near 2 MHz, below the crossover, short enough a time constant for the start-up} 550 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 300 0 0 {name=MNT W=960 L=2 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 330 0 0 {name=l45 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 760 300 0 0 {name=l46 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 800 300 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {tail, forty units for 400 uA, 0.4 V on it at 1.62 V} 810 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 300 0 0 {name=MN1 W=80 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l48 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l49 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l50 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l51 sig_type=std_logic lab=TN}
T {feedback half of the pair, body on the tail against the body effect, small so that its tail drags the reference pin little} 1070 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 300 0 0 {name=MN2 W=80 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l52 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l53 sig_type=std_logic lab=XREFN}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l54 sig_type=std_logic lab=VRN}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l55 sig_type=std_logic lab=TN}
T {reference half of the pair} 1330 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 300 0 0 {name=MN3 W=64 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l56 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l58 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {mirror diode, LVT so that the pair keeps its drain headroom at ff_hot} 1590 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 300 0 0 {name=MN4 W=64 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 270 0 0 {name=l60 sig_type=std_logic lab=XREFN}
C {devices/lab_pin.sym} 1840 330 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 300 0 0 {name=l62 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {mirror output} 1850 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MN5 W=64 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l64 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 20 630 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 sig_type=std_logic lab=XREFN}
C {devices/lab_pin.sym} 20 600 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {pass device, one mirror unit, so no systematic offset at the idle 200 uA of the ladder} 30 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 600 0 0 {name=RNZ W=2 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 570 0 0 {name=l68 sig_type=std_logic lab=XREFN}
C {devices/lab_pin.sym} 260 630 0 0 {name=l69 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 240 600 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {3.5 kohm, above RPZ because the PMOS pair has less gm, the small NMOS pass gate keeps its pole well above the crossover} 290 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 600 0 0 {name=MNZ W=700 L=4 nf=140 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 630 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 600 0 0 {name=l73 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 540 600 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {about 20 pF to VSS, zero near 2 MHz} 550 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MCT W=200 L=4 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l75 sig_type=std_logic lab=TC}
C {devices/lab_pin.sym} 800 630 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 600 0 0 {name=l77 sig_type=std_logic lab=IBANK}
C {devices/lab_pin.sym} 800 600 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {tail, twenty units for 200 uA, gm for the phase margin at ff_hot} 810 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 600 0 0 {name=MC1 W=80 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l79 sig_type=std_logic lab=DC}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l80 sig_type=std_logic lab=TC}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l81 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {feedback half of the pair, weak inversion leaves 0.25 V on the tail} 1070 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 600 0 0 {name=MC2 W=80 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l83 sig_type=std_logic lab=XVCM}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l84 sig_type=std_logic lab=TC}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l85 sig_type=std_logic lab=VRC}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {reference half of the pair} 1330 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 600 0 0 {name=MC3 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l88 sig_type=std_logic lab=DC}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l89 sig_type=std_logic lab=DC}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {mirror diode} 1590 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 600 0 0 {name=MC4 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l92 sig_type=std_logic lab=XVCM}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l93 sig_type=std_logic lab=DC}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l94 sig_type=std_logic lab=VDD}
T {mirror output} 1850 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MC5 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 930 0 0 {name=l96 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -20 900 0 0 {name=l97 sig_type=std_logic lab=XVCM}
C {devices/lab_pin.sym} 20 900 0 0 {name=l98 sig_type=std_logic lab=VDD}
T {pass device, one mirror unit for the 100 uA of the sink} 30 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 900 0 0 {name=MCS W=100 L=4 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 870 0 0 {name=l99 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 280 930 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 900 0 0 {name=l101 sig_type=std_logic lab=IBANK}
C {devices/lab_pin.sym} 280 900 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {fixed sink, 100 uA, lets VCM both source and sink column charge} 290 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 900 0 0 {name=RCZ W=2 L=23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 870 0 0 {name=l103 sig_type=std_logic lab=XVCM}
C {devices/lab_pin.sym} 520 930 0 0 {name=l104 sig_type=std_logic lab=ZC}
C {devices/lab_pin.sym} 500 900 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {4 kohm, sets the gate node impedance at the crossover} 550 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 900 0 0 {name=MCZ W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 930 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 900 0 0 {name=l108 sig_type=std_logic lab=ZC}
C {devices/lab_pin.sym} 800 900 0 0 {name=l109 sig_type=std_logic lab=VDD}
T {about 30 pF to VDD, zero near 1.3 MHz} 810 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 900 0 0 {name=RL1 W=4 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 870 0 0 {name=l110 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1040 930 0 0 {name=l111 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {500 ohm unit, 200 uA through 4 kohm, also the standing current of both pass devices} 1070 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 900 0 0 {name=RL2 W=4 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l113 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l114 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {500 ohm unit, 200 uA through 4 kohm, also the standing current of both pass devices} 1330 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 900 0 0 {name=RL3 W=4 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 870 0 0 {name=l116 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 1560 930 0 0 {name=l117 sig_type=std_logic lab=THH}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {500 ohm unit, 200 uA through 4 kohm, also the standing current of both pass devices} 1590 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 900 0 0 {name=RL4 W=4 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l119 sig_type=std_logic lab=THH}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l120 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1800 900 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {500 ohm unit, 200 uA through 4 kohm, also the standing current of both pass devices} 1850 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RL5 W=4 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l122 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l123 sig_type=std_logic lab=THL}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {500 ohm unit, 200 uA through 4 kohm, also the standing current of both pass devices} 30 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 1200 0 0 {name=RL6 W=4 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l125 sig_type=std_logic lab=THL}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l126 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {500 ohm unit, 200 uA through 4 kohm, also the standing current of both pass devices} 290 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1200 0 0 {name=RL7 W=4 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l128 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l129 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {500 ohm unit, 200 uA through 4 kohm, also the standing current of both pass devices} 550 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 1200 0 0 {name=RL8 W=4 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1170 0 0 {name=l131 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 780 1230 0 0 {name=l132 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {500 ohm unit, 200 uA through 4 kohm, also the standing current of both pass devices} 810 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1200 0 0 {name=CD1 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l134 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l135 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l136 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {between REFP and REFN, 0.8 V on the gate} 1070 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1200 0 0 {name=CD2 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l138 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l139 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l140 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l141 sig_type=std_logic lab=VSS}
T {between REFP and REFN, 0.8 V on the gate} 1330 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1200 0 0 {name=CD3 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l142 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1580 1230 0 0 {name=l143 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l144 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {between REFP and REFN, 0.8 V on the gate} 1590 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1200 0 0 {name=CD4 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 1170 0 0 {name=l146 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1840 1230 0 0 {name=l147 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l148 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1840 1200 0 0 {name=l149 sig_type=std_logic lab=VSS}
T {between REFP and REFN, 0.8 V on the gate} 1850 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=CD5 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l150 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l151 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l152 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l153 sig_type=std_logic lab=VSS}
T {between REFP and REFN, 0.8 V on the gate} 30 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1500 0 0 {name=CD6 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l154 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 280 1530 0 0 {name=l155 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 240 1500 0 0 {name=l156 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l157 sig_type=std_logic lab=VSS}
T {between REFP and REFN, 0.8 V on the gate} 290 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1500 0 0 {name=CD7 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l158 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l159 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l160 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l161 sig_type=std_logic lab=VSS}
T {between REFP and REFN, 0.8 V on the gate} 550 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1500 0 0 {name=CD8 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l162 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l163 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l164 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 800 1500 0 0 {name=l165 sig_type=std_logic lab=VSS}
T {between REFP and REFN, 0.8 V on the gate} 810 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1500 0 0 {name=CP1 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l168 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l169 sig_type=std_logic lab=VSS}
T {REFP to VSS} 1070 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1500 0 0 {name=CP2 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1470 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 1530 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l172 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1320 1500 0 0 {name=l173 sig_type=std_logic lab=VSS}
T {REFP to VSS} 1330 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1500 0 0 {name=CP3 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 1470 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 1530 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 1500 0 0 {name=l176 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l177 sig_type=std_logic lab=VSS}
T {REFP to VSS} 1590 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1500 0 0 {name=CP4 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 1470 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 1530 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 1500 0 0 {name=l180 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1840 1500 0 0 {name=l181 sig_type=std_logic lab=VSS}
T {REFP to VSS} 1850 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=CP5 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l184 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l185 sig_type=std_logic lab=VSS}
T {REFP to VSS} 30 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1800 0 0 {name=CP6 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1770 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1830 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 1800 0 0 {name=l188 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l189 sig_type=std_logic lab=VSS}
T {REFP to VSS} 290 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1800 0 0 {name=CN1 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1770 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l192 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 540 1800 0 0 {name=l193 sig_type=std_logic lab=VSS}
T {REFN to VSS, near threshold at 0.4 V, about 22 pF each} 550 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1800 0 0 {name=CN2 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 1800 0 0 {name=l196 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 800 1800 0 0 {name=l197 sig_type=std_logic lab=VSS}
T {REFN to VSS, near threshold at 0.4 V, about 22 pF each} 810 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1800 0 0 {name=CN3 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 1770 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1830 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l200 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l201 sig_type=std_logic lab=VSS}
T {REFN to VSS, near threshold at 0.4 V, about 22 pF each} 1070 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1800 0 0 {name=CN4 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1770 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 1830 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l204 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1320 1800 0 0 {name=l205 sig_type=std_logic lab=VSS}
T {REFN to VSS, near threshold at 0.4 V, about 22 pF each} 1330 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1800 0 0 {name=CN5 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 1770 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 1830 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 1800 0 0 {name=l208 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {REFN to VSS, near threshold at 0.4 V, about 22 pF each} 1590 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1800 0 0 {name=CN6 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 1770 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 1830 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 1800 0 0 {name=l212 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1840 1800 0 0 {name=l213 sig_type=std_logic lab=VSS}
T {REFN to VSS, near threshold at 0.4 V, about 22 pF each} 1850 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2100 0 0 {name=CC1 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l216 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l217 sig_type=std_logic lab=VSS}
T {VCM to VSS} 30 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2100 0 0 {name=CC2 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 2070 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 2130 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 2100 0 0 {name=l220 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l221 sig_type=std_logic lab=VSS}
T {VCM to VSS} 290 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2100 0 0 {name=CC3 W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2070 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 2130 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l224 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 540 2100 0 0 {name=l225 sig_type=std_logic lab=VSS}
T {VCM to VSS} 550 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2100 0 0 {name=CH W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 2100 0 0 {name=l228 sig_type=std_logic lab=THH}
C {devices/lab_pin.sym} 800 2100 0 0 {name=l229 sig_type=std_logic lab=VSS}
T {threshold tap, 27 ns through the ladder against comparator kickback} 810 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2100 0 0 {name=CL W=1000 L=4 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 2070 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 2130 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l232 sig_type=std_logic lab=THL}
C {devices/lab_pin.sym} 1060 2100 0 0 {name=l233 sig_type=std_logic lab=VSS}
T {threshold tap, 27 ns through the ladder against comparator kickback} 1070 2150 0 0 0.2 0.2 {}
T {generated by scripts/draft/leaf.tcl from scripts/draft/refbank.tcl} -400 -60 0 0 0.3 0.3 {}
