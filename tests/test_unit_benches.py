import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import post  # noqa: E402

PERIOD = 15.625e-6
VDD = 1.8
RAMP = 2e-9
STEP = 0.5e-9
CLOCK_RISES = 1e-6 + PERIOD * np.arange(4)
HIGH = 0.45 * PERIOD  # CLK high time, so that PH1 and PH2 differ
NS = 1e-9


# CLOCK GENERATOR

def pulses(time, rises, falls):
    """0 to VDD pulses whose ramps cross mid-supply exactly at the given times."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / RAMP + 0.5, 0, 1)
    for fall in falls:
        wave -= np.clip((time - fall) / RAMP + 0.5, 0, 1)
    return VDD * wave


def clock_waves(at_fall=None, at_rise=None):
    """Phases a fixed time after each CLK edge (offsets in ns).

    At a CLK fall PH1 and PD1 fall and PH2 and PD2 rise, at a CLK rise the
    reverse."""
    fall = {"PH1": 10, "PD2": 20, "PD1": 23, "PH2": 40, "PD2_N": 20.5, "PD1_N": 23.2}
    rise = {"PH2": 12, "PD1": 25, "PD2": 29, "PH1": 45, "PD1_N": 25.7, "PD2_N": 29.1}
    fall.update(at_fall or {})
    rise.update(at_rise or {})
    time = np.arange(0, 48e-6 + STEP / 2, STEP)
    clock_falls = CLOCK_RISES[:3] + HIGH
    waves = {"VDD": np.full_like(time, VDD), "CLK": pulses(time, CLOCK_RISES, clock_falls)}
    for name in ("PH1", "PD1", "PD2_N"):
        waves[name] = pulses(time, CLOCK_RISES + rise[name] * NS, clock_falls + fall[name] * NS)
    for name in ("PH2", "PD2", "PD1_N"):
        waves[name] = VDD + pulses(time, clock_falls + fall[name] * NS, CLOCK_RISES + rise[name] * NS)
    current = -(0.1e-6 + 0.1e-6 * waves["CLK"] / VDD)
    return time, waves, current


def test_clkgen_figures_of_known_edges():
    figures = post.clkgen_figures(*clock_waves())
    assert figures["dead_fall"] == pytest.approx(30 * NS, abs=1e-12)
    assert figures["dead_rise"] == pytest.approx(33 * NS, abs=1e-12)
    assert figures["overlap_fall"] == pytest.approx(3 * NS, abs=1e-12)
    assert figures["overlap_rise"] == pytest.approx(4 * NS, abs=1e-12)
    assert figures["lead"] == pytest.approx(10 * NS, abs=1e-12)
    assert figures["lag"] == pytest.approx(16 * NS, abs=1e-12)
    assert figures["skew"] == pytest.approx(0.7 * NS, abs=1e-12)
    assert figures["clk_duty"] == pytest.approx(0.45, abs=1e-6)
    assert figures["ph1_duty"] == pytest.approx((HIGH - 35 * NS) / PERIOD, abs=1e-6)
    assert figures["ph2_duty"] == pytest.approx((PERIOD - HIGH - 28 * NS) / PERIOD, abs=1e-6)
    assert figures["idd"] == pytest.approx(0.145e-6, rel=1e-4)


def test_clkgen_swapped_phases_move_the_duties():
    time, waves, current = clock_waves()
    waves["PH1"], waves["PH2"] = waves["PH2"], waves["PH1"]
    figures = post.clkgen_figures(time, waves, current)
    assert figures["ph1_duty"] > 0.5
    assert figures["ph2_duty"] < 0.5


@pytest.mark.parametrize("at_fall, at_rise, lead, lag", [
    ({}, {}, 10, 16),
    ({"PH1": 12, "PH2": 44}, {"PH2": 12, "PH1": 45}, 8, 16),
    ({"PH1": 10, "PH2": 38}, {"PH2": 17, "PH1": 50}, 8, 15),
])
def test_clkgen_lead_and_lag_take_the_worse_edge(at_fall, at_rise, lead, lag):
    figures = post.clkgen_figures(*clock_waves(at_fall, at_rise))
    assert figures["lead"] == pytest.approx(lead * NS, abs=1e-12)
    assert figures["lag"] == pytest.approx(lag * NS, abs=1e-12)


def test_clkgen_gap_between_demodulator_edges_counts_the_outer_edge():
    # PD1 falls before PD2 rises: the overlap is negative, and lead and lag
    # are measured to PD1 and PD2 respectively.
    at_fall = {"PD1": 15, "PD2": 30, "PD1_N": 15, "PD2_N": 30}
    figures = post.clkgen_figures(*clock_waves(at_fall))
    assert figures["overlap_fall"] == pytest.approx(-15 * NS, abs=1e-12)
    assert figures["lead"] == pytest.approx(5 * NS, abs=1e-12)
    assert figures["lag"] == pytest.approx(10 * NS, abs=1e-12)


@pytest.mark.parametrize("at_fall, at_rise, skew", [
    ({"PD2_N": 18.8}, {"PD1_N": 25.9}, 1.2),
    ({"PD1_N": 21.6}, {"PD2_N": 28.0}, 1.4),
    ({"PD1_N": 24.3}, {"PD2_N": 29.8}, 1.3),
    ({}, {"PD1_N": 23.9}, 1.1),
    ({}, {"PD2_N": 27.5}, 1.5),
])
def test_clkgen_skew_is_the_largest_complement_offset(at_fall, at_rise, skew):
    figures = post.clkgen_figures(*clock_waves(at_fall, at_rise))
    assert figures["skew"] == pytest.approx(skew * NS, abs=1e-12)


def test_clkgen_stuck_complement_fails():
    time, waves, current = clock_waves()
    waves["PD2_N"] = np.zeros_like(time)
    with pytest.raises(post.MeasureError, match="edge"):
        post.clkgen_figures(time, waves, current)


def test_clkgen_time_running_back_fails():
    time, waves, current = clock_waves()
    time = time.copy()
    time[100] = time[98]
    with pytest.raises(post.MeasureError, match="backwards"):
        post.clkgen_figures(time, waves, current)


def write_clkgen(folder):
    time, waves, current = clock_waves()
    columns = [time] + [waves[name] for name in post.CLKGEN_WAVES] + [current]
    np.savetxt(folder / "clkgen.txt", np.column_stack(columns))
    (folder / "run.log").write_text("Total analysis time (seconds) = 2.5\n")


def test_main_prints_clkgen_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_clkgen(tmp_path)
    assert post.main(["post.py", "clkgen"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "dead_fall_ns", "dead_rise_ns", "overlap_fall_ns", "overlap_rise_ns", "lead_ns", "lag_ns",
        "skew_ns", "clk_duty_pct", "ph1_duty_pct", "ph2_duty_pct", "idd_ua", "cpu_s"]
    assert lines[0] == "dead_fall_ns = 30.000"
    assert lines[7] == "clk_duty_pct = 45.0000"
    assert lines[10] == "idd_ua = 0.14500"
    assert lines[11] == "cpu_s = 2.50"


def test_main_clkgen_missing_column_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_clkgen(tmp_path)
    data = np.loadtxt(tmp_path / "clkgen.txt")
    np.savetxt(tmp_path / "clkgen.txt", data[:, :-1])
    assert post.main(["post.py", "clkgen"]) == 1
    assert "columns" in capsys.readouterr().err


def test_main_clkgen_garbled_or_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "clkgen"]) == 1
    assert "missing" in capsys.readouterr().err
    (tmp_path / "clkgen.txt").write_text("0 1.8 0 0 1.8 0 1.8 1.8 0 -1e-7\n5e-11 1.8 nan? 0 1.8 0 1.8 1.8 0 -1e-7\n")
    assert post.main(["post.py", "clkgen"]) == 1
    assert "not numbers" in capsys.readouterr().err


# TRIM DAC BLOCK

LSB_POS = 2.5e-9
LSB_NEG = 2.4e-9
LEAK_A = 30e-12
LEAK_C = -25e-12
CODES = np.arange(-127, 128)


def dac_sweep(output=None, supply=0.7e-6, vds=-0.5, vdsat=-0.1):
    """Rows as the bench writes them, from the output current of each code
    (A minus C, leakage added)."""
    if output is None:
        output = np.where(CODES > 0, CODES * LSB_POS, CODES * LSB_NEG)
    sweep = np.zeros((len(CODES), 28))
    sweep[:, 0] = CODES
    sweep[:, 1] = np.where(output > 0, output, 0) + LEAK_A
    sweep[:, 2] = np.where(output < 0, -output, 0) + LEAK_C
    sweep[:, 3] = -supply
    sweep[:, 4::2] = vds
    sweep[:, 5::2] = vdsat
    return sweep


def drift_rows(changes=None):
    """temperature, supply, full-scale current; changes maps (supply, temperature) to a fraction."""
    rows = []
    for supply in (1.8, 1.62, 1.98):
        for temperature in (27.0, 0.0, 100.0):
            change = (changes or {}).get((supply, temperature), 0.0)
            rows.append((temperature, supply, 310e-9 * (1 + change)))
    return np.array(rows)


def weighted(weights):
    """Output of each code from the current of each magnitude bit, in LSB."""
    magnitude = np.abs(CODES)
    total = sum(weight * ((magnitude >> bit) & 1) for bit, weight in enumerate(weights))
    return np.sign(CODES) * total * LSB_POS


def test_trimdac_figures_of_a_known_line():
    figures = post.trimdac_figures(dac_sweep(), dac_sweep(), drift_rows())
    offset = LEAK_A - LEAK_C
    assert figures["lsb_pos"] == pytest.approx(LSB_POS, rel=1e-9)
    assert figures["lsb_neg"] == pytest.approx(LSB_NEG, rel=1e-9)
    assert figures["step_min"] == pytest.approx(LSB_NEG, rel=1e-9)
    assert figures["range_pos"] == pytest.approx(127 * LSB_POS + offset, rel=1e-9)
    assert figures["range_neg"] == pytest.approx(127 * LSB_NEG - offset, rel=1e-9)
    assert figures["idd"] == pytest.approx(0.7e-6)
    assert figures["headroom_margin"] == pytest.approx(0.4)
    assert figures["return_shift"] == pytest.approx(0.0, abs=1e-20)
    assert figures["zero_leak"] == pytest.approx(55e-12)
    assert figures["drift"] == pytest.approx(0.0, abs=1e-12)
    assert figures["msb_split"] == pytest.approx(0.0, abs=1e-9)


def test_trimdac_figures_are_independent_of_row_order():
    ground = dac_sweep()
    figures = post.trimdac_figures(ground[::-1], dac_sweep(), drift_rows()[::-1])
    assert figures["lsb_pos"] == pytest.approx(LSB_POS, rel=1e-9)
    assert figures["step_min"] == pytest.approx(LSB_NEG, rel=1e-9)


def test_trimdac_swapped_sign_gives_negative_figures():
    swapped = dac_sweep()
    swapped[:, [1, 2]] = swapped[:, [2, 1]]
    figures = post.trimdac_figures(swapped, swapped, drift_rows())
    assert figures["lsb_pos"] == pytest.approx(-LSB_POS, rel=1e-9)
    assert figures["lsb_neg"] == pytest.approx(-LSB_NEG, rel=1e-9)
    assert figures["step_min"] == pytest.approx(-LSB_POS, rel=1e-9)
    assert figures["range_pos"] < 0
    assert figures["range_neg"] < 0


def test_trimdac_dead_lowest_bit():
    dead = weighted([0, 2, 4, 8, 16, 32, 64])
    figures = post.trimdac_figures(dac_sweep(dead), dac_sweep(dead), drift_rows())
    assert figures["step_min"] == pytest.approx(0.0, abs=1e-15)
    assert figures["lsb_pos"] == pytest.approx(126 / 127 * LSB_POS, rel=1e-9)


def test_trimdac_dead_top_bit():
    dead = weighted([1, 2, 4, 8, 16, 32, 0])
    figures = post.trimdac_figures(dac_sweep(dead), dac_sweep(dead), drift_rows())
    assert figures["msb_split"] == pytest.approx(-1.0, rel=1e-6)
    assert figures["step_min"] == pytest.approx(-63 * LSB_POS, rel=1e-6)


@pytest.mark.parametrize("top, split", [(64.64, 129.28 / 128.64 - 1), (63.36, 126.72 / 127.36 - 1)])
def test_trimdac_msb_split_of_a_known_top_bit(top, split):
    output = weighted([1, 2, 4, 8, 16, 32, top])
    figures = post.trimdac_figures(dac_sweep(output), dac_sweep(output), drift_rows())
    assert figures["msb_split"] == pytest.approx(split, rel=1e-6)


@pytest.mark.parametrize("first, second", [(-100, 64), (64, -100)])
def test_trimdac_step_min_takes_the_deeper_dip(first, second):
    output = np.where(CODES > 0, CODES * LSB_POS, CODES * LSB_NEG)
    output = output - np.where(CODES >= first, 3e-9, 0) - np.where(CODES >= second, 4e-9, 0)
    figures = post.trimdac_figures(dac_sweep(output), dac_sweep(output), drift_rows())
    # The dip of 4 nA lies on the positive side at code 64, or on the negative side.
    expected = (LSB_POS if second > 0 else LSB_NEG) - 4e-9
    assert figures["step_min"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("ground_supply, lifted_supply", [(0.7e-6, 0.9e-6), (0.9e-6, 0.7e-6)])
def test_trimdac_idd_takes_the_larger_pass(ground_supply, lifted_supply):
    figures = post.trimdac_figures(dac_sweep(supply=ground_supply), dac_sweep(supply=lifted_supply), drift_rows())
    assert figures["idd"] == pytest.approx(0.9e-6)


@pytest.mark.parametrize("lifted_first", [False, True])
@pytest.mark.parametrize("device", [0, 11])
def test_trimdac_headroom_takes_the_least_device_and_pass(lifted_first, device):
    ground, lifted = dac_sweep(), dac_sweep()
    ground[30, 4 + 2 * device] = -0.35    # 0.25 V of room
    lifted[200, 5 + 2 * (11 - device)] = -0.32  # 0.18 V of room
    if lifted_first:
        ground, lifted = lifted, ground
    figures = post.trimdac_figures(ground, lifted, drift_rows())
    assert figures["headroom_margin"] == pytest.approx(0.18)


def test_trimdac_headroom_ignores_the_sign_of_pfet_voltages():
    figures = post.trimdac_figures(dac_sweep(vds=0.5, vdsat=0.1), dac_sweep(vds=-0.5, vdsat=0.1), drift_rows())
    assert figures["headroom_margin"] == pytest.approx(0.4)


def test_trimdac_headroom_of_a_device_out_of_saturation_is_negative():
    figures = post.trimdac_figures(dac_sweep(), dac_sweep(vds=-0.05), drift_rows())
    assert figures["headroom_margin"] == pytest.approx(-0.05)


@pytest.mark.parametrize("shift_a, shift_b", [(3e-9, -5e-9), (-5e-9, 3e-9), (5e-9, -3e-9)])
def test_trimdac_return_shift_takes_the_largest_either_way(shift_a, shift_b):
    lifted = dac_sweep()
    lifted[CODES == 10, 1] += shift_a
    lifted[CODES == -50, 2] -= shift_b
    figures = post.trimdac_figures(dac_sweep(), lifted, drift_rows())
    assert figures["return_shift"] == pytest.approx(5e-9)


@pytest.mark.parametrize("changes", [
    {(1.98, 100.0): 0.002, (1.62, 0.0): -0.003},
    {(1.98, 100.0): -0.003, (1.62, 0.0): 0.002},
    {(1.62, 27.0): 0.003, (1.8, 0.0): -0.002},
])
def test_trimdac_drift_takes_the_largest_change(changes):
    figures = post.trimdac_figures(dac_sweep(), dac_sweep(), drift_rows(changes))
    assert figures["drift"] == pytest.approx(0.003, rel=1e-9)


def test_trimdac_drift_is_relative_to_the_typical_point():
    rows = drift_rows()
    rows[:, 2] *= 1.01
    rows[0, 2] = 310e-9  # 1.8 V and 27 C stay, every other point is 1 % up
    figures = post.trimdac_figures(dac_sweep(), dac_sweep(), rows[::-1])
    assert figures["drift"] == pytest.approx(0.01, rel=1e-9)


def test_trimdac_drift_missing_point_fails():
    with pytest.raises(post.MeasureError, match="drift"):
        post.trimdac_figures(dac_sweep(), dac_sweep(), drift_rows()[1:])


def test_trimdac_drift_repeated_point_fails():
    rows = drift_rows()
    with pytest.raises(post.MeasureError, match="drift"):
        post.trimdac_figures(dac_sweep(), dac_sweep(), np.vstack((rows, rows[3])))
    rows[4] = rows[3]
    with pytest.raises(post.MeasureError, match="drift"):
        post.trimdac_figures(dac_sweep(), dac_sweep(), rows)


def test_trimdac_missing_code_fails():
    with pytest.raises(post.MeasureError, match="codes"):
        post.trimdac_figures(dac_sweep(), dac_sweep()[:-1], drift_rows())


def test_trimdac_sweep_written_twice_fails():
    twice = np.vstack((dac_sweep(), dac_sweep()))
    with pytest.raises(post.MeasureError, match="codes"):
        post.trimdac_figures(twice, dac_sweep(), drift_rows())


def test_trimdac_fractional_code_fails():
    sweep = dac_sweep()
    sweep[5, 0] += 0.5
    with pytest.raises(post.MeasureError, match="codes"):
        post.trimdac_figures(sweep, dac_sweep(), drift_rows())


def write_trimdac(folder):
    np.savetxt(folder / "trimdac_ground.txt", dac_sweep())
    np.savetxt(folder / "trimdac_lifted.txt", dac_sweep())
    np.savetxt(folder / "trimdac_drift.txt", drift_rows({(1.62, 0.0): -0.003}))
    (folder / "run.log").write_text("Total analysis time (seconds) = 8.25\n")


def test_main_prints_trimdac_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_trimdac(tmp_path)
    assert post.main(["post.py", "trimdac"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "lsb_pos_na", "lsb_neg_na", "step_min_na", "range_pos_na", "range_neg_na", "idd_ua",
        "headroom_margin_v", "return_shift_na", "zero_leak_pa", "drift_pct", "msb_split_pct", "cpu_s"]
    assert lines[0] == "lsb_pos_na = 2.5000"
    assert lines[1] == "lsb_neg_na = 2.4000"
    assert lines[8] == "zero_leak_pa = 55.000"
    assert lines[9] == "drift_pct = 0.30000"
    assert lines[11] == "cpu_s = 8.25"


def test_main_trimdac_missing_column_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_trimdac(tmp_path)
    np.savetxt(tmp_path / "trimdac_lifted.txt", dac_sweep()[:, :-1])
    assert post.main(["post.py", "trimdac"]) == 1
    assert "columns" in capsys.readouterr().err


def test_main_trimdac_garbled_or_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_trimdac(tmp_path)
    (tmp_path / "trimdac_drift.txt").unlink()
    assert post.main(["post.py", "trimdac"]) == 1
    assert "missing" in capsys.readouterr().err
    write_trimdac(tmp_path)
    (tmp_path / "trimdac_drift.txt").write_text("27 1.8 3.1e-07\n0 1.8 garbled\n")
    assert post.main(["post.py", "trimdac"]) == 1
    assert "not numbers" in capsys.readouterr().err
