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
L 4 -80 150 80 150 {}
L 4 -80 -10 -80 150 {}
L 4 80 -10 80 150 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VRP dir=in}
T {VRP} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VRN dir=in}
T {VRN} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VRC dir=in}
T {VRC} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=IBANK dir=in}
T {IBANK} -75 64 0 0 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=REFP dir=out}
T {REFP} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=REFN dir=out}
T {REFN} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=VCM dir=out}
T {VCM} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=THH dir=out}
T {THH} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=THL dir=out}
T {THL} 75 84 0 1 0.2 0.2 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=VDD dir=inout}
T {VDD} 75 104 0 1 0.2 0.2 {}
L 4 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=VSS dir=inout}
T {VSS} 75 124 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 160 0 0 0.2 0.2 {}
