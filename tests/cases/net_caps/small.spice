* Hand-made extracted netlist for the wiring sum
.subckt small a b c vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a vss 2e-15
C1 vss a 1.5f
C2 a b 0.75f
C3 b c 3.0e-15
C4 c a 4e-15
.ends
