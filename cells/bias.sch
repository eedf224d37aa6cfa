v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IBIAS}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=IB1}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=IB2}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=IB3}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=ON3}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=VCMI}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input diode, long for mirror accuracy} 30 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MN1 W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=IB1}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {10 uA into the ota1 bias diode} 290 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MN2 W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=IB2}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {10 uA into the ota2 bias diode} 550 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MN4 W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {10 uA for the ota3 bias diode} 810 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MS3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=IB3}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=ON3}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {stage-3 enable, a few tens of mV at 10 uA} 1070 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MU3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=IB3}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=ON3}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {holds the ota3 mirrors off while ON3 is low} 1330 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MN3 W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l27 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {10 uA into the local PMOS diode} 1590 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=MP0 W=16 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l30 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l31 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {local PMOS diode, same unit as the OTAs} 1850 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MP1 W=16 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 330 0 0 {name=l34 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} -20 300 0 0 {name=l35 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {10 uA into the common-mode resistor} 30 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 300 0 0 {name=RV W=0.35 L=37 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 270 0 0 {name=l37 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 260 330 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 300 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {40 kohm, 0.4 V at 10 uA} 290 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 300 0 0 {name=CV1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l40 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 520 330 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {about 1 pF decoupling against the top-plate charge} 550 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 300 0 0 {name=CV2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 270 0 0 {name=l42 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 780 330 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {about 1 pF decoupling against the top-plate charge} 810 350 0 0 0.2 0.2 {}
T {generated by scripts/draft/leaf.tcl from scripts/draft/bias.tcl} -400 -60 0 0 0.3 0.3 {}
