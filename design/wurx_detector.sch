v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wurx_detector: detector slice} -900 -400 0 0 0.8 0.8 {}
T {bulk_p, bulk_n and cm keep their names in the netlist, because the benches probe them.} -900 -330 0 0 0.4 0.4 {}
T {Ports} -800 -220 0 0 0.5 0.5 {layer=4}
T {Bias} -120 -290 0 0 0.5 0.5 {layer=4}
T {Core} 680 -290 0 0 0.5 0.5 {layer=4}
T {Bulk-trim DAC} 1480 -290 0 0 0.5 0.5 {layer=4}
N 0 -120 0 -160 {lab=vdd}
N 0 120 0 160 {lab=vss}
N -140 -10 -180 -10 {lab=ibias}
N -140 10 -180 10 {lab=en}
N 140 -60 180 -60 {lab=enb}
N 140 -40 180 -40 {lab=pbias}
N 140 -20 180 -20 {lab=plg}
N 140 0 180 0 {lab=vb1}
N 140 20 180 20 {lab=vb2}
N 140 40 180 40 {lab=vref}
N 140 60 180 60 {lab=iref_dac}
N 800 -170 800 -210 {lab=vdd}
N 800 170 800 210 {lab=vss}
N 660 -110 620 -110 {lab=rf_p}
N 660 -90 620 -90 {lab=rf_n}
N 660 -70 620 -70 {lab=en}
N 660 -50 620 -50 {lab=enb}
N 660 -30 620 -30 {lab=ibias}
N 660 -10 620 -10 {lab=pbias}
N 660 10 620 10 {lab=plg}
N 660 30 620 30 {lab=vb1}
N 660 50 620 50 {lab=vb2}
N 660 70 620 70 {lab=vref}
N 940 -20 980 -20 {lab=out_p}
N 940 0 980 0 {lab=out_n}
N 660 90 620 90 {lab=bulk_p}
N 660 110 620 110 {lab=bulk_n}
N 940 20 980 20 {lab=cm}
N 1600 -140 1600 -180 {lab=vdd}
N 1600 140 1600 180 {lab=vss}
N 1480 -80 1440 -80 {lab=en}
N 1480 -50 1440 -50 {lab=trim0}
N 1480 -30 1440 -30 {lab=trim1}
N 1480 -10 1440 -10 {lab=trim2}
N 1480 10 1440 10 {lab=trim3}
N 1480 30 1440 30 {lab=trim4}
N 1480 50 1440 50 {lab=trim5}
N 1480 80 1440 80 {lab=iref_dac}
N 1720 -20 1760 -20 {lab=bulk_p}
N 1720 20 1760 20 {lab=bulk_n}
C {iopin.sym} -800 -160 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -800 -120 0 0 {name=p_vss lab=vss}
C {ipin.sym} -820 -80 0 0 {name=p_rf_p lab=rf_p}
C {ipin.sym} -820 -40 0 0 {name=p_rf_n lab=rf_n}
C {ipin.sym} -820 0 0 0 {name=p_en lab=en}
C {ipin.sym} -820 40 0 0 {name=p_trim0 lab=trim0}
C {ipin.sym} -820 80 0 0 {name=p_trim1 lab=trim1}
C {ipin.sym} -820 120 0 0 {name=p_trim2 lab=trim2}
C {ipin.sym} -820 160 0 0 {name=p_trim3 lab=trim3}
C {ipin.sym} -820 200 0 0 {name=p_trim4 lab=trim4}
C {ipin.sym} -820 240 0 0 {name=p_trim5 lab=trim5}
C {ipin.sym} -820 280 0 0 {name=p_ibias lab=ibias}
C {opin.sym} -800 320 0 0 {name=p_out_p lab=out_p}
C {opin.sym} -800 360 0 0 {name=p_out_n lab=out_n}
C {ed_bias.sym} 0 0 0 0 {name=xbias}
C {ed_core.sym} 800 0 0 0 {name=xcore}
C {trim_dac.sym} 1600 0 0 0 {name=xdac}
C {lab_pin.sym} 0 -160 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 160 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -10 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 10 0 0 {name=l4 sig_type=std_logic lab=en}
C {lab_pin.sym} 180 -60 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 -40 0 1 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 180 -20 0 1 {name=l7 sig_type=std_logic lab=plg}
C {lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 180 20 0 1 {name=l9 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 180 40 0 1 {name=l10 sig_type=std_logic lab=vref}
C {lab_pin.sym} 180 60 0 1 {name=l11 sig_type=std_logic lab=iref_dac}
C {lab_pin.sym} 800 -210 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 210 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -110 0 0 {name=l14 sig_type=std_logic lab=rf_p}
C {lab_pin.sym} 620 -90 0 0 {name=l15 sig_type=std_logic lab=rf_n}
C {lab_pin.sym} 620 -70 0 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 -50 0 0 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 -30 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 -10 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 10 0 0 {name=l20 sig_type=std_logic lab=plg}
C {lab_pin.sym} 620 30 0 0 {name=l21 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 620 50 0 0 {name=l22 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 620 70 0 0 {name=l23 sig_type=std_logic lab=vref}
C {lab_pin.sym} 980 -20 0 1 {name=l24 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 980 0 0 1 {name=l25 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 620 90 0 0 {name=l26 sig_type=std_logic lab=bulk_p}
C {lab_pin.sym} 620 110 0 0 {name=l27 sig_type=std_logic lab=bulk_n}
C {lab_pin.sym} 980 20 0 1 {name=l28 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1600 -180 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 180 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -80 0 0 {name=l31 sig_type=std_logic lab=en}
C {lab_pin.sym} 1440 -50 0 0 {name=l32 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1440 -30 0 0 {name=l33 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1440 -10 0 0 {name=l34 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1440 10 0 0 {name=l35 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1440 30 0 0 {name=l36 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1440 50 0 0 {name=l37 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1440 80 0 0 {name=l38 sig_type=std_logic lab=iref_dac}
C {lab_pin.sym} 1760 -20 0 1 {name=l39 sig_type=std_logic lab=bulk_p}
C {lab_pin.sym} 1760 20 0 1 {name=l40 sig_type=std_logic lab=bulk_n}
