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

* Copies of CP1 and CAP (core_cc_w by core_cc_l) and CPQ (drive_cq_w by drive_cq_l)
* Each copy's gate carries the AC probe and its well is held, so the well source reads the current.
vgate_1 copy_g1 0 dc {vdd} ac 1
vwell_1 copy_w1 0 0
xcopy_1 copy_w1 copy_g1 copy_w1 copy_w1 sky130_fd_pr__pfet_01v8 L=20 W=10 nf=1 mult=1 m=1
vgate_a copy_ga 0 dc {vdd} ac 1
vwell_a copy_wa 0 0
xcopy_a copy_wa copy_ga copy_wa copy_wa sky130_fd_pr__pfet_01v8 L=20 W=10 nf=1 mult=1 m=1
vgate_q copy_gq 0 dc {vdd} ac 1
vwell_q copy_wq 0 0
xcopy_q copy_wq copy_gq copy_wq copy_wq sky130_fd_pr__pfet_01v8 L=10 W=5 nf=1 mult=1 m=1

.control
set num_threads=1

* Read gate and well levels of the couplers in the slice
op
let gate_1 = v(rf_p)
let well_1 = v(xdut.xcore.g1p)
let gate_a = v(rf_p)
let well_a = v(xdut.xdrive.agp)
let gate_q = v(xdut.gqp)
let well_q = v(xdut.xdrive.aop)
let v1_gw = gate_1 - well_1
let va_gw = gate_a - well_a
let vq_gw = gate_q - well_q
print gate_1 well_1 gate_a well_a gate_q well_q
print v1_gw va_gw vq_gw

* Bias the copies at those levels
alter vgate_1 dc = gate_1
alter vwell_1 dc = well_1
alter vgate_a dc = gate_a
alter vwell_a dc = well_a
alter vgate_q dc = gate_q
alter vwell_q dc = well_q

* Read each copy's capacitance, and the swing that rf_p gives the gates behind the couplers.
* rf_p reaches the quad at gqn, through MAP and CNQ, so ratio_q is a gain and may exceed 1.
ac lin 1 405meg 405meg
let ratio_1 = mag(v(xdut.xcore.g1p))
let ratio_a = mag(v(xdut.xdrive.agp))
let ratio_q = mag(v(xdut.gqn))
let c1_ff = 1e15 * imag(i(vwell_1)) / (2 * pi * 405e6)
let ca_ff = 1e15 * imag(i(vwell_a)) / (2 * pi * 405e6)
let cq_ff = 1e15 * imag(i(vwell_q)) / (2 * pi * 405e6)
print ratio_1 ratio_a ratio_q
print c1_ff ca_ff cq_ff

* Read the load on rf_p driven alone with rf_n held, as a capacitance and a parallel resistance
let cin_rf_ff = -1e15 * imag(i(vrf_p)) / (2 * pi * 405e6)
let rin_rf_kohm = -1e-3 / real(i(vrf_p))
print cin_rf_ff rin_rf_kohm
.endc

.end
