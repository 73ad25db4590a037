[[net]]
cell = "core"
net = "na"
cap_ff = "15f"
reason = "a string, not a number"
