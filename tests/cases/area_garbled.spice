.subckt odd A B
XM1 A B B B sky130_fd_pr__nfet_01v8 L=0.5 W={w}
.ends
