Detector settling after enable with a 10 mV tone

.param vdd=1.8
.param vin=0.01 fin=405meg

* Trim code and length of the enable run
.param code=32 tstop=600n
.csparam tstop_run={tstop}

* Supply and the code's bits
* The reference comes from a supply of its own, so vsupply carries only the vdd pin.
vsupply vdd 0 {vdd}
vref_supply vdd_ref 0 {vdd}
iref vdd_ref ibias 5u
vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtrim5 trim5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}

* Hold enable high for the first run; the second run rewrites the pulse
ven en 0 pulse({vdd} {vdd} 19.5n 1n 1n 1 2)

* Drive the RF inputs at vdd with half the differential tone on each, on from the start
vrf_p rf_p 0 dc {vdd} sin({vdd} {vin/2} {fin})
vrf_n rf_n 0 dc {vdd} sin({vdd} {-vin/2} {fin})

xdut vdd 0 rf_p rf_n en trim0 trim1 trim2 trim3 trim4 trim5 ibias out_p out_n wurx_detector
cload_p out_p 0 50f
cload_n out_n 0 50f

.control
set num_threads=1
let supply = @vsupply[dc]

* Hold enable high for a run as long as the enable run, whose last 100 ns give the final
* value and the supply current. The operating point is no final value, because the tone's
* rectified output takes hundreds of nanoseconds to build up through the slow bias nodes.
op
let idd_op_ua = -1e6 * i(vsupply)
echo "idd_op_ua = $&idd_op_ua" > settle.txt
echo "t_en_s = 2e-08" >> settle.txt
echo "t_stop_s = $&tstop_run" >> settle.txt
tran 100p $&tstop_run 0 100p
let t_final = tstop_run - 100e-9
let vd = v(out_p) - v(out_n)
let idd = -1e6 * i(vsupply)
meas tran vd_on_v avg vd from=$&t_final to=$&tstop_run
meas tran idd_tone_ua avg idd from=$&t_final to=$&tstop_run
echo "vd_on_v = $&vd_on_v" >> settle.txt
echo "idd_tone_ua = $&idd_tone_ua" >> settle.txt

* Start asleep and raise enable through 50 % at 20 ns
alter @ven[pulse] = [ 0 $&supply 19.5n 1n 1n 1 2 ]
tran 100p $&tstop_run 0 100p
let vd = v(out_p) - v(out_n)
meas tran vd_sleep_v avg vd from=10n to=19n
echo "vd_sleep_v = $&vd_sleep_v" >> settle.txt
wrdata settle_wave.txt vd
wrdata settle_gq_wave.txt v(xdut.gqp)
.endc

.end
