Bandwidth cross-check with an amplitude-modulated tone

.param vdd=1.8
.param vin=0.01 fin=405meg depth=0.2
.param fm=0.8meg
.csparam fm_hz={fm}

* Supply, enable and code 32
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

* Modulate the 10 mV tone by 20 % at fm
vmod env 0 sin(0 1 {fm})
brf_p rf_p 0 v = {vdd} + 0.5 * {vin} * (1 + {depth} * v(env)) * sin(2 * pi * {fin} * time)
brf_n rf_n 0 v = {vdd} - 0.5 * {vin} * (1 + {depth} * v(env)) * sin(2 * pi * {fin} * time)

xdut vdd 0 rf_p rf_n en trim0 trim1 trim2 trim3 trim4 trim5 ibias out_p out_n wurx_detector
cload_p out_p 0 50f
cload_n out_n 0 50f

.control
set num_threads=1

* Keep the last four modulation periods, after the output has settled
let t_stop = 300e-9 + 4 / fm_hz
let t_start = 300e-9
tran 50p $&t_stop $&t_start 50p
let vd = v(out_p) - v(out_n)
linearize vd
fourier $&fm_hz vd
.endc

.end
