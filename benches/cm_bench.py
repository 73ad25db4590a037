#!/usr/bin/env python3
"""Detector common-mode loop"""

import cmath
import math
import os
import re
import subprocess
from pathlib import Path

from benchio import BenchError, print_figures, read_columns, read_text, read_values, run, run_folder
from cm_netlist import open_loop
from settle_post import check_wave, settle_time, window_mean

SCRIPT = "cm_bench"
BENCHES = Path(__file__).resolve().parent
ENABLE_DECK = BENCHES / "cm_enable.sp"
LOOP_DECK = BENCHES / "cm_loop.sp"

TOP = "wurx_detector"
SENSE_NET = "cm"
GATE_NET = "cm_loop_gate"
OPENED_TOP = "wurx_detector_open"
OPENED_NETLIST = "cm_open.spice"

ENABLE_VALUES = "cm.txt"
ENABLE_WAVE = "cm_wave.txt"
ENABLE_NAMES = ["vdd_v", "cm_op_v", "t_en_s", "cm_sleep_v"]
VOLTAGE_RUN = "cm_loop_voltage.txt"
CURRENT_RUN = "cm_loop_current.txt"
STEP_VALUES = "cm_step.txt"
STEP_WAVE = "cm_step_wave.txt"
STEP_NAMES = ["step_v", "t_step_s", "out_before_v", "sense_before_v", "out_after_v", "sense_after_v"]

BAND = 0.1
WINDOW_START_S = 500e-9
WINDOW_END_S = 600e-9
WINDOW_LIMIT = 0.02

# The voltage run drives 1 V across the probe, so v(cm_loop_gate) - v(cm) must come out as 1
PROBE_TOLERANCE = 1e-6

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
SPICE_ERROR = re.compile(
    r"(?im)^\s*(error|fatal)\b(?!\s*=).*|^.*(simulation\(s\) aborted|timestep too small|no such vector|no such command"
    r"|is not a valid .* line|unable to open|could not find a valid modelname).*|^\s*undefined parameter.*"
    r"|^\s*too (few|many) parameters.*|^\s*\.?meas\w*\s.*failed.*|^\s*\w+\s*=\s*failed\s*$")


# Enable and level


def enable_figures(values, wave):
    vdd, final, sleep, t_en = values["vdd_v"], values["cm_op_v"], values["cm_sleep_v"], values["t_en_s"]
    if not vdd > 0:
        raise BenchError(f"vdd_v is {vdd:g} V, but the supply must be positive")
    check_wave(wave, t_en, WINDOW_END_S)

    step = final - sleep
    if step == 0:
        raise BenchError("cm_op_v equals cm_sleep_v, so there is no step to settle")

    # Check that the operating point is where the transient ends
    mean = window_mean(wave, WINDOW_START_S, min(WINDOW_END_S, wave[-1][0]))
    window_error = abs(mean - final) / abs(step)
    if window_error > WINDOW_LIMIT:
        raise BenchError(
            f"the mean over 500 ns to 600 ns is {mean:.6g} V, {window_error * 100:.3g} % of the step"
            f" {'above' if mean > final else 'below'} the operating point {final:.6g} V"
            f" (limit {WINDOW_LIMIT * 100:g} %), so the common mode is not final yet")

    return {
        "level_vdd": final / vdd,
        "level_v": final,
        "settle_ns": settle_time(wave, t_en, final, BAND * abs(step)) * 1e9,
        "enable_step_mv": step * 1e3,
        "window_error_pct": window_error * 100,
    }


# Loop gain


def complex_columns(rows, first):
    return [complex(row[first], row[first + 1]) for row in rows]


