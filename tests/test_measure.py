from pathlib import Path

import numpy as np
import pytest

import measure
import tester
from measure import MeasureError

CASES = Path(__file__).parent / "cases"
COLUMNS = ["v(out)", "v(tsense)"]
PERIOD = measure.PERIOD
EDGE = 5e-9


def chopped(level, ripple, periods, step=50e-9):
    """DC level plus a square wave with 5 ns edges, sampled with its corners."""
    edges = np.arange(0, periods * PERIOD, PERIOD / 2)
    time = np.union1d(np.arange(0, periods * PERIOD, step), np.concatenate((edges, edges + EDGE)))
    phase = np.mod(time, PERIOD)
    wave = np.interp(phase, [0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE, PERIOD], [-1, 1, 1, -1, -1])
    return time, level + ripple * wave


# WAVEFORM FILES

def test_reads_wrdata_columns():
    waveform = measure.read_waveform((CASES / "trim_wrdata_good.txt").read_text(), COLUMNS, max_step=0.1)
    assert list(waveform["time"]) == pytest.approx([0.1 * k for k in range(8)])
    assert waveform["v(out)"][3] == pytest.approx(1.3)
    assert measure.window_average(waveform["time"], waveform["v(out)"], 0.1, 0.6) == pytest.approx(1.35, abs=1e-12)


@pytest.mark.parametrize("case, message", [
    ("trim_wrdata_garbled.txt", "line 5 is garbled"),
    ("trim_wrdata_gap.txt", "exceeds the maximum step"),
    ("trim_wrdata_short_row.txt", "line 7 has 2 fields"),
    ("trim_wrdata_no_header.txt", "header"),
    ("trim_wrdata_nan.txt", "not finite"),
    ("trim_wrdata_time_back.txt", "does not increase"),
])
def test_bad_wrdata_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_waveform((CASES / case).read_text(), COLUMNS, max_step=0.1)


def test_empty_wrdata_fails():
    with pytest.raises(MeasureError, match="empty"):
        measure.read_waveform("\n", COLUMNS)


def test_wrong_columns_fail():
    with pytest.raises(MeasureError, match="header"):
        measure.read_waveform((CASES / "trim_wrdata_good.txt").read_text(), ["v(tsense)", "v(out)"])


def test_ngspice_errors_are_found():
    assert tester.errors((CASES / "trim_ngspice_clean.log").read_text().splitlines()) == []
    found = tester.errors((CASES / "trim_ngspice_unknown_subckt.log").read_text().splitlines())
    assert found and found[0].startswith("Error: unknown subckt")


# AVERAGING

@pytest.mark.parametrize("periods", [1, 2, 3])
def test_whole_periods_average_to_the_level(periods):
    time, out = chopped(0.150123, 15e-3, 6)
    start = 2 * PERIOD + EDGE / 2
    assert measure.plateau(time, out, start, periods) == pytest.approx(0.150123, abs=1e-12)


def test_half_period_does_not_average_out():
    time, out = chopped(0.150123, 15e-3, 6)
    start = 2 * PERIOD + EDGE / 2
    high_half = measure.window_average(time, out, start, start + PERIOD / 2)
    assert high_half == pytest.approx(0.150123 + 15e-3 * (1 - EDGE / PERIOD), abs=1e-9)
    low_half = measure.window_average(time, out, start + PERIOD / 2, start + PERIOD)
    assert low_half == pytest.approx(0.150123 - 15e-3 * (1 - EDGE / PERIOD), abs=1e-9)


def test_average_is_trapezoidal_between_points():
    time = np.array([0.0, 1.0, 3.0])
    value = np.array([0.0, 2.0, 0.0])
    assert measure.window_average(time, value, 0.0, 3.0) == pytest.approx(1.0)
    assert measure.window_average(time, value, 0.5, 2.5) == pytest.approx((1.5 * 0.5 + 1.25 * 1.5) / 2.0)


