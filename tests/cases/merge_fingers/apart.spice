* fingers that differ in one of width, length, model, gate or bulk each stay apart
.subckt cell a b g h vss vdd
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2.5 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.6
X3 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X4 a h b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X5 a g b vdd sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X6 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
.ends cell
