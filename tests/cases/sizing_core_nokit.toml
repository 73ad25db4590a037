# Detector core and bias budget

kit = "nokit"

# The corners are those of the DAC budget, named here by role
[corners]
nominal = "tt"
gain = "ss_hot"
tables = ["tt", "ss_hot"]

# Operating choices, each with its reason
[design]
unit_ua = { value = 5.0, reason = "the ibias reference, which every nMOS and pMOS unit copies 1:1" }
tail_ua = { value = 260.0, reason = "tail of the input pair, above the 220 uA of review R4 to buy gm1 for the gain-bandwidth product" }
load_ua = { value = 14.7, reason = "current of each load, which the quad pair on that side also carries under the CMFB" }
ctl_fraction = { value = 0.25, reason = "least share of I(M1) that the CMFB controls at its nominal point, which it can move either way" }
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
core_m1_l = { value = 0.25, reason = "input pair, short for a small gate capacitance at 405 MHz" }
core_m1_nf = { value = 16, reason = "input pair fingers, 5 um each" }
core_quad_w = { value = 29, reason = "quad near weak inversion, wide for its share of the output offset (review R5)" }
core_quad_l = { value = 0.5, reason = "quad, 14.5 um2 of gate per device for matching" }
core_quad_nf = { value = 2, reason = "quad fingers, so the shared middle diffusion sits on na and nb" }
core_load_w = { value = 16, reason = "load, 32 um2 of gate, above the 15 um2 of review R5" }
core_load_l = { value = 2, reason = "load, long for output resistance and matching" }
core_load_nf = { value = 2, reason = "load fingers" }
core_ctl_w = { value = 1, reason = "bleed control unit, half the width of the pMOS unit" }
core_ctl_l = { value = 0.5, reason = "bleed control unit, the length of the pMOS unit" }
core_ctl_ref_m = { value = 2, reason = "control diode MD, two control units at the density of the pMOS unit for 5 uA" }
core_cmfb_w = { value = 1, reason = "CMFB pair, small because its offset moves only the output common mode" }
core_cmfb_l = { value = 1, reason = "CMFB pair" }
core_tail_sw_w = { value = 20, reason = "tail enable switch, wide so that it takes little of the tail headroom" }
core_tail_sw_l = { value = 0.15, reason = "tail enable switch, minimum length" }
core_tail_sw_nf = { value = 4, reason = "tail enable switch fingers" }
core_bleed_sw_w = { value = 100, reason = "bleed enable switch, wide for about 220 uA at a small drop" }
core_bleed_sw_l = { value = 0.15, reason = "bleed enable switch, minimum length" }
core_bleed_sw_nf = { value = 20, reason = "bleed enable switch fingers" }
core_cmfb_sw_w = { value = 1, reason = "CMFB tail switch for 5 uA" }
core_cmfb_sw_l = { value = 0.15, reason = "CMFB tail switch, minimum length" }
core_short_w = { value = 0.42, reason = "output short switch used in sleep, minimum width" }
core_short_l = { value = 0.15, reason = "output short switch, minimum length" }
core_cc_w = { value = 10, reason = "pfet accumulation coupler, 200 um2, large against the gate it drives" }
core_cc_l = { value = 20, reason = "pfet accumulation coupler" }
core_rcm_l = { value = 750, reason = "common-mode sense resistors, long so that they load the outputs little" }
core_rdeg_l = { value = 230, reason = "degeneration of the CMFB pair, which sets the gain of the common-mode loop" }
bias_iref_w = { value = 0.42, reason = "DAC reference source MPD, minimum width" }
bias_iref_l = { value = 1, reason = "DAC reference source MPD, longer than the pMOS unit to bring its current toward 1 uA" }
bias_vref_sw_w = { value = 1, reason = "vref divider switch, small drop at 5 uA" }
bias_inv_wn = { value = 0.42, reason = "enable inverter, minimum size" }
bias_inv_wp = { value = 0.84, reason = "enable inverter, twice the nMOS width" }
bias_inv_l = { value = 0.15, reason = "enable inverter, minimum length" }

# Targets of the derived resistor lengths. RT sets the tail node, RD the step
# from the tail node up to the quad's source nodes, and the divider sets vref.
[targets]
tail_node_v = 0.25
quad_step_v = 0.25
vref_fraction = 0.6667
divider_ua = 5.0
# Rb (Cc + gate) is aimed below the 35 ns that review R6 allows, because the
# node in the circuit also carries Miller charge of M1 and a coupler biased
# beyond the characterised 0.5 V
gate_tau_ns = 25.0

# Architecture limits. The product at the gain corner and the gain and bandwidth
# at the nominal corner come from review R4, the offset from review R5, and the
# conversion gain at every corner and the supply current from the specification.
[limits]
gain_bw_per_vs = 5.2e9
gain_db = 21.0
gain_db_nominal = 24.0
bw_mhz_nominal = 6.0
# M1 stays in moderate inversion, where the tail current still buys gm1
gm_id_m1_min = 15.0
# The quad stays near weak inversion (about 25 /V at tt), as the gain model assumes
gm_id_quad_min = 18.0
# The source node of the quad must pass the carrier
quad_pole_mhz = 405.0
offset_mv = 52.0
current_ua = 325.0
current_vdd = 1.8

# Device tables, resistor fit and accumulation capacitance
[characterise]
table_w = 10.0
densities = [0.01, 0.03, 0.1, 0.3, 1.0, 3.0]
cap_v = 0.5
fit_lengths = [10.0, 250.0]
fit_ua = 1.0
r_l_min = 1.0

[mismatch]
section = "tt_mm"
temp = 27.0
seeds = 40
