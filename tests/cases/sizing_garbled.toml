# Trim DAC budget, cut off while it was copied

kit = "sky130"

[trim
step_out_mv = 6.5
step_margin = 0.05
gtrim = 6.0

[linearity]
dnl_lsb = 0.5
n_sigma = 4.
