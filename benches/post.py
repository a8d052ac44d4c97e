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


# FORWARD GAINS

def forward_gains(row):
    """Open-loop gain into the network and first-stage gain, in dB, from one
    AC point: f, re/im of OUT, of GP and of the pair's input difference.

    The loop must feed back negatively (OUT in phase with the difference) and
    the output stage must invert (GP against OUT); anything else fails."""
    if len(row) != 7 or not np.all(np.isfinite(row)):
        raise MeasureError("forward gain point is not seven finite numbers")
    out = row[1] + 1j * row[2]
    gp = row[3] + 1j * row[4]
    difference = row[5] + 1j * row[6]
    if difference == 0 or out == 0 or gp == 0:
        raise MeasureError("no signal at the pair's input, OUT or GP")
    forward = out / difference
    first = gp / difference
    if forward.real <= 0:
        raise MeasureError("OUT moves against the pair's input: the loop feeds back positively")
    if (first / forward).real >= 0:
        raise MeasureError("GP moves with OUT: the output stage does not invert")
    return 20 * math.log10(abs(forward)), 20 * math.log10(abs(first))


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

# Timing of the dac deck's transient (.param ts, te, t0 and the Vin steps)
DAC_WINDOW = 1.6e-6
DAC_BLEND = 0.1e-6
DAC_START = 15e-6
DAC_GAIN_ENDS = (5e-6, 10e-6)    # ends of the 70 and 80 mV plateaus at code -127


def dac_staircase(time, out, vin):
    """Codes -127..+127, OUT at the end of each code's hold, and the gain.

    Every window must have settled: OUT may move by at most 10 uV (0.4 of a
    step at OUT) over the last 0.3 us of its hold, or the window fails."""
    time, out, vin = map(np.asarray, (time, out, vin))
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    codes = np.arange(-127, 128)
    ends = DAC_START + (codes + 128) * DAC_WINDOW - DAC_BLEND
    if time[0] > 0 or time[-1] < ends[-1]:
        raise MeasureError("the run does not cover every code's window")
    levels = np.interp(ends, time, out)
    for code, end in zip(codes, ends):
        hold = np.interp(end - np.linspace(0, 0.3e-6, 7), time, out)
        if np.ptp(hold) > 10e-6:
            raise MeasureError(f"code {code}: OUT still moving at the end of its hold")
    low, high = DAC_GAIN_ENDS
    gain = (np.interp(high, time, out) - np.interp(low, time, out)) / (
        np.interp(high, time, vin) - np.interp(low, time, vin))
    return codes, levels, gain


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
        "step_max": float(np.max(steps)),
        # A dead bit leaves a step of exactly zero, which the monotonic row passes.
        "least_ratio": float(np.min(steps) / ((offset[-1] - offset[0]) / len(steps))),
    }


# CLOCK GENERATOR

CLKGEN_WAVES = ("VDD", "CLK", "PH1", "PH2", "PD1", "PD2", "PD1_N", "PD2_N")
CLOCK_FALL_AFTER = 36e-6                 # edges of the third CLK fall
CLOCK_RISE_AFTER = 28e-6                 # edges of the third CLK rise
CLOCK_UP_AFTER = 12e-6                   # CLK rise one period earlier
PH2_UP_AFTER = 20e-6                     # PH2 rise at the second CLK fall
SUPPLY_WINDOW = (16.625e-6, 47.875e-6)   # two whole periods


def edge_after(time, signal, level, rising, after):
    """First crossing of level later than after, interpolated."""
    edges = (rising_edges if rising else falling_edges)(time, signal, level)
    later = edges[edges > after]
    if len(later) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} edge through {level:.3g} V "
                           f"after {after * 1e6:g} us")
    return float(later[0])


