v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac: 6-bit bulk-trim DAC (doc/trim_dac.md). Sizes are literal copies of design/sizes.tcl;} -1000 -760 0 0 0.6 0.6 {}
T {after 'make sizes' copy the new numbers here: tests/test_schematic_sizes.py fails on any difference.} -1000 -720 0 0 0.6 0.6 {}
T {Ports} -1000 -620 0 0 0.5 0.5 {layer=4}
T {Loads: 2 x res_high_po_1p41 in series each} -580 -620 0 0 0.5 0.5 {layer=4}
T {Steering switches per bit: ME<i> enable, MN<i> / MP<i> steer s<i> to bulk_n / bulk_p} 0 -620 0 0 0.5 0.5 {layer=4}
T {Reference diode MR (m = dac_n_ref) and unit current sources MU<i> (m = 2^i), MUZ} -640 -60 0 0 0.5 0.5 {layer=4}
T {Bit inverters: trimb<i> = not trim<i>} 0 300 0 0 0.5 0.5 {layer=4}
T {bit 0} 140 -560 0 0 0.4 0.4 {layer=7}
T {bit 1} 780 -560 0 0 0.4 0.4 {layer=7}
T {bit 2} 1420 -560 0 0 0.4 0.4 {layer=7}
T {bit 3} 2060 -560 0 0 0.4 0.4 {layer=7}
T {bit 4} 2700 -560 0 0 0.4 0.4 {layer=7}
T {bit 5} 3340 -560 0 0 0.4 0.4 {layer=7}
T {zero code} 3940 -560 0 0 0.4 0.4 {layer=7}
T {Enable inverter: enb = not en} 3880 300 0 0 0.5 0.5 {layer=4}
T {Charge-cancelling device MC} 4480 -60 0 0 0.5 0.5 {layer=4}
N -520 -510 -520 -470 {lab=vdd}
N -580 -440 -540 -440 {lab=vss}
N -520 -410 -520 -370 {lab=rp1}
N -520 -370 -520 -330 {lab=rp1}
N -580 -300 -540 -300 {lab=vss}
N -520 -270 -520 -230 {lab=bulk_p}
N -280 -510 -280 -470 {lab=vdd}
N -340 -440 -300 -440 {lab=vss}
N -280 -410 -280 -370 {lab=rn1}
N -280 -370 -280 -330 {lab=rn1}
N -340 -300 -300 -300 {lab=vss}
N -280 -270 -280 -230 {lab=bulk_n}
N 20 -490 20 -450 {lab=bulk_n}
N -60 -420 -20 -420 {lab=trim0}
N 20 -420 100 -420 {lab=vss}
N 340 -490 340 -450 {lab=bulk_p}
N 260 -420 300 -420 {lab=trimb0}
N 340 -420 420 -420 {lab=vss}
N 20 -390 20 -340 {lab=s0}
N 340 -390 340 -340 {lab=s0}
N 20 -340 180 -340 {lab=s0}
N 180 -340 340 -340 {lab=s0}
N 180 -200 180 -160 {lab=t0}
N 100 -230 140 -230 {lab=en}
N 180 -230 260 -230 {lab=vss}
N 180 -300 180 -260 {lab=s0}
N 180 -340 180 -300 {lab=s0}
N 180 50 180 90 {lab=t0}
N 180 150 180 190 {lab=vss}
N 100 120 140 120 {lab=iref}
N 180 120 260 120 {lab=vss}
N 180 370 180 410 {lab=vdd}
N 180 440 260 440 {lab=vdd}
N 180 630 180 670 {lab=vss}
N 180 600 260 600 {lab=vss}
N 180 470 180 520 {lab=trimb0}
N 180 520 180 570 {lab=trimb0}
N 180 520 260 520 {lab=trimb0}
N 100 440 140 440 {lab=trim0}
N 100 600 140 600 {lab=trim0}
N 100 440 100 520 {lab=trim0}
N 100 520 100 600 {lab=trim0}
N 40 520 100 520 {lab=trim0}
N 660 -490 660 -450 {lab=bulk_n}
N 580 -420 620 -420 {lab=trim1}
N 660 -420 740 -420 {lab=vss}
N 980 -490 980 -450 {lab=bulk_p}
N 900 -420 940 -420 {lab=trimb1}
N 980 -420 1060 -420 {lab=vss}
N 660 -390 660 -340 {lab=s1}
N 980 -390 980 -340 {lab=s1}
N 660 -340 820 -340 {lab=s1}
N 820 -340 980 -340 {lab=s1}
N 820 -200 820 -160 {lab=t1}
N 740 -230 780 -230 {lab=en}
N 820 -230 900 -230 {lab=vss}
N 820 -300 820 -260 {lab=s1}
N 820 -340 820 -300 {lab=s1}
N 820 50 820 90 {lab=t1}
N 820 150 820 190 {lab=vss}
N 740 120 780 120 {lab=iref}
N 820 120 900 120 {lab=vss}
N 820 370 820 410 {lab=vdd}
N 820 440 900 440 {lab=vdd}
N 820 630 820 670 {lab=vss}
N 820 600 900 600 {lab=vss}
N 820 470 820 520 {lab=trimb1}
N 820 520 820 570 {lab=trimb1}
N 820 520 900 520 {lab=trimb1}
N 740 440 780 440 {lab=trim1}
N 740 600 780 600 {lab=trim1}
N 740 440 740 520 {lab=trim1}
N 740 520 740 600 {lab=trim1}
N 680 520 740 520 {lab=trim1}
N 1300 -490 1300 -450 {lab=bulk_n}
N 1220 -420 1260 -420 {lab=trim2}
N 1300 -420 1380 -420 {lab=vss}
N 1620 -490 1620 -450 {lab=bulk_p}
N 1540 -420 1580 -420 {lab=trimb2}
N 1620 -420 1700 -420 {lab=vss}
N 1300 -390 1300 -340 {lab=s2}
N 1620 -390 1620 -340 {lab=s2}
N 1300 -340 1460 -340 {lab=s2}
N 1460 -340 1620 -340 {lab=s2}
N 1460 -200 1460 -160 {lab=t2}
N 1380 -230 1420 -230 {lab=en}
N 1460 -230 1540 -230 {lab=vss}
N 1460 -300 1460 -260 {lab=s2}
N 1460 -340 1460 -300 {lab=s2}
N 1460 50 1460 90 {lab=t2}
N 1460 150 1460 190 {lab=vss}
N 1380 120 1420 120 {lab=iref}
N 1460 120 1540 120 {lab=vss}
N 1460 370 1460 410 {lab=vdd}
N 1460 440 1540 440 {lab=vdd}
N 1460 630 1460 670 {lab=vss}
N 1460 600 1540 600 {lab=vss}
N 1460 470 1460 520 {lab=trimb2}
N 1460 520 1460 570 {lab=trimb2}
N 1460 520 1540 520 {lab=trimb2}
N 1380 440 1420 440 {lab=trim2}
N 1380 600 1420 600 {lab=trim2}
N 1380 440 1380 520 {lab=trim2}
N 1380 520 1380 600 {lab=trim2}
N 1320 520 1380 520 {lab=trim2}
N 1940 -490 1940 -450 {lab=bulk_n}
N 1860 -420 1900 -420 {lab=trim3}
N 1940 -420 2020 -420 {lab=vss}
N 2260 -490 2260 -450 {lab=bulk_p}
N 2180 -420 2220 -420 {lab=trimb3}
N 2260 -420 2340 -420 {lab=vss}
N 1940 -390 1940 -340 {lab=s3}
N 2260 -390 2260 -340 {lab=s3}
N 1940 -340 2100 -340 {lab=s3}
N 2100 -340 2260 -340 {lab=s3}
N 2100 -200 2100 -160 {lab=t3}
N 2020 -230 2060 -230 {lab=en}
N 2100 -230 2180 -230 {lab=vss}
N 2100 -300 2100 -260 {lab=s3}
N 2100 -340 2100 -300 {lab=s3}
N 2100 50 2100 90 {lab=t3}
N 2100 150 2100 190 {lab=vss}
N 2020 120 2060 120 {lab=iref}
N 2100 120 2180 120 {lab=vss}
N 2100 370 2100 410 {lab=vdd}
N 2100 440 2180 440 {lab=vdd}
N 2100 630 2100 670 {lab=vss}
N 2100 600 2180 600 {lab=vss}
N 2100 470 2100 520 {lab=trimb3}
N 2100 520 2100 570 {lab=trimb3}
N 2100 520 2180 520 {lab=trimb3}
N 2020 440 2060 440 {lab=trim3}
N 2020 600 2060 600 {lab=trim3}
N 2020 440 2020 520 {lab=trim3}
N 2020 520 2020 600 {lab=trim3}
N 1960 520 2020 520 {lab=trim3}
N 2580 -490 2580 -450 {lab=bulk_n}
N 2500 -420 2540 -420 {lab=trim4}
N 2580 -420 2660 -420 {lab=vss}
N 2900 -490 2900 -450 {lab=bulk_p}
N 2820 -420 2860 -420 {lab=trimb4}
N 2900 -420 2980 -420 {lab=vss}
N 2580 -390 2580 -340 {lab=s4}
N 2900 -390 2900 -340 {lab=s4}
N 2580 -340 2740 -340 {lab=s4}
N 2740 -340 2900 -340 {lab=s4}
N 2740 -200 2740 -160 {lab=t4}
N 2660 -230 2700 -230 {lab=en}
N 2740 -230 2820 -230 {lab=vss}
N 2740 -300 2740 -260 {lab=s4}
N 2740 -340 2740 -300 {lab=s4}
N 2740 50 2740 90 {lab=t4}
N 2740 150 2740 190 {lab=vss}
N 2660 120 2700 120 {lab=iref}
N 2740 120 2820 120 {lab=vss}
N 2740 370 2740 410 {lab=vdd}
N 2740 440 2820 440 {lab=vdd}
N 2740 630 2740 670 {lab=vss}
N 2740 600 2820 600 {lab=vss}
N 2740 470 2740 520 {lab=trimb4}
N 2740 520 2740 570 {lab=trimb4}
N 2740 520 2820 520 {lab=trimb4}
N 2660 440 2700 440 {lab=trim4}
N 2660 600 2700 600 {lab=trim4}
N 2660 440 2660 520 {lab=trim4}
N 2660 520 2660 600 {lab=trim4}
N 2600 520 2660 520 {lab=trim4}
N 3220 -490 3220 -450 {lab=bulk_n}
N 3140 -420 3180 -420 {lab=trim5}
N 3220 -420 3300 -420 {lab=vss}
N 3540 -490 3540 -450 {lab=bulk_p}
N 3460 -420 3500 -420 {lab=trimb5}
N 3540 -420 3620 -420 {lab=vss}
N 3220 -390 3220 -340 {lab=s5}
N 3540 -390 3540 -340 {lab=s5}
N 3220 -340 3380 -340 {lab=s5}
N 3380 -340 3540 -340 {lab=s5}
N 3380 -200 3380 -160 {lab=t5}
N 3300 -230 3340 -230 {lab=en}
N 3380 -230 3460 -230 {lab=vss}
N 3380 -300 3380 -260 {lab=s5}
N 3380 -340 3380 -300 {lab=s5}
N 3380 50 3380 90 {lab=t5}
N 3380 150 3380 190 {lab=vss}
N 3300 120 3340 120 {lab=iref}
N 3380 120 3460 120 {lab=vss}
N 3380 370 3380 410 {lab=vdd}
N 3380 440 3460 440 {lab=vdd}
N 3380 630 3380 670 {lab=vss}
N 3380 600 3460 600 {lab=vss}
N 3380 470 3380 520 {lab=trimb5}
N 3380 520 3380 570 {lab=trimb5}
N 3380 520 3460 520 {lab=trimb5}
N 3300 440 3340 440 {lab=trim5}
N 3300 600 3340 600 {lab=trim5}
N 3300 440 3300 520 {lab=trim5}
N 3300 520 3300 600 {lab=trim5}
N 3240 520 3300 520 {lab=trim5}
N 4020 -300 4020 -260 {lab=bulk_p}
N 4020 -200 4020 -160 {lab=tz}
N 3940 -230 3980 -230 {lab=en}
N 4020 -230 4100 -230 {lab=vss}
N 4020 50 4020 90 {lab=tz}
N 4020 150 4020 190 {lab=vss}
N 3940 120 3980 120 {lab=iref}
N 4020 120 4100 120 {lab=vss}
N -460 150 -460 190 {lab=vss}
N -460 120 -380 120 {lab=vss}
N -460 50 -460 90 {lab=iref}
N -540 120 -500 120 {lab=iref}
N -540 50 -540 120 {lab=iref}
N -540 50 -460 50 {lab=iref}
N -460 10 -460 50 {lab=iref}
N 4020 370 4020 410 {lab=vdd}
N 4020 440 4100 440 {lab=vdd}
N 4020 630 4020 670 {lab=vss}
N 4020 600 4100 600 {lab=vss}
N 4020 470 4020 520 {lab=enb}
N 4020 520 4020 570 {lab=enb}
N 4020 520 4100 520 {lab=enb}
N 3940 440 3980 440 {lab=en}
N 3940 600 3980 600 {lab=en}
N 3940 440 3940 520 {lab=en}
N 3940 520 3940 600 {lab=en}
N 3880 520 3940 520 {lab=en}
N 4660 50 4660 90 {lab=enb}
N 4660 150 4660 190 {lab=enb}
N 4580 120 4620 120 {lab=iref}
N 4660 120 4740 120 {lab=vss}
C {iopin.sym} -860 -560 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -860 -520 0 0 {name=p_vss lab=vss}
C {ipin.sym} -880 -480 0 0 {name=p_en lab=en}
C {ipin.sym} -880 -440 0 0 {name=p_trim0 lab=trim0}
C {ipin.sym} -880 -400 0 0 {name=p_trim1 lab=trim1}
C {ipin.sym} -880 -360 0 0 {name=p_trim2 lab=trim2}
C {ipin.sym} -880 -320 0 0 {name=p_trim3 lab=trim3}
C {ipin.sym} -880 -280 0 0 {name=p_trim4 lab=trim4}
C {ipin.sym} -880 -240 0 0 {name=p_trim5 lab=trim5}
C {ipin.sym} -880 -200 0 0 {name=p_iref lab=iref}
C {opin.sym} -860 -160 0 0 {name=p_bulk_p lab=bulk_p}
C {opin.sym} -860 -120 0 0 {name=p_bulk_n lab=bulk_n}
C {sky130_fd_pr/res_high_po_1p41.sym} -520 -440 0 0 {name=RP1
L=3.6
mult=1
model=res_high_po_1p41
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_1p41.sym} -520 -300 0 0 {name=RP2
L=3.6
mult=1
model=res_high_po_1p41
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_1p41.sym} -280 -440 0 0 {name=RN1
L=3.6
mult=1
model=res_high_po_1p41
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_1p41.sym} -280 -300 0 0 {name=RN2
L=3.6
mult=1
model=res_high_po_1p41
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -480 120 0 0 {name=MR
W=1.0
L=16
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 160 120 0 0 {name=MU0
W=1.0
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=MU1
W=1.0
L=16
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1440 120 0 0 {name=MU2
W=1.0
L=16
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2080 120 0 0 {name=MU3
W=1.0
L=16
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2720 120 0 0 {name=MU4
W=1.0
L=16
nf=1
mult=16
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3360 120 0 0 {name=MU5
W=1.0
L=16
nf=1
mult=32
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4000 120 0 0 {name=MUZ
W=1.0
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=MN0
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 640 -420 0 0 {name=MN1
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -420 0 0 {name=MN2
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -420 0 0 {name=MN3
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -420 0 0 {name=MN4
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -420 0 0 {name=MN5
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 320 -420 0 0 {name=MP0
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 -420 0 0 {name=MP1
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -420 0 0 {name=MP2
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -420 0 0 {name=MP3
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -420 0 0 {name=MP4
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3520 -420 0 0 {name=MP5
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 160 -230 0 0 {name=ME0
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -230 0 0 {name=ME1
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -230 0 0 {name=ME2
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -230 0 0 {name=ME3
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -230 0 0 {name=ME4
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -230 0 0 {name=ME5
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -230 0 0 {name=MEZ
W=1.0
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 160 440 0 0 {name=MIP0
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 440 0 0 {name=MIP1
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1440 440 0 0 {name=MIP2
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2080 440 0 0 {name=MIP3
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2720 440 0 0 {name=MIP4
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3360 440 0 0 {name=MIP5
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 160 600 0 0 {name=MIN0
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MIN1
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=MIN2
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2080 600 0 0 {name=MIN3
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2720 600 0 0 {name=MIN4
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3360 600 0 0 {name=MIN5
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -520 -510 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -440 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 -370 0 0 {name=l3 sig_type=std_logic lab=rp1}
C {lab_pin.sym} -580 -300 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 -230 0 1 {name=l5 sig_type=std_logic lab=bulk_p}
C {lab_pin.sym} -280 -510 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 -440 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -370 0 0 {name=l8 sig_type=std_logic lab=rn1}
C {lab_pin.sym} -340 -300 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -230 0 1 {name=l10 sig_type=std_logic lab=bulk_n}
C {lab_pin.sym} 20 -490 0 1 {name=l11 sig_type=std_logic lab=bulk_n}
C {lab_pin.sym} -60 -420 0 0 {name=l12 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 100 -420 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -490 0 1 {name=l14 sig_type=std_logic lab=bulk_p}
C {lab_pin.sym} 260 -420 0 0 {name=l15 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 420 -420 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -160 0 1 {name=l17 sig_type=std_logic lab=t0}
C {lab_pin.sym} 100 -230 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 260 -230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -300 0 1 {name=l20 sig_type=std_logic lab=s0}
C {lab_pin.sym} 180 50 0 1 {name=l21 sig_type=std_logic lab=t0}
C {lab_pin.sym} 180 190 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 120 0 0 {name=l23 sig_type=std_logic lab=iref}
C {lab_pin.sym} 260 120 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 370 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 440 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 670 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 600 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 520 0 1 {name=l29 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 40 520 0 0 {name=l30 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 660 -490 0 1 {name=l31 sig_type=std_logic lab=bulk_n}
C {lab_pin.sym} 580 -420 0 0 {name=l32 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 740 -420 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -490 0 1 {name=l34 sig_type=std_logic lab=bulk_p}
C {lab_pin.sym} 900 -420 0 0 {name=l35 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 1060 -420 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -160 0 1 {name=l37 sig_type=std_logic lab=t1}
C {lab_pin.sym} 740 -230 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 900 -230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -300 0 1 {name=l40 sig_type=std_logic lab=s1}
C {lab_pin.sym} 820 50 0 1 {name=l41 sig_type=std_logic lab=t1}
C {lab_pin.sym} 820 190 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 120 0 0 {name=l43 sig_type=std_logic lab=iref}
C {lab_pin.sym} 900 120 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 370 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 440 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 670 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 600 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 520 0 1 {name=l49 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 680 520 0 0 {name=l50 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1300 -490 0 1 {name=l51 sig_type=std_logic lab=bulk_n}
C {lab_pin.sym} 1220 -420 0 0 {name=l52 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1380 -420 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -490 0 1 {name=l54 sig_type=std_logic lab=bulk_p}
C {lab_pin.sym} 1540 -420 0 0 {name=l55 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1700 -420 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -160 0 1 {name=l57 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1380 -230 0 0 {name=l58 sig_type=std_logic lab=en}
C {lab_pin.sym} 1540 -230 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -300 0 1 {name=l60 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1460 50 0 1 {name=l61 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1460 190 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 120 0 0 {name=l63 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1540 120 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 370 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 440 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 670 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 600 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 520 0 1 {name=l69 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1320 520 0 0 {name=l70 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1940 -490 0 1 {name=l71 sig_type=std_logic lab=bulk_n}
C {lab_pin.sym} 1860 -420 0 0 {name=l72 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2020 -420 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 -490 0 1 {name=l74 sig_type=std_logic lab=bulk_p}
C {lab_pin.sym} 2180 -420 0 0 {name=l75 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 2340 -420 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -160 0 1 {name=l77 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2020 -230 0 0 {name=l78 sig_type=std_logic lab=en}
C {lab_pin.sym} 2180 -230 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -300 0 1 {name=l80 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2100 50 0 1 {name=l81 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2100 190 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 120 0 0 {name=l83 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2180 120 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 370 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 440 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 670 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 600 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 520 0 1 {name=l89 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 1960 520 0 0 {name=l90 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2580 -490 0 1 {name=l91 sig_type=std_logic lab=bulk_n}
C {lab_pin.sym} 2500 -420 0 0 {name=l92 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2660 -420 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 -490 0 1 {name=l94 sig_type=std_logic lab=bulk_p}
C {lab_pin.sym} 2820 -420 0 0 {name=l95 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 2980 -420 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 -160 0 1 {name=l97 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2660 -230 0 0 {name=l98 sig_type=std_logic lab=en}
C {lab_pin.sym} 2820 -230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 -300 0 1 {name=l100 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2740 50 0 1 {name=l101 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2740 190 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 120 0 0 {name=l103 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2820 120 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 370 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 440 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 670 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 520 0 1 {name=l109 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 2600 520 0 0 {name=l110 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 3220 -490 0 1 {name=l111 sig_type=std_logic lab=bulk_n}
C {lab_pin.sym} 3140 -420 0 0 {name=l112 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 3300 -420 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 -490 0 1 {name=l114 sig_type=std_logic lab=bulk_p}
C {lab_pin.sym} 3460 -420 0 0 {name=l115 sig_type=std_logic lab=trimb5}
C {lab_pin.sym} 3620 -420 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 -160 0 1 {name=l117 sig_type=std_logic lab=t5}
C {lab_pin.sym} 3300 -230 0 0 {name=l118 sig_type=std_logic lab=en}
C {lab_pin.sym} 3460 -230 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 -300 0 1 {name=l120 sig_type=std_logic lab=s5}
C {lab_pin.sym} 3380 50 0 1 {name=l121 sig_type=std_logic lab=t5}
C {lab_pin.sym} 3380 190 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3300 120 0 0 {name=l123 sig_type=std_logic lab=iref}
C {lab_pin.sym} 3460 120 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 370 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3460 440 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 670 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3460 600 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3460 520 0 1 {name=l129 sig_type=std_logic lab=trimb5}
C {lab_pin.sym} 3240 520 0 0 {name=l130 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 4020 -300 0 1 {name=l131 sig_type=std_logic lab=bulk_p}
C {lab_pin.sym} 4020 -160 0 1 {name=l132 sig_type=std_logic lab=tz}
C {lab_pin.sym} 3940 -230 0 0 {name=l133 sig_type=std_logic lab=en}
C {lab_pin.sym} 4100 -230 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 50 0 1 {name=l135 sig_type=std_logic lab=tz}
C {lab_pin.sym} 4020 190 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3940 120 0 0 {name=l137 sig_type=std_logic lab=iref}
C {lab_pin.sym} 4100 120 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} -460 190 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 120 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} -460 10 0 1 {name=l141 sig_type=std_logic lab=iref}
C {title.sym} -960 780 0 0 {name=l0 author="trim_dac, detector slice"}
C {sky130_fd_pr/pfet_01v8.sym} 4000 440 0 0 {name=MIEP
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=MIEN
W=0.75
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4640 120 0 0 {name=MC
W=19.0
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4020 370 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4100 440 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 670 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4100 600 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4100 520 0 1 {name=l146 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3880 520 0 0 {name=l147 sig_type=std_logic lab=en}
C {lab_pin.sym} 4660 50 0 1 {name=l148 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4660 190 0 1 {name=l149 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4580 120 0 0 {name=l150 sig_type=std_logic lab=iref}
C {lab_pin.sym} 4740 120 0 1 {name=l151 sig_type=std_logic lab=vss}
