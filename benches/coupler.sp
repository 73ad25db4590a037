Coupling capacitor probe at 405 MHz

.param vdd=1.8

* Bias each probe at the level of the node it couples into: the input pair's gates
* near 1.0 V and the quad's gates near 1.15 V, with the gate on the RF input at vdd.
* The device is the coupler of design/sizes.tcl (core_cc_w by core_cc_l).
vrf rf 0 dc {vdd} ac 1
vb1 g1 0 0.97
vb2 gq 0 1.15
xc1 g1 rf g1 g1 sky130_fd_pr__pfet_01v8 L=20 W=10 nf=1 mult=1 m=1
xcq gq rf gq gq sky130_fd_pr__pfet_01v8 L=20 W=10 nf=1 mult=1 m=1

.control
set num_threads=1
op
ac lin 1 405meg 405meg

* Split the probe current between the two devices by their own branch currents
let c1_ff = 1e15 * imag(i(vb1)) / (2 * pi * 405e6)
let cq_ff = 1e15 * imag(i(vb2)) / (2 * pi * 405e6)
let c1_ff_per_um2 = c1_ff / 200
let cq_ff_per_um2 = cq_ff / 200
print c1_ff cq_ff c1_ff_per_um2 cq_ff_per_um2
.endc

.end