def test_window_outside_data_fails():
    time, out = chopped(0.15, 15e-3, 4)
    with pytest.raises(MeasureError, match="outside"):
        measure.plateau(time, out, 2 * PERIOD, 3)
    with pytest.raises(MeasureError, match="outside"):
        measure.window_average(time, out, -1e-9, PERIOD)


def test_fractional_periods_fail():
    time, out = chopped(0.15, 15e-3, 6)
    with pytest.raises(MeasureError, match="whole number"):
        measure.plateau(time, out, PERIOD, 1.5)


def test_missing_samples_fail():
    with pytest.raises(MeasureError):
        measure.window_average([0.0], [1.0], 0.0, 1.0)
    with pytest.raises(MeasureError):
        measure.window_average([0.0, 1.0, 2.0], [1.0, 2.0], 0.0, 1.0)


# CHOPPER RIPPLE

@pytest.mark.parametrize("amplitude", [15e-3, -4e-3])
def test_ripple_of_a_known_square_wave(amplitude):
    time, out = chopped(0.150123, amplitude, 6)
    ripple = measure.chopper_ripple(time, out, 2 * PERIOD, 2)
    assert ripple == pytest.approx(2 * amplitude, rel=1e-9)


def test_ripple_leaves_out_edge_spikes():
    time = np.union1d(np.linspace(0, 6 * PERIOD, 6001), np.arange(0, 6 * PERIOD, PERIOD / 2) + 0.2e-6)
    phase = np.mod(time, PERIOD)
    out = 0.75 + np.where((phase > 20e-9) & (phase < 0.4e-6), 50e-3, 0.0)
    assert measure.chopper_ripple(time, out, 2 * PERIOD, 2) == pytest.approx(0.0, abs=1e-12)
    # a spike after each rising edge only, which the guard keeps out
    assert measure.chopper_ripple(time, out, 2 * PERIOD, 2, guard=0.0) > 1e-3


def test_ripple_outside_data_fails():
    time, out = chopped(0.15, 15e-3, 3)
    with pytest.raises(MeasureError, match="outside"):
        measure.chopper_ripple(time, out, 2 * PERIOD, 2)


def test_ripple_over_fractional_periods_fails():
    time, out = chopped(0.15, 15e-3, 6)
    with pytest.raises(MeasureError, match="whole number"):
        measure.chopper_ripple(time, out, 2 * PERIOD, 1.5)


# INTERCEPT

def test_intercept_known_offset_and_gain():
    gain, offset = 10.05, 37e-6
    result = measure.intercept(gain * (15e-3 + offset), gain * (30e-3 + offset))
    assert result.gain == pytest.approx(10.05, rel=1e-9)
    assert result.offset == pytest.approx(37e-6, abs=1e-12)


def test_intercept_negative_offset():
    result = measure.intercept(9.97 * (15e-3 - 121e-6), 9.97 * (30e-3 - 121e-6))
    assert result.offset == pytest.approx(-121e-6, abs=1e-12)


def test_swapped_levels_fail():
    with pytest.raises(MeasureError, match="gain"):
        measure.intercept(10 * (30e-3 + 37e-6), 10 * (15e-3 + 37e-6))


def test_gain_error_does_not_enter_offset():
    # The same offset at gains 5 % apart must give the same intercept.
    first = measure.intercept(10 * (15e-3 + 37e-6), 10 * (30e-3 + 37e-6))
    second = measure.intercept(10.5 * (15e-3 + 37e-6), 10.5 * (30e-3 + 37e-6))
    assert first.offset == pytest.approx(second.offset, abs=1e-12)
    assert second.gain / first.gain == pytest.approx(1.05)


@pytest.mark.parametrize("low, high", [(0.0, 0.0), (1.79, 1.79), (0.15, 0.45)])
def test_amplifier_that_does_not_amplify_fails(low, high):
    with pytest.raises(MeasureError, match="gain"):
        measure.intercept(low, high)


