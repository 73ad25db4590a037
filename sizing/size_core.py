#!/usr/bin/env python3
# Detector core and bias sizing

import argparse
import cmath
import math
import re
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

import size_dac
from size_dac import BudgetError, SizingError, say, table, tcl_value

HERE = Path(__file__).resolve().parent
DEFAULT_BUDGET = HERE / "core_budget.toml"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RES = "sky130_fd_pr__res_high_po_0p35"
RF_HZ = 405e6
PROBE_HZ = 1e6
MIN_WIDTH = 0.42
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Order of the core, drive and bias lines in the sizes file
SIZE_ORDER = [
    "core_unit_n_w", "core_unit_n_l", "core_unit_p_w", "core_unit_p_l", "core_tail_m", "core_cmfb_tail_m",
    "core_bleed_m", "core_m1_w", "core_m1_l", "core_m1_nf", "core_quad_w", "core_quad_l", "core_quad_nf",
    "core_load_w", "core_load_l", "core_load_nf", "core_ctl_w", "core_ctl_l", "core_ctl_m", "core_ctl_ref_m",
    "core_cmfb_w", "core_cmfb_l", "core_tail_sw_w", "core_tail_sw_l", "core_tail_sw_nf", "core_bleed_sw_w",
    "core_bleed_sw_l", "core_bleed_sw_nf", "core_cmfb_sw_w", "core_cmfb_sw_l", "core_short_w", "core_short_l",
    "core_cc_w", "core_cc_l", "core_cb_w", "core_cb_l", "core_rb_l", "core_rcm_l", "core_rdeg_l",
    "core_casn_w", "core_casn_l", "core_casn_nf", "core_casp_w", "core_casp_l", "core_casp_nf", "core_casd_w",
    "core_cff_w", "core_cff_l", "core_cdeg_w", "core_cdeg_l",
    "drive_rb_l", "drive_pair_w", "drive_pair_l", "drive_pair_nf", "drive_tail_m", "drive_sw_w", "drive_sw_l",
    "drive_sw_nf", "drive_rl_l", "drive_cq_w", "drive_cq_l",
    "bias_pref_m", "bias_rep_sw_w", "bias_iref_w", "bias_iref_l", "bias_quad_rep_w", "bias_m1_rep_w",
    "bias_load_rep_w", "bias_rd_l", "bias_rt_l", "bias_rkn_l", "bias_rkp_l",
    "bias_vref_top_l", "bias_vref_bot_l", "bias_vref_sw_w", "bias_inv_wn", "bias_inv_wp", "bias_inv_l",
    "bias_kick_w", "bias_kick_l",
]
DERIVED = {"core_tail_m", "core_bleed_m", "core_ctl_m", "core_rb_l", "bias_quad_rep_w", "bias_load_rep_w",
           "bias_rd_l", "bias_rt_l", "bias_vref_top_l", "bias_vref_bot_l"}
COUNTS = {"core_cmfb_tail_m", "core_ctl_ref_m", "core_m1_nf", "core_quad_nf", "core_load_nf",
          "core_tail_sw_nf", "core_bleed_sw_nf", "core_casn_nf", "core_casp_nf", "drive_pair_nf",
          "drive_tail_m", "drive_sw_nf", "bias_pref_m"}

# Lengths of the devices in the gm/Id tables
TABLE_LENGTHS = {"nfet": ("core_m1_l", "core_quad_l", "core_unit_n_l", "core_cmfb_l"),
                 "pfet": ("core_load_l", "core_unit_p_l", "core_ctl_l", "bias_iref_l")}


# Budget file

DESIGN_SCHEMA = {"unit_ua": "positive", "tail_ua": "positive", "load_ua": "positive", "quad_copy_ua": "positive",
                 "ctl_fraction": "fraction", "load_cap_ff": "positive", "tone_mv": "positive"}
SCHEMA = {
    "targets": {"tail_node_v": "positive", "quad_step_v": "positive", "vref_fraction": "fraction",
                "divider_ua": "positive", "gate_tau_ns": "positive"},
    "limits": {"gain_bw_per_vs": "positive", "gain_db": "number", "gain_db_nominal": "number",
               "bw_mhz_nominal": "positive", "gm_id_m1_min": "positive", "gm_id_quad_min": "positive",
               "quad_pole_mhz": "positive", "offset_mv": "positive", "current_ua": "positive",
               "current_vdd": "positive", "headroom_mv": "positive", "coupler_bias_v": "positive",
               "drive_cosine": "fraction", "tail_drive_ua": "positive", "total_ua": "positive",
               "offset_ratio": "positive", "quad_figure_excess": "positive"},
    "characterise": {"table_w": "positive", "densities": "lengths", "cap_v": "positive",
                     "fit_lengths": "lengths", "fit_ua": "positive", "r_l_min": "positive"},
    "mismatch": {"section": "name", "temp": "number", "seeds": "count"},
    "quad_sweep": {"widths": "lengths", "lengths": "lengths"},
}
ROLE_SCHEMA = {"nominal": "name", "gain": "name"}
# Settling limit of each gate node, review R6
TAU_LIMIT_NS = 35.0


def _reasoned(data, name, schema):
    """Table of {value, reason} entries, returned as {key: (value, reason)}."""
    table_data = data.get(name)
    if not isinstance(table_data, dict):
        raise BudgetError(f"budget lacks the table [{name}]")
    checked = {}
    for key in schema:
        entry = table_data.get(key)
        if entry is None:
            raise BudgetError(f"budget lacks {name}.{key}")
        if not isinstance(entry, dict) or set(entry) != {"value", "reason"}:
            raise BudgetError(f"budget entry {name}.{key} must hold exactly a value and a reason")
        reason = entry["reason"]
        if not isinstance(reason, str) or not reason.strip():
            raise BudgetError(f"budget entry {name}.{key} has no reason")
        checked[key] = (size_dac._checked(entry["value"], schema[key], f"{name}.{key}"), reason.strip())
    unknown = sorted(set(table_data) - set(schema))
    if unknown:
        raise BudgetError(f"budget table [{name}] has unknown entries: {', '.join(unknown)}")
    return checked


def load_budget(path, corners):
    """Core budget; corners are the names of the DAC budget's corners."""
    path = Path(path)
    data = size_dac.read_budget_file(path)
    kit = data["kit"]

    budget = {"kit": kit, "path": path}
    for name, schema in SCHEMA.items():
        budget[name] = size_dac._table(data, name, schema)

    design = _reasoned(data, "design", DESIGN_SCHEMA)
    budget["design"] = {key: value for key, (value, _) in design.items()}
    budget["design_reasons"] = {key: reason for key, (_, reason) in design.items()}

    fixed_schema = {name: ("count" if name in COUNTS else "positive")
                    for name in SIZE_ORDER if name not in DERIVED}
    fixed = _reasoned(data, "fixed", fixed_schema)
    budget["fixed"] = {key: value for key, (value, _) in fixed.items()}
    budget["fixed_reasons"] = {key: reason for key, (_, reason) in fixed.items()}

    roles = size_dac._table(data, "corners", ROLE_SCHEMA)
    tables = data["corners"].get("tables")
    if not isinstance(tables, list) or not tables or not all(size_dac.KINDS["name"](item) for item in tables):
        raise BudgetError(f"budget entry corners.tables = {tables!r} is not a list of corner names")
    for name in [*roles.values(), *tables]:
        if name not in corners:
            raise BudgetError(f"corner {name!r} of the core budget is not a corner of the DAC budget")
    budget["roles"] = roles
    budget["table_corners"] = list(dict.fromkeys(tables))

    crossings = data.get("crossings")
    if not isinstance(crossings, dict) or not crossings:
        raise BudgetError("budget lacks the [crossings.*] tables")
    budget["crossings"] = {}
    for name in crossings:
        size_dac._checked(name, "name", "crossing name")
        if name in corners:
            raise BudgetError(f"crossing {name!r} has the name of a corner of the DAC budget")
        budget["crossings"][name] = size_dac._table(crossings, name, size_dac.CORNER_SCHEMA)

    if budget["targets"]["gate_tau_ns"] > TAU_LIMIT_NS:
        raise BudgetError(f"targets.gate_tau_ns = {budget['targets']['gate_tau_ns']} is above "
                          f"the {TAU_LIMIT_NS:g} ns that the settling budget allows")
    return budget


# Pure sizing steps

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def unit_count(current_ua, unit_ua, what):
    """Whole units nearest to current / unit, halves rounded up, at least one."""
    count = math.floor(current_ua / unit_ua + 0.5)
    if count < 1:
        raise SizingError(f"{what} of {current_ua:.3f} uA is less than half a unit of {unit_ua:g} uA")
    return int(count)


def replica_width(width, device_ua, replica_ua, what):
    """Width at the density of the device it copies, to 0.01 um."""
    value = round(width * replica_ua / device_ua, 2)
    if value < MIN_WIDTH:
        raise SizingError(f"{what} of {value:.2f} um is below the {MIN_WIDTH} um minimum width")
    return value


def length_for(resistance, fit, l_min, what):
    """Whole-micrometre length nearest to the resistance on the line R = R0 + slope L, halves up."""
    r0, slope = fit
    length = math.floor((resistance - r0) / slope + 0.5)
    if length < l_min:
        raise SizingError(f"{what} of {resistance / 1e3:.2f} kOhm needs {(resistance - r0) / slope:.2f} um, "
                          f"below the {l_min:g} um minimum")
    return length


def length_at_least(resistance, fit, l_min, what):
    """Shortest whole-micrometre length whose resistance on the line is at least the given one."""
    r0, slope = fit
    length = max(math.ceil(round((resistance - r0) / slope, 6)), 0)
    if length < l_min:
        raise SizingError(f"{what} of {resistance / 1e3:.2f} kOhm needs {(resistance - r0) / slope:.2f} um, "
                          f"below the {l_min:g} um minimum")
    return length


def pick_rb_length(fits, caps, tau_s, l_min):
    """Longest whole-micrometre length with R C <= tau at every corner.

    fits maps corner -> (R0, slope), caps maps corner -> the largest gate-node capacitance.
    Returns (length, worst corner).
    """
    reach = {corner: (tau_s / caps[corner] - r0) / slope for corner, (r0, slope) in fits.items()}
    worst = min(reach, key=reach.get)
    length = math.floor(round(reach[worst], 6))
    if length < l_min:
        raise SizingError(f"a gate-node time constant of {tau_s * 1e9:g} ns needs a bias resistor of "
                          f"{reach[worst]:.2f} um at {worst}, below the {l_min:g} um minimum")
    return length, worst


