** a cell without vss
.subckt core vdd gnd in mid
XM1 mid in na gnd sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
.ends
