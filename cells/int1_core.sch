v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VINP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VINN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=TOPP}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=TOPN}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VGP}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VGN}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=GATEP}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=GATEN}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=V1P}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=V1N}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=CMC}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=CMGATE}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=VBN}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=VCM}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=IB}
C {devices/ipin.sym} -400 600 0 0 {name=p16 lab=P1}
C {devices/ipin.sym} -400 640 0 0 {name=p17 lab=P1B}
C {devices/ipin.sym} -400 680 0 0 {name=p18 lab=P2}
C {devices/ipin.sym} -400 720 0 0 {name=p19 lab=P2B}
C {devices/iopin.sym} -400 760 0 0 {name=p20 lab=VDD}
C {devices/iopin.sym} -400 800 0 0 {name=p21 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB0 W=24 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {bias diode, 10 uA unit at about 0.17 V overdrive} 30 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MB1 W=24 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {one unit into the sink reference} 290 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MB2 W=6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {sink reference, density of the sinks} 550 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MB3 W=24 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {one unit into the NMOS cascode bias} 810 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=RB1 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l17 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l18 sig_type=std_logic lab=NCD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {35 kohm, 0.35 V on the sink drains} 1070 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MB4 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l20 sig_type=std_logic lab=NCD}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=NCD}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {density of the NMOS cascodes} 1330 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MB5 W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l25 sig_type=std_logic lab=PCD}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=PCD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l27 sig_type=std_logic lab=VDD}
T {density of the PMOS cascodes} 1590 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 0 0 0 {name=RB2 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l28 sig_type=std_logic lab=PCD}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l29 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {30 kohm, 0.3 V on the top sources for output swing} 1850 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MB6 W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l31 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 330 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l33 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 20 300 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {copy of the fixed-sink reference, 10 uA} 30 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 300 0 0 {name=MB7 W=24 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 330 0 0 {name=l36 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 240 300 0 0 {name=l37 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 280 300 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {one unit into the fixed-sink reference} 290 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=MB8 W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l39 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 540 330 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 300 0 0 {name=l41 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 540 300 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {fixed-sink reference, long for matching, 0.2 V overdrive for headroom} 550 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 300 0 0 {name=MT W=384 L=2 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 330 0 0 {name=l44 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 760 300 0 0 {name=l45 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 800 300 0 0 {name=l46 sig_type=std_logic lab=VDD}
T {tail, sixteen units for 160 uA} 810 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 300 0 0 {name=MP1 W=320 L=1 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l47 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l48 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l49 sig_type=std_logic lab=GATEN}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l50 sig_type=std_logic lab=TAIL}
T {input pair, area for 0.7 mV offset sigma} 1070 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 300 0 0 {name=MP2 W=320 L=1 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l51 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l52 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l53 sig_type=std_logic lab=GATEP}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l54 sig_type=std_logic lab=TAIL}
T {input pair, area for 0.7 mV offset sigma} 1330 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=MS1 W=99 L=4 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l55 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l57 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {fixed sink, 100 uA so that MK carries one unit at VCM} 1590 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 300 0 0 {name=MS2 W=99 L=4 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 270 0 0 {name=l59 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1840 330 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 300 0 0 {name=l61 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {fixed sink, 100 uA so that MK carries one unit at VCM} 1850 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MK1 W=6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l63 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 20 630 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l65 sig_type=std_logic lab=CMGATE}
C {devices/lab_pin.sym} 20 600 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {common-mode sink, one unit, small gate for the CMFB} 30 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MK2 W=6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 0 {name=l67 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 280 630 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 600 0 0 {name=l69 sig_type=std_logic lab=CMGATE}
C {devices/lab_pin.sym} 280 600 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {common-mode sink, one unit, small gate for the CMFB} 290 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 600 0 0 {name=MC1 W=30 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l71 sig_type=std_logic lab=V1N}
C {devices/lab_pin.sym} 540 630 0 0 {name=l72 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 500 600 0 0 {name=l73 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 540 600 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {NMOS cascode, wide for output swing} 550 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 600 0 0 {name=MC2 W=30 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l75 sig_type=std_logic lab=V1P}
C {devices/lab_pin.sym} 800 630 0 0 {name=l76 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 760 600 0 0 {name=l77 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 800 600 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {NMOS cascode, wide for output swing} 810 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 600 0 0 {name=MU1 W=72 L=2 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l80 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l81 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {top source, three units for 30 uA} 1070 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 600 0 0 {name=MU2 W=72 L=2 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l84 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l85 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {top source, three units for 30 uA} 1330 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 600 0 0 {name=MPC1 W=60 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l87 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l88 sig_type=std_logic lab=V1N}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l89 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {PMOS cascode, wide for output swing} 1590 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 600 0 0 {name=MPC2 W=60 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l91 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l92 sig_type=std_logic lab=V1P}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l93 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l94 sig_type=std_logic lab=VDD}
T {PMOS cascode, wide for output swing} 1850 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CCP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l95 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 0 930 0 0 {name=l96 sig_type=std_logic lab=V1P}
T {sensing, about 57 fF against 130 fF of sink gates} 30 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 900 0 0 {name=CCN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 870 0 0 {name=l97 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 260 930 0 0 {name=l98 sig_type=std_logic lab=V1N}
T {sensing, about 57 fF against 130 fF of sink gates} 290 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 900 0 0 {name=CSP model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 0 {name=l99 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 520 930 0 0 {name=l100 sig_type=std_logic lab=AP}
T {refresh, about 23 fF, 0.3 of the error a cycle} 550 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 900 0 0 {name=CSN model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 870 0 0 {name=l101 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 780 930 0 0 {name=l102 sig_type=std_logic lab=AN}
T {refresh, about 23 fF, 0.3 of the error a cycle} 810 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 900 0 0 {name=S1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l103 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l104 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l105 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {minimum LVT gate, 23 fF settles in well under a phase} 1070 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 900 0 0 {name=S1P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l107 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l108 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l109 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 1320 900 0 0 {name=l110 sig_type=std_logic lab=VDD}
T {narrow LVT gate, channel charge near that of the NMOS half} 1330 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 900 0 0 {name=S2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 870 0 0 {name=l111 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l112 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l113 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {minimum LVT gate, 23 fF settles in well under a phase} 1590 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 900 0 0 {name=S2P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 870 0 0 {name=l115 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1840 930 0 0 {name=l116 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1800 900 0 0 {name=l117 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 1840 900 0 0 {name=l118 sig_type=std_logic lab=VDD}
T {narrow LVT gate, channel charge near that of the NMOS half} 1850 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=S3N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l119 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l120 sig_type=std_logic lab=V1P}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l121 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {minimum LVT gate, 23 fF settles in well under a phase} 30 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1200 0 0 {name=S3P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l123 sig_type=std_logic lab=V1P}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l124 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l125 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l126 sig_type=std_logic lab=VDD}
T {narrow LVT gate, channel charge near that of the NMOS half} 290 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1200 0 0 {name=S4N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l127 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l128 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l129 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {minimum LVT gate, 23 fF settles in well under a phase} 550 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1200 0 0 {name=S4P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l131 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l132 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l133 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {narrow LVT gate, channel charge near that of the NMOS half} 810 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1200 0 0 {name=S5N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l135 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l136 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l137 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {minimum LVT gate, 23 fF settles in well under a phase} 1070 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1200 0 0 {name=S5P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l139 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l140 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l141 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l142 sig_type=std_logic lab=VDD}
T {narrow LVT gate, channel charge near that of the NMOS half} 1330 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1200 0 0 {name=S6N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l143 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1580 1230 0 0 {name=l144 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l145 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {minimum LVT gate, 23 fF settles in well under a phase} 1590 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1200 0 0 {name=S6P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 1170 0 0 {name=l147 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1840 1230 0 0 {name=l148 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l149 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 1840 1200 0 0 {name=l150 sig_type=std_logic lab=VDD}
T {narrow LVT gate, channel charge near that of the NMOS half} 1850 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=S7N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l151 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l152 sig_type=std_logic lab=V1N}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l153 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {minimum LVT gate, 23 fF settles in well under a phase} 30 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1500 0 0 {name=S7P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l155 sig_type=std_logic lab=V1N}
C {devices/lab_pin.sym} 280 1530 0 0 {name=l156 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 240 1500 0 0 {name=l157 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l158 sig_type=std_logic lab=VDD}
T {narrow LVT gate, channel charge near that of the NMOS half} 290 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1500 0 0 {name=S8N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l159 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l160 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l161 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {minimum LVT gate, 23 fF settles in well under a phase} 550 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1500 0 0 {name=S8P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l163 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l164 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l165 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 800 1500 0 0 {name=l166 sig_type=std_logic lab=VDD}
T {narrow LVT gate, channel charge near that of the NMOS half} 810 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1500 0 0 {name=CS1P1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1470 0 0 {name=l167 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 1040 1530 0 0 {name=l168 sig_type=std_logic lab=VINP}
T {sampling, 50 fF unit, the unit of Cf1 for an exact ratio} 1070 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1500 0 0 {name=CS1N1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1470 0 0 {name=l169 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 1300 1530 0 0 {name=l170 sig_type=std_logic lab=VINN}
T {sampling, 50 fF unit, the unit of Cf1 for an exact ratio} 1330 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1500 0 0 {name=CS1P2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1470 0 0 {name=l171 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 1560 1530 0 0 {name=l172 sig_type=std_logic lab=VINP}
T {sampling, 50 fF unit, the unit of Cf1 for an exact ratio} 1590 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1500 0 0 {name=CS1N2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l173 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l174 sig_type=std_logic lab=VINN}
T {sampling, 50 fF unit, the unit of Cf1 for an exact ratio} 1850 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CS1P3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l175 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l176 sig_type=std_logic lab=VINP}
T {sampling, 50 fF unit, the unit of Cf1 for an exact ratio} 30 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1800 0 0 {name=CS1N3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1770 0 0 {name=l177 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 260 1830 0 0 {name=l178 sig_type=std_logic lab=VINN}
T {sampling, 50 fF unit, the unit of Cf1 for an exact ratio} 290 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1800 0 0 {name=CS1P4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1770 0 0 {name=l179 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 520 1830 0 0 {name=l180 sig_type=std_logic lab=VINP}
T {sampling, 50 fF unit, the unit of Cf1 for an exact ratio} 550 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1800 0 0 {name=CS1N4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1770 0 0 {name=l181 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 780 1830 0 0 {name=l182 sig_type=std_logic lab=VINN}
T {sampling, 50 fF unit, the unit of Cf1 for an exact ratio} 810 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1800 0 0 {name=CF1P1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1770 0 0 {name=l183 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1040 1830 0 0 {name=l184 sig_type=std_logic lab=V1P}
T {integrating, 50 fF unit} 1070 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1800 0 0 {name=CF1N1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1770 0 0 {name=l185 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1300 1830 0 0 {name=l186 sig_type=std_logic lab=V1N}
T {integrating, 50 fF unit} 1330 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1800 0 0 {name=CF1P2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1770 0 0 {name=l187 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1560 1830 0 0 {name=l188 sig_type=std_logic lab=V1P}
T {integrating, 50 fF unit} 1590 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1800 0 0 {name=CF1N2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l189 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l190 sig_type=std_logic lab=V1N}
T {integrating, 50 fF unit} 1850 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=CF1P3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l191 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l192 sig_type=std_logic lab=V1P}
T {integrating, 50 fF unit} 30 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2100 0 0 {name=CF1N3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 2070 0 0 {name=l193 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 260 2130 0 0 {name=l194 sig_type=std_logic lab=V1N}
T {integrating, 50 fF unit} 290 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2100 0 0 {name=CF1P4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2070 0 0 {name=l195 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 520 2130 0 0 {name=l196 sig_type=std_logic lab=V1P}
T {integrating, 50 fF unit} 550 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2100 0 0 {name=CF1N4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 2070 0 0 {name=l197 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 780 2130 0 0 {name=l198 sig_type=std_logic lab=V1N}
T {integrating, 50 fF unit} 810 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2100 0 0 {name=CF1P5 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2070 0 0 {name=l199 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1040 2130 0 0 {name=l200 sig_type=std_logic lab=V1P}
T {integrating, 50 fF unit} 1070 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2100 0 0 {name=CF1N5 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2070 0 0 {name=l201 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1300 2130 0 0 {name=l202 sig_type=std_logic lab=V1N}
T {integrating, 50 fF unit} 1330 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2100 0 0 {name=CF1P6 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 2070 0 0 {name=l203 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1560 2130 0 0 {name=l204 sig_type=std_logic lab=V1P}
T {integrating, 50 fF unit} 1590 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 2100 0 0 {name=CF1N6 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l205 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l206 sig_type=std_logic lab=V1N}
T {integrating, 50 fF unit} 1850 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=CF1P7 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l207 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l208 sig_type=std_logic lab=V1P}
T {integrating, 50 fF unit} 30 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2400 0 0 {name=CF1N7 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 2370 0 0 {name=l209 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 260 2430 0 0 {name=l210 sig_type=std_logic lab=V1N}
T {integrating, 50 fF unit} 290 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2400 0 0 {name=CF1P8 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2370 0 0 {name=l211 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 520 2430 0 0 {name=l212 sig_type=std_logic lab=V1P}
T {integrating, 50 fF unit} 550 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2400 0 0 {name=CF1N8 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 2370 0 0 {name=l213 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 780 2430 0 0 {name=l214 sig_type=std_logic lab=V1N}
T {integrating, 50 fF unit} 810 2450 0 0 0.2 0.2 {}
T {generated by scripts/draft/leaf.tcl from scripts/draft/int1_core.tcl} -400 -60 0 0 0.3 0.3 {}
