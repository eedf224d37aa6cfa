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
L 4 -80 510 80 510 {}
L 4 -80 -10 -80 510 {}
L 4 80 -10 80 510 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=CLK dir=in}
T {CLK} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=RST1 dir=in}
T {RST1} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=RST2 dir=in}
T {RST2} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=MASK1 dir=in}
T {MASK1} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=MASK2 dir=in}
T {MASK2} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=RST3 dir=in}
T {RST3} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=MASK3 dir=in}
T {MASK3} -75 124 0 0 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=P1 dir=out}
T {P1} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=P1B dir=out}
T {P1B} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=P2 dir=out}
T {P2} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=P2B dir=out}
T {P2B} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=P1E dir=out}
T {P1E} 75 84 0 1 0.2 0.2 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=P1EB dir=out}
T {P1EB} 75 104 0 1 0.2 0.2 {}
L 4 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=P2E dir=out}
T {P2E} 75 124 0 1 0.2 0.2 {}
L 4 80 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=P2EB dir=out}
T {P2EB} 75 144 0 1 0.2 0.2 {}
L 4 80 170 100 170 {}
B 5 97.5 167.5 102.5 172.5 {name=CKC dir=out}
T {CKC} 75 164 0 1 0.2 0.2 {}
L 4 80 190 100 190 {}
B 5 97.5 187.5 102.5 192.5 {name=R1 dir=out}
T {R1} 75 184 0 1 0.2 0.2 {}
L 4 80 210 100 210 {}
B 5 97.5 207.5 102.5 212.5 {name=R1B dir=out}
T {R1B} 75 204 0 1 0.2 0.2 {}
L 4 80 230 100 230 {}
B 5 97.5 227.5 102.5 232.5 {name=R2 dir=out}
T {R2} 75 224 0 1 0.2 0.2 {}
L 4 80 250 100 250 {}
B 5 97.5 247.5 102.5 252.5 {name=R2B dir=out}
T {R2B} 75 244 0 1 0.2 0.2 {}
L 4 80 270 100 270 {}
B 5 97.5 267.5 102.5 272.5 {name=R3 dir=out}
T {R3} 75 264 0 1 0.2 0.2 {}
L 4 80 290 100 290 {}
B 5 97.5 287.5 102.5 292.5 {name=R3B dir=out}
T {R3B} 75 284 0 1 0.2 0.2 {}
L 4 80 310 100 310 {}
B 5 97.5 307.5 102.5 312.5 {name=M1 dir=out}
T {M1} 75 304 0 1 0.2 0.2 {}
L 4 80 330 100 330 {}
B 5 97.5 327.5 102.5 332.5 {name=M1B dir=out}
T {M1B} 75 324 0 1 0.2 0.2 {}
L 4 80 350 100 350 {}
B 5 97.5 347.5 102.5 352.5 {name=M2 dir=out}
T {M2} 75 344 0 1 0.2 0.2 {}
L 4 80 370 100 370 {}
B 5 97.5 367.5 102.5 372.5 {name=M2B dir=out}
T {M2B} 75 364 0 1 0.2 0.2 {}
L 4 80 390 100 390 {}
B 5 97.5 387.5 102.5 392.5 {name=M3 dir=out}
T {M3} 75 384 0 1 0.2 0.2 {}
L 4 80 410 100 410 {}
B 5 97.5 407.5 102.5 412.5 {name=M3B dir=out}
T {M3B} 75 404 0 1 0.2 0.2 {}
L 4 80 430 100 430 {}
B 5 97.5 427.5 102.5 432.5 {name=MD3 dir=out}
T {MD3} 75 424 0 1 0.2 0.2 {}
L 4 80 450 100 450 {}
B 5 97.5 447.5 102.5 452.5 {name=MD3B dir=out}
T {MD3B} 75 444 0 1 0.2 0.2 {}
L 4 80 470 100 470 {}
B 5 97.5 467.5 102.5 472.5 {name=VDD dir=inout}
T {VDD} 75 464 0 1 0.2 0.2 {}
L 4 80 490 100 490 {}
B 5 97.5 487.5 102.5 492.5 {name=VSS dir=inout}
T {VSS} 75 484 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 520 0 0 0.2 0.2 {}
