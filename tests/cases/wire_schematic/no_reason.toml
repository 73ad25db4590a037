[[net]]
cell = "core"
net = "na"
cap_ff = 15
