Load copy sized by a parameter
* Case of tests/test_bench_sizes.py, read against tests/cases/sizecheck/sizes_detector.tcl

vload_gate load_gate 0 0.6
vload_drain load_drain 0 1.2
xload_p load_drain load_gate vdd bulk_p sky130_fd_pr__pfet_01v8 L=1.5 W={wload} nf=4 mult=1 m=1
xload_n load_drain load_gate vdd bulk_n sky130_fd_pr__pfet_01v8 L=1.5 W=12 nf=4 mult=1 m=1

.control
op
let load_ua = 1e6 * @m.xload_p.msky130_fd_pr__pfet_01v8[id]
print load_ua
.endc

.end
