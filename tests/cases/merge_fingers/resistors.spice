* two parallel resistor strips, one turned round, a third on another body and a dummy pair
.subckt cell a b vss vdd
X0 a b vss sky130_fd_pr__res_high_po_0p35 l=12
X1 b a vss sky130_fd_pr__res_high_po_0p35 l=12
X2 a b vdd sky130_fd_pr__res_high_po_0p35 l=12
X3 vss vss vss sky130_fd_pr__res_high_po_0p35 l=2.66
X4 vss vss vss sky130_fd_pr__res_high_po_0p35 l=2.66
Rtie0 a a_1 1m
.ends cell
