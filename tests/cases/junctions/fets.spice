* Two transistors and a resistor for the junction estimate
.subckt pair d g s b
XM1 na g1p tail vss sky130_fd_pr__nfet_01v8 L=0.25 W=80 nf=16 mult=1 m=1
XM7 out_n plg vdd bulk_n sky130_fd_pr__pfet_01v8 L=4 W=32 nf=4 mult=1 m=1
XMK k k vss vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 mult=1 m=1 ad=9 as=9 pd=9 ps=9
XR1 a b vss sky130_fd_pr__res_high_po_0p35 L=12 mult=1 m=1
.ends
