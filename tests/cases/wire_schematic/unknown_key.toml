[[net]]
cell = "core"
net = "na"
cap_ff = 15
cap_pf = 0.015
reason = "two values"
