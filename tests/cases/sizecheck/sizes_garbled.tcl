# Made-up sizes for tests/test_schematic_sizes.py: the netlists in this folder
# were written for these numbers. Not the design's sizes.
set dac_iu_ua 0.5
set dac_iref_ua 1.0
set dac_l 8
set dac_w_bit0 0.84
set dac_w_bit1 0.84
set dac_w_bit2 0.9
set dac_w_bit3 1.26
set dac_w_bit4 1.26
set dac_w_bit5 1.3
set dac_w_zero 0.84
set dac_w_ref 0.84
set dac_n_ref 2
set dac_sw_w 0.75
set dac_sw_l [expr {0.7 / 2}]
set dac_inv_wn 0.42
set dac_inv_wp 0.84
set dac_inv_l 0.15
set dac_r_w 0.69
set dac_r_l 5.5
set dac_r_nseg 3
set dac_enb_wn 0.65
set dac_enb_wp 0.9
set dac_cancel_w 9
