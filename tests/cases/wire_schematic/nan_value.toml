[[net]]
cell = "core"
net = "na"
cap_ff = nan
reason = "not finite"