def control_units(fraction, m1_ua, control_unit_ua):
    """Control units whose nominal current is at least fraction of I(M1)."""
    count = math.ceil(round(fraction * m1_ua / control_unit_ua, 9))
    if count < 1:
        raise SizingError(f"a control share of {fraction:g} of {m1_ua:.2f} uA gives no control unit")
    return int(count)


def bleed_units(m1_ua, load_ua, control_ua, unit_ua):
    """Fixed bleed units per side: I(M1) less the load and the controlled bleeding, up to an even count.

    The layout needs an even count. Rounding up leaves the controlled bleeding
    at or below its nominal share.
    """
    rest = m1_ua - load_ua - control_ua
    if rest < unit_ua / 2:
        raise SizingError(f"I(M1) {m1_ua:.2f} uA less the load {load_ua:.2f} uA and the controlled "
                          f"bleeding {control_ua:.2f} uA leaves {rest:.2f} uA, less than half a bleed unit")
    return 2 * math.ceil(round(rest / unit_ua / 2, 9))


def switch_width(width, switch_ua, copy_ua):
    """Width of a switch copy at the current density of the switch, to 0.01 um."""
    return replica_width(width, switch_ua, copy_ua, "bleed switch copy")


def interpolate(densities, values, density, what):
    densities = np.asarray(densities, float)
    if not densities[0] <= density <= densities[-1]:
        raise SizingError(f"{what} at {density:.4g} uA/um lies outside the table "
                          f"({densities[0]:g} to {densities[-1]:g} uA/um)")
    return float(np.interp(math.log(density), np.log(densities), np.asarray(values, float)))


def pole_factor(quad_conductance, admittance):
    """In-phase share of the RF current at na that reaches the quad, Re(Gq / Y)."""
    return (quad_conductance / complex(admittance)).real


def conversion_gain(gm1, ro, gm_id_quad, coupler_m1, coupler_quad, pole):
    """Acv in 1/V, with 1/(n UT) taken as the quad's own gm/Id."""
    return gm1 * ro * gm_id_quad / 4 * coupler_m1 * coupler_quad * pole


def gain_db(acv, tone_v):
    return 20 * math.log10(acv * tone_v)


def tone_db(output_v, tone_v):
    """Conversion gain of a simulated tone, failing on an output of the wrong sign."""
    if not output_v > 0:
        raise SizingError(f"a {tone_v * 1e3:g} mV tone gives {output_v * 1e3:.3f} mV, not a rise of out_p - out_n")
    return 20 * math.log10(output_v / tone_v)


def bandwidth(ro, cout):
    return 1 / (2 * math.pi * ro * cout)


def offset_sigma(ro, gm_quad, sigma_quad, gm_load, sigma_load):
    return ro * math.sqrt(2 * (gm_quad * sigma_quad) ** 2 + (gm_load * sigma_load) ** 2)


def pair_sigma(deltas):
    deltas = np.asarray(deltas, float)
    if deltas.size < 2 or not np.all(np.isfinite(deltas)):
        raise SizingError("a sigma needs at least two finite samples")
    sigma = float(np.std(deltas, ddof=1))
    if not sigma > 0:
        raise SizingError("the samples show no mismatch")
    return sigma


def row(name, value, limit, unit, digits, lower_bound=False):
    """A budget row: name, value, limit, margin and result."""
    met = value >= limit if lower_bound else value <= limit
    sign = ">=" if lower_bound else "<="
    spare = " ".join(size_dac.margin(value, limit, unit, digits, lower_bound).split())
    return [name, f"{value:.{digits}f} {unit}".rstrip(), f"{sign} {limit:g} {unit}".rstrip(), spare,
            "met" if met else "unmet"]


def worst(values, lowest=False):
    """(key, value) of the greatest value, or of the least."""
    pick = min if lowest else max
    key = pick(values, key=values.get)
    return key, values[key]


# Operating-point checks

def _number(values, key, what):
    try:
        value = float(values[key])
    except KeyError:
        raise SizingError(f"the operating point lacks {what}") from None
    except (TypeError, ValueError):
        raise SizingError(f"{what} is not a number ({values[key]!r})") from None
    if not math.isfinite(value):
        raise SizingError(f"{what} is not finite")
    return value


def headroom(values, names):
    """|Vds| - |Vdsat| in V of each named transistor, from its name_vds and name_vdsat."""
    return {name: abs(_number(values, f"{name.lower()}_vds", f"Vds of {name}"))
            - abs(_number(values, f"{name.lower()}_vdsat", f"Vdsat of {name}")) for name in names}


def coupler_bias(values, names):
    """Gate less well in V of each named coupler, from its name_gate and name_well."""
    return {name: _number(values, f"{name.lower()}_gate", f"the gate of {name}")
            - _number(values, f"{name.lower()}_well", f"the well of {name}") for name in names}


def least(table):
    """(corner, item, value) of the least value in {corner: {item: value}}."""
    entries = [(corner, item, value) for corner, items in table.items() for item, value in items.items()]
    if not entries:
        raise SizingError("no values to pick the least from")
    return min(entries, key=lambda entry: entry[2])


def lag_deg(ratio):
    """Lag in degrees (-180 to 180) of a complex ratio to the input."""
    ratio = complex(ratio)
    if not (math.isfinite(ratio.real) and math.isfinite(ratio.imag)) or ratio == 0:
        raise SizingError(f"a ratio of {ratio} to the input has no phase")
    return -math.degrees(cmath.phase(ratio))


def drive_phase(drive, na):
    """Drive gain, both lags, the cosine of their difference and the best drive lag.

    drive is (v(gqp) - v(gqn)) / (v(rf_p) - v(rf_n)), na is -(v(na) - v(nb)) over the same,
    which follows the phase of M1's current as the quad takes it from na.
    """
    lag_gate, lag_na = lag_deg(drive), lag_deg(na)
    return {"gain": abs(complex(drive)), "lag_gate": lag_gate, "lag_na": lag_na,
            "cosine": math.cos(math.radians(lag_gate - lag_na)), "best_lag": 45 + lag_na / 2}


BRANCH_LABELS = {
    "tail": "tail of M1 and M2 (MT)", "fixed": "  of which fixed bleed (MBA, MBB)",
    "controlled": "  of which controlled bleed (MCA, MCB)", "loads": "  of which quad and loads (M7, M8)",
    "drive": "quad drive (MAT)", "cmfb": "CMFB (MTA, MTB)", "bias": "bias mirrors and gate bias",
    "dac": "DAC, reference (MPD) and 64 units", "total": "total into vdd",
}


def branch_currents(values, dac_units_ua):
    """Current by branch in uA, from the supply and drain currents in A and the DAC's units in uA.

    The bias is what the supply carries beyond the named branches and MPD, which feeds the DAC.
    """
    def current(name):
        return abs(_number(values, f"{name.lower()}_id", f"the current of {name}")) * 1e6

    supply = _number(values, "supply", "the supply current") * 1e6
    branches = {"tail": current("MT"), "fixed": current("MBA") + current("MBB"),
                "controlled": current("MCA") + current("MCB"), "loads": current("M7") + current("M8"),
                "drive": current("MAT"), "cmfb": current("MTA") + current("MTB")}
    named = sum(branches[key] for key in ("fixed", "controlled", "loads", "drive", "cmfb")) + current("MPD")
    branches["bias"] = supply - named
    if branches["bias"] < 0:
        raise SizingError(f"the supply of {supply:.2f} uA is less than its branches, {named:.2f} uA")
    branches["dac"] = current("MPD") + dac_units_ua
    branches["total"] = supply + dac_units_ua
    return branches


def quad_figure(iq, sigma, gm1, vin):
    """Offset-to-signal figure of the quad, 4 sqrt(2) Iq sigma(dVth) / (gm1 Vin^2)."""
    for what, value in (("Iq", iq), ("sigma(dVth)", sigma), ("gm1", gm1), ("Vin", vin)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SizingError(f"the quad figure needs a positive {what}, not {value!r}")
    return 4 * math.sqrt(2) * iq * sigma / (gm1 * vin ** 2)


def quad_excess(sweep):
    """The chosen size, the size of least figure and the ratio of their figures."""
    chosen = [entry for entry in sweep if entry.get("chosen")]
    if len(chosen) != 1:
        raise SizingError(f"the quad sweep holds {len(chosen)} chosen sizes, not one")
    figures = [entry.get("figure") for entry in sweep]
    if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in figures):
        raise SizingError(f"the quad sweep has a figure that is not a positive number: {figures}")
    best = min(sweep, key=lambda entry: entry["figure"])
    return chosen[0], best, chosen[0]["figure"] / best["figure"]


def offset_ratio(offsets, signal):
    """Sigma of the output offsets and its ratio to the signal, both in V."""
    sigma = pair_sigma(offsets)
    if not (math.isfinite(signal) and signal > 0):
        raise SizingError(f"an offset ratio needs a positive signal, not {signal!r}")
    return sigma, sigma / signal


def read_sizes_file(path):
    """Size names and their values as written, from the set lines of a sizes file."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"set\s+(\w+)\s+(\S+)\s*$", line)
        if match:
            sizes[match.group(1)] = match.group(2)
    return sizes


def changes(old, new):
    """Rows of name, old value and new value for every size added, moved or dropped."""
    rows = []
    for name, value in new.items():
        if name not in old:
            rows.append([name, "", tcl_value(value)])
            continue
        try:
            same = math.isclose(float(old[name]), float(value), rel_tol=1e-9)
        except ValueError:
            same = False
        if not same:
            rows.append([name, old[name], tcl_value(value)])
    rows += [[name, value, ""] for name, value in old.items() if name not in new]
    return rows


# Netlist

# name, kind, drain, gate, source, bulk, W, L, nf, m
# The device lists are the drawing script's, so the schematics and this netlist cannot part
sys.path.insert(0, str(HERE.parent / "scripts"))
import draw_detector  # noqa: E402


def devices(cell):
    return [device for _, group in cell for device in group]


CELLS = {"ed_core": (draw_detector.CORE_PORTS, draw_detector.CORE),
         "ed_bias": (draw_detector.BIAS_PORTS, draw_detector.BIAS),
         "ed_drive": (draw_detector.DRIVE_PORTS, draw_detector.DRIVE)}
CORE_PORTS = " ".join(name for name, _ in draw_detector.CORE_PORTS)
BIAS_PORTS = " ".join(name for name, _ in draw_detector.BIAS_PORTS)
DRIVE_PORTS = " ".join(name for name, _ in draw_detector.DRIVE_PORTS)
# Diffusion beyond the gate in the kit's area formulas
DIFFUSION_UM = 0.29


def _size(sizes, entry):
    return sizes[entry] if isinstance(entry, str) else entry


def diffusion(width, fingers):
    """ad, as, pd and ps of the kit's symbols, as scripts/junctions.awk adds them to the schematic netlist."""
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"ad={drains * finger * DIFFUSION_UM:.6g} as={sources * finger * DIFFUSION_UM:.6g} "
            f"pd={2 * drains * (finger + DIFFUSION_UM):.6g} ps={2 * sources * (finger + DIFFUSION_UM):.6g}")