@pytest.mark.parametrize("low, high", [(float("nan"), 0.3), (0.15, float("inf"))])
def test_missing_plateau_fails(low, high):
    with pytest.raises(MeasureError):
        measure.intercept(low, high)


def test_offset_from_one_plateau():
    assert measure.offset_at(10.02 * (15e-3 - 52e-6), 10.02) == pytest.approx(-52e-6, abs=1e-12)


# STEP AND CODE

@pytest.mark.parametrize("offset, code", [(88e-6, -38), (-88e-6, 38), (20e-6, -32), (-20e-6, 32), (900e-6, -127), (-900e-6, 127)])
def test_second_code_on_correcting_side(offset, code):
    assert measure.second_code(offset) == code


def test_step_known_answer():
    assert measure.step_size(88e-6, 88e-6 - 38 * 2.196e-6, -38) == pytest.approx(2.196e-6)
    assert measure.step_size(-88e-6, -88e-6 + 38 * 2.318e-6, 38) == pytest.approx(2.318e-6)


def test_step_of_wrong_sign_fails():
    with pytest.raises(MeasureError, match="wrong sign"):
        measure.step_size(88e-6, 88e-6 + 38 * 2.196e-6, -38)
    with pytest.raises(MeasureError, match="wrong sign"):
        measure.step_size(-88e-6, -88e-6, 38)


def test_positive_side_includes_tester_resistance():
    dac = measure.Dac.from_step(2.44e-9 * 950, 40)
    assert dac.lsb == pytest.approx(2.44e-9)
    assert dac.tester_step(5) == pytest.approx(2.44e-9 * 950)
    assert dac.tester_step(-5) == pytest.approx(2.44e-9 * 900)
    assert measure.Dac.from_step(2.44e-9 * 900, -40).lsb == pytest.approx(2.44e-9)


def test_aim_for_positive_codes_only():
    dac = measure.Dac(2.44e-9)
    assert dac.aim(91) == pytest.approx(91 * 2.44e-9 * 50)
    assert dac.aim(-91) == 0.0
    assert dac.aim(0) == 0.0


def test_needed_code_uses_balance_resistance():
    dac = measure.Dac(2.44e-9)
    assert dac.needed_code(-200e-6) == pytest.approx(200e-6 / (2.44e-9 * 900))
    assert dac.needed_code(200e-6) == pytest.approx(-200e-6 / (2.44e-9 * 900))


@pytest.mark.parametrize("code, bits", [
    (0, {"SIGN": 0, "MAG6": 0, "MAG5": 0, "MAG4": 0, "MAG3": 0, "MAG2": 0, "MAG1": 0, "MAG0": 0}),
    (5, {"SIGN": 0, "MAG6": 0, "MAG5": 0, "MAG4": 0, "MAG3": 0, "MAG2": 1, "MAG1": 0, "MAG0": 1}),
    (-5, {"SIGN": 1, "MAG6": 0, "MAG5": 0, "MAG4": 0, "MAG3": 0, "MAG2": 1, "MAG1": 0, "MAG0": 1}),
    (-64, {"SIGN": 1, "MAG6": 1, "MAG5": 0, "MAG4": 0, "MAG3": 0, "MAG2": 0, "MAG1": 0, "MAG0": 0}),
    (127, {"SIGN": 0, "MAG6": 1, "MAG5": 1, "MAG4": 1, "MAG3": 1, "MAG2": 1, "MAG1": 1, "MAG0": 1}),
])
def test_code_bits(code, bits):
    assert measure.code_bits(code) == bits


@pytest.mark.parametrize("code", [128, -128, 2.5])
def test_code_outside_range_fails(code):
    with pytest.raises(MeasureError):
        measure.code_bits(code)


def test_clamp_code():
    assert measure.clamp_code(-182) == -127
    assert measure.clamp_code(140) == 127
    assert measure.clamp_code(-40) == -40
