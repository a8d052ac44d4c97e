import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 15.625e-6


def square_clock(time, first_edge=PERIOD / 4):
    phase = np.mod(time - first_edge, PERIOD)
    return np.where((time >= first_edge) & (phase < PERIOD / 2), 1.8, 0.0)


def sampled(periods=8, points=400):
    return np.linspace(0, periods * PERIOD, periods * points + 1)


# READING

def test_read_columns_missing_file_fails(tmp_path):
    with pytest.raises(post.MeasureError, match="missing"):
        post.read_columns(str(tmp_path / "none.txt"), 2)


def test_read_columns_garbled_line_fails():
    with pytest.raises(post.MeasureError, match="not numbers"):
        post.read_columns(os.path.join(CASES, "wrdata_garbled.txt"), 4)


def test_read_columns_short_row_fails():
    with pytest.raises(post.MeasureError, match="columns"):
        post.read_columns(os.path.join(CASES, "wrdata_short_row.txt"), 4)


def test_read_columns_reads_numbers():
    data = post.read_columns(os.path.join(CASES, "wrdata_good.txt"), 4)
    assert data.shape == (3, 4)
    assert data[2, 1] == pytest.approx(0.75)


def test_cpu_seconds_takes_last_analysis_time():
    assert post.cpu_seconds(os.path.join(CASES, "run_log_two_analyses.txt")) == pytest.approx(2.5)


def test_cpu_seconds_without_rusage_fails():
    with pytest.raises(post.MeasureError, match="no analysis time"):
        post.cpu_seconds(os.path.join(CASES, "wrdata_good.txt"))


# CLOCKED WAVEFORMS

def test_rising_edges_are_found_at_mid_level():
    time = sampled()
    edges = post.rising_edges(time, square_clock(time), 0.9)
    assert len(edges) == 8
    assert edges[0] == pytest.approx(PERIOD / 4, abs=PERIOD / 400)
    assert np.diff(edges) == pytest.approx(PERIOD, abs=PERIOD / 400)


def test_whole_periods_remove_square_ripple_but_half_periods_do_not():
    time = sampled()
    clock = square_clock(time)
    out = 0.75 + np.where(clock > 0.9, 0.015, -0.015)
    edges = post.rising_edges(time, clock, 0.9)
    assert post.plateau(time, out, edges, time[-1]) == pytest.approx(0.75, abs=2e-5)
    half = post.window_average(time, out, edges[2], edges[2] + PERIOD / 2)
    assert half == pytest.approx(0.765, abs=1e-3)


def test_window_outside_data_fails():
    time = sampled()
    with pytest.raises(post.MeasureError, match="outside"):
        post.window_average(time, time, -1e-6, 1e-6)


def test_plateaus_follow_the_input_in_either_order():
    time = sampled(periods=12)
    clock = square_clock(time)
    edges = post.rising_edges(time, clock, 0.9)
    step = 6 * PERIOD
    for first, second in ((0.010, 0.150), (0.150, 0.010)):
        level = np.where(time < step, first, second)
        out = 10.02 * level
        found = post.plateaus(time, out, edges, level)
        assert [round(step_level, 6) for step_level, _ in found] == [first, second]
        assert found[0][1] == pytest.approx(10.02 * first, rel=1e-9)
        assert found[1][1] == pytest.approx(10.02 * second, rel=1e-9)
        assert post.slope_error_pct(*found) == pytest.approx(0.2, abs=1e-6)


def test_plateau_without_two_whole_periods_fails():
    time = sampled(periods=2)
    edges = post.rising_edges(time, square_clock(time), 0.9)
    with pytest.raises(post.MeasureError, match="whole periods"):
        post.plateau(time, time, edges, time[-1])


def test_settle_time_of_a_known_exponential():
    time = sampled(periods=20)
    edges = post.rising_edges(time, square_clock(time), 0.9)
    tau = 10e-6
    out = 0.75 * (1 - np.exp(-time / tau))
    settled = post.settle_time(time, out, edges, 0.01)
    means = post.period_averages(time, out, edges)
    final = means[-1]
    first = next(k for k in range(len(means)) if all(abs(m - final) <= 0.01 * final for m in means[k:]))
    assert settled == pytest.approx(edges[first])
    assert 30e-6 < settled < 60e-6


def test_settle_time_late_step_is_found():
    time = sampled(periods=20)
    edges = post.rising_edges(time, square_clock(time), 0.9)
    out = np.where(time < 100e-6, 0.5, 0.75)
    assert post.settle_time(time, out, edges, 0.01) == pytest.approx(edges[np.searchsorted(edges, 100e-6)])


def test_settle_time_never_settled_fails():
    time = sampled(periods=10)
    edges = post.rising_edges(time, square_clock(time), 0.9)
    with pytest.raises(post.MeasureError, match="never settled"):
        post.settle_time(time, time * 1e4, edges, 0.01)


# LOOP GAIN

