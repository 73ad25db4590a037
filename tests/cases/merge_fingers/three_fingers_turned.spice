* the fingers of three_fingers.spice with the turned one first
.subckt cell a b g vss
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=3 ps=8 w=2 l=0.5
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=5 as=0.25 ps=1 w=2 l=0.5
Cw0 a vss 1.5e-15
.ends cell
