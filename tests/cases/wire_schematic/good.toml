# na and aop live in their cells, out at the top
[[net]]
cell = "core"
net = "na"
cap_ff = 15
reason = "test"

[[net]]
cell = "drive"
net = "aop"
cap_ff = 29.5
reason = "test"

[[net]]
cell = "top"
net = "out"
cap_ff = 0
reason = "test"
