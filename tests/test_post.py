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
    settled = post.settle_time(time, out, edges, 0.01, 0.75)
    means = post.period_averages(time, out, edges)
    final = means[-1]
    first = next(k for k in range(len(means)) if all(abs(m - final) <= 0.01 * final for m in means[k:]))
    assert settled == pytest.approx(edges[first])
    assert 30e-6 < settled < 60e-6


def test_settle_time_late_step_is_found():
    time = sampled(periods=20)
    edges = post.rising_edges(time, square_clock(time), 0.9)
    out = np.where(time < 100e-6, 0.5, 0.75)
    assert post.settle_time(time, out, edges, 0.01, 0.75) == pytest.approx(edges[np.searchsorted(edges, 100e-6)])


def test_settle_time_never_settled_fails():
    time = sampled(periods=10)
    edges = post.rising_edges(time, square_clock(time), 0.9)
    out = time * 1e4
    final = post.period_averages(time, out, edges)[-1]
    with pytest.raises(post.MeasureError, match="never settled"):
        post.settle_time(time, out, edges, 0.01, final)


@pytest.mark.parametrize("rail", [1.8, 0.0])
def test_settle_time_of_an_output_stuck_at_a_rail_fails(rail):
    time = sampled(periods=20)
    edges = post.rising_edges(time, square_clock(time), 0.9)
    with pytest.raises(post.MeasureError, match="not within 1 %"):
        post.settle_time(time, np.full_like(time, rail), edges, 0.01, 0.75)


def test_settle_time_just_outside_the_expected_value_fails():
    time = sampled(periods=20)
    edges = post.rising_edges(time, square_clock(time), 0.9)
    out = np.full_like(time, 0.75 * 1.011)
    with pytest.raises(post.MeasureError, match="not within"):
        post.settle_time(time, out, edges, 0.01, 0.75)
    assert post.settle_time(time, 0.75 * 1.009 + 0 * time, edges, 0.01, 0.75) == pytest.approx(edges[0])


# PERIOD-TO-PERIOD MOVEMENT

def test_period_difference_of_a_known_drift():
    time = sampled(periods=8)
    slope = 2e-3 / PERIOD
    moving = post.period_difference_rms(time, 0.75 + slope * time, 3 * PERIOD, 5 * PERIOD, PERIOD)
    assert moving == pytest.approx(2e-3, rel=1e-6)


def test_chopper_ripple_is_not_movement():
    time = sampled(periods=8)
    clock = square_clock(time)
    out = 0.75 + np.where(clock > 0.9, 0.015, -0.015)
    assert post.period_difference_rms(time, out, 3 * PERIOD, 5 * PERIOD, PERIOD) < 1e-9


def ringing(time, amplitude, frequency=6.1e6):
    return amplitude * np.sin(2 * np.pi * frequency * time)


def test_limit_cycle_under_the_ripple_fails_a_plateau():
    time = np.linspace(0, 8 * PERIOD, 8 * 4000 + 1)
    clock = square_clock(time)
    out = 0.75 + np.where(clock > 0.9, 0.015, -0.015) + ringing(time, 0.15)
    edges = post.rising_edges(time, clock, 0.9)
    # The period mean of the 6 MHz sine is near zero, so only the movement check sees it.
    assert post.window_average(time, out, edges[-3], edges[-1]) == pytest.approx(0.75, abs=2e-3)
    with pytest.raises(post.MeasureError, match="limit cycle"):
        post.plateau(time, out, edges, time[-1])


def test_plateau_of_a_quiet_output_passes_with_a_small_ringing():
    time = np.linspace(0, 8 * PERIOD, 8 * 4000 + 1)
    clock = square_clock(time)
    edges = post.rising_edges(time, clock, 0.9)
    assert post.plateau(time, 0.75 + ringing(time, 0.2e-3), edges, time[-1]) == pytest.approx(0.75, abs=1e-5)


def test_movement_window_without_a_period_before_it_fails():
    time = sampled(periods=4)
    with pytest.raises(post.MeasureError, match="no whole period"):
        post.period_difference_rms(time, time, 0.5 * PERIOD, 2 * PERIOD, PERIOD)


# DEMODULATOR TIMING

def test_demodulator_lead_known_answer_and_order():
    time = np.linspace(0, 6 * PERIOD, 6 * 40000 + 1)
    ph1 = square_clock(time)
    for delay in (20e-9, 35e-9):
        pd1 = square_clock(time, first_edge=PERIOD / 4 + delay)
        assert post.demodulator_lead(time, ph1, pd1, 0.9) == pytest.approx(delay, abs=2e-9)
        # PD1 falling before PH1 reads as nearly a whole period, not as a lead
        assert post.demodulator_lead(time, pd1, ph1, 0.9) == pytest.approx(PERIOD - delay, abs=2e-9)


def test_demodulator_lead_without_pd1_edges_fails():
    time = sampled()
    with pytest.raises(post.MeasureError, match="no PD1 fall"):
        post.demodulator_lead(time, square_clock(time), np.zeros_like(time), 0.9)


