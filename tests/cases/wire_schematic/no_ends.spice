** the cell never ends
.subckt core vdd vss in mid
XM1 mid in na vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