def subcircuit(name, ports, cell, sizes):
    lines = [f".subckt {name} {ports}"]
    for device in devices(cell):
        nets = " ".join(device.nets)
        if device.kind == "res":
            lines.append(f"X{device.name} {nets} {RES} L={tcl_value(sizes[device.l])} mult=1 m=1")
            continue
        model = NFET if device.kind == "n" else PFET
        m = tcl_value(_size(sizes, device.m or 1))
        width, fingers = _size(sizes, device.w), _size(sizes, device.nf or 1)
        lines.append(f"X{device.name} {nets} {model} L={tcl_value(_size(sizes, device.l))} "
                     f"W={tcl_value(width)} nf={tcl_value(fingers)} mult={m} m={m} {diffusion(width, fingers)}")
    lines.append(".ends")
    return lines


def slice_netlist(sizes):
    lines = []
    for name, (ports, cell) in CELLS.items():
        lines += subcircuit(name, " ".join(port for port, _ in ports), cell, sizes)
    return lines


# Instance of each cell in the benches, and its ports that take another net there
INSTANCES = {"ed_core": "xcore", "ed_bias": "xbias", "ed_drive": "xdrive"}
RENAMES = {"ed_core": {"vss": "0", "nbias": "ibias"}, "ed_bias": {"vss": "0"}, "ed_drive": {"vss": "0"}}


def instance(cell):
    """X line of a cell with every port on the net of its own name, but for its renames."""
    nets = " ".join(RENAMES[cell].get(port, port) for port, _ in CELLS[cell][0])
    return f"{INSTANCES[cell]} {nets} {cell}"


def find_device(name):
    """(cell, device) of a device of the slice's cells."""
    for cell, (_, groups) in CELLS.items():
        for device in devices(groups):
            if device.name == name:
                return cell, device
    raise SizingError(f"no cell of the slice holds a device {name}")


def net_path(cell, net):
    """Name in the benches of a net of a cell."""
    if net in {port for port, _ in CELLS[cell][0]}:
        return RENAMES[cell].get(net, net)
    return f"{INSTANCES[cell]}.{net}"


def device_path(name):
    """ngspice vector prefix of a transistor, for op_param."""
    cell, device = find_device(name)
    return f"{INSTANCES[cell]}.x{name.lower()}", NFET if device.kind == "n" else PFET


# The transistors of the signal path and its bias, and the couplers
HEADROOM_DEVICES = ["M1", "M2", "MKNA", "MKNB", "MKPA", "MKPB", "M3", "M4", "M5", "M6", "MBA", "MBB", "MCA",
                    "MCB", "MD", "MKD", "M7", "M8", "MT", "MAP", "MAN", "MAT"]
BRANCH_DEVICES = ["MT", "MBA", "MBB", "MCA", "MCB", "M7", "M8", "MAT", "MTA", "MTB", "MPD"]
COUPLERS = ["CP1", "CN1", "CAP", "CAN", "CPQ", "CNQ"]


# Characterisation

def op_param(instance, model, param):
    return f"@m.{instance}.m{model}[{param}]"


def const_block(names):
    # A vector is assigned in the const plot only once it exists there
    return [f"let {name} = 0" for name in names]


def read_consts(sim, path, names):
    return {name: float(wave[0]) for name, wave in sim.values(path, names).items()}


def characterise_devices(sim, budget, sizes, corners):
    """gm/Id, Vgs and Cgg/W over current density for each length in use."""
    setup = budget["characterise"]
    densities = sorted(setup["densities"])
    width = setup["table_w"]
    lengths = {kind: sorted({sizes[name] for name in names}) for kind, names in TABLE_LENGTHS.items()}
    tables = {}
    for corner_name in budget["table_corners"]:
        corner = corners[corner_name]
        say(f"  gm/Id, Vgs and Cgg of nfet_01v8 and pfet_01v8 at {corner_name}")
        lines = size_dac.corner_header(sim, corner_name, corner, "device tables")
        saves, devices = [], []
        for kind, model in (("nfet", NFET), ("pfet", PFET)):
            for length in lengths[kind]:
                for index, density in enumerate(densities):
                    tag = f"{kind[0]}{str(length).replace('.', 'p')}_{index}"
                    current = density * width * 1e-6
                    if kind == "nfet":
                        lines += [f"i{tag} 0 g{tag} {current:.6e}",
                                  f"x{tag} g{tag} g{tag} 0 0 {model} w={width} l={length}"]
                    else:
                        lines += [f"i{tag} g{tag} 0 {current:.6e}",
                                  f"x{tag} g{tag} g{tag} vdd vdd {model} w={width} l={length}"]
                    params = [op_param(f"x{tag}", model, param) for param in ("gm", "id", "cgg")]
                    saves += [f"v(g{tag})", *params]
                    devices.append((kind, length, density, tag, model, current))
        lines += [f".save v(vdd) {' '.join(saves)}", ".op", ".end", ""]
        deck = sim.run(f"devices_{corner_name}", "\n".join(lines))
        names = ["v(vdd)"] + [name if not name.endswith("[id]") else f"i({name})" for name in saves]
        values = {name: wave[0] for name, wave in sim.values(deck.with_suffix(".raw"), names).items()}
        vdd = values["v(vdd)"]
        for kind, length, density, tag, model, current in devices:
            gate = values[f"v(g{tag})"]
            gm = values[op_param(f"x{tag}", model, "gm")]
            drain = abs(values[f"i({op_param(f'x{tag}', model, 'id')})"])
            vgs = gate if kind == "nfet" else vdd - gate
            if not (0 < vgs < vdd and gm > 0 and abs(drain / current - 1) < 1e-3):
                raise SizingError(f"{kind} at L = {length} um, {density} uA/um, {corner_name} has an "
                                  f"implausible operating point (Vgs {vgs} V, gm {gm} S, Id {drain} A)")
            entry = tables.setdefault((corner_name, kind, length), {"density": [], "gm_id": [], "vgs": [], "cgg": []})
            entry["density"].append(density)
            entry["gm_id"].append(float(gm / drain))
            entry["vgs"].append(float(vgs))
            entry["cgg"].append(float(abs(values[op_param(f"x{tag}", model, "cgg")]) / width))
    return tables


def characterise_passives(sim, budget, sizes, corners):
    """res_high_po_0p35 line and accumulation capacitance per um2 at every corner."""
    setup = budget["characterise"]
    current = setup["fit_ua"] * 1e-6
    cap_w, cap_l = sizes["core_cc_w"], sizes["core_cc_l"]
    result = {}
    for corner_name, corner in corners.items():
        say(f"  res_high_po_0p35 and pfet accumulation at {corner_name}")
        lines = size_dac.corner_header(sim, corner_name, corner, "passives")
        names = [f"fit{index}" for index in range(len(setup["fit_lengths"]))] + ["cacc"]
        for index, length in enumerate(setup["fit_lengths"]):
            lines += [f"ifit{index} 0 r{index} {current:.6e}", f"xfit{index} r{index} 0 0 {RES} l={length}"]
        # Gate above the well, which holds source and drain, is accumulation for a pfet
        lines += [f"vcap cg 0 dc {setup['cap_v']} ac 1", f"xcap 0 cg 0 0 {PFET} w={cap_w} l={cap_l}",
                  ".control", "set num_threads=1", *const_block(names), "op"]
        lines += [f"let const.fit{index} = v(r{index}) / {current:.6e}" for index in range(len(setup["fit_lengths"]))]
        raw = sim.workdir / f"passives_{corner_name}_values.raw"
        lines += [f"ac lin 1 {RF_HZ:g} {RF_HZ:g}",
                  f"let const.cacc = abs(imag(i(vcap))) / (2 * pi * {RF_HZ:g}) / {cap_w * cap_l}",
                  "setplot const", f"write {raw.as_posix()} {' '.join(names)}", ".endc", ".end", ""]
        sim.run(f"passives_{corner_name}", "\n".join(lines))
        values = read_consts(sim, raw, names)
        resistances = [values[f"fit{index}"] for index in range(len(setup["fit_lengths"]))]
        fit = size_dac.fit_segment(setup["fit_lengths"], resistances)
        if not values["cacc"] > 0:
            raise SizingError(f"accumulation capacitance at {corner_name} is not positive")
        result[corner_name] = {"fit": fit, "cacc": values["cacc"]}
    return result


def mismatch_samples(sim, budget, name, deck, expressions):
    """Samples of each expression over the budget's seeds, with the kit's mismatch drawn again for each."""
    seeds = budget["mismatch"]["seeds"]
    raw = sim.workdir / f"{name}_samples.raw"
    lines = [*deck, ".control", "set num_threads=1", *[f"let {key} = vector({seeds})" for key in expressions],
             "let sample = 0", f"foreach seed {' '.join(str(seed) for seed in range(1, seeds + 1))}",
             "  setseed $seed", "  mc_source", "  op"]
    lines += [f"  let const.{key}[const.sample] = {expression}" for key, expression in expressions.items()]
    lines += ["  let const.sample = const.sample + 1", "end",
              "setplot const", f"write {raw.as_posix()} {' '.join(expressions)}", ".endc", ".end", ""]
    sim.run(name, "\n".join(lines))
    waves = sim.values(raw, list(expressions))
    for key, wave in waves.items():
        if wave.size != seeds:
            raise SizingError(f"{name} gave {wave.size} samples of {key}, not {seeds}")
    return waves


