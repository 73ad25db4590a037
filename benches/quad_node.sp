Quad source node capacitance and RF swings

.param vdd=1.8
.param vin=0.01 fin=405meg

* Supply, enable and code 32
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

* The tone drives the transient only
vrf_p rf_p 0 dc {vdd} sin({vdd} {vin/2} {fin})
vrf_n rf_n 0 dc {vdd} sin({vdd} {-vin/2} {fin})

* Opposite AC currents into the quad's source nodes, reached through the flat node names
iinj_p 0 xdut.xcore.na dc 0 ac 1
iinj_n 0 xdut.xcore.nb dc 0 ac -1

xdut vdd 0 rf_p rf_n en trim0 trim1 trim2 trim3 trim4 trim5 ibias out_p out_n wurx_detector
cload_p out_p 0 50f
cload_n out_n 0 50f

.control
set num_threads=1
op

* Take the capacitance of na and nb from the admittance at 100 MHz
ac lin 1 100meg 100meg
let c_na_ff = imag(1 / v(xdut.xcore.na)) / (2 * pi * 100e6) * 1e15
let c_nb_ff = imag(-1 / v(xdut.xcore.nb)) / (2 * pi * 100e6) * 1e15
print c_na_ff c_nb_ff

* Read the differential RF swings over the last 10 ns of a 60 ns tone
tran 25p 60n 0 25p
let g1 = v(xdut.xcore.g1p) - v(xdut.xcore.g1n)
let gq = v(xdut.xcore.gqp) - v(xdut.xcore.gqn)
let nd = v(xdut.xcore.na) - v(xdut.xcore.nb)
meas tran g1_pp pp g1 from=50n to=60n
meas tran gq_pp pp gq from=50n to=60n
meas tran nd_pp pp nd from=50n to=60n
.endc

.end
