[[net]]
cell = "core"
net = "na"
cap_ff = -0.5
reason = "just below zero"
