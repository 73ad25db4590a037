* A slice netlist with the core and bias as empty subcircuits
.subckt ed_core a b
.ends
.subckt ed_bias a b
.ends
