DAC unit gate line at enable

.param vdd=1.8

* Supply, reference and code 63, where every tail steers into bulk_n
* The reference is the 0.81 uA that ed_bias feeds the DAC in the slice.
vsupply vdd 0 {vdd}
iref vdd iref 0.81u
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim5 trim5 0 {vdd}

* Hold enable high for the operating point; the run rewrites the pulse
ven en 0 pulse({vdd} {vdd} 19.5n 1n 1n 1 2)

xdac vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 iref bulk_p bulk_n trim_dac

.control
set num_threads=1
let supply = @vsupply[dc]

* Enabled level of the unit gate line
op
let v_level = v(iref)
set v_on = "$&v_level"

* Start asleep and raise enable through 50 % at 20 ns
alter @ven[pulse] = [ 0 $&supply 19.5n 1n 1n 1 2 ]
tran 100p 1u 0 100p

* Distance of the line from its enabled level, 300 ns after the edge and at its largest
meas tran v_sleep avg v(iref) from=10n to=19n
meas tran v_300 find v(iref) at=320n
meas tran v_high max v(iref) from=20n to=1u
meas tran v_low min v(iref) from=20n to=1u
let line_step_mv = 1e3 * abs(v_300 - $v_on)
let line_peak_mv = 1e3 * max(abs(v_high - $v_on), abs(v_low - $v_on))
let sleep_shift_mv = 1e3 * (v_sleep - $v_on)
echo "line_step_mv = $&line_step_mv"
echo "line_peak_mv = $&line_peak_mv"
echo "line_on_v = $v_on"
echo "sleep_shift_mv = $&sleep_shift_mv"
.endc

.end
