[[net]]
cell = "core"
net = "na"
cap_ff = 15
reason = "first"

[[net]]
cell = "core"
net = "NA"
cap_ff = 10
reason = "second, in other case"