def loop_gain(voltage_rows, current_rows):
    """(frequencies, loop gain) from the voltage run (f, v(cm), v(cm_loop_gate), i(vprobe))
    and the current run (f, v(cm), i(vprobe)), each complex value as two columns."""
    if len(voltage_rows) != len(current_rows):
        raise BenchError(f"the voltage run has {len(voltage_rows)} frequencies and the current run {len(current_rows)}")
    if len(voltage_rows) < 2:
        raise BenchError(f"the runs have {len(voltage_rows)} frequency, too few to find a crossing")
    frequencies = [row[0] for row in voltage_rows]
    for index, (frequency, other) in enumerate(zip(frequencies, (row[0] for row in current_rows))):
        if not frequency > 0:
            raise BenchError(f"frequency {index + 1} is {frequency:g} Hz, not positive")
        if abs(frequency - other) > 1e-9 * frequency:
            raise BenchError(f"frequency {index + 1} is {frequency:g} Hz in the voltage run and {other:g} Hz in the current run")
        if index and not frequency > frequencies[index - 1]:
            raise BenchError(f"the frequencies do not rise at point {index + 1} ({frequency:g} Hz)")

    return_side = complex_columns(voltage_rows, 1)
    forward_side = complex_columns(voltage_rows, 3)
    probe_current = complex_columns(current_rows, 3)
    gains = []
    for index, (x, y, current) in enumerate(zip(return_side, forward_side, probe_current)):
        where = f"at {frequencies[index]:g} Hz"
        if abs(y - x - 1) > PROBE_TOLERANCE:
            raise BenchError(f"{where} the voltage run has {abs(y - x):.6g} V across the probe, not 1 V")
        if y == 0 or current == 0:
            raise BenchError(f"{where} the forward side of the break carries no signal")

        # Combine both injections with Middlebrook's double-injection formula. The voltage run alone
        # would read the loop as if the gate were an open circuit, which it is not at tens of MHz.
        voltage_gain = -x / y
        current_gain = -(1 + current) / current
        denominator = voltage_gain + current_gain + 2
        if denominator == 0:
            raise BenchError(f"{where} the two injections give no finite loop gain")
        gains.append((voltage_gain * current_gain - 1) / denominator)
    return frequencies, gains


def unwrapped_degrees(gains):
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def margins(frequencies, gains):
    """(loop gain in dB at the lowest frequency, unity-gain frequency, phase margin) at the crossing of least margin."""
    if any(gain == 0 for gain in gains):
        raise BenchError("the loop gain is 0 at some frequency, so it has no phase")
    decibels = [20 * math.log10(abs(gain)) for gain in gains]
    phases = unwrapped_degrees(gains)
    if decibels[0] <= 0:
        raise BenchError(f"the loop gain at {frequencies[0]:g} Hz is {decibels[0]:.3g} dB, so the loop never has gain")
    if abs(phases[0]) >= 90:
        raise BenchError(f"the loop gain at {frequencies[0]:g} Hz has a phase of {phases[0]:.4g} degrees, so the loop feeds back positively")
    if decibels[-1] >= 0:
        raise BenchError(f"the loop gain at {frequencies[-1]:g} Hz is still {decibels[-1]:.3g} dB, so the sweep ends before unity gain")

    # Interpolate each crossing of 0 dB on a logarithmic frequency axis
    crossings = []
    for index in range(len(gains) - 1):
        left, right = decibels[index], decibels[index + 1]
        if (left >= 0) == (right >= 0):
            continue
        fraction = left / (left - right)
        start, stop = math.log(frequencies[index]), math.log(frequencies[index + 1])
        frequency = math.exp(start + fraction * (stop - start))
        phase = phases[index] + fraction * (phases[index + 1] - phases[index])
        crossings.append((180 + phase, frequency))
    margin, frequency = min(crossings)
    return decibels[0], frequency, margin


def loop_figures(voltage_rows, current_rows):
    frequencies, gains = loop_gain(voltage_rows, current_rows)
    gain_db, unity_hz, margin = margins(frequencies, gains)
    return {"phase_margin_deg": margin, "ugf_mhz": unity_hz / 1e6, "loop_gain_db": gain_db}


# Step of the loop input


def overshoot(wave, column, t_step, before, after):
    """Farthest excursion of one column of the wave past after, in the direction of the step, in % of the step."""
    change = after - before
    if change == 0:
        raise BenchError(f"the step moves column {column} nothing, from {before:g} V to {after:g} V")
    beyond = max((row[column] - after) * (1 if change > 0 else -1) for row in wave if row[0] >= t_step)
    return max(beyond, 0.0) / abs(change) * 100


