#!/usr/bin/env python3
"""Detector settling after enable"""

from benchio import BenchError, print_figures, read_columns, read_values, run, run_folder

SCRIPT = "settle_post"
VALUES_FILE = "settle.txt"
WAVE_FILE = "settle_wave.txt"
GATE_WAVE_FILE = "settle_gq_wave.txt"
NAMES = ["vd_on_v", "vd_sleep_v", "t_en_s", "t_stop_s", "idd_op_ua", "idd_tone_ua"]

BAND = 0.1
WINDOW_S = 100e-9
SHORTEST_RUN_S = 600e-9
WINDOW_LIMIT = 0.02
IDD_LIMIT = 0.02
GATE_BAND = 0.1
GATE_DEVIATION_AFTER_S = 100e-9

# Accept a wave that stops 1 ps short of its run, since the printed time of the last point can round down
END_SLACK_S = 1e-12


def window(t_stop):
    """The last 100 ns of the enable run, over which the output must be final."""
    if not t_stop >= SHORTEST_RUN_S:
        raise BenchError(f"t_stop_s is {t_stop:g} s, but the enable run must last at least {SHORTEST_RUN_S * 1e9:g} ns")
    return t_stop - WINDOW_S, t_stop


def check_wave(wave, t_en, t_stop):
    window_start, window_end = window(t_stop)
    if not 0 <= t_en < window_start:
        raise BenchError(f"t_en_s is {t_en:g} s, but the enable edge must come between 0 and {window_start * 1e9:g} ns")
    if len(wave) < 2:
        raise BenchError(f"the wave has {len(wave)} point, too few to interpolate")
    for index in range(1, len(wave)):
        if wave[index][0] < wave[index - 1][0]:
            raise BenchError(f"the wave goes back in time at point {index + 1} ({wave[index][0]:g} s)")
    if wave[0][0] > t_en:
        raise BenchError(f"the wave starts at {wave[0][0] * 1e9:g} ns, after the enable edge at {t_en * 1e9:g} ns")
    if wave[-1][0] < window_end - END_SLACK_S:
        raise BenchError(f"the wave ends at {wave[-1][0] * 1e9:g} ns, short of {window_end * 1e9:g} ns")


def value_at(wave, time):
    """Linear interpolation of the wave at time, which lies within it."""
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if t0 <= time <= t1:
            return v1 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise BenchError(f"{time * 1e9:g} ns lies outside the wave")


def window_mean(wave, start, end):
    """Trapezoid mean of the wave from start to end."""
    points = [(start, value_at(wave, start))]
    points += [(time, value) for time, value in wave if start < time < end]
    points.append((end, value_at(wave, end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def settle_time(wave, t_en, final, band):
    """Time from t_en until the wave last re-enters final +/- band."""
    outside = [index for index, (time, value) in enumerate(wave) if time >= t_en and abs(value - final) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(wave) - 1:
        return wave[last][0] - t_en

    # Cross the band edge on the side of the last point outside
    (t0, v0), (t1, v1) = wave[last], wave[last + 1]
    edge = final + band if v0 > final else final - band
    return t0 + (t1 - t0) * (edge - v0) / (v1 - v0) - t_en


def figures(values, wave):
    vd_on, vd_sleep, t_en, t_stop = values["vd_on_v"], values["vd_sleep_v"], values["t_en_s"], values["t_stop_s"]
    idd_op, idd_tone = values["idd_op_ua"], values["idd_tone_ua"]
    check_wave(wave, t_en, t_stop)

    step = vd_on - vd_sleep
    if step == 0:
        raise BenchError("vd_on_v equals vd_sleep_v, so there is no step to settle")
    if vd_on == 0:
        raise BenchError("vd_on_v is 0, so the window error has no scale")

    # Check that the enable run ends at the final value of the run with enable held high
    window_start, window_end = window(t_stop)
    mean = window_mean(wave, window_start, min(window_end, wave[-1][0]))
    window_error = abs(mean - vd_on) / abs(vd_on)
    if window_error > WINDOW_LIMIT:
        raise BenchError(
            f"the mean over {window_start * 1e9:g} ns to {window_end * 1e9:g} ns is {mean * 1e3:.6g} mV, {window_error * 100:.3g} %"
            f" {'above' if mean > vd_on else 'below'} vd_on {vd_on * 1e3:.6g} mV (limit {WINDOW_LIMIT * 100:g} %), so the output is not final yet")

    # Check that the tone does not shift the bias
    if not idd_op > 0:
        raise BenchError(f"idd_op_ua is {idd_op:g}, but the supply current must be positive")
    idd_change = abs(idd_tone - idd_op) / idd_op
    if idd_change > IDD_LIMIT:
        raise BenchError(
            f"the supply current moves from {idd_op:.6g} uA to {idd_tone:.6g} uA with the tone,"
            f" {idd_change * 100:.3g} % (limit {IDD_LIMIT * 100:g} %)")

    return {
        "settle_ns": settle_time(wave, t_en, vd_on, BAND * abs(step)) * 1e9,
        "final_mv": vd_on * 1e3,
        "step_mv": step * 1e3,
        "window_error_pct": window_error * 100,
        "idd_tone_ua": idd_tone,
    }


def gate_figures(wave, t_en, t_stop):
    """Recovery of the quad gate after enable, against its own mean over the last 100 ns."""
    try:
        check_wave(wave, t_en, t_stop)
    except BenchError as error:
        raise BenchError(f"quad gate: {error}") from None
    window_start, window_end = window(t_stop)
    final = window_mean(wave, window_start, min(window_end, wave[-1][0]))
    if final == 0:
        raise BenchError(
            f"the quad gate's mean over {window_start * 1e9:g} ns to {window_end * 1e9:g} ns is 0 V, so its band has no scale")

    # Take the deviation from the interpolated point at the start, then every point after it
    start = t_en + GATE_DEVIATION_AFTER_S
    after = [value_at(wave, start)] + [value for time, value in wave if time > start]
    deviation = max(abs(value - final) for value in after) / abs(final)

    return {
        "gq_settle_ns": settle_time(wave, t_en, final, GATE_BAND * abs(final)) * 1e9,
        "gq_dev_pct": deviation * 100,
        "gq_final_v": final,
    }


def main():
    folder = run_folder()
    print(f"{SCRIPT}: reading {folder / VALUES_FILE}")
    values = read_values(folder / VALUES_FILE, NAMES)
    print(f"{SCRIPT}: reading {folder / WAVE_FILE}")
    wave = read_columns(folder / WAVE_FILE, 2)
    print(f"{SCRIPT}: reading {folder / GATE_WAVE_FILE}")
    gate_wave = read_columns(folder / GATE_WAVE_FILE, 2)
    print_figures(figures(values, wave) | gate_figures(gate_wave, values["t_en_s"], values["t_stop_s"]))


if __name__ == "__main__":
    run(SCRIPT, main)
