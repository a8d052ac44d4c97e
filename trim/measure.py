import math
from dataclasses import dataclass

import numpy as np

CLOCK_HZ = 64e3
PERIOD = 1 / CLOCK_HZ
LOW_INPUT = 15e-3
HIGH_INPUT = 30e-3
BALANCE_OHMS = 900.0  # Rb, equal to R1 || R2
TESTER_OHMS = 50.0
CODE_LIMIT = 127
NOMINAL_STEP = 2.3e-6
LEAST_SECOND_CODE = 32
GAIN_NOMINAL = 10.0
GAIN_TOLERANCE = 0.5  # fraction of nominal beyond which the amplifier is broken
CYCLE_LIMIT = 1e-3  # V rms of OUT(t) - OUT(t - Tclk) in a plateau window

# TESTER AVERAGING
# On silicon every plateau carries the amplifier's own noise: a mean over N
# periods of a white floor e has e sqrt(fclk / 2N) rms input-referred, and
# the intercept 2 V15 - V30 sqrt(5) times that. At the floor of the noise
# bench, 256 periods (4 ms) a plateau keep the intercept at 0.56 uV rms,
# inside its 3 uV (3 sigma) line of the trimmed-offset budget; 2 periods
# would give 6.3 uV rms.
NOISE_FLOOR = 22.4e-9  # V/rtHz, noise bench, ff_hot, every block extracted
TESTER_PERIODS = 256


# CHOPPER RIPPLE
# Each clock half is averaged from 1 us after its edge, where the switches'
# edge transients have settled (about 0.3 us on the extracted core).
RIPPLE_GUARD = 1e-6


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def read_waveform(text, columns, max_step=None):
    """Rows of a wrdata file (wr_singlescale, wr_vecnames) as arrays keyed by column name."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError("waveform file is empty")
    header = lines[0].split()
    expected = ["time", *columns]
    if header != expected:
        raise MeasureError(f"waveform header is {header}, expected {expected}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise MeasureError(f"waveform line {number} has {len(fields)} fields, expected {len(expected)}: {line.strip()!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"waveform line {number} is garbled: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"waveform line {number} is not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"waveform has {len(rows)} data lines")

    data = np.array(rows)
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        line = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"waveform time does not increase at line {line}")

    # The simulator never steps further than maxstep, so a wider gap means a lost line.
    if max_step is not None and steps.max() > max_step * (1 + 1e-6):
        line = int(np.argmax(steps)) + 3
        raise MeasureError(f"waveform gap of {steps.max():.4g} s before line {line} exceeds the maximum step {max_step:.4g} s")

    waveform = {"time": time}
    for index, name in enumerate(columns, start=1):
        waveform[name] = data[:, index]
    return waveform


# AVERAGING

def window_average(time, value, start, stop):
    """Mean of a piecewise-linear waveform from start to stop, trapezoidal between its points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("waveform needs matching time and value arrays of at least two points")
    if not stop > start:
        raise MeasureError(f"window from {start:.6g} to {stop:.6g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the data, {time[0]:.6g} to {time[-1]:.6g} s")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, value)
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2 / (stop - start))


def period_difference_rms(time, value, start, stop, period):
    """rms of value(t) - value(t - period) over [start, stop].

    The chopper's ripple repeats every period and cancels, so what is left
    is drift or an oscillation that whole-period means would hide."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the data, {time[0]:.6g} to {time[-1]:.6g} s")
    if start - period < time[0]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s has no whole period of data before it")
    earlier = time[(time > start - period) & (time < stop - period)] + period
    points = np.union1d(np.union1d(time[(time > start) & (time < stop)], earlier), [start, stop])
    difference = np.interp(points, time, value) - np.interp(points - period, time, value)
    square = (difference[1:] ** 2 + difference[:-1] ** 2) / 2
    return float(np.sqrt(np.sum(square * np.diff(points)) / (stop - start)))


def chopper_ripple(time, value, first_rise, periods, period=PERIOD, guard=RIPPLE_GUARD):
    """OUT's mean over the clock-high halves less its mean over the clock-low halves."""
    if periods != int(periods) or periods < 1:
        raise MeasureError(f"the ripple takes a whole number of periods, not {periods}")
    rises = first_rise + period * np.arange(int(periods))
    high = [window_average(time, value, rise + guard, rise + period / 2) for rise in rises]
    low = [window_average(time, value, rise + period / 2 + guard, rise + period) for rise in rises]
    return float(np.mean(high) - np.mean(low))