def clkgen_figures(time, waves, supply_current):
    """Phase timing of the clock generator at mid-supply, in s and fractions of a period.

    waves maps each name of CLKGEN_WAVES to its samples; supply_current is
    the current of the VDD source, negative when drawn."""
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    level = float(np.median(waves["VDD"])) / 2
    if not level > 0:
        raise MeasureError("no supply")

    def edge(name, rising, after):
        return edge_after(time, waves[name], level, rising, after)

    # At a CLK fall PH1 and PD1 fall while PH2 and PD2 rise.
    fall_ph1 = edge("PH1", False, CLOCK_FALL_AFTER)
    fall_pd2 = edge("PD2", True, CLOCK_FALL_AFTER)
    fall_pd1 = edge("PD1", False, CLOCK_FALL_AFTER)
    fall_ph2 = edge("PH2", True, CLOCK_FALL_AFTER)
    fall_pd2n = edge("PD2_N", False, CLOCK_FALL_AFTER)
    fall_pd1n = edge("PD1_N", True, CLOCK_FALL_AFTER)

    rise_ph2 = edge("PH2", False, CLOCK_RISE_AFTER)
    rise_pd1 = edge("PD1", True, CLOCK_RISE_AFTER)
    rise_pd2 = edge("PD2", False, CLOCK_RISE_AFTER)
    rise_ph1 = edge("PH1", True, CLOCK_RISE_AFTER)
    rise_pd1n = edge("PD1_N", False, CLOCK_RISE_AFTER)
    rise_pd2n = edge("PD2_N", True, CLOCK_RISE_AFTER)

    clock_up = edge("CLK", True, CLOCK_UP_AFTER)
    clock_up_next = edge("CLK", True, CLOCK_RISE_AFTER)
    clock_down = edge("CLK", False, CLOCK_FALL_AFTER)
    ph2_up = edge("PH2", True, PH2_UP_AFTER)
    period = clock_up_next - clock_up
    if not period > 0:
        raise MeasureError("no clock period")

    # Lead takes the earlier PD edge and lag the later one, so a negative
    # overlap cannot hide an edge outside the PH gap.
    lead = min(min(fall_pd1, fall_pd2) - fall_ph1, min(rise_pd1, rise_pd2) - rise_ph2)
    lag = min(fall_ph2 - max(fall_pd1, fall_pd2), rise_ph1 - max(rise_pd1, rise_pd2))
    skew = max(abs(fall_pd2n - fall_pd2), abs(fall_pd1n - fall_pd1),
               abs(rise_pd1n - rise_pd1), abs(rise_pd2n - rise_pd2))
    return {
        "dead_fall": fall_ph2 - fall_ph1,
        "dead_rise": rise_ph1 - rise_ph2,
        "overlap_fall": fall_pd1 - fall_pd2,
        "overlap_rise": rise_pd2 - rise_pd1,
        "lead": lead,
        "lag": lag,
        "skew": skew,
        "clk_duty": (clock_down - clock_up_next) / period,
        "ph1_duty": (fall_ph1 - rise_ph1) / period,
        "ph2_duty": (rise_ph2 - ph2_up) / period,
        "idd": -window_average(time, supply_current, *SUPPLY_WINDOW),
    }


# TRIM DAC BLOCK

DAC_CODES = np.arange(-127, 128)
DAC_ZERO = 127                        # row of code 0
HEADROOM_DEVICES = 12                 # vds, vdsat pairs after the three currents
DRIFT_SUPPLIES = (1.62, 1.8, 1.98)
DRIFT_TEMPERATURES = (0.0, 27.0, 100.0)
DRIFT_REFERENCE = (1.8, 27.0)


def code_rows(sweep, name):
    """Rows of a code sweep in code order; each code -127..+127 exactly once."""
    if sweep.ndim != 2 or sweep.shape[1] != 4 + 2 * HEADROOM_DEVICES:
        raise MeasureError(f"{name}: expected {4 + 2 * HEADROOM_DEVICES} columns")
    codes = np.rint(sweep[:, 0])
    if np.any(np.abs(sweep[:, 0] - codes) > 1e-6) or sorted(codes) != list(DAC_CODES):
        raise MeasureError(f"{name}: codes -127..+127 are not each present once")
    return sweep[np.argsort(codes)]


def headroom(sweep):
    """Least |vds| - |vdsat| over the listed devices and every code."""
    pairs = sweep[:, 4:].reshape(len(sweep), HEADROOM_DEVICES, 2)
    return float(np.min(np.abs(pairs[:, :, 0]) - np.abs(pairs[:, :, 1])))


def full_scale_drift(drift):
    """Largest change of full scale over the supply and temperature grid,
    relative to 1.8 V and 27 C (rows of temperature, supply, current)."""
    found = {}
    for temperature, supply, current in drift:
        found[(round(float(supply), 3), round(float(temperature), 3))] = float(current)
    needed = {(supply, temperature) for supply in DRIFT_SUPPLIES for temperature in DRIFT_TEMPERATURES}
    if len(found) != len(drift) or set(found) != needed:
        raise MeasureError("drift points are not each supply and temperature once")
    reference = found[DRIFT_REFERENCE]
    if reference == 0:
        raise MeasureError("no full-scale current at 1.8 V and 27 C")
    return max(abs(current / reference - 1) for current in found.values())


