Detector output bandwidth by current injection

.param vdd=1.8

* Supply, enable and code 32, no tone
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

* Inject opposite currents into the two outputs, since every envelope change passes this network
iinj_p 0 out_p dc 0 ac 1
iinj_n 0 out_n dc 0 ac -1

xdut vdd 0 rf_p rf_n en trim0 trim1 trim2 trim3 trim4 trim5 ibias out_p out_n wurx_detector
cload_p out_p 0 50f
cload_n out_n 0 50f

.control
set num_threads=1
op
ac dec 50 10k 100meg

* Read the -3 dB point of the differential transimpedance
let zd = mag(v(out_p) - v(out_n))
let z_low = zd[0]
meas ac f3db when zd = z_low/sqrt(2) fall=1
let bw_mhz = f3db / 1e6
let ro_kohm = z_low / 2e3
print bw_mhz
print ro_kohm
.endc

.end
