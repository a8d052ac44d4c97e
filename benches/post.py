#!/usr/bin/env python3
"""Figures of the ledger-null benches, read from the files that each deck writes."""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "trim"))
from measure import MeasureError, intercept, period_difference_rms, window_average  # noqa: E402

PERIOD_COUNT = 2          # whole periods averaged once settled
GAIN_NOMINAL = 10.0
CYCLE_LIMIT = 1e-3        # V rms of OUT(t) - OUT(t - Tclk) in a settled window
SETTLE_TOLERANCE = 0.01   # of the expected OUT


# READING

def read_columns(path, columns):
    """wrdata output as an array; garbled, short or missing files fail."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not numbers: {line.strip()[:60]}")
            if len(values) != columns:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return data


def cpu_seconds(log_path):
    """ngspice's analysis time, from the rusage lines of the run log."""
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path}: missing")
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", open(log_path).read())
    if not found:
        raise MeasureError(f"{log_path}: no analysis time")
    return float(found[-1])


# CLOCKED WAVEFORMS

def rising_edges(time, clock, level):
    """Times at which the clock rises through level, interpolated."""
    below = clock < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    c0, c1 = clock[index], clock[index + 1]
    return t0 + (level - c0) * (t1 - t0) / (c1 - c0)


def period_averages(time, value, edges):
    return [window_average(time, value, a, b) for a, b in zip(edges[:-1], edges[1:])]


def check_settled(time, value, start, stop, period, limit=CYCLE_LIMIT):
    moving = period_difference_rms(time, value, start, stop, period)
    if moving > limit:
        raise MeasureError(f"OUT moves by {moving * 1e3:.3f} mV rms from one period to the next between "
                           f"{start * 1e6:.2f} and {stop * 1e6:.2f} us: not settled, or a limit cycle")
    return moving


def plateau(time, value, edges, before, count=PERIOD_COUNT, out=None):
    """Mean over the last count whole periods that end by time before.
    OUT (value itself unless given) must not move from period to period there."""
    usable = [edge for edge in edges if edge <= before]
    if len(usable) < count + 1:
        raise MeasureError(f"fewer than {count} whole periods before {before:.4g} s")
    start, stop = usable[-count - 1], usable[-1]
    period = (stop - start) / count
    check_settled(time, value if out is None else out, start + period, stop, period)
    return window_average(time, value, start, stop)


def input_segments(time, level, tolerance=1e-9):
    """(level, end time) of each stretch over which the input stands still."""
    moving = np.abs(np.diff(level)) > tolerance
    segments = []
    start = 0
    for k in range(len(moving) + 1):
        if k == len(moving) or moving[k]:
            if k > start:
                segments.append((float(level[start]), float(time[k])))
            start = k + 1
    return segments


def plateaus(time, value, edges, level, count=PERIOD_COUNT):
    """(input, mean of value) for each input step, over the last whole periods of the step."""
    return [(step, plateau(time, value, edges, end, count))
            for step, end in input_segments(time, level)]


def settle_time(time, value, edges, tolerance, expected):
    """Start of the first period from which every period mean stays within
    tolerance (a fraction) of the last period's mean, which must itself lie
    within tolerance of the expected OUT."""
    means = period_averages(time, value, edges)
    if len(means) < 3:
        raise MeasureError("fewer than three whole periods")
    final = means[-1]
    if abs(final - expected) > tolerance * abs(expected):
        raise MeasureError(f"OUT ends at {final:.5f} V, not within {100 * tolerance:g} % of {expected:.5f} V")
    settled = len(means) - 1
    while settled > 0 and abs(means[settled - 1] - final) <= tolerance * abs(final):
        settled -= 1
    if settled >= len(means) - 2:
        raise MeasureError("never settled before the last two periods")
    return edges[settled]


# HELD-PHASE STEPS

STEP_WINDOW = 5e-6     # the last stretch of each input level
STEP_TOLERANCE = 5e-3  # V at OUT, far above the held phase's offset


def window_rms(time, value, start, stop):
    """rms of value about its own mean over [start, stop]."""
    mean = window_average(time, value, start, stop)
    points = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    square = (np.interp(points, time, value) - mean) ** 2
    return float(np.sqrt(np.sum((square[1:] + square[:-1]) / 2 * np.diff(points)) / (stop - start)))