def pair_head(budget, sim, vdd, title):
    setup = budget["mismatch"]
    return [f"* {title}", sim.library(setup["section"], setup["section"]), f".temp {setup['temp']}",
            f"vsupply vdd 0 {vdd}"]


def quad_device(width, length, fingers):
    return f"{NFET} w={tcl_value(width)} l={tcl_value(length)} nf={tcl_value(fingers)} mult=1 m=1"


def characterise_mismatch(sim, budget, sizes, vdd):
    """Sigma of dVgs of a quad pair and a load pair at their currents."""
    setup, design = budget["mismatch"], budget["design"]
    quad_a = design["load_ua"] / 2 * 1e-6
    load_a = design["load_ua"] * 1e-6
    say(f"  Monte Carlo {setup['section']}, quad and load pairs, seeds 1 to {setup['seeds']}")
    quad = quad_device(sizes["core_quad_w"], sizes["core_quad_l"], sizes["core_quad_nf"])
    load = (f"{PFET} w={tcl_value(sizes['core_load_w'])} l={tcl_value(sizes['core_load_l'])} "
            f"nf={tcl_value(sizes['core_load_nf'])} mult=1 m=1")
    deck = [*pair_head(budget, sim, vdd, "quad and load pair mismatch"),
            f"iq1 0 q1 {quad_a:.6e}", f"xq1 q1 q1 0 0 {quad}",
            f"iq2 0 q2 {quad_a:.6e}", f"xq2 q2 q2 0 0 {quad}",
            f"il1 l1 0 {load_a:.6e}", f"xl1 l1 l1 vdd vdd {load}",
            f"il2 l2 0 {load_a:.6e}", f"xl2 l2 l2 vdd vdd {load}"]
    waves = mismatch_samples(sim, budget, "pairs_mc", deck, {"quad_dv": "v(q1) - v(q2)", "load_dv": "v(l2) - v(l1)"})
    return pair_sigma(waves["quad_dv"]), pair_sigma(waves["load_dv"])


def quad_pair_sigma(sim, budget, width, length, fingers, current_a, vdd, tag):
    """Sigma of dVgs of a quad pair of the given size at the given current."""
    quad = quad_device(width, length, fingers)
    deck = [*pair_head(budget, sim, vdd, f"quad pair mismatch, {tcl_value(width)} / {tcl_value(length)}"),
            f"iq1 0 q1 {current_a:.6e}", f"xq1 q1 q1 0 0 {quad}",
            f"iq2 0 q2 {current_a:.6e}", f"xq2 q2 q2 0 0 {quad}"]
    return pair_sigma(mismatch_samples(sim, budget, f"quad_mc_{tag}", deck, {"quad_dv": "v(q1) - v(q2)"})["quad_dv"])


# Core and bias runs

OP_VALUES = {
    "id_m1": ("xcore.xm1", NFET, "id"), "gm_m1": ("xcore.xm1", NFET, "gm"),
    "id_q": ("xcore.xm3", NFET, "id"), "gm_q": ("xcore.xm3", NFET, "gm"),
    "gmb_q": ("xcore.xm3", NFET, "gmbs"), "gds_q": ("xcore.xm3", NFET, "gds"),
    "id_q4": ("xcore.xm4", NFET, "id"), "gm_q4": ("xcore.xm4", NFET, "gm"),
    "gmb_q4": ("xcore.xm4", NFET, "gmbs"), "gds_q4": ("xcore.xm4", NFET, "gds"),
    "id_load": ("xcore.xm8", PFET, "id"), "gm_load": ("xcore.xm8", PFET, "gm"),
    "gmb_load": ("xcore.xm8", PFET, "gmbs"),
    "id_mb": ("xcore.xmb", NFET, "id"), "id_bleed": ("xcore.xmba", PFET, "id"),
    "cgg_m1": ("xcore.xm1", NFET, "cgg"), "cgg_q3": ("xcore.xm3", NFET, "cgg"), "cgg_q6": ("xcore.xm6", NFET, "cgg"),
}
NODE_VALUES = {"out_p": "out_p", "out_n": "out_n", "v_cm": "cm", "v_ref": "vref",
               "v_tail": "xcore.tail", "v_na": "xcore.na", "v_vb1": "vb1", "v_vb2": "vb2"}
# Drain currents, headroom and coupler levels, named as the check functions read them
CHECK_VALUES = {f"{name.lower()}_id": (*device_path(name), "id") for name in BRANCH_DEVICES + HEADROOM_DEVICES}
CHECK_VALUES.update({f"{name.lower()}_{param}": (*device_path(name), param)
                     for name in HEADROOM_DEVICES for param in ("vds", "vdsat")})


def coupler_nodes(names):
    """Bench nodes of the gate and the well of each coupler, as name_gate and name_well."""
    nodes = {}
    for name in names:
        cell, device = find_device(name)
        nodes[f"{name.lower()}_gate"] = net_path(cell, device.nets[1])
        nodes[f"{name.lower()}_well"] = net_path(cell, device.nets[3])
    return nodes


COUPLER_NODES = coupler_nodes(COUPLERS)
AC_VALUES = ["k_m1", "k_quad", "drive_re", "drive_im", "na_re", "na_im", "yna_re", "yna_im", "ro", "cout"]
GATE_NODES = {"g1": ("xcore.g1p", "xcore.g1n"), "gq": ("gqp", "gqn")}
GATE_VALUES = [f"tau_{node}_{mode}" for node in GATE_NODES for mode in ("diff", "cm")]


def bench(sim, corner_name, corner, sizes, conditions, title):
    """Deck head with the slice netlist, its supplies and its loads."""
    vdd = corner["vdd"]
    return [*size_dac.corner_header(sim, corner_name, corner, title), *slice_netlist(sizes),
            f"ven en 0 {vdd}",
            # The reference comes from its own pin, so vsupply carries only the slice
            f"iref_in 0 ibias {conditions['unit_ua'] * 1e-6:.6e}",
            f"vwell_p bulk_p 0 {conditions['well_v'][corner_name]:.6f}",
            f"vwell_n bulk_n 0 {conditions['well_v'][corner_name]:.6f}",
            f"viref iref_dac 0 {conditions['iref_v']:.6f}",
            *[instance(cell) for cell in CELLS],
            f"cload_p out_p 0 {conditions['load_cap_ff']}f",
            f"cload_n out_n 0 {conditions['load_cap_ff']}f"]


RF_VALUES = ["k_m1", "k_quad", "drive_re", "drive_im", "na_re", "na_im", "yna_re", "yna_im"]


def run_core(sim, corner_name, corner, sizes, conditions, small_signal=True, name=None, rf_only=False):
    """Operating point and, if asked, the small-signal figures of the core, drive and bias.

    rf_only leaves out the output and gate-node runs, which a change of the quad hardly moves.
    """
    vdd = corner["vdd"]
    names = [*OP_VALUES, *CHECK_VALUES, *COUPLER_NODES, *NODE_VALUES, "supply", "iref"]
    if small_signal:
        names += RF_VALUES if rf_only else AC_VALUES + GATE_VALUES
    lines = bench(sim, corner_name, corner, sizes, conditions, "core and bias")
    lines += [f"vrf_p rf_p 0 dc {vdd} ac 0", f"vrf_n rf_n 0 dc {vdd} ac 0",
              "iprobe_na 0 xcore.na dc 0 ac 0", "iout_p 0 out_p dc 0 ac 0", "iout_n 0 out_n dc 0 ac 0",
              *[f"iprobe_{node}{side} 0 {pin} dc 0 ac 0"
                for node, pins in GATE_NODES.items() for side, pin in zip("pn", pins)],
              ".control", "set num_threads=1", *const_block(names), "op"]
    lines += [f"let const.{key} = {op_param(path, model, param)}"
              for key, (path, model, param) in {**OP_VALUES, **CHECK_VALUES}.items()]
    lines += [f"let const.{key} = v({node})" for key, node in {**NODE_VALUES, **COUPLER_NODES}.items()]
    lines += ["let const.supply = -i(vsupply)", "let const.iref = i(viref)"]
    if small_signal:
        omega = f"(2 * pi * {PROBE_HZ:g})"
        lines += [
            # Measure the coupler ratios, the drive and the quad node for a differential tone
            "alter vrf_p acmag = 0.5", "alter vrf_n acmag = -0.5",
            f"ac lin 1 {RF_HZ:g} {RF_HZ:g}",
            "let vin = v(rf_p) - v(rf_n)",
            "let const.k_m1 = mag(v(xcore.g1p) - v(xcore.g1n))",
            "let const.k_quad = mag(v(gqp) - v(gqn))",
            "let drive = (v(gqp) - v(gqn)) / vin",
            "let const.drive_re = real(drive)", "let const.drive_im = imag(drive)",
            "let quad_node = -(v(xcore.na) - v(xcore.nb)) / vin",
            "let const.na_re = real(quad_node)", "let const.na_im = imag(quad_node)",
            "alter vrf_p acmag = 0", "alter vrf_n acmag = 0",
            # Measure the admittance of the quad source node na
            "alter iprobe_na acmag = 1",
            f"ac lin 1 {RF_HZ:g} {RF_HZ:g}",
            "let const.yna_re = real(1 / v(xcore.na))", "let const.yna_im = imag(1 / v(xcore.na))",
            "alter iprobe_na acmag = 0",
        ]
    if small_signal and not rf_only:
        lines += [
            # Measure Ro and Cout of one side
            "alter iout_p acmag = 1", "alter iout_n acmag = -1",
            f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
            "let side = 2 / (v(out_p) - v(out_n))",
            "let const.ro = 1 / real(side)", f"let const.cout = imag(side) / {omega}",
            "alter iout_p acmag = 0", "alter iout_n acmag = 0",
        ]
        # Measure each gate pair driven apart and together
        for node, (plus, minus) in GATE_NODES.items():
            for mode, sign, combine in (("diff", -1, "-"), ("cm", 1, "+")):
                lines += [f"alter iprobe_{node}p acmag = 1", f"alter iprobe_{node}n acmag = {sign}",
                          f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                          f"let pair = 2 / (v({plus}) {combine} v({minus}))",
                          f"let const.tau_{node}_{mode} = imag(pair) / real(pair) / {omega}"]
            lines += [f"alter iprobe_{node}p acmag = 0", f"alter iprobe_{node}n acmag = 0"]
    name = name or f"core_{corner_name}" + ("" if small_signal else "_op")
    raw = sim.workdir / f"{name}_values.raw"
    lines += ["setplot const", f"write {raw.as_posix()} {' '.join(names)}", ".endc", ".end", ""]
    sim.run(name, "\n".join(lines))
    values = read_consts(sim, raw, names)
    for key in ("id_m1", "id_q", "id_load", "id_mb", "supply"):
        if not values[key] > 0:
            raise SizingError(f"core at {corner_name} has no current in {key} ({values[key]:.3g} A)")
    if small_signal:
        for key in ("k_m1", "k_quad", "yna_re", "yna_im") + (() if rf_only else ("ro", "cout")):
            if not values[key] > 0:
                raise SizingError(f"core at {corner_name} gives a non-positive {key} ({values[key]:.3g})")
    return values


