* shorted dummies whose junctions sit on one net, with scaled values and a unit count
.subckt cell vss
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=1.4k ps=2.6k w=1 l=1
X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=1 mult=2 m=2
.ends cell