# HELD-PHASE STEPS

def step_run(ring_at=None, amplitude=0.3, dead=False):
    segment = 15e-6
    time = np.linspace(0, 3 * segment, 45001)
    level = np.select([time < segment, time < 2 * segment], [0.075, 0.150], 0.010)
    out = 10 * level
    if ring_at is not None:
        start = ring_at * segment
        out = out + np.where((time >= start) & (time < start + segment), ringing(time, amplitude), 0.0)
    if dead:
        out = np.zeros_like(time)
    return time, out, level


def test_clean_steps_have_no_ringing():
    found = post.step_ringing(*step_run())
    assert [round(step, 3) for step, _ in found] == [0.075, 0.150, 0.010]
    assert max(value for _, value in found) < 1e-9


@pytest.mark.parametrize("ring_at", [0, 2])
def test_ringing_is_found_at_either_end(ring_at):
    found = post.step_ringing(*step_run(ring_at=ring_at))
    values = [value for _, value in found]
    assert values[ring_at] == pytest.approx(0.3 / math.sqrt(2), rel=0.02)
    assert max(values[k] for k in range(3) if k != ring_at) < 1e-9


def test_dead_output_fails_the_step():
    with pytest.raises(post.MeasureError, match="not 0.7500 V"):
        post.step_ringing(*step_run(dead=True))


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


def shaped_loop(frequency, crossings):
    """Loop gain that steps between 10 and 0.1 at each crossing frequency,
    with the phase held at the given value around each crossing and moving
    smoothly in between."""
    magnitude = np.full_like(frequency, 10.0)
    corners, degrees = [frequency[0]], [0.0]
    for k, (where, phase) in enumerate(crossings):
        magnitude[frequency >= where] = 0.1 if k % 2 == 0 else 10.0
        corners += [where / 1.5, where * 1.5]
        degrees += [phase, phase]
    phase = np.interp(np.log(frequency), np.log(corners), degrees)
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("worst", [0, 2])
def test_phase_margin_takes_the_worst_of_every_crossing(worst):
    frequency = np.logspace(3, 9, 601)
    phases = [-120.0, -150.0, -120.0]
    phases[worst] = -200.0
    loop = shaped_loop(frequency, list(zip([1e5, 1e7, 1e8], phases)))
    margin, crossing = post.phase_margin(frequency, loop)
    assert margin == pytest.approx(-20.0, abs=0.5)
    assert crossing == pytest.approx([1e5, 1e7, 1e8][worst], rel=0.05)


def test_phase_margin_without_crossing_fails():
    frequency = np.logspace(1, 3, 21)
    with pytest.raises(post.MeasureError, match="never falls"):
        post.phase_margin(frequency, two_pole(frequency, 1e4, 1e6, 1e7))



# FORWARD GAINS

def gain_point(forward, first, difference=1e-4 + 2e-6j):
    """One AC point with 1 V at VIN: OUT = forward x difference, which is 10
    (the closed-loop gain) for a forward gain of 1e5."""
    out = forward * difference
    gp = first * difference
    return np.array([0.1, out.real, out.imag, gp.real, gp.imag, difference.real, difference.imag])


def test_forward_gains_known_answer():
    forward, first = post.forward_gains(gain_point(1e5, -1e4))
    assert forward == pytest.approx(100.0, abs=1e-9)
    assert first == pytest.approx(80.0, abs=1e-9)


def test_forward_gains_tell_the_two_stages_apart():
    forward, first = post.forward_gains(gain_point(3e4, -2e3))
    assert forward == pytest.approx(20 * math.log10(3e4), abs=1e-9)
    assert first == pytest.approx(20 * math.log10(2e3), abs=1e-9)
    assert forward - first == pytest.approx(20 * math.log10(15), abs=1e-9)


def test_forward_gains_positive_feedback_fails():
    with pytest.raises(post.MeasureError, match="positively"):
        post.forward_gains(gain_point(-1e5, 1e4))


def test_forward_gains_non_inverting_output_stage_fails():
    with pytest.raises(post.MeasureError, match="invert"):
        post.forward_gains(gain_point(1e5, 1e4))


def test_forward_gains_without_input_difference_fails():
    with pytest.raises(post.MeasureError, match="no signal"):
        post.forward_gains(gain_point(1e5, -1e4, difference=0j))


def test_forward_gains_garbled_point_fails():
    point = gain_point(1e5, -1e4)
    point[3] = np.nan
    with pytest.raises(post.MeasureError, match="finite"):
        post.forward_gains(point)
    with pytest.raises(post.MeasureError, match="seven"):
        post.forward_gains(point[:5])


