v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ed_bias: detector bias} -900 -400 0 0 0.8 0.8 {}
T {Sizes are literal copies of design/sizes.tcl. After 'make sizes' copy the new numbers here, because tests/test_schematic_sizes.py fails on any difference.} -900 -330 0 0 0.4 0.4 {}
T {Ports} -800 -180 0 0 0.5 0.5 {layer=4}
T {Reference diode and nMOS mirrors} -200 -270 0 0 0.5 0.5 {layer=4}
T {pMOS mirror behind a copy of the bleed switch} -200 90 0 0 0.5 0.5 {layer=4}
T {Gate bias replicas and load gate} -200 450 0 0 0.5 0.5 {layer=4}
T {CMFB reference and enable inverter} -200 810 0 0 0.5 0.5 {layer=4}
N -80 -150 -80 -190 {lab=ibias}
N -80 -90 -80 -50 {lab=vss}
N -120 -120 -160 -120 {lab=ibias}
N -80 -120 -20 -120 {lab=vss}
N 240 -150 240 -190 {lab=pbias}
N 240 -90 240 -50 {lab=vss}
N 200 -120 160 -120 {lab=ibias}
N 240 -120 300 -120 {lab=vss}
N 560 -150 560 -190 {lab=plg}
N 560 -90 560 -50 {lab=vss}
N 520 -120 480 -120 {lab=ibias}
N 560 -120 620 -120 {lab=vss}
N -80 210 -80 170 {lab=vdd}
N -80 270 -80 310 {lab=pbs}
N -120 240 -160 240 {lab=vss}
N -80 240 -20 240 {lab=vdd}
N 240 210 240 170 {lab=pbs}
N 240 270 240 310 {lab=pbias}
N 200 240 160 240 {lab=pbias}
N 240 240 300 240 {lab=vdd}
N 560 210 560 170 {lab=pbs}
N 560 270 560 310 {lab=vb1}
N 520 240 480 240 {lab=pbias}
N 560 240 620 240 {lab=vdd}
N 880 210 880 170 {lab=pbs}
N 880 270 880 310 {lab=vb2}
N 840 240 800 240 {lab=pbias}
N 880 240 940 240 {lab=vdd}
N 1200 210 1200 170 {lab=pbs}
N 1200 270 1200 310 {lab=iref_dac}
N 1160 240 1120 240 {lab=pbias}
N 1200 240 1260 240 {lab=vdd}
N -80 570 -80 530 {lab=vb2}
N -80 630 -80 670 {lab=ar}
N -120 600 -160 600 {lab=vb2}
N -80 600 -20 600 {lab=vss}
N 220 570 220 530 {lab=tr}
N 220 630 220 670 {lab=ar}
N 200 600 160 600 {lab=vss}
N 560 570 560 530 {lab=vb1}
N 560 630 560 670 {lab=tr}
N 520 600 480 600 {lab=vb1}
N 560 600 620 600 {lab=vss}
N 860 570 860 530 {lab=vss}
N 860 630 860 670 {lab=tr}
N 840 600 800 600 {lab=vss}
N 1200 570 1200 530 {lab=vdd}
N 1200 630 1200 670 {lab=plg}
N 1160 600 1120 600 {lab=plg}
N 1200 600 1260 600 {lab=vdd}
N -100 930 -100 890 {lab=vref}
N -100 990 -100 1030 {lab=vdd}
N -120 960 -160 960 {lab=vss}
N 220 930 220 890 {lab=vrb}
N 220 990 220 1030 {lab=vref}
N 200 960 160 960 {lab=vss}
N 560 930 560 890 {lab=vrb}
N 560 990 560 1030 {lab=vss}
N 520 960 480 960 {lab=en}
N 560 960 620 960 {lab=vss}
N 880 930 880 890 {lab=enb}
N 880 990 880 1030 {lab=vss}
N 840 960 800 960 {lab=en}
N 880 960 940 960 {lab=vss}
N 1200 930 1200 890 {lab=vdd}
N 1200 990 1200 1030 {lab=enb}
N 1160 960 1120 960 {lab=en}
N 1200 960 1260 960 {lab=vdd}
C {iopin.sym} -800 -120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -800 -80 0 0 {name=p_vss lab=vss}
C {ipin.sym} -820 -40 0 0 {name=p_ibias lab=ibias}
C {ipin.sym} -820 0 0 0 {name=p_en lab=en}
C {opin.sym} -800 40 0 0 {name=p_enb lab=enb}
C {opin.sym} -800 80 0 0 {name=p_pbias lab=pbias}
C {opin.sym} -800 120 0 0 {name=p_plg lab=plg}
C {opin.sym} -800 160 0 0 {name=p_vb1 lab=vb1}
C {opin.sym} -800 200 0 0 {name=p_vb2 lab=vb2}
C {opin.sym} -800 240 0 0 {name=p_vref lab=vref}
C {opin.sym} -800 280 0 0 {name=p_iref_dac lab=iref_dac}
C {sky130_fd_pr/nfet_01v8.sym} -100 -120 0 0 {name=MR
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 220 -120 0 0 {name=MN1
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 540 -120 0 0 {name=MN2
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -100 240 0 0 {name=MPRS
W=7.3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 220 240 0 0 {name=MPR
W=2
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 540 240 0 0 {name=MP1
W=2
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 860 240 0 0 {name=MP2
W=2
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1180 240 0 0 {name=MPD
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -100 600 0 0 {name=MRQ
W=20
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 600 0 0 {name=RD
L=48
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/nfet_01v8.sym} 540 600 0 0 {name=MR1
W=3.3
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 600 0 0 {name=RT
L=24
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/pfet_01v8.sym} 1180 600 0 0 {name=MPL
W=5.44
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 960 0 0 {name=RR1
L=130
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 960 0 0 {name=RR2
L=260
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/nfet_01v8.sym} 540 960 0 0 {name=MRS
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 860 960 0 0 {name=MIN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1180 960 0 0 {name=MIP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 -190 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -80 -50 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 -120 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 -120 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -190 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 240 -50 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 -120 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 300 -120 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -190 0 1 {name=l9 sig_type=std_logic lab=plg}
C {lab_pin.sym} 560 -50 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -120 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 -120 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 170 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 310 0 1 {name=l14 sig_type=std_logic lab=pbs}
C {lab_pin.sym} -160 240 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 240 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 170 0 1 {name=l17 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 240 310 0 1 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 160 240 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 300 240 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 170 0 1 {name=l21 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 560 310 0 1 {name=l22 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 480 240 0 0 {name=l23 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 240 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 170 0 1 {name=l25 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 880 310 0 1 {name=l26 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 800 240 0 0 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 940 240 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 170 0 1 {name=l29 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 1200 310 0 1 {name=l30 sig_type=std_logic lab=iref_dac}
C {lab_pin.sym} 1120 240 0 0 {name=l31 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1260 240 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 530 0 1 {name=l33 sig_type=std_logic lab=vb2}
C {lab_pin.sym} -80 670 0 1 {name=l34 sig_type=std_logic lab=ar}
C {lab_pin.sym} -160 600 0 0 {name=l35 sig_type=std_logic lab=vb2}
C {lab_pin.sym} -20 600 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 530 0 1 {name=l37 sig_type=std_logic lab=tr}
C {lab_pin.sym} 220 670 0 1 {name=l38 sig_type=std_logic lab=ar}
C {lab_pin.sym} 160 600 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 530 0 1 {name=l40 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 560 670 0 1 {name=l41 sig_type=std_logic lab=tr}
C {lab_pin.sym} 480 600 0 0 {name=l42 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 620 600 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 530 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 670 0 1 {name=l45 sig_type=std_logic lab=tr}
C {lab_pin.sym} 800 600 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 530 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 670 0 1 {name=l48 sig_type=std_logic lab=plg}
C {lab_pin.sym} 1120 600 0 0 {name=l49 sig_type=std_logic lab=plg}
C {lab_pin.sym} 1260 600 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 890 0 1 {name=l51 sig_type=std_logic lab=vref}
C {lab_pin.sym} -100 1030 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 960 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 890 0 1 {name=l54 sig_type=std_logic lab=vrb}
C {lab_pin.sym} 220 1030 0 1 {name=l55 sig_type=std_logic lab=vref}
C {lab_pin.sym} 160 960 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 890 0 1 {name=l57 sig_type=std_logic lab=vrb}
C {lab_pin.sym} 560 1030 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 960 0 0 {name=l59 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 960 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 890 0 1 {name=l61 sig_type=std_logic lab=enb}
C {lab_pin.sym} 880 1030 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 960 0 0 {name=l63 sig_type=std_logic lab=en}
C {lab_pin.sym} 940 960 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 890 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1030 0 1 {name=l66 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1120 960 0 0 {name=l67 sig_type=std_logic lab=en}
C {lab_pin.sym} 1260 960 0 1 {name=l68 sig_type=std_logic lab=vdd}