def run_tone(sim, corner_name, corner, sizes, conditions):
    """Differential output of a transient with the specified tone, for comparison with the model."""
    vdd = corner["vdd"]
    amplitude = conditions["tone_v"] / 2
    raw = sim.workdir / f"tone_{corner_name}_values.raw"
    lines = bench(sim, corner_name, corner, sizes, conditions, "conversion gain")
    lines += [f"vrf_p rf_p 0 dc {vdd} sin({vdd} {amplitude:.6e} {RF_HZ:g})",
              f"vrf_n rf_n 0 dc {vdd} sin({vdd} {-amplitude:.6e} {RF_HZ:g})",
              ".control", "set num_threads=1", *const_block(["vd_on"]),
              # The run starts at the operating point, and the output pole settles within 150 ns
              "tran 50p 250n",
              "let vd = v(out_p) - v(out_n)",
              "meas tran vd_avg avg vd from=150n to=250n",
              "let const.vd_on = vd_avg",
              "setplot const", f"write {raw.as_posix()} vd_on", ".endc", ".end", ""]
    sim.run(f"tone_{corner_name}", "\n".join(lines))
    return read_consts(sim, raw, ["vd_on"])["vd_on"]


def quad_share(values):
    """Quad conductance at na, admittance of na, drive phase and the in-phase share |Gq / Y| cos."""
    quad_g = sum(values[key] for key in ("gm_q", "gmb_q", "gds_q", "gm_q4", "gmb_q4", "gds_q4"))
    admittance = complex(values["yna_re"], values["yna_im"])
    phase = drive_phase(complex(values["drive_re"], values["drive_im"]), complex(values["na_re"], values["na_im"]))
    return quad_g, admittance, phase, abs(quad_g / admittance) * phase["cosine"]


def small_signal(values, corner):
    """Derived figures of one corner run.

    The model takes the quad's in-phase share of M1's current as |Gq / Y(na)| times the
    cosine of the drive's lag less the lag at na, which is Re(Gq / Y) when neither lags.
    """
    ut = thermal_voltage(corner["temp"])
    quad_g, admittance, phase, in_phase = quad_share(values)
    gm_id_quad = values["gm_q"] / values["id_q"]
    acv = conversion_gain(values["gm_m1"], values["ro"], gm_id_quad, values["k_m1"], values["k_quad"], in_phase)
    return {
        "gm_id_m1": values["gm_m1"] / values["id_m1"],
        "gm_id_quad": gm_id_quad,
        "n": 1 / (ut * gm_id_quad),
        "pole_hz": admittance.real * RF_HZ / admittance.imag,
        "pole_factor": pole_factor(quad_g, admittance),
        "in_phase": in_phase,
        "phase": phase,
        "acv": acv,
        "bw": bandwidth(values["ro"], values["cout"]),
        "gtrim": values["gmb_load"] * values["ro"],
    }


def run_offsets(sim, budget, corner_name, corner, sizes, conditions):
    """Untrimmed output offset of the slice over the budget's seeds, enabled, wells at code 32."""
    setup = budget["mismatch"]
    mismatch = {"devices": setup["section"], "res_cap": setup["section"], "vdd": corner["vdd"], "temp": setup["temp"]}
    conditions = {**conditions, "well_v": {"mismatch": conditions["well_v"][corner_name]}}
    deck = bench(sim, "mismatch", mismatch, sizes, conditions, "slice mismatch")
    deck += [f"vrf_p rf_p 0 {corner['vdd']}", f"vrf_n rf_n 0 {corner['vdd']}"]
    return mismatch_samples(sim, budget, "slice_mc", deck, {"offset": "v(out_p) - v(out_n)"})["offset"]


def sweep_quad(sim, budget, corner_name, corner, sizes, conditions, nominal_run):
    """Quad figure at each size of the sweep, from a run of the slice and a pair Monte Carlo at its current.

    Returns rows of width, length, Iq, sigma, the architecture's figure, the signal factor
    k1 kq |Gq / Y| cos that it leaves out, and the figure over that factor.
    """
    sweep, design = budget["quad_sweep"], budget["design"]
    vin = design["tone_mv"] * 1e-3
    chosen = (sizes["core_quad_w"], sizes["core_quad_l"])
    candidates = [(width, chosen[1]) for width in sorted(sweep["widths"])]
    candidates += [(chosen[0], length) for length in sorted(sweep["lengths"])]
    candidates = list(dict.fromkeys([chosen, *candidates]))
    rows = []
    for width, length in candidates:
        say(f"  {width:g} / {length:g} um")
        tag = f"{tcl_value(width)}_{tcl_value(length)}".replace(".", "p")
        values = nominal_run
        if (width, length) != chosen:
            trial = {**sizes, "core_quad_w": width, "core_quad_l": length, "bias_quad_rep_w": replica_width(
                width, design["quad_copy_ua"], design["unit_ua"], "quad replica")}
            values = run_core(sim, corner_name, corner, trial, conditions, name=f"quad_{tag}", rf_only=True)
        sigma = quad_pair_sigma(sim, budget, width, length, sizes["core_quad_nf"], values["id_q"], corner["vdd"], tag)
        bare = quad_figure(values["id_q"], sigma, values["gm_m1"], vin)
        share = values["k_m1"] * values["k_quad"] * quad_share(values)[3]
        if not share > 0:
            raise SizingError(f"the quad of {width:g} / {length:g} um takes no in-phase share of the signal")
        rows.append({"w": width, "l": length, "iq": values["id_q"], "sigma": sigma, "bare": bare,
                     "share": share, "figure": bare / share, "chosen": (width, length) == chosen})
    return rows


# Sizing

def check_corners(budget, dac_budget):
    corners = dac_budget["corners"]
    nominal = corners[budget["roles"]["nominal"]]
    if not math.isclose(nominal["vdd"], budget["limits"]["current_vdd"]):
        raise BudgetError(f"the nominal corner runs at {nominal['vdd']} V, not at the "
                          f"{budget['limits']['current_vdd']} V of the current limit")


def derive_static(budget, sizes, passives, tables, vdd):
    """Sizes that follow from the budget and the characterisation alone."""
    design, targets, setup = budget["design"], budget["targets"], budget["characterise"]
    nominal = budget["roles"]["nominal"]
    unit = design["unit_ua"]
    fit = passives[nominal]["fit"]
    l_min = setup["r_l_min"]
    derived = {}

    # Count units and scale replicas
    derived["core_tail_m"] = unit_count(design["tail_ua"], unit, "tail current")
    derived["bias_quad_rep_w"] = replica_width(sizes["core_quad_w"], design["quad_copy_ua"], unit, "quad replica")
    derived["bias_load_rep_w"] = replica_width(sizes["core_load_w"], design["load_ua"], unit, "load replica")

    # Size the resistors on the nominal line. RT carries both replica currents.
    derived["bias_rt_l"] = length_for(targets["tail_node_v"] / (2 * unit * 1e-6), fit, l_min, "RT")
    derived["bias_rd_l"] = length_at_least(targets["quad_step_v"] / (unit * 1e-6), fit, l_min, "RD")
    divider = vdd / (targets["divider_ua"] * 1e-6)
    derived["bias_vref_top_l"] = length_for((1 - targets["vref_fraction"]) * divider, fit, l_min, "vref top")
    derived["bias_vref_bot_l"] = length_for(targets["vref_fraction"] * divider, fit, l_min, "vref bottom")

    # Add the input coupler to M1, or the quad coupler to the two quad gates it drives
    densities = {"m1": design["tail_ua"] / 2 / sizes["core_m1_w"],
                 "quad": design["load_ua"] / 2 / sizes["core_quad_w"]}
    caps = {}
    for corner in budget["table_corners"]:
        coupler = passives[corner]["cacc"] * sizes["core_cc_w"] * sizes["core_cc_l"]
        quad_coupler = passives[corner]["cacc"] * sizes["drive_cq_w"] * sizes["drive_cq_l"]
        m1 = tables[(corner, "nfet", sizes["core_m1_l"])]
        quad = tables[(corner, "nfet", sizes["core_quad_l"])]
        gate_m1 = interpolate(m1["density"], m1["cgg"], densities["m1"], "M1 gate") * sizes["core_m1_w"]
        gate_quad = 2 * interpolate(quad["density"], quad["cgg"], densities["quad"], "quad gate") * sizes["core_quad_w"]
        caps[corner] = {"coupler": coupler, "m1": coupler + gate_m1, "quad": quad_coupler + gate_quad}
    fits = {corner: passives[corner]["fit"] for corner in budget["table_corners"]}
    tau = targets["gate_tau_ns"] * 1e-9
    derived["core_rb_l"], rb_corner = pick_rb_length(
        fits, {corner: max(cap["m1"], cap["quad"]) for corner, cap in caps.items()}, tau, l_min)
    return derived, caps, rb_corner


def bleed_split(budget, sizes, m1_ua, load_ua):
    """Control and fixed bleed units from the current balance of one side.

    A control unit carries its share of the current of the diode MD, which is
    I(MB) at the CMFB's nominal point, core_cmfb_tail_m nMOS units.
    """
    design = budget["design"]
    md_ua = design["unit_ua"] * sizes["core_cmfb_tail_m"]
    control_unit = md_ua / sizes["core_ctl_ref_m"]
    ctl = control_units(design["ctl_fraction"], m1_ua, control_unit)
    bleed = bleed_units(m1_ua, load_ua, ctl * control_unit, design["unit_ua"])
    return ctl, bleed, control_unit


