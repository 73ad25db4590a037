Detector output offset at every trim code

.param vdd=1.8

* Supply and enable, no tone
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
vrf_p rf_p 0 {vdd}
vrf_n rf_n 0 {vdd}

xdut vdd 0 rf_p rf_n en trim0 trim1 trim2 trim3 trim4 trim5 ibias out_p out_n wurx_detector
cload_p out_p 0 50f
cload_n out_n 0 50f

.control
set num_threads=1
set numdgt=10

* Collect the offsets in a plot of their own
set curplot = new
set levels = $curplot
let code = vector(64)
let vd = vector(64)
let supply = @vsupply[dc]

* Step the code, one operating point each; the sample's mismatch stays fixed
let k = 0
while k < 64
  alter vtrim0 dc = supply * (floor(k / 1) - 2 * floor(k / 2))
  alter vtrim1 dc = supply * (floor(k / 2) - 2 * floor(k / 4))
  alter vtrim2 dc = supply * (floor(k / 4) - 2 * floor(k / 8))
  alter vtrim3 dc = supply * (floor(k / 8) - 2 * floor(k / 16))
  alter vtrim4 dc = supply * (floor(k / 16) - 2 * floor(k / 32))
  alter vtrim5 dc = supply * (floor(k / 32) - 2 * floor(k / 64))
  op

  * Copy the point into the offset plot, since every op opens a plot of its own
  set point = $curplot
  setplot $levels
  let vd[k] = {$point}.v(out_p) - {$point}.v(out_n)
  destroy $point
  let k = k + 1
end

set wr_singlescale
wrdata trim_levels.txt vd
.endc

.end
