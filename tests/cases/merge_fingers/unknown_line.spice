* an element the merge does not know
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
D0 a vss diode
.ends cell
