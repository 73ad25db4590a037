# Trim DAC budget

kit = "nokit"

[trim]
# Output step limit, held at every corner below
step_out_mv = 6.5
# Fraction of the limit kept free at the worst corner
step_margin = 0.05
# Design trim gain gmb8 Ro, near the geometric middle of the expected 4 to 10.
# The core's own simulated figure replaces it once the core is sized.
gtrim = 6.0

[linearity]
dnl_lsb = 0.5
n_sigma = 4.0
# The chosen unit sigma may use at most this fraction of its limit
sigma_fraction = 0.75
gm_id_max = 12.0

[unit]
iu_ua = 0.25
w = 1.0
# Halving the MSB unit (fault dac_msb_half) must still give a legal device
w_min = 0.84
n_ref = 4
# L above 20 um falls outside the nfet_01v8 model bins
lengths = [8, 10, 12, 14, 16, 18, 20]
section = "tt"
mc_section = "tt_mm"
temp = 27.0
mc_seeds = 40

[current]
limit_ua = 20.0

[load]
r_w = 1.41
nseg = 2
l_min = 0.5
fit_lengths = [2.0, 6.0]
drop_limit_mv = 100.0

# res_cap names the kit section whose resistor and capacitor files replace
# those of the device section
[corners.tt]
devices = "tt"
res_cap = "tt"
vdd = 1.8
temp = 27.0

[corners.ss_hot]
devices = "ss"
res_cap = "hh"
vdd = 1.62
temp = 85.0

[corners.ff_cold]
devices = "ff"
res_cap = "ll"
vdd = 1.98
temp = -40.0

[corners.fs]
devices = "fs"
res_cap = "fs"
vdd = 1.8
temp = 27.0

[corners.sf]
devices = "sf"
res_cap = "sf"
vdd = 1.8
temp = 27.0

# Switch and inverter sizes, passed through to the sizes file
[fixed]
dac_sw_w = 1.0
dac_sw_l = 0.5
dac_inv_wn = 0.5
dac_inv_wp = 1.0
dac_inv_l = 0.15

# Bulk-trim DAC of the doctoral dissertation on low-power wake-up receivers,
# Sections 4.6.2 and 4.6.3, for comparison only
[dissertation]
unit_ua = 5.0
total_ua = 45.0
r_kohm = 2.2
diff_mv = 100.0
