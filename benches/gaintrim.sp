Detector conversion gain at the trimmed code

.param vdd=1.8
.param vin=0.01 fin=405meg
.csparam vin_v={vin}

* Supply and enable
* The reference comes from a supply of its own, so vsupply carries only the vdd pin.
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

* Drive the RF inputs at vdd with half the differential tone on each
vrf_p rf_p 0 dc {vdd} sin({vdd} {vin/2} {fin})
vrf_n rf_n 0 dc {vdd} sin({vdd} {-vin/2} {fin})

* Start the sweep near the output common mode, which spares gmin stepping at every code
.nodeset v(out_p)={2*vdd/3} v(out_n)={2*vdd/3}
xdut vdd 0 rf_p rf_n en trim0 trim1 trim2 trim3 trim4 trim5 ibias out_p out_n wurx_detector
cload_p out_p 0 50f
cload_n out_n 0 50f

.control
set num_threads=1

* Sweep all 64 codes in one DC run and pick the one with the smallest offset;
* the sample's mismatch stays fixed. The tolerances are tightened for the sweep only,
* because each point starts from the last one and the merged extraction otherwise
* settles up to 2.3 mV off the line at mid-scale.
option reltol=1e-5 vntol=1e-8
dc vcode 0 63 1
let offset = abs(v(out_p) - v(out_n))
let best_code = 0
let k = 1
while k < 64
  if offset[k] < offset[best_code]
    let best_code = k
  end
  let k = k + 1
end

* Set the best code and repeat the gain measurement there, at the default tolerances
option reltol=1e-3 vntol=1e-6
alter vcode dc = best_code
print best_code
op
let vd_off_v = v(out_p) - v(out_n)
echo "vin_v = $&vin_v" > gain.txt
echo "vd_off_v = $&vd_off_v" >> gain.txt
tran 100p 300n 0 100p
let vd = v(out_p) - v(out_n)
meas tran vd_on_v avg vd from=200n to=300n
echo "vd_on_v = $&vd_on_v" >> gain.txt
.endc

.end
