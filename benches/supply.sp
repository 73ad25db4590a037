Detector supply current

.param vdd=1.8

* Supply, enable and code 32, no tone
* The reference comes from a supply of its own, so vsupply carries only the vdd pin.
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

xdut vdd 0 rf_p rf_n en trim0 trim1 trim2 trim3 trim4 trim5 ibias out_p out_n wurx_detector
cload_p out_p 0 50f
cload_n out_n 0 50f

.control
set num_threads=1

* Measure enabled
op
let idd_ua = -1e6 * i(vsupply)
let out_cm_v = (v(out_p) + v(out_n)) / 2
let cm_ratio = out_cm_v / @vsupply[dc]
print idd_ua
print out_cm_v
print cm_ratio

* Measure asleep
alter ven dc = 0
op
let idd_sleep_ua = -1e6 * i(vsupply)
print idd_sleep_ua
.endc

.end