def rep_switch(budget, sizes, iref_ua, control_unit):
    """Width of MPRS at the current density of MBS, with MPD's current iref_ua."""
    unit = budget["design"]["unit_ua"]

    # Both sides' bleeding and the control diode MD pass the bleed switch
    switch_ua = (2 * (sizes["core_bleed_m"] * unit + sizes["core_ctl_m"] * control_unit)
                 + sizes["core_cmfb_tail_m"] * unit)

    # MPR, MP1, MP2 and MPD pass its copy
    copy_ua = (sizes["bias_pref_m"] + 2) * unit + iref_ua
    return switch_width(sizes["core_bleed_sw_w"], switch_ua, copy_ua), switch_ua, copy_ua


def balance(budget, sim, corners, sizes, conditions, dac_iref_ua, passes=5):
    """Fixed and controlled bleeding from I(M1) and I(load) at the nominal corner.

    The first pass starts from the design currents and the DAC's design reference
    current. The split is final once a run with it gives the same split again.
    Returns the split, the control unit and the currents of the last run, MPD's among them.
    """
    design = budget["design"]
    nominal = budget["roles"]["nominal"]
    m1_ua, load_ua, iref_ua = design["tail_ua"] / 2, design["load_ua"], dac_iref_ua
    used = None
    for attempt in range(1, passes + 1):
        ctl, bleed, control_unit = bleed_split(budget, sizes, m1_ua, load_ua)
        if (ctl, bleed) == used:
            return ctl, bleed, control_unit, m1_ua, load_ua, iref_ua
        used = (ctl, bleed)
        sizes.update({"core_ctl_m": ctl, "core_bleed_m": bleed})
        say(f"  pass {attempt}: {bleed} bleed units and {ctl} control units per side, "
            f"from I(M1) {m1_ua:.2f} uA and I(load) {load_ua:.2f} uA")
        values = run_core(sim, nominal, corners[nominal], sizes, conditions, small_signal=False)
        m1_ua, load_ua, iref_ua = 1e6 * values["id_m1"], 1e6 * abs(values["id_load"]), 1e6 * values["iref"]
    raise SizingError(f"the bleed split does not settle in {passes} passes")


def size_core(budget, dac_budget, dac, sim):
    design = budget["design"]
    nominal = budget["roles"]["nominal"]
    corners = dac_budget["corners"]
    dac_sizes, dac_loads = dac["sizes"], dac["loads"]

    sizes = dict(budget["fixed"])
    conditions = {
        "unit_ua": design["unit_ua"], "load_cap_ff": design["load_cap_ff"], "tone_v": design["tone_mv"] * 1e-3,
        # The wells sit at the DAC's mid-code level, and iref at its reference diode's gate
        "well_v": {name: corner["vdd"] - dac_loads[name]["drop_mid_mv"] * 1e-3 for name, corner in corners.items()},
        "iref_v": dac["unit"]["vgs"],
    }

    # Characterise devices, passives and pairs
    say("Characterising the core devices")
    tables = characterise_devices(sim, budget, sizes, corners)
    passives = characterise_passives(sim, budget, sizes, corners)
    sigma_quad, sigma_load = characterise_mismatch(sim, budget, sizes, corners[nominal]["vdd"])

    # Derive the sizes that need no core run
    derived, caps, rb_corner = derive_static(budget, sizes, passives, tables, corners[nominal]["vdd"])
    sizes.update(derived)

    # Balance the bleeding
    say("Balancing the bleeding at " + nominal)
    _, _, control_unit, m1_ua, load_ua, iref_ua = balance(budget, sim, corners, sizes, conditions,
                                                          dac_sizes["dac_iref_ua"])
    copies = {"MPRS": rep_switch(budget, sizes, iref_ua, control_unit),
              "MR1": replica_width(sizes["core_m1_w"], m1_ua, design["unit_ua"], "M1 replica")}

    # Simulate every corner
    say("Simulating the core and bias at every corner")
    runs, figures = {}, {}
    for name, corner in corners.items():
        say(f"  {name}")
        runs[name] = run_core(sim, name, corner, sizes, conditions)
        figures[name] = small_signal(runs[name], corner)
    tones = {}
    for name, corner in corners.items():
        say(f"  {design['tone_mv']:g} mV tone at {name}")
        tones[name] = run_tone(sim, name, corner, sizes, conditions)

    # Simulate the operating point at the crossings, with the wells at the DAC's mid-code level there
    crossings = budget["crossings"]
    say("Simulating the core and bias at the crossings")
    loads = size_dac.verify_loads(sim, {**dac_budget, "corners": crossings}, dac_sizes["dac_r_l"])
    conditions["well_v"].update({name: corner["vdd"] - loads[name]["drop_mid_mv"] * 1e-3
                                 for name, corner in crossings.items()})
    for name, corner in crossings.items():
        say(f"  {name} ({corner['devices']} devices, {corner['res_cap']} res and cap, {corner['vdd']:g} V, "
            f"{corner['temp']:g} C)")
        runs[name] = run_core(sim, name, corner, sizes, conditions, small_signal=False)

    # Draw the slice's offset and sweep the quad at the nominal corner
    setup = budget["mismatch"]
    say(f"Monte Carlo {setup['section']} of the slice at {nominal}, seeds 1 to {setup['seeds']}")
    offsets = run_offsets(sim, budget, nominal, corners[nominal], sizes, conditions)
    say(f"Quad sizes at {nominal}")
    sweep = sweep_quad(sim, budget, nominal, corners[nominal], sizes, conditions, runs[nominal])

    # Gather the operating-point checks
    iu_fed = dac_budget["unit"]["iu_ua"] * runs[nominal]["iref"] * 1e6 / dac_sizes["dac_iref_ua"]
    checked = [*corners, *crossings]
    checks = {"headroom": {name: headroom(runs[name], HEADROOM_DEVICES) for name in checked},
              "couplers": {name: coupler_bias(runs[name], COUPLERS) for name in checked},
              "currents": branch_currents(runs[nominal], size_dac.dac_current_ua(iu_fed, 0)),
              "offsets": offsets, "sweep": sweep}

    ordered = {name: sizes[name] for name in SIZE_ORDER}

    # Report characterisation, sizes and budgets
    say()
    report_tables(budget, tables, passives, sizes, sigma_quad, sigma_load)
    report_corners(corners, runs, figures, sizes["core_cmfb_tail_m"] * design["unit_ua"])
    basis = bases(budget, sizes, caps, rb_corner, m1_ua, load_ua, control_unit, copies)
    say()
    say("Core and bias sizes")
    table(["name", "value", "basis"], [[name, tcl_value(value), basis[name]] for name, value in ordered.items()])

    say()
    say("Core budgets")
    rows = budget_rows(budget, dac_budget, dac, corners, runs, figures, tones, sigma_quad, sigma_load, passives, sizes)
    rows += check_rows(budget, figures, tones, checks)
    table(["budget", "value", "limit", "margin", "result"], rows)
    unmet = [item[0] for item in rows if item[-1] != "met"]
    say(f"  {len(rows) - len(unmet)} of {len(rows)} budgets met" + (". Unmet:" if unmet else "."))
    for name in unmet:
        say(f"    {name}")

    say()
    report_gates(corners, runs, passives, sizes)
    say()
    report_model(budget, corners, figures, tones)
    say()
    report_dac(budget, dac_budget, dac, corners, runs, figures)
    say()
    report_headroom(budget, checks["headroom"])
    say()
    report_couplers(budget, checks["couplers"])
    say()
    report_drive(budget, figures)
    say()
    report_currents(budget, checks["currents"], iu_fed)
    say()
    report_sweep(budget, sweep)
    say()
    report_offsets(budget, offsets, tones)
    return ordered


def report_tables(budget, tables, passives, sizes, sigma_quad, sigma_load):
    densities = sorted(budget["characterise"]["densities"])
    width = budget["characterise"]["table_w"]
    for quantity, title, digits in (("gm_id", "gm/Id (1/V)", 1), ("vgs", "|Vgs| (V)", 3)):
        say(f"Device {title} over current density (uA/um), W = {width:g} um")
        rows = [[corner, kind, f"{length:g}", *[f"{value:.{digits}f}" for value in entry[quantity]]]
                for (corner, kind, length), entry in tables.items()]
        table(["corner", "device", "L (um)", *[f"{density:g}" for density in densities]], rows)
        say()

    design = budget["design"]
    points = [
        ("M1", "nfet", "core_m1_l", design["tail_ua"] / 2, sizes["core_m1_w"]),
        ("quad", "nfet", "core_quad_l", design["load_ua"] / 2, sizes["core_quad_w"]),
        ("load", "pfet", "core_load_l", design["load_ua"], sizes["core_load_w"]),
        ("nMOS unit", "nfet", "core_unit_n_l", design["unit_ua"], sizes["core_unit_n_w"]),
        ("pMOS unit", "pfet", "core_unit_p_l", design["unit_ua"], sizes["core_unit_p_w"]),
    ]
    say("Design points from the tables")
    rows = []
    for label, kind, length_name, current, width_um in points:
        density = current / width_um
        cells = [label, f"{tcl_value(width_um)} / {tcl_value(sizes[length_name])}", f"{current:.2f}", f"{density:.3f}"]
        for corner in budget["table_corners"]:
            entry = tables[(corner, kind, sizes[length_name])]
            cells.append(f"{interpolate(entry['density'], entry['gm_id'], density, label):.1f}")
            cells.append(f"{interpolate(entry['density'], entry['vgs'], density, label):.3f}")
        rows.append(cells)
    heads = [item for corner in budget["table_corners"] for item in (f"gm/Id {corner}", f"|Vgs| {corner}")]
    table(["device", "W / L (um)", "I (uA)", "uA/um", *heads], rows)

    say()
    say("Passives, res_high_po_0p35 as R = R0 + slope L and pfet accumulation at "
        f"{budget['characterise']['cap_v']:g} V")
    table(["corner", "R0 (Ohm)", "slope (Ohm/um)", "accumulation (fF/um2)"],
          [[corner, f"{entry['fit'][0]:.1f}", f"{entry['fit'][1]:.2f}", f"{entry['cacc'] * 1e15:.3f}"]
           for corner, entry in passives.items()])
    setup = budget["mismatch"]
    say()
    say(f"Pair mismatch, {setup['section']} at {setup['temp']:g} C, seeds 1 to {setup['seeds']}: "
        f"quad dVgs sigma {sigma_quad * 1e3:.3f} mV, load dVgs sigma {sigma_load * 1e3:.3f} mV")
    say()


