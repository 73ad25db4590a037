Core output capacitance by admittance and by bandwidth

.param vdd=1.8

* Supply, enable and code 32, no tone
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
vrf_p rf_p 0 {vdd}
vrf_n rf_n 0 {vdd}

* Inject opposite currents, so each output sees its differential-mode load; no load capacitor
iinj_p 0 out_p dc 0 ac 1
iinj_n 0 out_n dc 0 ac -1

xdut vdd 0 rf_p rf_n en trim0 trim1 trim2 trim3 trim4 trim5 ibias out_p out_n wurx_detector

.control
set num_threads=1
op

* Take the capacitance from the admittance well above the output pole
ac lin 1 20meg 20meg
let c_p_ff = imag(1 / v(out_p)) / (2 * pi * 20e6) * 1e15
let c_n_ff = imag(-1 / v(out_n)) / (2 * pi * 20e6) * 1e15
print c_p_ff c_n_ff

* Take it again from the pole, 1 / (2 pi Ro f3db)
ac dec 50 10k 1g
let z = mag(v(out_p))
let z_low = z[0]
meas ac f3db when z = z_low/sqrt(2) fall=1
let ro_kohm = z_low / 1e3
let c_pole_ff = 1 / (2 * pi * z_low * f3db) * 1e15
print ro_kohm c_pole_ff
.endc

.end
