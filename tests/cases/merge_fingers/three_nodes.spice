* a transistor line that lost its bulk
.subckt cell a b g
X0 a g b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
.ends cell