def step_ringing(time, out, level):
    """rms of OUT about its mean over the last STEP_WINDOW of each input
    level, once OUT is within STEP_TOLERANCE of the gain times the level."""
    found = []
    for step, end in input_segments(time, level):
        stop = min(end, time[-1])
        start = stop - STEP_WINDOW
        if start < time[0]:
            raise MeasureError(f"input level {step * 1e3:.1f} mV lasts less than {STEP_WINDOW * 1e6:g} us")
        mean = window_average(time, out, start, stop)
        if abs(mean - GAIN_NOMINAL * step) > STEP_TOLERANCE:
            raise MeasureError(f"OUT is {mean:.4f} V at {step * 1e3:.1f} mV in, not {GAIN_NOMINAL * step:.4f} V")
        found.append((step, window_rms(time, out, start, stop)))
    return found


# LOOP GAIN

def tian_loop_gain(voltage_run, current_run):
    """Loop gain from the two injections of a Tian probe.

    voltage_run: columns f, re/im of v(a), v(b); current_run: f, re/im of
    i(probe) from side a to side b with 1 A injected into side b."""
    v_a = voltage_run[:, 1] + 1j * voltage_run[:, 2]
    v_b = voltage_run[:, 3] + 1j * voltage_run[:, 4]
    i_probe = current_run[:, 1] + 1j * current_run[:, 2]
    if np.any(v_b == 0) or np.any(i_probe == -1):
        raise MeasureError("degenerate probe data")
    t_voltage = -v_a / v_b
    t_current = -i_probe / (i_probe + 1)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def phase_margin(frequency, loop):
    """Smallest margin over every unity crossing of the loop gain, in either
    direction: 180 degrees plus the phase there, unwrapped from the lowest
    frequency, so a later crossing past -180 degrees counts against it."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    above = magnitude > 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        raise MeasureError("loop gain never falls to 1")
    found = []
    for k in crossings:
        x0, x1 = np.log(frequency[k]), np.log(frequency[k + 1])
        y0, y1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
        x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
        found.append((180 + float(np.interp(x, [x0, x1], [phase[k], phase[k + 1]])), math.exp(x)))
    return min(found)


# NOISE

def noise_floor(frequency, density, low, high):
    """White part of density over [low, high], from a fit of power = white + flicker / f."""
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 5:
        raise MeasureError("too few noise points in the band")
    power = density[band] ** 2
    design = np.column_stack((np.ones(np.count_nonzero(band)), 1 / frequency[band]))
    (white, flicker), *_ = np.linalg.lstsq(design, power, rcond=None)
    if white <= 0:
        raise MeasureError("no white floor in the band")
    return float(np.sqrt(white))


# TRIM DAC

def dac_figures(codes, out, gain):
    """Input-referred steps of OUT over codes -127..+127."""
    order = np.argsort(codes)
    codes, out = np.asarray(codes)[order], np.asarray(out)[order]
    if list(codes) != list(range(-127, 128)):
        raise MeasureError("codes -127..+127 are not all present")
    if not gain > 0:
        raise MeasureError("gain is not positive")
    offset = out / gain
    steps = np.diff(offset)
    zero = 127
    return {
        "step_pos": (offset[-1] - offset[zero]) / 127,
        "step_neg": (offset[zero] - offset[0]) / 127,
        "range_pos": abs(offset[-1] - offset[zero]),
        "range_neg": abs(offset[zero] - offset[0]),
        "step_min": float(np.min(steps)),
    }


# BENCHES

def run_file(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def clocked(name):
    """time, value, clock edges and input of a clocked run (t, value, clock, input)."""
    data = read_columns(run_file(name), 4)
    time, value, clock, level = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    edges = rising_edges(time, clock, (clock.max() + clock.min()) / 2)
    return time, value, edges, level


def plateau_list(name, expected):
    time, out, edges, level = clocked(name)
    found = plateaus(time, out, edges, level)
    if len(found) != expected:
        raise MeasureError(f"{name}: {len(found)} input plateaus, expected {expected}")
    return found


def slope_error_pct(low, high):
    slope = (high[1] - low[1]) / (high[0] - low[0])
    return abs(slope / GAIN_NOMINAL - 1) * 100


def bench_func():
    (level, out), = plateau_list("func.txt", 1)
    print(f"out_err_pct = {abs(out - 0.75) / 0.75 * 100:.5f}")


def bench_startup(name="startup"):
    time, out, edges, level = clocked(f"{name}.txt")
    expected = GAIN_NOMINAL * level[-1]
    settled = settle_time(time, out, edges, SETTLE_TOLERANCE, expected)
    plateau(time, out, edges, time[-1])
    print(f"settle_us = {settled * 1e6:.3f}")


def bench_step():
    for phase in ("high", "low"):
        data = read_columns(run_file(f"step_{phase}.txt"), 3)
        found = step_ringing(data[:, 0], data[:, 1], data[:, 2])
        if len(found) != 3:
            raise MeasureError(f"step_{phase}.txt: {len(found)} input levels, expected 3")
        for step, ringing in found:
            print(f"ringing_mv = {ringing * 1e3:.6f}")
            print(f"clock {phase}, {step * 1e3:.0f} mV in: OUT rms {ringing * 1e6:.1f} uV over the last {STEP_WINDOW * 1e6:g} us")


def falling_edges(time, signal, level):
    return rising_edges(time, -signal, -level)


def demodulator_lead(time, ph1, pd1, level):
    """Mean time from each PH1 fall to the next PD1 fall."""
    ph1_falls, pd1_falls = falling_edges(time, ph1, level), falling_edges(time, pd1, level)
    pairs = [(edge, pd1_falls[pd1_falls > edge][0]) for edge in ph1_falls if np.any(pd1_falls > edge)]
    if not pairs:
        raise MeasureError("no PD1 fall follows a PH1 fall")
    return float(np.mean([after - before for before, after in pairs]))


def bench_demod_timing():
    nominal = None
    for variant in ("nominal", "late", "early"):
        data = read_columns(run_file(f"demod_{variant}.txt"), 8)
        time, out, clock, level = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
        edges = rising_edges(time, clock, (clock.max() + clock.min()) / 2)
        found = plateaus(time, out, edges, level)
        if len(found) != 2:
            raise MeasureError(f"demod_{variant}.txt: {len(found)} input plateaus, expected 2")
        offset = intercept(found[0][1], found[1][1], found[0][0], found[1][0]).offset
        lead = demodulator_lead(time, data[:, 4], data[:, 6], (clock.max() + clock.min()) / 2)
        nominal = lead if nominal is None else nominal
        print(f"{variant}_offset_uv = {offset * 1e6:.3f}")
        print(f"{variant}_shift_ns = {(lead - nominal) * 1e9:.2f}")


def bench_gain():
    low, high = plateau_list("gain.txt", 2)
    print(f"err_pct = {slope_error_pct(low, high):.5f}")


def bench_swing():
    found = plateau_list("swing.txt", 4)
    for low, high in (found[0:2], found[2:4]):
        print(f"gain_err_pct = {slope_error_pct(low, high):.5f}")


def bench_idd():
    data = read_columns(run_file("idd.txt"), 5)
    time, current, clock, out = data[:, 0], data[:, 1], data[:, 2], data[:, 4]
    edges = rising_edges(time, clock, (clock.max() + clock.min()) / 2)
    print(f"idd_ua = {-plateau(time, current, edges, time[-1], out=out) * 1e6:.4f}")


def bench_loop():
    for phase in ("high", "low"):
        voltage_run = read_columns(run_file(f"loop_{phase}_v.txt"), 5)
        current_run = read_columns(run_file(f"loop_{phase}_i.txt"), 3)
        if not np.array_equal(voltage_run[:, 0], current_run[:, 0]):
            raise MeasureError("the two injections have different frequencies")
        loop = tian_loop_gain(voltage_run, current_run)
        margin, crossing = phase_margin(voltage_run[:, 0], loop)
        print(f"pm_deg = {margin:.3f}")
        print(f"clock {phase}: crossover {crossing / 1e3:.1f} kHz, low-frequency loop gain "
              f"{20 * math.log10(abs(loop[0])):.1f} dB")


def bench_noise():
    data = read_columns(run_file("noise.txt"), 2)
    floor = noise_floor(data[:, 0], data[:, 1], 10e3, 300e3)
    print(f"floor_nv = {floor * 1e9:.3f}")


def bench_dac():
    data = read_columns(run_file("dac.txt"), 2)
    gain_data = read_columns(run_file("dac_gain.txt"), 2)
    gain = (gain_data[-1, 1] - gain_data[0, 1]) / (gain_data[-1, 0] - gain_data[0, 0])
    figures = dac_figures(np.rint(data[:, 0]).astype(int), data[:, 1], gain)
    print(f"step_uv = {figures['step_pos'] * 1e6:.4f}")
    print(f"step_uv = {figures['step_neg'] * 1e6:.4f}")
    print(f"range_uv = {figures['range_pos'] * 1e6:.3f}")
    print(f"range_uv = {figures['range_neg'] * 1e6:.3f}")
    print(f"step_min_uv = {figures['step_min'] * 1e6:.4f}")
    print(f"dac gain {gain:.5f} V/V")


BENCHES = {
    "func": bench_func, "startup": bench_startup, "gain": bench_gain, "swing": bench_swing,
    "idd": bench_idd, "loop": bench_loop, "noise": bench_noise, "dac": bench_dac,
    "step": bench_step, "demod_timing": bench_demod_timing, "startup_late": lambda: bench_startup("startup_late"),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
        print(f"cpu_s = {cpu_seconds(run_file('run.log')):.2f}")
    except MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
