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

* Start asleep and raise enable through 50 % at 20 ns
ven en 0 pulse(0 {vdd} 19.5n 1n 1n 1 2)

xdac vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 iref bulk_p bulk_n trim_dac

.control
set num_threads=1
tran 100p 1u 0 100p

* Step of the unit gate line from its sleeping level, 300 ns after the edge and at its largest
meas tran v_sleep avg v(iref) from=10n to=19n
meas tran v_300 find v(iref) at=320n
meas tran v_high max v(iref) from=20n to=1u
meas tran v_low min v(iref) from=20n to=1u
let line_step_mv = 1e3 * abs(v_300 - v_sleep)
let line_peak_mv = 1e3 * max(abs(v_high - v_sleep), abs(v_low - v_sleep))
echo "line_step_mv = $&line_step_mv"
echo "line_peak_mv = $&line_peak_mv"
echo "line_sleep_v = $&v_sleep"
.endc

.end
