[[net]]
cell = "core"
net = "aop"
cap_ff = 15
reason = "aop lives in drive, not in core"
