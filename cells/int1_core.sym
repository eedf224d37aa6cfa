v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 270 80 270 {}
L 4 -80 -10 -80 270 {}
L 4 80 -10 80 270 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VINP dir=inout}
T {VINP} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=VINN dir=inout}
T {VINN} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=TOPP dir=inout}
T {TOPP} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=TOPN dir=inout}
T {TOPN} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=VGP dir=inout}
T {VGP} 75 84 0 1 0.2 0.2 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=VGN dir=inout}
T {VGN} 75 104 0 1 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=GATEP dir=in}
T {GATEP} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=GATEN dir=in}
T {GATEN} -75 24 0 0 0.2 0.2 {}
L 4 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=V1P dir=out}
T {V1P} 75 124 0 1 0.2 0.2 {}
L 4 80 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=V1N dir=out}
T {V1N} 75 144 0 1 0.2 0.2 {}
L 4 80 170 100 170 {}
B 5 97.5 167.5 102.5 172.5 {name=CMC dir=out}
T {CMC} 75 164 0 1 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=CMGATE dir=in}
T {CMGATE} -75 44 0 0 0.2 0.2 {}
L 4 80 190 100 190 {}
B 5 97.5 187.5 102.5 192.5 {name=VBN dir=out}
T {VBN} 75 184 0 1 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VCM dir=in}
T {VCM} -75 64 0 0 0.2 0.2 {}
L 4 80 210 100 210 {}
B 5 97.5 207.5 102.5 212.5 {name=IB dir=inout}
T {IB} 75 204 0 1 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=P1 dir=in}
T {P1} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=P1B dir=in}
T {P1B} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=P2 dir=in}
T {P2} -75 124 0 0 0.2 0.2 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=P2B dir=in}
T {P2B} -75 144 0 0 0.2 0.2 {}
L 4 80 230 100 230 {}
B 5 97.5 227.5 102.5 232.5 {name=VDD dir=inout}
T {VDD} 75 224 0 1 0.2 0.2 {}
L 4 80 250 100 250 {}
B 5 97.5 247.5 102.5 252.5 {name=VSS dir=inout}
T {VSS} 75 244 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 280 0 0 0.2 0.2 {}
