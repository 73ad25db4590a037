v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ed_core: detector core} -900 -400 0 0 0.8 0.8 {}
T {Sizes are literal copies of design/sizes.tcl. After 'make sizes' copy the new numbers here, because tests/test_schematic_sizes.py fails on any difference.} -900 -330 0 0 0.4 0.4 {}
T {Ports} -800 -180 0 0 0.5 0.5 {layer=4}
T {Couplers and gate bias resistors} -200 -270 0 0 0.5 0.5 {layer=4}
T {Input pair and tail} -200 90 0 0 0.5 0.5 {layer=4}
T {Quad} -200 450 0 0 0.5 0.5 {layer=4}
T {Bleeding and its CMFB control} -200 810 0 0 0.5 0.5 {layer=4}
T {Loads and common-mode sense} -200 1170 0 0 0.5 0.5 {layer=4}
T {CMFB pair} -200 1530 0 0 0.5 0.5 {layer=4}
T {Output short switch} -200 1890 0 0 0.5 0.5 {layer=4}
T {M3 to M6 have their drain pin on na / nb on purpose. With nf = 2 the kit's area formulas} 1200 560 0 0 0.4 0.4 {layer=7}
T {give the drain pin the one shared middle diffusion, and na / nb is the node whose capacitance matters.} 1200 600 0 0 0.4 0.4 {layer=7}
N -80 -150 -80 -190 {lab=g1p}
N -80 -90 -80 -50 {lab=g1p}
N -120 -120 -160 -120 {lab=rf_p}
N -80 -120 -20 -120 {lab=g1p}
N 240 -150 240 -190 {lab=g1n}
N 240 -90 240 -50 {lab=g1n}
N 200 -120 160 -120 {lab=rf_n}
N 240 -120 300 -120 {lab=g1n}
N 560 -150 560 -190 {lab=gqp}
N 560 -90 560 -50 {lab=gqp}
N 520 -120 480 -120 {lab=rf_p}
N 560 -120 620 -120 {lab=gqp}
N 880 -150 880 -190 {lab=gqn}
N 880 -90 880 -50 {lab=gqn}
N 840 -120 800 -120 {lab=rf_n}
N 880 -120 940 -120 {lab=gqn}
N 1180 -150 1180 -190 {lab=g1p}
N 1180 -90 1180 -50 {lab=vb1}
N 1160 -120 1120 -120 {lab=vss}
N 1500 -150 1500 -190 {lab=g1n}
N 1500 -90 1500 -50 {lab=vb1}
N 1480 -120 1440 -120 {lab=vss}
N 1820 -150 1820 -190 {lab=gqp}
N 1820 -90 1820 -50 {lab=vb2}
N 1800 -120 1760 -120 {lab=vss}
N 2140 -150 2140 -190 {lab=gqn}
N 2140 -90 2140 -50 {lab=vb2}
N 2120 -120 2080 -120 {lab=vss}
N -80 210 -80 170 {lab=na}
N -80 270 -80 310 {lab=tail}
N -120 240 -160 240 {lab=g1p}
N -80 240 -20 240 {lab=vss}
N 240 210 240 170 {lab=nb}
N 240 270 240 310 {lab=tail}
N 200 240 160 240 {lab=g1n}
N 240 240 300 240 {lab=vss}
N 560 210 560 170 {lab=tail}
N 560 270 560 310 {lab=ts}
N 520 240 480 240 {lab=en}
N 560 240 620 240 {lab=vss}
N 880 210 880 170 {lab=ts}
N 880 270 880 310 {lab=vss}
N 840 240 800 240 {lab=nbias}
N 880 240 940 240 {lab=vss}
N -80 570 -80 530 {lab=na}
N -80 630 -80 670 {lab=out_n}
N -120 600 -160 600 {lab=gqp}
N -80 600 -20 600 {lab=vss}
N 240 570 240 530 {lab=na}
N 240 630 240 670 {lab=out_p}
N 200 600 160 600 {lab=gqn}
N 240 600 300 600 {lab=vss}
N 560 570 560 530 {lab=nb}
N 560 630 560 670 {lab=out_n}
N 520 600 480 600 {lab=gqn}
N 560 600 620 600 {lab=vss}
N 880 570 880 530 {lab=nb}
N 880 630 880 670 {lab=out_p}
N 840 600 800 600 {lab=gqp}
N 880 600 940 600 {lab=vss}
N -80 930 -80 890 {lab=vdd}
N -80 990 -80 1030 {lab=bls}
N -120 960 -160 960 {lab=enb}
N -80 960 -20 960 {lab=vdd}
N 240 930 240 890 {lab=bls}
N 240 990 240 1030 {lab=na}
N 200 960 160 960 {lab=pbias}
N 240 960 300 960 {lab=vdd}
N 560 930 560 890 {lab=bls}
N 560 990 560 1030 {lab=nb}
N 520 960 480 960 {lab=pbias}
N 560 960 620 960 {lab=vdd}
N 880 930 880 890 {lab=bls}
N 880 990 880 1030 {lab=na}
N 840 960 800 960 {lab=vbc}
N 880 960 940 960 {lab=vdd}
N 1200 930 1200 890 {lab=bls}
N 1200 990 1200 1030 {lab=nb}
N 1160 960 1120 960 {lab=vbc}
N 1200 960 1260 960 {lab=vdd}
N 1520 930 1520 890 {lab=bls}
N 1520 990 1520 1030 {lab=vbc}
N 1480 960 1440 960 {lab=vbc}
N 1520 960 1580 960 {lab=vdd}
N -80 1290 -80 1250 {lab=vdd}
N -80 1350 -80 1390 {lab=out_n}
N -120 1320 -160 1320 {lab=plg}
N -80 1320 -20 1320 {lab=bulk_n}
N 240 1290 240 1250 {lab=vdd}
N 240 1350 240 1390 {lab=out_p}
N 200 1320 160 1320 {lab=plg}
N 240 1320 300 1320 {lab=bulk_p}
N 540 1290 540 1250 {lab=cm}
N 540 1350 540 1390 {lab=out_p}
N 520 1320 480 1320 {lab=vss}
N 860 1290 860 1250 {lab=cm}
N 860 1350 860 1390 {lab=out_n}
N 840 1320 800 1320 {lab=vss}
N -80 1650 -80 1610 {lab=vdd}
N -80 1710 -80 1750 {lab=csa}
N -120 1680 -160 1680 {lab=cm}
N -80 1680 -20 1680 {lab=vss}
N 240 1650 240 1610 {lab=vbc}
N 240 1710 240 1750 {lab=csb}
N 200 1680 160 1680 {lab=vref}
N 240 1680 300 1680 {lab=vss}
N 540 1650 540 1610 {lab=csb}
N 540 1710 540 1750 {lab=csa}
N 520 1680 480 1680 {lab=vss}
N 880 1650 880 1610 {lab=csa}
N 880 1710 880 1750 {lab=ta}
N 840 1680 800 1680 {lab=en}
N 880 1680 940 1680 {lab=vss}
N 1200 1650 1200 1610 {lab=csb}
N 1200 1710 1200 1750 {lab=tb}
N 1160 1680 1120 1680 {lab=en}
N 1200 1680 1260 1680 {lab=vss}
N 1520 1650 1520 1610 {lab=ta}
N 1520 1710 1520 1750 {lab=vss}
N 1480 1680 1440 1680 {lab=nbias}
N 1520 1680 1580 1680 {lab=vss}
N 1840 1650 1840 1610 {lab=tb}
N 1840 1710 1840 1750 {lab=vss}
N 1800 1680 1760 1680 {lab=nbias}
N 1840 1680 1900 1680 {lab=vss}
N -80 2010 -80 1970 {lab=out_p}
N -80 2070 -80 2110 {lab=out_n}
N -120 2040 -160 2040 {lab=enb}
N -80 2040 -20 2040 {lab=vss}
N 240 2010 240 1970 {lab=out_n}
N 240 2070 240 2110 {lab=out_p}
N 200 2040 160 2040 {lab=en}
N 240 2040 300 2040 {lab=vdd}
C {iopin.sym} -800 -120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -800 -80 0 0 {name=p_vss lab=vss}
C {ipin.sym} -820 -40 0 0 {name=p_rf_p lab=rf_p}
C {ipin.sym} -820 0 0 0 {name=p_rf_n lab=rf_n}
C {ipin.sym} -820 40 0 0 {name=p_en lab=en}
C {ipin.sym} -820 80 0 0 {name=p_enb lab=enb}
C {ipin.sym} -820 120 0 0 {name=p_nbias lab=nbias}
C {ipin.sym} -820 160 0 0 {name=p_pbias lab=pbias}
C {ipin.sym} -820 200 0 0 {name=p_plg lab=plg}
C {ipin.sym} -820 240 0 0 {name=p_vb1 lab=vb1}
C {ipin.sym} -820 280 0 0 {name=p_vb2 lab=vb2}
C {ipin.sym} -820 320 0 0 {name=p_vref lab=vref}
C {opin.sym} -800 360 0 0 {name=p_out_p lab=out_p}
C {opin.sym} -800 400 0 0 {name=p_out_n lab=out_n}
C {ipin.sym} -820 440 0 0 {name=p_bulk_p lab=bulk_p}
C {ipin.sym} -820 480 0 0 {name=p_bulk_n lab=bulk_n}
C {opin.sym} -800 520 0 0 {name=p_cm lab=cm}
C {sky130_fd_pr/pfet_01v8.sym} -100 -120 0 0 {name=CP1
W=10
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 220 -120 0 0 {name=CN1
W=10
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 540 -120 0 0 {name=CPQ
W=10
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 860 -120 0 0 {name=CNQ
W=10
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 -120 0 0 {name=RB1P
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -120 0 0 {name=RB1N
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 -120 0 0 {name=RBQP
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 2140 -120 0 0 {name=RBQN
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/nfet_01v8.sym} -100 240 0 0 {name=M1
W=80
L=0.25
nf=16
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 220 240 0 0 {name=M2
W=80
L=0.25
nf=16
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 540 240 0 0 {name=MTS
W=20
L=0.15
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 860 240 0 0 {name=MT
W=4
L=1
nf=1
mult=52
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -100 600 0 0 {name=M3
W=29
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 220 600 0 0 {name=M4
W=29
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 540 600 0 0 {name=M5
W=29
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 860 600 0 0 {name=M6
W=29
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -100 960 0 0 {name=MBS
W=100
L=0.15
nf=20
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 220 960 0 0 {name=MBA
W=2
L=0.5
nf=1
mult=15
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 540 960 0 0 {name=MBB
W=2
L=0.5
nf=1
mult=15
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 860 960 0 0 {name=MCA
W=1
L=0.5
nf=1
mult=13
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1180 960 0 0 {name=MCB
W=1
L=0.5
nf=1
mult=13
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1500 960 0 0 {name=MD
W=1
L=0.5
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -100 1320 0 0 {name=M7
W=16
L=2
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 220 1320 0 0 {name=M8
W=16
L=2
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 1320 0 0 {name=RCMP
L=750
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 1320 0 0 {name=RCMN
L=750
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/nfet_01v8.sym} -100 1680 0 0 {name=MA
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 220 1680 0 0 {name=MB
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 1680 0 0 {name=RDEG
L=230
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/nfet_01v8.sym} 860 1680 0 0 {name=MCSA
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1680 0 0 {name=MCSB
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1680 0 0 {name=MTA
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1680 0 0 {name=MTB
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -100 2040 0 0 {name=MSN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 220 2040 0 0 {name=MSP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 -190 0 1 {name=l1 sig_type=std_logic lab=g1p}
C {lab_pin.sym} -80 -50 0 1 {name=l2 sig_type=std_logic lab=g1p}
C {lab_pin.sym} -160 -120 0 0 {name=l3 sig_type=std_logic lab=rf_p}
C {lab_pin.sym} -20 -120 0 1 {name=l4 sig_type=std_logic lab=g1p}
C {lab_pin.sym} 240 -190 0 1 {name=l5 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 240 -50 0 1 {name=l6 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 160 -120 0 0 {name=l7 sig_type=std_logic lab=rf_n}
C {lab_pin.sym} 300 -120 0 1 {name=l8 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 560 -190 0 1 {name=l9 sig_type=std_logic lab=gqp}
C {lab_pin.sym} 560 -50 0 1 {name=l10 sig_type=std_logic lab=gqp}
C {lab_pin.sym} 480 -120 0 0 {name=l11 sig_type=std_logic lab=rf_p}
C {lab_pin.sym} 620 -120 0 1 {name=l12 sig_type=std_logic lab=gqp}
C {lab_pin.sym} 880 -190 0 1 {name=l13 sig_type=std_logic lab=gqn}
C {lab_pin.sym} 880 -50 0 1 {name=l14 sig_type=std_logic lab=gqn}
C {lab_pin.sym} 800 -120 0 0 {name=l15 sig_type=std_logic lab=rf_n}
C {lab_pin.sym} 940 -120 0 1 {name=l16 sig_type=std_logic lab=gqn}
C {lab_pin.sym} 1180 -190 0 1 {name=l17 sig_type=std_logic lab=g1p}
C {lab_pin.sym} 1180 -50 0 1 {name=l18 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 1120 -120 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -190 0 1 {name=l20 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 1500 -50 0 1 {name=l21 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 1440 -120 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -190 0 1 {name=l23 sig_type=std_logic lab=gqp}
C {lab_pin.sym} 1820 -50 0 1 {name=l24 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1760 -120 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 -190 0 1 {name=l26 sig_type=std_logic lab=gqn}
C {lab_pin.sym} 2140 -50 0 1 {name=l27 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 2080 -120 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 170 0 1 {name=l29 sig_type=std_logic lab=na}
C {lab_pin.sym} -80 310 0 1 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} -160 240 0 0 {name=l31 sig_type=std_logic lab=g1p}
C {lab_pin.sym} -20 240 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 170 0 1 {name=l33 sig_type=std_logic lab=nb}
C {lab_pin.sym} 240 310 0 1 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 160 240 0 0 {name=l35 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 300 240 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 170 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 560 310 0 1 {name=l38 sig_type=std_logic lab=ts}
C {lab_pin.sym} 480 240 0 0 {name=l39 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 240 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 170 0 1 {name=l41 sig_type=std_logic lab=ts}
C {lab_pin.sym} 880 310 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 240 0 0 {name=l43 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 940 240 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 530 0 1 {name=l45 sig_type=std_logic lab=na}
C {lab_pin.sym} -80 670 0 1 {name=l46 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -160 600 0 0 {name=l47 sig_type=std_logic lab=gqp}
C {lab_pin.sym} -20 600 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 530 0 1 {name=l49 sig_type=std_logic lab=na}
C {lab_pin.sym} 240 670 0 1 {name=l50 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 160 600 0 0 {name=l51 sig_type=std_logic lab=gqn}
C {lab_pin.sym} 300 600 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 530 0 1 {name=l53 sig_type=std_logic lab=nb}
C {lab_pin.sym} 560 670 0 1 {name=l54 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 480 600 0 0 {name=l55 sig_type=std_logic lab=gqn}
C {lab_pin.sym} 620 600 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 530 0 1 {name=l57 sig_type=std_logic lab=nb}
C {lab_pin.sym} 880 670 0 1 {name=l58 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 800 600 0 0 {name=l59 sig_type=std_logic lab=gqp}
C {lab_pin.sym} 940 600 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 890 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 1030 0 1 {name=l62 sig_type=std_logic lab=bls}
C {lab_pin.sym} -160 960 0 0 {name=l63 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 960 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 890 0 1 {name=l65 sig_type=std_logic lab=bls}
C {lab_pin.sym} 240 1030 0 1 {name=l66 sig_type=std_logic lab=na}
C {lab_pin.sym} 160 960 0 0 {name=l67 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 300 960 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 890 0 1 {name=l69 sig_type=std_logic lab=bls}
C {lab_pin.sym} 560 1030 0 1 {name=l70 sig_type=std_logic lab=nb}
C {lab_pin.sym} 480 960 0 0 {name=l71 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 960 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 890 0 1 {name=l73 sig_type=std_logic lab=bls}
C {lab_pin.sym} 880 1030 0 1 {name=l74 sig_type=std_logic lab=na}
C {lab_pin.sym} 800 960 0 0 {name=l75 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 940 960 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 890 0 1 {name=l77 sig_type=std_logic lab=bls}
C {lab_pin.sym} 1200 1030 0 1 {name=l78 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1120 960 0 0 {name=l79 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1260 960 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 890 0 1 {name=l81 sig_type=std_logic lab=bls}
C {lab_pin.sym} 1520 1030 0 1 {name=l82 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1440 960 0 0 {name=l83 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1580 960 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 1250 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 1390 0 1 {name=l86 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -160 1320 0 0 {name=l87 sig_type=std_logic lab=plg}
C {lab_pin.sym} -20 1320 0 1 {name=l88 sig_type=std_logic lab=bulk_n}
C {lab_pin.sym} 240 1250 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1390 0 1 {name=l90 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 160 1320 0 0 {name=l91 sig_type=std_logic lab=plg}
C {lab_pin.sym} 300 1320 0 1 {name=l92 sig_type=std_logic lab=bulk_p}
C {lab_pin.sym} 540 1250 0 1 {name=l93 sig_type=std_logic lab=cm}
C {lab_pin.sym} 540 1390 0 1 {name=l94 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 480 1320 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1250 0 1 {name=l96 sig_type=std_logic lab=cm}
C {lab_pin.sym} 860 1390 0 1 {name=l97 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 800 1320 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 1610 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 1750 0 1 {name=l100 sig_type=std_logic lab=csa}
C {lab_pin.sym} -160 1680 0 0 {name=l101 sig_type=std_logic lab=cm}
C {lab_pin.sym} -20 1680 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1610 0 1 {name=l103 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 240 1750 0 1 {name=l104 sig_type=std_logic lab=csb}
C {lab_pin.sym} 160 1680 0 0 {name=l105 sig_type=std_logic lab=vref}
C {lab_pin.sym} 300 1680 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1610 0 1 {name=l107 sig_type=std_logic lab=csb}
C {lab_pin.sym} 540 1750 0 1 {name=l108 sig_type=std_logic lab=csa}
C {lab_pin.sym} 480 1680 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1610 0 1 {name=l110 sig_type=std_logic lab=csa}
C {lab_pin.sym} 880 1750 0 1 {name=l111 sig_type=std_logic lab=ta}
C {lab_pin.sym} 800 1680 0 0 {name=l112 sig_type=std_logic lab=en}
C {lab_pin.sym} 940 1680 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1610 0 1 {name=l114 sig_type=std_logic lab=csb}
C {lab_pin.sym} 1200 1750 0 1 {name=l115 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1120 1680 0 0 {name=l116 sig_type=std_logic lab=en}
C {lab_pin.sym} 1260 1680 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1610 0 1 {name=l118 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1520 1750 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1680 0 0 {name=l120 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1580 1680 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1610 0 1 {name=l122 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1840 1750 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 1680 0 0 {name=l124 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1900 1680 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 1970 0 1 {name=l126 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -80 2110 0 1 {name=l127 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -160 2040 0 0 {name=l128 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 2040 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1970 0 1 {name=l130 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 240 2110 0 1 {name=l131 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 160 2040 0 0 {name=l132 sig_type=std_logic lab=en}
C {lab_pin.sym} 300 2040 0 1 {name=l133 sig_type=std_logic lab=vdd}