def test_olgain_bench_takes_the_lowest_frequency(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for clock in ("high", "low"):
        for level in ("10m", "75m", "150m"):
            low = gain_point(1e5, -1e4)
            high = gain_point(1e3, -1e2)
            high[0] = 1.0
            np.savetxt(tmp_path / f"olgain_{clock}_{level}.txt", np.vstack((high, low)))
    post.bench_olgain()
    printed = capsys.readouterr().out
    assert printed.count("open_loop_db = 100.00") == 6
    assert printed.count("stage1_db = 80.00") == 6


def test_olgain_bench_dead_output_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for clock in ("high", "low"):
        for level in ("10m", "75m", "150m"):
            point = gain_point(1e5, -1e4, difference=1e-6 + 0j)
            np.savetxt(tmp_path / f"olgain_{clock}_{level}.txt", np.vstack((point, point)))
    with pytest.raises(post.MeasureError, match="linear range"):
        post.bench_olgain()


def test_olgain_bench_missing_level_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    np.savetxt(tmp_path / "olgain_high_10m.txt", np.vstack((gain_point(1e5, -1e4),) * 2))
    with pytest.raises(post.MeasureError, match="missing"):
        post.bench_olgain()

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


def test_dac_figures_ratio_of_least_to_mean_step():
    codes, out = dac_line(2.3e-6, 2.2e-6)
    figures = post.dac_figures(codes, out, 10.0)
    assert figures["step_max"] == pytest.approx(2.3e-6)
    assert figures["least_ratio"] == pytest.approx(2.2 / 2.25, rel=1e-3)


def test_dac_figures_dead_lowest_bit_gives_zero_ratio():
    codes, out = dac_line(2.3e-6, 2.3e-6)
    magnitude = np.abs(codes)
    dead = np.sign(codes) * (magnitude - magnitude % 2)
    figures = post.dac_figures(codes, 10.0 * 2.3e-6 * dead, 10.0)
    assert figures["step_min"] == pytest.approx(0.0, abs=1e-15)
    assert figures["least_ratio"] == pytest.approx(0.0, abs=1e-9)
    assert figures["step_max"] == pytest.approx(4.6e-6)


def test_dac_figures_swapped_sign_gives_negative_ratio():
    codes, out = dac_line(2.3e-6, 2.3e-6)
    figures = post.dac_figures(codes, np.where(codes < 0, -out, out), 10.0)
    assert figures["least_ratio"] < 0


def test_dac_figures_are_independent_of_row_order():
    codes, out = dac_line(2.3e-6, 2.2e-6)
    reverse = post.dac_figures(codes[::-1], out[::-1], 10.0)
    assert reverse["step_pos"] == pytest.approx(2.3e-6)


def test_dac_figures_missing_code_fails():
    codes, out = dac_line(2.3e-6, 2.2e-6)
    with pytest.raises(post.MeasureError, match="codes"):
        post.dac_figures(codes[1:], out[1:], 10.0)


def dac_run(step_positive, step_negative, gain=10.0, ringing=0.0):
    """A settled staircase as the dac deck writes it, with its gain plateaus."""
    codes, out = dac_line(step_positive, step_negative, gain=gain)
    time = np.arange(0, post.DAC_START + 256 * post.DAC_WINDOW, 20e-9)
    vin = np.where(time < 5.05e-6, 70e-3, np.where(time < 10.05e-6, 80e-3, 75e-3))
    window = np.clip(np.floor((time - post.DAC_START) / post.DAC_WINDOW).astype(int), 0, 254)
    level = gain * (vin - 75e-3) + out[window]
    level = level + ringing * np.sin(2 * np.pi * 3e6 * time)
    return time, level, vin


def test_dac_staircase_of_a_known_line():
    time, level, vin = dac_run(2.3e-6, 2.2e-6)
    codes, levels, gain = post.dac_staircase(time, level, vin)
    figures = post.dac_figures(codes, levels, gain)
    assert gain == pytest.approx(10.0, rel=1e-9)
    assert figures["step_pos"] == pytest.approx(2.3e-6, rel=1e-6)
    assert figures["step_neg"] == pytest.approx(2.2e-6, rel=1e-6)


def test_dac_staircase_gain_of_twenty_halves_the_steps():
    time, level, vin = dac_run(2.3e-6, 2.2e-6, gain=20.0)
    codes, levels, gain = post.dac_staircase(time, level, vin)
    figures = post.dac_figures(codes, levels, gain)
    assert gain == pytest.approx(20.0, rel=1e-9)
    assert figures["step_pos"] == pytest.approx(2.3e-6, rel=1e-6)


def test_dac_staircase_ringing_output_fails():
    time, level, vin = dac_run(2.3e-6, 2.2e-6, ringing=1e-3)
    with pytest.raises(post.MeasureError, match="still moving"):
        post.dac_staircase(time, level, vin)


def test_dac_staircase_short_run_fails():
    time, level, vin = dac_run(2.3e-6, 2.2e-6)
    keep = time < 300e-6
    with pytest.raises(post.MeasureError, match="every code"):
        post.dac_staircase(time[keep], level[keep], vin[keep])


def test_dac_staircase_time_going_back_fails():
    time, level, vin = dac_run(2.3e-6, 2.2e-6)
    time = time.copy()
    time[100] = time[98]
    with pytest.raises(post.MeasureError, match="does not increase"):
        post.dac_staircase(time, level, vin)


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
