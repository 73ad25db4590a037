[[net]]
cell = "bias"
net = "na"
cap_ff = 15
reason = "no such cell"
