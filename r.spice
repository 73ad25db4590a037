* r, written by its Magic generator
.subckt r a_x p vss
Xa_0 p a_1 vss sky130_fd_pr__res_high_po_0p35 l=0.5
Xa_1 a_1 a_x vss sky130_fd_pr__res_high_po_0p35 l=0.5
.ends r
