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
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0

* Drive the RF inputs at vdd with half the differential tone on each
vrf_p rf_p 0 dc {vdd} sin({vdd} {vin/2} {fin})
vrf_n rf_n 0 dc {vdd} sin({vdd} {-vin/2} {fin})

xdut vdd 0 rf_p rf_n en trim0 trim1 trim2 trim3 trim4 trim5 ibias out_p out_n wurx_detector
cload_p out_p 0 50f
cload_n out_n 0 50f

.control
set num_threads=1
let supply = @vsupply[dc]

* Search the code with the smallest offset; the sample's mismatch stays fixed
let best_code = 0
let best_offset = 1e9
let k = 0
while k < 64
  alter vtrim0 dc = supply * (floor(k / 1) - 2 * floor(k / 2))
  alter vtrim1 dc = supply * (floor(k / 2) - 2 * floor(k / 4))
  alter vtrim2 dc = supply * (floor(k / 4) - 2 * floor(k / 8))
  alter vtrim3 dc = supply * (floor(k / 8) - 2 * floor(k / 16))
  alter vtrim4 dc = supply * (floor(k / 16) - 2 * floor(k / 32))
  alter vtrim5 dc = supply * (floor(k / 32) - 2 * floor(k / 64))
  op
  let offset = abs(v(out_p) - v(out_n))
  if offset < const.best_offset
    let const.best_offset = offset
    let const.best_code = const.k
  end
  destroy $curplot
  let const.k = const.k + 1
end

* Set the best code and repeat the gain measurement there
setplot const
let k = best_code
alter vtrim0 dc = supply * (floor(k / 1) - 2 * floor(k / 2))
alter vtrim1 dc = supply * (floor(k / 2) - 2 * floor(k / 4))
alter vtrim2 dc = supply * (floor(k / 4) - 2 * floor(k / 8))
alter vtrim3 dc = supply * (floor(k / 8) - 2 * floor(k / 16))
alter vtrim4 dc = supply * (floor(k / 16) - 2 * floor(k / 32))
alter vtrim5 dc = supply * (floor(k / 32) - 2 * floor(k / 64))
print best_code
op
let vd_off_v = v(out_p) - v(out_n)
echo "vin_v = $&vin_v" > gain.txt
echo "vd_off_v = $&vd_off_v" >> gain.txt
tran 50p 300n 0 50p
let vd = v(out_p) - v(out_n)
meas tran vd_on_v avg vd from=200n to=300n
echo "vd_on_v = $&vd_on_v" >> gain.txt
.endc

.end
