* Made-up model file in the form of the kit's models_fet.spice
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
+ swx_vth = {sw_vth0+sw_mm_vth0*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
* + deltox = sw_mm_tox * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w}
+ delvto = {sw_vth0+sw_mm_vth0*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_01v8