def report_corners(corners, runs, figures, mb_ua):
    say("Core and bias at each corner (wells at the DAC's mid-code level)")
    rows = []
    for name in corners:
        values, figure = runs[name], figures[name]
        rows.append([name, f"{values['id_m1'] * 1e6:.1f}", f"{abs(values['id_load']) * 1e6:.2f}",
                     f"{values['id_q'] * 1e6:.2f}", f"{values['id_mb'] * 1e6:.2f}",
                     f"{(values['out_p'] + values['out_n']) / 2:.3f}", f"{values['v_ref']:.3f}",
                     f"{values['v_tail']:.3f}",
                     f"{values['supply'] * 1e6:.1f}", f"{values['ro'] / 1e3:.1f}", f"{values['cout'] * 1e15:.1f}",
                     f"{figure['bw'] / 1e6:.2f}", f"{figure['gtrim']:.2f}"])
    table(["corner", "I(M1) uA", "I(load) uA", "I(quad) uA", "I(MB) uA", "out CM V", "vref V", "tail V",
           "supply uA", "Ro kOhm", "Cout fF", "BW MHz", "Gtrim"], rows)
    say("  The supply is the current into vdd of the core and bias. It includes the DAC reference current from MPD")
    say(f"  and leaves out the ibias reference. I(MB) is {mb_ua:g} uA at the CMFB's nominal point.")


def bases(budget, sizes, caps, rb_corner, m1_ua, load_ua, control_unit, copies):
    design, targets = budget["design"], budget["targets"]
    unit = design["unit_ua"]
    nominal = budget["roles"]["nominal"]
    cap = caps[rb_corner]
    basis = dict(budget["fixed_reasons"])
    switch_w, switch_ua, copy_ua = copies["MPRS"]
    basis.update({
        "core_tail_m": f"tail {design['tail_ua']:g} uA / {unit:g} uA unit, nearest whole unit",
        "bias_quad_rep_w": f"quad width x {unit:g} uA / {design['quad_copy_ua']:g} uA, to 0.01 um",
        "bias_load_rep_w": f"load width x {unit:g} uA / {design['load_ua']:g} uA, to 0.01 um",
        "bias_rt_l": f"{targets['tail_node_v']:g} V at {2 * unit:g} uA on the {nominal} line, nearest um",
        "bias_rd_l": f"at least {targets['quad_step_v']:g} V at {unit:g} uA on the {nominal} line, whole um up",
        "bias_vref_top_l": f"{1 - targets['vref_fraction']:.4f} vdd at {targets['divider_ua']:g} uA, nearest um",
        "bias_vref_bot_l": f"{targets['vref_fraction']:.4f} vdd at {targets['divider_ua']:g} uA, nearest um",
        "core_rb_l": f"longest whole um with Rb C <= {targets['gate_tau_ns']:g} ns, C {cap['m1'] * 1e12:.2f} pF "
                     f"(M1 node) and {cap['quad'] * 1e12:.2f} pF (quad node) at {rb_corner}",
        "core_ctl_m": f"at least {design['ctl_fraction']:g} x I(M1) {m1_ua:.2f} uA in units of "
                      f"I(MD) {sizes['core_cmfb_tail_m'] * unit:g} uA / {sizes['core_ctl_ref_m']}",
        "core_bleed_m": f"I(M1) {m1_ua:.2f} - I(load) {load_ua:.2f} - control {sizes['core_ctl_m'] * control_unit:g} uA"
                        f", up to an even count of {unit:g} uA units",
    })
    basis["bias_rep_sw_w"] += (f" (at the density of MBS it would be {switch_w:g} um, {sizes['core_bleed_sw_w']:g} um "
                               f"x {copy_ua:.2f} uA / {switch_ua:g} uA with MPD at "
                               f"{copy_ua - (sizes['bias_pref_m'] + 2) * unit:.2f} uA at {nominal})")
    basis["bias_m1_rep_w"] += f" (at the density of M1 at {m1_ua:.2f} uA it would be {copies['MR1']:g} um)"
    return basis


def budget_rows(budget, dac_budget, dac, corners, runs, figures, tones, sigma_quad, sigma_load, passives, sizes):
    design, limits = budget["design"], budget["limits"]
    nominal, gain_corner = budget["roles"]["nominal"], budget["roles"]["gain"]
    tone_v = design["tone_mv"] * 1e-3
    rows = []

    product = figures[gain_corner]["acv"] * figures[gain_corner]["bw"]
    rows.append(row(f"Acv x BW at {gain_corner}", product / 1e9, limits["gain_bw_per_vs"] / 1e9, "GHz/V", 2, True))
    rows.append(row(f"conversion gain at {nominal}, review R4", tone_db(tones[nominal], tone_v),
                    limits["gain_db_nominal"], "dB", 1, True))
    rows.append(row(f"bandwidth at {nominal}, review R4", figures[nominal]["bw"] / 1e6,
                    limits["bw_mhz_nominal"], "MHz", 2, True))
    for name in corners:
        rows.append(row(f"conversion gain at {name}", tone_db(tones[name], tone_v), limits["gain_db"], "dB", 1, True))

    corner, value = worst({name: figures[name]["gm_id_m1"] for name in corners}, lowest=True)
    rows.append(row(f"gm/Id of M1 (lowest, {corner})", value, limits["gm_id_m1_min"], "1/V", 2, True))
    corner, value = worst({name: figures[name]["gm_id_quad"] for name in corners}, lowest=True)
    rows.append(row(f"gm/Id of the quad (lowest, {corner})", value, limits["gm_id_quad_min"], "1/V", 2, True))
    corner, value = worst({name: figures[name]["pole_hz"] for name in corners}, lowest=True)
    rows.append(row(f"quad source pole (lowest, {corner})", value / 1e6, limits["quad_pole_mhz"], "MHz", 0, True))

    values = runs[nominal]
    sigma = offset_sigma(values["ro"], values["gm_q"], sigma_quad, abs(values["gm_load"]), sigma_load)
    rows.append(row(f"output offset sigma at {nominal}", sigma * 1e3, limits["offset_mv"], "mV", 1))

    # Scale the DAC unit by what MPD really feeds its reference, as the slice runs
    step_limit = dac_budget["trim"]["step_out_mv"]
    iu = dac_budget["unit"]["iu_ua"]
    for name in corners:
        iu_fed = iu * runs[name]["iref"] * 1e6 / dac["sizes"]["dac_iref_ua"]
        step = size_dac.output_step_mv(figures[name]["gtrim"], iu_fed, dac["loads"][name]["rdac"])
        rows.append(row(f"output step at {name}", step, step_limit, "mV", 3))

    dac_units_ua = size_dac.dac_current_ua(iu, 0)
    for name, corner in corners.items():
        if math.isclose(corner["vdd"], limits["current_vdd"]):
            total = runs[name]["supply"] * 1e6 + dac_units_ua
            rows.append(row(f"supply with the DAC at {name}", total, limits["current_ua"], "uA", 1))

    taus = {name: gate_taus(name, runs[name], passives, sizes) for name in corners}
    for node, label in (("g1", "M1"), ("gq", "quad")):
        corner, value = worst({name: taus[name][node] * 1e9 for name in corners})
        rows.append(row(f"{label} gate node Rb (Cc + gate) (highest, {corner})", value, TAU_LIMIT_NS, "ns", 1))
        corner, value = worst({name: runs[name][f"tau_{node}_diff"] * 1e9 for name in corners})
        rows.append(row(f"{label} gate pair driven apart (highest, {corner})", value, TAU_LIMIT_NS, "ns", 1))
    return rows


def check_rows(budget, figures, tones, checks):
    limits = budget["limits"]
    nominal, gain_corner = budget["roles"]["nominal"], budget["roles"]["gain"]
    rows = []

    corner, device, value = least(checks["headroom"])
    rows.append(row(f"headroom above Vdsat (least, {device} at {corner})", value * 1e3, limits["headroom_mv"],
                    "mV", 0, True))
    corner, coupler, value = least(checks["couplers"])
    rows.append(row(f"coupler gate above well (least, {coupler} at {corner})", value, limits["coupler_bias_v"],
                    "V", 3, True))
    for name in (nominal, gain_corner):
        rows.append(row(f"cosine of drive lag less na lag at {name}", figures[name]["phase"]["cosine"],
                        limits["drive_cosine"], "", 3, True))

    currents = checks["currents"]
    rows.append(row(f"tail and drive at {nominal}, review R27", currents["tail"] + currents["drive"],
                    limits["tail_drive_ua"], "uA", 1))
    rows.append(row(f"total with the DAC at {nominal}, review R27", currents["total"], limits["total_ua"], "uA", 1))

    chosen, best, excess = quad_excess(checks["sweep"])
    rows.append(row(f"quad figure of {chosen['w']:g}/{chosen['l']:g} over the least ({best['w']:g}/{best['l']:g})",
                    excess, limits["quad_figure_excess"], "", 3))

    _, ratio = offset_ratio(checks["offsets"], tones[gain_corner])
    rows.append(row(f"offset sigma at {nominal} over the signal at {gain_corner}", ratio, limits["offset_ratio"],
                    "", 3))
    return rows


def report_headroom(budget, margins):
    corners = list(margins)
    say(f"Headroom |Vds| - |Vdsat| (mV), enabled, no input, wells at code 32; the limit is "
        f"{budget['limits']['headroom_mv']:g} mV")
    rows = [[device, *[f"{margins[corner][device] * 1e3:.0f}" for corner in corners]] for device in HEADROOM_DEVICES]
    rows.append(["least", *[f"{min(margins[corner].values()) * 1e3:.0f}" for corner in corners]])
    table(["device", *corners], rows)
    say("  The crossings are " + ", ".join(
        f"{name} ({corner['devices']}, {corner['res_cap']} res and cap, {corner['vdd']:g} V, {corner['temp']:g} C)"
        for name, corner in budget["crossings"].items()) + ".")


