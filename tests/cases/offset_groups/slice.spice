* Made-up slice netlist for the group study
.subckt wurx_detector vdd vss out_p out_n
xcore vdd vss out_p out_n ed_core
xdac vdd vss trim_dac
.ends

.subckt ed_core vdd vss out_p out_n
XM3 na gqp out_n vss sky130_fd_pr__nfet_01v8 L=0.35 W=12 nf=2 mult=1 m=1
XM4 na gqn out_p vss sky130_fd_pr__nfet_01v8 L=0.35 W=12 nf=2 mult=1 m=1
XMBA pa gbp bls vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 mult=6 m=6
XRCMP out_p cm vss sky130_fd_pr__res_high_po_0p35 L=1000 mult=1 m=1
.ends

.subckt trim_dac vdd vss
XMU0 t0 iref vss vss sky130_fd_pr__nfet_01v8 L=16 W=1.0 nf=1 mult=1 m=1
.ends
