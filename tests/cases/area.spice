* two-level netlist of known device area
.subckt pair A B VDD VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 m=1
XM2 B A VDD VDD sky130_fd_pr__pfet_01v8
+ L=1 W=3 m=2 $ 6 um2
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=5 L=4 MF=1 m=1
.ends
.subckt top A B VDD VSS
xleft A B VDD VSS pair
xright B A VDD VSS pair m=3
cwire A VSS 10f
.ends