def plateau(time, value, start, periods, period=PERIOD):
    """Average over a whole number of clock periods from a clock edge."""
    if periods != int(periods) or periods < 1:
        raise MeasureError(f"a plateau averages a whole number of periods, not {periods}")
    return window_average(time, value, start, start + int(periods) * period)


def intercept_noise(periods, floor=NOISE_FLOOR, clock_hz=CLOCK_HZ):
    """rms input-referred noise of an intercept whose plateaus average whole periods of a white floor."""
    if periods < 1:
        raise MeasureError(f"a plateau averages at least one period, not {periods}")
    return math.sqrt(5) * floor * math.sqrt(clock_hz / (2 * periods))


# INTERCEPT AND STEP

@dataclass
class Intercept:
    gain: float
    offset: float  # input-referred, V


def intercept(low_out, high_out, low_in=LOW_INPUT, high_in=HIGH_INPUT):
    for name, level in (("low", low_out), ("high", high_out)):
        if not math.isfinite(level):
            raise MeasureError(f"{name} plateau is {level}")
    gain = (high_out - low_out) / (high_in - low_in)
    if abs(gain - GAIN_NOMINAL) > GAIN_TOLERANCE * GAIN_NOMINAL:
        raise MeasureError(f"gain {gain:.4g} from plateaus {low_out:.6g} and {high_out:.6g} V is far from {GAIN_NOMINAL:g}")
    return Intercept(gain, low_out / gain - low_in)


def offset_at(level_out, gain, level_in=LOW_INPUT):
    """Input-referred offset from one plateau and a gain measured before."""
    return level_out / gain - level_in


def second_code(offset):
    """Code on the correcting side, large enough to measure the step well."""
    side = -1 if offset > 0 else 1
    size = max(LEAST_SECOND_CODE, round(abs(offset) / NOMINAL_STEP))
    return side * min(size, CODE_LIMIT)


def step_size(offset_zero, offset_code, code):
    """Change of input-referred offset per code, through the tester's source resistance."""
    if code == 0:
        raise MeasureError("step needs a nonzero code")
    step = (offset_code - offset_zero) / code
    if not step > 0:
        raise MeasureError(f"offset moved {1e6 * (offset_code - offset_zero):+.3f} uV for code {code:+d}, so the trim step {1e6 * step:.3f} uV has the wrong sign")
    return step


# CODE ARITHMETIC

@dataclass
class Dac:
    """LSB current from a step measured at the tester on one side."""
    lsb: float  # A

    @classmethod
    def from_step(cls, step, code):
        resistance = BALANCE_OHMS + TESTER_OHMS if code > 0 else BALANCE_OHMS
        return cls(step / resistance)

    def tester_step(self, code):
        # Positive codes inject through Rb and the source resistance in series.
        return self.lsb * (BALANCE_OHMS + TESTER_OHMS if code > 0 else BALANCE_OHMS)

    def needed_code(self, offset):
        """Unrounded code that zeroes the offset in use, on a shunt of negligible resistance."""
        return -offset / (self.lsb * BALANCE_OHMS)

    def aim(self, code):
        """Residue at the tester that leaves zero offset in use."""
        return code * self.lsb * TESTER_OHMS if code > 0 else 0.0


def clamp_code(code):
    return max(-CODE_LIMIT, min(CODE_LIMIT, int(code)))


def code_bits(code):
    """SIGN and MAG6..MAG0 levels, 0 or 1, of a signed code."""
    if int(code) != code or abs(code) > CODE_LIMIT:
        raise MeasureError(f"code {code} is outside -{CODE_LIMIT}..+{CODE_LIMIT}")
    magnitude = abs(int(code))
    return {"SIGN": 1 if code < 0 else 0, **{f"MAG{bit}": (magnitude >> bit) & 1 for bit in range(6, -1, -1)}}