def step_figures(values, wave):
    """Overshoot at cm, where the loop closes, and at the outputs, which carry the sense network's peaking too."""
    t_step = values["t_step_s"]
    if values["step_v"] == 0:
        raise BenchError("step_v is 0, so the loop input was not stepped")
    if len(wave) < 2:
        raise BenchError(f"the step wave has {len(wave)} point, too few")
    for index in range(1, len(wave)):
        if wave[index][0] < wave[index - 1][0]:
            raise BenchError(f"the step wave goes back in time at point {index + 1} ({wave[index][0]:g} s)")
    if wave[0][0] > t_step:
        raise BenchError(f"the step wave starts at {wave[0][0] * 1e9:g} ns, after the step at {t_step * 1e9:g} ns")
    if wave[-1][0] <= t_step:
        raise BenchError(f"the step wave ends at {wave[-1][0] * 1e9:g} ns, before the step at {t_step * 1e9:g} ns")

    return {
        "overshoot_pct": overshoot(wave, 2, t_step, values["sense_before_v"], values["sense_after_v"]),
        "out_overshoot_pct": overshoot(wave, 1, t_step, values["out_before_v"], values["out_after_v"]),
        "step_mv": (values["out_after_v"] - values["out_before_v"]) * 1e3,
    }


# Decks and runs


def run_deck(template, folder, name, header, netlist):
    """Write the template with the header and netlist as folder/name and run it."""
    # Include the header after the deck's own defaults, so that the corner's parameters win
    lines = read_text(template).splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise BenchError(f"{template} has no .end line")
    lines[ends[-1]:ends[-1]] = [f'.include "{header}"', f'.include "{netlist}"']
    deck = folder / name
    deck.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text(SPICEINIT)
        environment["SPICE_USERINIT_DIR"] = str(folder)

    print(f"{SCRIPT}: running ngspice on {deck}", flush=True)
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchError(f"can't run ngspice: {error.strerror}") from None
    check_log(read_text(log), log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck}, see {log}")


def check_log(text, log):
    found = SPICE_ERROR.search(text)
    if found:
        raise BenchError(f"ngspice failed: {found[0].strip()!r}, see {log}")
    if "Simulation executed from .control section" not in text:
        raise BenchError(f"ngspice did not finish its control section, see {log}")


def read_results(folder, vdd):
    print(f"{SCRIPT}: reading the results in {folder}", flush=True)
    values = read_values(folder / ENABLE_VALUES, ENABLE_NAMES)
    if abs(values["vdd_v"] - vdd) > 1e-6:
        raise BenchError(f"the deck ran at {values['vdd_v']:g} V, not at the corner's {vdd:g} V")
    results = enable_figures(values, read_columns(folder / ENABLE_WAVE, 2))
    results |= loop_figures(read_columns(folder / VOLTAGE_RUN, 7), read_columns(folder / CURRENT_RUN, 5))
    results |= step_figures(read_values(folder / STEP_VALUES, STEP_NAMES), read_columns(folder / STEP_WAVE, 3))
    return results


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return Path(value)


def main():
    folder = run_folder()
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD", "")
    if not re.fullmatch(r"\d+(\.\d*)?", vdd):
        raise BenchError(f"SIGNOFF_VDD is {vdd!r}, not a supply in volts")

    # Open the loop in a copy of the slice
    print(f"{SCRIPT}: opening the loop at the CMFB gate in {netlist}", flush=True)
    opened, moved = open_loop(read_text(netlist), TOP, SENSE_NET, GATE_NET, OPENED_TOP)
    names = " ".join(line.split()[0] for line in moved)
    print(f"{SCRIPT}: moved the gate of {names} to {GATE_NET}", flush=True)
    (folder / OPENED_NETLIST).write_text(opened)

    # Run both decks
    run_deck(ENABLE_DECK, folder, "cm_enable_run.sp", header, netlist)
    run_deck(LOOP_DECK, folder, "cm_loop_run.sp", header, folder / OPENED_NETLIST)

    print_figures(read_results(folder, float(vdd)))


if __name__ == "__main__":
    run(SCRIPT, main)