def two_pole(frequency, gain, pole1, pole2):
    s = 1j * frequency
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def probe_runs(frequency, amplifier, z_a, z_b):
    """Tian probe data for an amplifier (open-circuit gain -amplifier from
    side b to side a, output impedance z_a) loaded by a network z_b."""
    # voltage injection, v(a) - v(b) = 1
    v_b = 1 / (-amplifier - z_a / z_b - 1)
    v_a = v_b + 1
    # current injection of 1 A into side b, probe shorted
    v = 1 / (1 / z_b + (1 + amplifier) / z_a)
    i_probe = v / z_b - 1
    voltage_run = np.column_stack((frequency, v_a.real, v_a.imag, v_b.real, v_b.imag))
    current_run = np.column_stack((frequency, i_probe.real, i_probe.imag))
    return voltage_run, current_run


def test_tian_recovers_the_loaded_loop_gain():
    frequency = np.logspace(1, 9, 161)
    amplifier = two_pole(frequency, 1e4, 100.0, 20e6)
    z_a, z_b = 18e3, 10e3
    voltage_run, current_run = probe_runs(frequency, amplifier, z_a, z_b)
    loop = post.tian_loop_gain(voltage_run, current_run)
    assert loop == pytest.approx(amplifier * z_b / (z_a + z_b), rel=1e-9)
    unloaded = -voltage_run[:, 1] / voltage_run[:, 3]
    assert abs(unloaded[0]) > 2.5 * abs(loop[0])


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(1, 9, 801)
    loop = two_pole(frequency, 1e4, 100.0, 2e6)
    margin, crossing = post.phase_margin(frequency, loop)
    # |T| = 1: (1 + u / 1e4) (1 + u / 4e12) = 1e8 with u = f^2
    a, b, c = 1 / 4e16, 1 / 1e4 + 1 / 4e12, 1 - 1e8
    expected_crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    expected = 180 - math.degrees(math.atan(crossing / 100) + math.atan(crossing / 2e6))
    assert margin == pytest.approx(expected, abs=0.2)
    assert 60 < margin < 70


def test_phase_margin_without_crossing_fails():
    frequency = np.logspace(1, 3, 21)
    with pytest.raises(post.MeasureError, match="never falls"):
        post.phase_margin(frequency, two_pole(frequency, 1e4, 1e6, 1e7))


# NOISE

def test_noise_floor_separates_white_from_flicker():
    frequency = np.logspace(3, 6, 61)
    density = np.sqrt((20e-9) ** 2 + (400e-9) ** 2 * 1e3 / frequency)
    assert post.noise_floor(frequency, density, 10e3, 300e3) == pytest.approx(20e-9, rel=1e-6)
    assert post.noise_floor(frequency, 2 * density, 10e3, 300e3) == pytest.approx(40e-9, rel=1e-6)


def test_noise_floor_with_too_few_points_fails():
    with pytest.raises(post.MeasureError, match="too few"):
        post.noise_floor(np.array([1e3, 1e6]), np.array([1e-8, 1e-8]), 10e3, 300e3)


# TRIM DAC

def dac_line(step_positive, step_negative, offset=1e-3, gain=10.0):
    codes = np.arange(-127, 128)
    input_offset = offset + np.where(codes > 0, codes * step_positive, codes * step_negative)
    return codes, gain * input_offset


def test_dac_figures_of_a_known_line():
    codes, out = dac_line(2.3e-6, 2.2e-6)
    figures = post.dac_figures(codes, out, 10.0)
    assert figures["step_pos"] == pytest.approx(2.3e-6)
    assert figures["step_neg"] == pytest.approx(2.2e-6)
    assert figures["range_pos"] == pytest.approx(127 * 2.3e-6)
    assert figures["range_neg"] == pytest.approx(127 * 2.2e-6)
    assert figures["step_min"] == pytest.approx(2.2e-6)


def test_dac_figures_find_a_dip_wherever_it_is():
    for code in (-100, 64):
        codes, out = dac_line(2.3e-6, 2.3e-6)
        out = out.copy()
        out[codes >= code] -= 10 * 3e-6
        figures = post.dac_figures(codes, out, 10.0)
        assert figures["step_min"] == pytest.approx(-0.7e-6)


def test_dac_figures_are_independent_of_row_order():
    codes, out = dac_line(2.3e-6, 2.2e-6)
    reverse = post.dac_figures(codes[::-1], out[::-1], 10.0)
    assert reverse["step_pos"] == pytest.approx(2.3e-6)


def test_dac_figures_missing_code_fails():
    codes, out = dac_line(2.3e-6, 2.2e-6)
    with pytest.raises(post.MeasureError, match="codes"):
        post.dac_figures(codes[1:], out[1:], 10.0)


# COMMAND LINE

def test_main_fails_on_garbled_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "func.txt").write_text("0 0.75 0 garbled\n")
    assert post.main(["post.py", "func"]) == 1
    assert "not numbers" in capsys.readouterr().err


def test_main_prints_func_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = sampled()
    clock = square_clock(time)
    out = 0.7515 + np.where(clock > 0.9, 0.01, -0.01)
    np.savetxt(tmp_path / "func.txt", np.column_stack((time, out, clock, np.full_like(time, 0.075))))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 3.25\n")
    assert post.main(["post.py", "func"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "out_err_pct = 0.20000"
    assert lines[1] == "cpu_s = 3.25"
