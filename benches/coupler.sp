Coupling capacitor probe at 405 MHz

.param vdd=1.8

* Supply, enable and code 32; the AC probe drives rf_p alone
vsupply vdd 0 {vdd}
vref_supply vdd_ref 0 {vdd}
iref vdd_ref ibias 5u
ven en 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}
vrf_p rf_p 0 dc {vdd} ac 1
vrf_n rf_n 0 {vdd}

xdut vdd 0 rf_p rf_n en trim0 trim1 trim2 trim3 trim4 trim5 ibias out_p out_n wurx_detector
cload_p out_p 0 50f
cload_n out_n 0 50f

* Copy the two couplers (core_cc_w by core_cc_l in design/sizes.tcl) outside the slice,
* each biased at its own node's level, to read the capacitance itself
vcopy_rf copy_rf 0 dc {vdd} ac 1
vcopy_1 copy_g1 0 0
vcopy_q copy_gq 0 0
xcopy_1 copy_g1 copy_rf copy_g1 copy_g1 sky130_fd_pr__pfet_01v8 L=20 W=10 nf=1 mult=1 m=1
xcopy_q copy_gq copy_rf copy_gq copy_gq sky130_fd_pr__pfet_01v8 L=20 W=10 nf=1 mult=1 m=1

.control
set num_threads=1

* Bias the copies at the slice's own gate levels
op
let level_1 = v(xdut.xcore.g1p)
let level_q = v(xdut.xcore.gqp)
alter vcopy_1 dc = level_1
alter vcopy_q dc = level_q
print level_1 level_q

ac lin 1 405meg 405meg
let ratio_1 = mag(v(xdut.xcore.g1p))
let ratio_q = mag(v(xdut.xcore.gqp))
let c1_ff = 1e15 * imag(i(vcopy_1)) / (2 * pi * 405e6)
let cq_ff = 1e15 * imag(i(vcopy_q)) / (2 * pi * 405e6)
print ratio_1 ratio_q c1_ff cq_ff
.endc

.end