def report_couplers(budget, biases):
    corners = list(biases)
    say(f"Coupler gate less well (V); the limit is {budget['limits']['coupler_bias_v']:g} V (review R16)")
    table(["coupler", *corners],
          [[name, *[f"{biases[corner][name]:.3f}" for corner in corners]] for name in COUPLERS])


def report_drive(budget, figures):
    say("Quad drive at 405 MHz: v(gqp) - v(gqn) and -(v(na) - v(nb)) against v(rf_p) - v(rf_n)")
    rows = []
    for name in (budget["roles"]["nominal"], budget["roles"]["gain"]):
        phase = figures[name]["phase"]
        rows.append([name, f"{phase['gain']:.3f}", f"{phase['lag_gate']:.1f}", f"{phase['lag_na']:.1f}",
                     f"{phase['best_lag']:.1f}", f"{phase['cosine']:.3f}"])
    table(["corner", "drive gain", "drive lag deg", "na lag deg", "best drive lag deg", "cosine"], rows)
    say("  The DC product goes with the cosine of the drive lag less the na lag, and the best drive lag is")
    say(f"  45 degrees plus half the na lag (architecture, Quad drive amplifier). The limit is "
        f"{budget['limits']['drive_cosine']:g}.")


def report_currents(budget, currents, iu_fed):
    nominal = budget["roles"]["nominal"]
    say(f"Current by branch at {nominal} (uA), enabled, no input, code 32")
    table(["branch", "current"], [[BRANCH_LABELS[key], f"{value:.1f}"] for key, value in currents.items()])
    say(f"  The DAC's 64 units are counted at the {iu_fed:.3f} uA that MPD's reference gives them.")


def report_sweep(budget, sweep):
    nominal = budget["roles"]["nominal"]
    setup = budget["mismatch"]
    say(f"Quad offset-to-signal figure at {nominal}, 4 sqrt(2) Iq sigma(dVth) / (gm1 Vin^2), Vin "
        f"{budget['design']['tone_mv']:g} mV (architecture, Offset and trim)")
    rows = []
    _, best, _ = quad_excess(sweep)
    for entry in sweep:
        notes = [note for note, flag in (("chosen", entry["chosen"]), ("least", entry is best)) if flag]
        rows.append([f"{entry['w']:g} / {entry['l']:g}", f"{entry['w'] * entry['l']:.2f}",
                     f"{entry['iq'] * 1e6:.2f}", f"{entry['sigma'] * 1e3:.3f}", f"{entry['bare']:.3f}",
                     f"{entry['share']:.3f}", f"{entry['figure']:.3f}", ", ".join(notes)])
    table(["W / L (um)", "area um2", "Iq uA", "sigma mV", "figure", "k1 kq share", "figure / k1 kq share", ""], rows)
    say(f"  Each size runs in the slice with MRQ scaled alike. Sigma is of the pair's dVgs over seeds 1 to "
        f"{setup['seeds']} of {setup['section']}, the same draws for every size.")
    say("  k1 and kq are the signal at the M1 and quad gates, and the share is |Gq / Y(na)| cos(drive lag less na "
        "lag), none of which the figure counts.")


def report_offsets(budget, offsets, tones):
    nominal, gain_corner = budget["roles"]["nominal"], budget["roles"]["gain"]
    setup = budget["mismatch"]
    sigma, ratio = offset_ratio(offsets, tones[gain_corner])
    say(f"Untrimmed output offset at {nominal}, {setup['section']}, seeds 1 to {setup['seeds']}: sigma "
        f"{sigma * 1e3:.1f} mV, mean {np.mean(offsets) * 1e3:+.1f} mV, largest {np.max(np.abs(offsets)) * 1e3:.1f} mV")
    say(f"  The signal at {gain_corner} is {tones[gain_corner] * 1e3:.1f} mV at {budget['design']['tone_mv']:g} mV, "
        f"so the ratio is {ratio:.3f} against {budget['limits']['offset_ratio']:g}.")
    say(f"  In review R17, {setup['seeds']} draws read 10 % to 20 % low, so the figure that decides comes from "
        "the 200 or more draws of the sign-off run.")


def gate_taus(corner_name, values, passives, sizes):
    """Rb (Cc + gate) of the M1 and quad gate nodes, Cc at the characterised bias."""
    r0, slope = passives[corner_name]["fit"]
    rb = r0 + slope * sizes["core_rb_l"]
    coupler = passives[corner_name]["cacc"] * sizes["core_cc_w"] * sizes["core_cc_l"]
    quad_coupler = passives[corner_name]["cacc"] * sizes["drive_cq_w"] * sizes["drive_cq_l"]
    return {"g1": rb * (coupler + abs(values["cgg_m1"])),
            "gq": rb * (quad_coupler + abs(values["cgg_q3"]) + abs(values["cgg_q6"]))}


def report_gates(corners, runs, passives, sizes):
    say("Gate-node time constants (ns): Rb (Cc + gate), and the node pair in the circuit driven apart and together")
    rows = []
    for name in corners:
        values = runs[name]
        taus = gate_taus(name, values, passives, sizes)
        rows.append([name, *[f"{value:.1f}" for value in (
            taus["g1"] * 1e9, values["tau_g1_diff"] * 1e9, values["tau_g1_cm"] * 1e9,
            taus["gq"] * 1e9, values["tau_gq_diff"] * 1e9, values["tau_gq_cm"] * 1e9)]])
    table(["corner", "M1 Rb (Cc + gate)", "M1 apart", "M1 together",
           "quad Rb (Cc + gate)", "quad apart", "quad together"], rows)
    say("  Driven together, a pair also charges through the source impedance of vb1 or vb2.")


def report_model(budget, corners, figures, tones):
    tone_v = budget["design"]["tone_mv"] * 1e-3
    say("Gain model: Acv = gm1 Ro (gm/Id of the quad) / 4 x k1 kq x |Gq / Y(na)| cos(drive lag less na lag)")
    rows = []
    for name in corners:
        figure = figures[name]
        rows.append([name, f"{figure['gm_id_quad']:.2f}", f"{figure['n']:.2f}", f"{figure['pole_hz'] / 1e6:.0f}",
                     f"{figure['pole_factor']:.3f}", f"{figure['in_phase']:.3f}", f"{figure['acv']:.0f}",
                     f"{gain_db(figure['acv'], tone_v):.2f}",
                     f"{tones[name] / tone_v ** 2:.0f}", f"{tone_db(tones[name], tone_v):.2f}"])
    table(["corner", "quad gm/Id", "n", "na pole MHz", "Re(Gq / Y)", "in-phase share", "Acv model 1/V",
           "gain model dB", "Acv tone 1/V", "gain tone dB"], rows)
    say(f"  The tone columns come from a {budget['design']['tone_mv']:g} mV transient, which also gives the "
        "conversion gain budgets. The product budget uses the model.")


def report_dac(budget, dac_budget, dac, corners, runs, figures):
    gtrims = size_dac.corner_gtrim(dac_budget)
    iu = dac_budget["unit"]["iu_ua"]
    limit = dac_budget["trim"]["step_out_mv"]
    design_iref = dac["sizes"]["dac_iref_ua"]

    # Scale the core's trim gain by the unit current that MPD really gives, as the DAC budget's figures hold it
    say("Trim gain against the DAC budget's figure of each corner (corners.*.gtrim)")
    rows, steps = [], {}
    for name in corners:
        ratio = runs[name]["iref"] * 1e6 / design_iref
        effective = figures[name]["gtrim"] * ratio
        rdac = dac["loads"][name]["rdac"]
        steps[name] = size_dac.output_step_mv(effective, iu, rdac)
        rows.append([name, f"{figures[name]['gtrim']:.2f}", f"{ratio:.3f}", f"{effective:.2f}", f"{gtrims[name]:g}",
                     f"{effective - gtrims[name]:+.2f}", f"{steps[name]:.3f}"])
    table(["corner", "Gtrim core", "Iu / design", "Gtrim x Iu ratio", "Gtrim DAC", "difference", "step mV"], rows)
    corner, largest = worst(steps)
    verdict = "met" if largest <= limit else "unmet"
    say(f"  {verdict}: the largest step at the core's own trim gain is {largest:.3f} mV at {corner}, "
        f"against {limit:g} mV.")
    nominal = budget["roles"]["nominal"]
    iref = runs[nominal]["iref"] * 1e6
    say(f"  MPD feeds {iref:.3f} uA into the DAC reference at {nominal}, against the DAC's design "
        f"{design_iref:g} uA, so the DAC units and the well step run {100 * (iref / design_iref - 1):+.1f} % "
        f"from the DAC budget's figures.")


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the trim DAC, then the detector core and bias.")
    parser.add_argument("--budget", type=Path, default=DEFAULT_BUDGET, help="core budget TOML")
    parser.add_argument("--dac-budget", type=Path, default=size_dac.DEFAULT_BUDGET, help="DAC budget TOML")
    parser.add_argument("--write", type=Path, metavar="SIZES", help="write the sizes file here")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        dac_budget = size_dac.load_budget(args.dac_budget)
        budget = load_budget(args.budget, dac_budget["corners"])
        check_corners(budget, dac_budget)
        say(f"Slice sizing for {budget['kit']} from {args.dac_budget} and {args.budget}")
        lib_path = size_dac.kit_library()
        with tempfile.TemporaryDirectory(prefix="size_core_") as workdir:
            sim = size_dac.Ngspice(workdir, lib_path)
            dac_sizes, dac_details = size_dac.size_dac(dac_budget, sim)
            say()
            core_sizes = size_core(budget, dac_budget, {"sizes": dac_sizes, **dac_details}, sim)
            runs = sim.runs
    except SizingError as error:
        print(f"size_core: error: {error}", file=sys.stderr, flush=True)
        return error.exit_code

    sizes = {**dac_sizes, **core_sizes}
    text = size_dac.sizes_text(sizes)
    say()
    if args.write and args.write.is_file():
        moved = changes(read_sizes_file(args.write), sizes)
        say(f"Changes against {args.write}" + ("" if moved else ": none"))
        if moved:
            table(["name", "was", "now"], moved)
        say()
    say("Sizes file")
    sys.stdout.write(text)
    if args.write:
        args.write.write_text(text)
        say(f"Wrote {args.write}")
    say(f"Done in {time.monotonic() - started:.1f} s ({runs} ngspice runs)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
