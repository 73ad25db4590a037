DAC linearity over all 64 codes

.param vdd=1.8

* Feed the supply, enable and reference
* vsense carries only the DAC's own vdd pin, so iref and the loads stay out of dac_idd_ua.
vsupply vdd 0 {vdd}
vsense vdd vdd_dac 0
ven en 0 {vdd}
iref vdd iref 1.0u

* Drive the code inputs
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0

xdac vdd_dac 0 en trim0 trim1 trim2 trim3 trim4 trim5 iref bulk_p bulk_n trim_dac

* Load the wells with the detector's pMOS loads (M8 on bulk_p, M7 on bulk_n)
* The gate sits 1.26 V below vdd, the level of plg in the slice at tt, where each load carries about 15 uA.
vload_gate load_gate 0 {vdd-1.26}
vload_drain load_drain 0 {2*vdd/3}
xload_p load_drain load_gate vdd bulk_p sky130_fd_pr__pfet_01v8 L=4 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 mult=1 m=1
xload_n load_drain load_gate vdd bulk_n sky130_fd_pr__pfet_01v8 L=4 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 mult=1 m=1

.control
set num_threads=1
set numdgt=10

* Collect the levels in a plot of their own
set curplot = new
set levels = $curplot
let code = vector(64)
let well_p = vector(64)
let well_n = vector(64)
let supply = @vsupply[dc]

* Step the code, one operating point each
let k = 0
while k < 64
  alter vtrim0 dc = supply * (floor(k / 1) - 2 * floor(k / 2))
  alter vtrim1 dc = supply * (floor(k / 2) - 2 * floor(k / 4))
  alter vtrim2 dc = supply * (floor(k / 4) - 2 * floor(k / 8))
  alter vtrim3 dc = supply * (floor(k / 8) - 2 * floor(k / 16))
  alter vtrim4 dc = supply * (floor(k / 16) - 2 * floor(k / 32))
  alter vtrim5 dc = supply * (floor(k / 32) - 2 * floor(k / 64))
  op

  * Copy the point into the level plot, since every op opens a plot of its own
  set point = $curplot
  setplot $levels
  let well_p[k] = {$point}.v(bulk_p)
  let well_n[k] = {$point}.v(bulk_n)
  if k = 32
    let dac_idd_ua = 1e6 * {$point}.i(vsense)
  end
  destroy $point
  let k = k + 1
end

* Write the levels for the post script
set wr_singlescale
wrdata dac_levels.txt well_p well_n

* Print the supply current and the step
let dac_step_mv = 1e3 * ((well_p[63] - well_n[63]) - (well_p[0] - well_n[0])) / 63
print dac_idd_ua
print dac_step_mv

* Put the DAC to sleep at code 32, where every tail must be cut and both wells rest at vdd
alter ven dc = 0
op
let rail = @vsupply[dc]
let lowest = v(bulk_p)
if v(bulk_n) < lowest
  let lowest = v(bulk_n)
end
let dac_sleep_ua = 1e6 * i(vsense)
let sleep_drop_mv = 1e3 * (rail - lowest)
print dac_sleep_ua
print sleep_drop_mv
.endc

.end
