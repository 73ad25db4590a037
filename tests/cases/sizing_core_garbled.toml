# Detector core and bias budget, cut off while it was copied

kit = "sky130"

# The corners are those of the DAC budget, named here by role
[corners]
nominal = "tt"
gain = "ss_hot"
tables = ["tt", "ss_hot"]

# Operating choices, each with its reason
[design
unit_ua = { value = 5.0, reason = "the ibias reference, which every nMOS and pMOS unit copies 1:1" }
tail_ua = { value = 260.0, reason = "tail of the input pair, above the 220 uA of review R4 to buy gm1 for the gain-bandwidth product" }
load_ua = { value = 14.7, reason = "current of each load, which the quad pair on that side also carries under the CMFB" }
ctl_fraction = { value = 0.25, reason = "bleeding that the CMFB controls at its nominal point, as a share of I(M1), so it can trim either way" }
load_cap_ff = { value = 50.0, reason = "the load on each output in the gain and bandwidth benches" }
tone_mv = { value = 10.0, reason = "peak differential input at which the conversion gain is specified" }

# Sizes passed through to the sizes file, each with its reason
[fixed]
core_unit_n_w = { value = 4, reason = "nMOS mirror unit, the same device as the reference diode MR" }
core_unit_n_l = { value = 1, reason = "nMOS mirror unit, long enough to copy 5 uA at low drain voltage" }
core_unit_p_w = { value = 2, reason = "pMOS mirror unit, the same device as the diode MPR" }
core_unit_p_l = { value = 0.5, reason = "pMOS mirror unit" }
core_cmfb_tail_m = { value = 1, reason = "one unit of 5 uA in each split tail of the CMFB pair" }
core_m1_w = { value = 80, reason = "input pair in moderate inversion near 1.6 uA/um, for gm1 per tail current" }
