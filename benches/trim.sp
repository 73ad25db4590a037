Detector output offset at every trim code

.param vdd=1.8

* Supply and enable, no tone
vsupply vdd 0 {vdd}
vref_supply vdd_ref 0 {vdd}
iref vdd_ref ibias 5u
ven en 0 {vdd}
* Decode the swept code into the six trim inputs; the small offsets keep floor() clear of rounding
vcode code 0 0
btrim0 trim0 0 v = {vdd} * (floor(v(code) / 1 + 0.01) - 2 * floor(v(code) / 2 + 0.005))
btrim1 trim1 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.005))
btrim2 trim2 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.005))
btrim3 trim3 0 v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.005))
btrim4 trim4 0 v = {vdd} * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.005))
btrim5 trim5 0 v = {vdd} * (floor(v(code) / 32 + 0.01) - 2 * floor(v(code) / 64 + 0.005))
vrf_p rf_p 0 {vdd}
vrf_n rf_n 0 {vdd}

* Start the sweep near the output common mode, which spares gmin stepping at every code.
* A 1 TOhm shunt on every node does the same for a node that floats (an open well) and
* moves the levels by about 1 uV.
.options rshunt=1e12
* Tighten the tolerances, because the merged extraction otherwise settles up to 2.3 mV off the
* line at mid-scale, where each point starts from the last one
.options reltol=1e-5 vntol=1e-8
.nodeset v(out_p)={2*vdd/3} v(out_n)={2*vdd/3}
xdut vdd 0 rf_p rf_n en trim0 trim1 trim2 trim3 trim4 trim5 ibias out_p out_n wurx_detector
cload_p out_p 0 50f
cload_n out_n 0 50f

.control
set num_threads=1
set numdgt=10

* Sweep all 64 codes in one DC run, so that each point starts from the last one;
* the sample's mismatch stays fixed
dc vcode 0 63 1
let vd = v(out_p) - v(out_n)

set wr_singlescale
wrdata trim_levels.txt vd
.endc

.end