def trimdac_figures(ground, lifted, drift):
    """DAC block figures in A, V and fractions.

    ground and lifted hold a row per code (code, i(vmeter_a), i(vmeter_c),
    i(vsupply), then vds and vdsat of each headroom device) with A and C
    returned to ground and to 0.16 V; drift holds the full-scale rows."""
    ground, lifted = code_rows(ground, "ground sweep"), code_rows(lifted, "lifted sweep")
    output = ground[:, 1] - ground[:, 2]
    shifted = lifted[:, 1] - lifted[:, 2]
    zero = DAC_ZERO
    return {
        "lsb_pos": (output[zero + 127] - output[zero]) / 127,
        "lsb_neg": (output[zero] - output[zero - 127]) / 127,
        "step_min": float(np.min(np.diff(output))),
        "range_pos": output[zero + 127],
        "range_neg": -output[zero - 127],
        "idd": float(max(np.max(-ground[:, 3]), np.max(-lifted[:, 3]))),
        "headroom_margin": min(headroom(ground), headroom(lifted)),
        "return_shift": float(np.max(np.abs(shifted - output))),
        "zero_leak": abs(ground[zero, 1]) + abs(ground[zero, 2]),
        "drift": full_scale_drift(drift),
        # Bit 6 against the other six bits and the next LSB, 0 when they match.
        "msb_split": 2 * (output[zero + 64] - output[zero])
        / (output[zero + 127] + output[zero + 1] - 2 * output[zero]) - 1,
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


def bench_olgain():
    for clock in ("high", "low"):
        for level in ("10m", "75m", "150m"):
            data = read_columns(run_file(f"olgain_{clock}_{level}.txt"), 7)
            lowest = data[np.argmin(data[:, 0])]
            if lowest[0] > 0.2:
                raise MeasureError(f"olgain_{clock}_{level}.txt: no point at or below 0.2 Hz")
            closed = abs(complex(lowest[1], lowest[2]))
            if abs(closed - GAIN_NOMINAL) > 0.01 * GAIN_NOMINAL:
                raise MeasureError(f"olgain_{clock}_{level}.txt: OUT moves {closed:.3f} times the input, "
                                   f"not {GAIN_NOMINAL:g}: the amplifier is not in its linear range")
            forward, first = forward_gains(lowest)
            print(f"open_loop_db = {forward:.2f}")
            print(f"stage1_db = {first:.2f}")
            print(f"clock {clock}, {level}V in: open loop {forward:.2f} dB, stage 1 {first:.2f} dB")


def bench_noise():
    data = read_columns(run_file("noise.txt"), 2)
    floor = noise_floor(data[:, 0], data[:, 1], 10e3, 300e3)
    print(f"floor_nv = {floor * 1e9:.3f}")


def bench_dac():
    data = read_columns(run_file("dac.txt"), 3)
    codes, levels, gain = dac_staircase(data[:, 0], data[:, 1], data[:, 2])
    figures = dac_figures(codes, levels, gain)
    print(f"step_uv = {figures['step_pos'] * 1e6:.4f}")
    print(f"step_uv = {figures['step_neg'] * 1e6:.4f}")
    print(f"range_uv = {figures['range_pos'] * 1e6:.3f}")
    print(f"range_uv = {figures['range_neg'] * 1e6:.3f}")
    print(f"step_min_uv = {figures['step_min'] * 1e6:.4f}")
    print(f"step_max_uv = {figures['step_max'] * 1e6:.4f}")
    print(f"least_step_ratio = {figures['least_ratio']:.4f}")
    print(f"dac gain {gain:.5f} V/V")


def bench_clkgen():
    data = read_columns(run_file("clkgen.txt"), 2 + len(CLKGEN_WAVES))
    waves = dict(zip(CLKGEN_WAVES, data[:, 1:-1].T))
    figures = clkgen_figures(data[:, 0], waves, data[:, -1])
    for name in ("dead_fall", "dead_rise", "overlap_fall", "overlap_rise", "lead", "lag", "skew"):
        print(f"{name}_ns = {figures[name] * 1e9:.3f}")
    for name in ("clk_duty", "ph1_duty", "ph2_duty"):
        print(f"{name}_pct = {figures[name] * 100:.4f}")
    print(f"idd_ua = {figures['idd'] * 1e6:.5f}")


def bench_trimdac():
    width = 4 + 2 * HEADROOM_DEVICES
    figures = trimdac_figures(read_columns(run_file("trimdac_ground.txt"), width),
                              read_columns(run_file("trimdac_lifted.txt"), width),
                              read_columns(run_file("trimdac_drift.txt"), 3))
    for name in ("lsb_pos", "lsb_neg", "step_min", "range_pos", "range_neg"):
        print(f"{name}_na = {figures[name] * 1e9:.4f}")
    print(f"idd_ua = {figures['idd'] * 1e6:.5f}")
    print(f"headroom_margin_v = {figures['headroom_margin']:.5f}")
    print(f"return_shift_na = {figures['return_shift'] * 1e9:.6f}")
    print(f"zero_leak_pa = {figures['zero_leak'] * 1e12:.3f}")
    print(f"drift_pct = {figures['drift'] * 100:.5f}")
    print(f"msb_split_pct = {figures['msb_split'] * 100:.5f}")


BENCHES = {
    "func": bench_func, "startup": bench_startup, "gain": bench_gain, "swing": bench_swing,
    "idd": bench_idd, "loop": bench_loop, "noise": bench_noise, "dac": bench_dac,
    "step": bench_step, "demod_timing": bench_demod_timing, "startup_late": lambda: bench_startup("startup_late"),
    "clkgen": bench_clkgen, "trimdac": bench_trimdac, "olgain": bench_olgain,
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
