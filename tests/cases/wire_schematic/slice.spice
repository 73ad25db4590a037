** small hierarchical netlist for the wiring tests
.subckt top vdd vss in out
xcore vdd vss in mid core
xdrive vdd vss mid out drive
.ends

.subckt core vdd vss in mid
XM1 mid in na vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ mult=1 m=1
XR1 na vss vss sky130_fd_pr__res_high_po_0p35 L=13 mult=1 m=1
.ends

.subckt drive vdd vss mid out
XM2 out mid aop vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
R1 aop vss 10k
.ends
