import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model_bench  # noqa: E402
from model_bench import ModelError, Parameters  # noqa: E402
from tester import Schedule  # noqa: E402

NOMINAL_BITS = (2.441e-9, 4.883e-9, 9.766e-9, 19.53e-9, 39.06e-9, 78.13e-9, 156.25e-9)
PERIOD = 15.625e-6


def nominal(**changes):
    values = dict(gain=10.0, vos0=1.5e-6, r_pos=950.0, r_neg=900.0, bits=NOMINAL_BITS, ripple=12e-3,
                  out_low=0.0, out_high=1.8)
    values.update(changes)
    return Parameters(**values)


def model_text(offsets, gain=10.0, ripple=12e-3, low=15e-3, high=30e-3, periods=2):
    """Output of the model bench for a known input-referred offset at each code."""
    lines, now = [], 0.0
    for code, offset in offsets.items():
        for level in (low, high):
            start = now + PERIOD
            lines.append(f"out {now:.12e} {gain * (level + offset) + ripple / 2:.17e}")
            for half in range(2 * periods + 2):
                sign = 1 if half % 2 == 0 else -1
                lines.append(f"out {now + half * PERIOD / 2:.12e} {gain * (level + offset) + sign * ripple / 2:.17e}")
            lines.append(f"plateau {code} {level:.12e} {start:.12e} {start + periods * PERIOD:.12e}")
            now += (periods + 1) * PERIOD
    return "\n".join(lines + ["file.sv:84: $finish called at 437500000 (1ps)"]) + "\n"


# NGSPICE PRINT LINES

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include parameters_fet_tt.spice
.option seed=1 reltol=1e-4
.temp 27
"""


def test_mismatch_header_switches_mismatch_and_seed(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    path = model_bench.mismatch_header(tmp_path / "header.spice", tmp_path / "mismatch.spice", seed=7)
    text = path.read_text()
    assert ".param MC_MM_SWITCH=1\n" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=7 reltol=1e-4" in text
    assert ".param MC_PR_SWITCH=0" in text


@pytest.mark.parametrize("old, new, message", [
    (".param MC_MM_SWITCH=0\n", "", "MC_MM_SWITCH"),
    (".option seed=1 reltol=1e-4\n", ".option reltol=1e-4\n", "seed"),
])
def test_mismatch_header_without_its_lines_fails(tmp_path, old, new, message):
    (tmp_path / "header.spice").write_text(HEADER.replace(old, new))
    with pytest.raises(model_bench.ModelError, match=message):
        model_bench.mismatch_header(tmp_path / "header.spice", tmp_path / "mismatch.spice")


def test_read_printed_known_values():
    lines = ["ngspice 12 -> print i(va) i(vc)", "i(va) = 1.5e-07", "i(vc) = -2.5e-11", "v(out) = 0.15"]
    assert model_bench.read_printed(lines, ["i(va)", "i(vc)"]) == {"i(va)": 1.5e-07, "i(vc)": -2.5e-11}


def test_read_printed_missing_value_fails():
    with pytest.raises(ModelError, match="i\\(vc\\)"):
        model_bench.read_printed(["i(va) = 1.5e-07"], ["i(va)", "i(vc)"])


def test_read_printed_garbled_value_fails():
    with pytest.raises(ModelError, match="not a number"):
        model_bench.read_printed(["i(va) = 1.5e-0x7"], ["i(va)"])


def test_read_printed_nan_fails():
    with pytest.raises(ModelError, match="nan"):
        model_bench.read_printed(["i(va) = nan"], ["i(va)"])


def test_read_printed_repeated_value_fails():
    with pytest.raises(ModelError, match="twice"):
        model_bench.read_printed(["i(va) = 1e-07", "i(va) = 2e-07"], ["i(va)"])


# RESISTORS AND CURRENTS

def test_resistance_known_answer():
    assert model_bench.resistance(15e-3, 15e-6) == pytest.approx(1000.0)
    assert model_bench.resistance(135e-3, 15e-6) == pytest.approx(9000.0)


@pytest.mark.parametrize("across, current", [(15e-3, -15e-6), (-15e-3, 15e-6), (15e-3, 0.0)])
def test_resistance_wrong_sign_or_open_fails(across, current):
    with pytest.raises(ModelError, match="wrong sign"):
        model_bench.resistance(across, current)


def test_core_parameters_known_answer():
    gain, r_pos, r_neg = model_bench.core_parameters(900.0, 1000.0, 9000.0, 50.0)
    assert gain == pytest.approx(10.0)
    assert r_pos == pytest.approx(950.0)
    assert r_neg == pytest.approx(900.0)


def test_core_parameters_swapped_resistors_differ():
    gain, _, _ = model_bench.core_parameters(900.0, 9000.0, 1000.0, 50.0)
    assert gain == pytest.approx(10 / 9)


def test_bit_currents_subtract_leakage():
    zero = 25e-12
    on = tuple(current + zero for current in NOMINAL_BITS)
    assert model_bench.bit_currents(zero, on) == pytest.approx(NOMINAL_BITS, rel=1e-12)


def test_bit_currents_wrong_count_fails():
    with pytest.raises(ModelError, match="6 bit currents"):
        model_bench.bit_currents(0.0, NOMINAL_BITS[:6])


# MODEL EQUATION

def test_equation_known_codes():
    parameters = nominal()
    lsb_100 = NOMINAL_BITS[6] + NOMINAL_BITS[5] + NOMINAL_BITS[2]
    assert parameters.offset(0) == pytest.approx(1.5e-6)
    assert parameters.offset(100) == pytest.approx(1.5e-6 + lsb_100 * 950, rel=1e-12)
    assert parameters.offset(-100) == pytest.approx(1.5e-6 - lsb_100 * 900, rel=1e-12)
    assert parameters.offset(-68) < 0 < parameters.offset(40)


def test_overrides_name_every_parameter():
    values = nominal().overrides()
    assert values["I_BIT6"] == 156.25e-9
    assert values["R_NEG"] == 900.0
    assert len(values) == 14


def test_overrides_not_finite_fails():
    with pytest.raises(ModelError, match="VOS0"):
        nominal(vos0=float("nan")).overrides()


# HELD AVERAGE

def test_held_average_known_answer():
    times = [0.0, 1.0, 2.0]
    values = [1.0, 3.0, 5.0]
    assert model_bench.held_average(times, values, 0.0, 2.0) == pytest.approx(2.0)
    assert model_bench.held_average(times, values, 0.5, 2.0) == pytest.approx((0.5 * 1 + 3) / 1.5)
    assert model_bench.held_average(times, values, 1.0, 2.5) == pytest.approx((3 + 0.5 * 5) / 1.5)


def test_held_average_last_of_equal_times_counts():
    assert model_bench.held_average([0.0, 1.0, 1.0], [1.0, 7.0, 3.0], 1.0, 2.0) == pytest.approx(3.0)


def test_held_average_square_wave_whole_periods():
    times = np.arange(0, 8) * PERIOD / 2
    values = np.where(np.arange(8) % 2 == 0, 0.2, 0.1)
    assert model_bench.held_average(times, values, PERIOD, 3 * PERIOD) == pytest.approx(0.15, rel=1e-12)


def test_held_average_window_before_data_fails():
    with pytest.raises(ModelError, match="before the first value"):
        model_bench.held_average([1.0, 2.0], [1.0, 2.0], 0.5, 1.5)


def test_held_average_time_going_back_fails():
    with pytest.raises(ModelError, match="goes back"):
        model_bench.held_average([0.0, 2.0, 1.0], [1.0, 2.0, 3.0], 0.0, 2.0)


def test_held_average_empty_window_fails():
    with pytest.raises(ModelError, match="empty"):
        model_bench.held_average([0.0, 1.0], [1.0, 2.0], 1.0, 1.0)


# MODEL RUN OUTPUT

def test_model_offsets_known_answers():
    offsets = {0: 1.5e-6, -68: -148.4e-6, 40: 93.6e-6, 100: 232.8e-6}
    measured = model_bench.model_offsets(model_text(offsets))
    assert list(measured) == list(offsets)
    for code, offset in offsets.items():
        assert measured[code] == pytest.approx(offset, abs=1e-12)


def test_model_offsets_garbled_line_fails():
    text = model_text({0: 1e-6}).replace("out ", "out 0x", 1)
    with pytest.raises(ModelError, match="garbled"):
        model_bench.model_offsets(text)


def test_model_offsets_nan_fails():
    lines = model_text({0: 1e-6}).splitlines()
    lines[3] = "out 1.0e-05 nan"
    with pytest.raises(ModelError, match="garbled"):
        model_bench.model_offsets("\n".join(lines))


def test_model_offsets_missing_plateau_fails():
    lines = [line for line in model_text({0: 1e-6, 40: 9e-5}).splitlines() if not line.startswith("plateau 40 3")]
    with pytest.raises(ModelError, match="code \\+40 lacks a plateau"):
        model_bench.model_offsets("\n".join(lines))


def test_model_offsets_empty_output_fails():
    with pytest.raises(ModelError, match="0 values"):
        model_bench.model_offsets("")


# AGREEMENT

def test_worst_difference_both_orders():
    transistors = {-68: -148.0e-6, 40: 93.0e-6, 100: 232.0e-6}
    first = {-68: -148.0e-6 + 3e-6, 40: 93.0e-6 - 1e-6, 100: 232.0e-6}
    second = {-68: -148.0e-6 + 1e-6, 40: 93.0e-6 - 3e-6, 100: 232.0e-6}
    assert model_bench.worst_difference(first, transistors) == (-68, pytest.approx(3e-6))
    assert model_bench.worst_difference(second, transistors) == (40, pytest.approx(3e-6))


def test_worst_difference_is_a_magnitude():
    transistors = {-68: 0.0, 40: 0.0, 100: 0.0}
    code, difference = model_bench.worst_difference({-68: -5e-6, 40: 1e-6, 100: 2e-6}, transistors)
    assert (code, difference) == (-68, pytest.approx(5e-6))


def test_worst_difference_missing_code_fails():
    with pytest.raises(ModelError, match="\\+100"):
        model_bench.worst_difference({-68: 0.0, 40: 0.0}, {-68: 0.0, 40: 0.0, 100: 0.0})


def test_worst_difference_code_zero_fails():
    with pytest.raises(ModelError, match="nonzero"):
        model_bench.worst_difference({0: 0.0}, {0: 0.0}, codes=(0,))


# ICARUS
# These run the SystemVerilog model; without iverilog they fail.

def test_icarus_model_gives_the_equation(tmp_path):
    parameters = nominal(vos0=-3.25e-6, gain=9.9944, ripple=-8e-3)
    codes = (0, -68, 40, 100)
    offsets = model_bench.model_offsets(model_bench.run_model(parameters, codes, tmp_path, Schedule()))
    for code in codes:
        assert offsets[code] == pytest.approx(parameters.offset(code), abs=1e-12)


def test_icarus_model_clips_to_the_swing(tmp_path):
    parameters = nominal(out_high=0.2, out_low=0.16, ripple=4e-3)
    text = model_bench.run_model(parameters, (0, -127, 40, 127), tmp_path, Schedule())
    times, values, windows = model_bench.read_model_run(text)
    assert values.max() == pytest.approx(0.2)
    assert values.min() == pytest.approx(0.16)
    low, high = [model_bench.held_average(times, values, *window[2:]) for window in windows[:2]]
    assert low == pytest.approx(0.16)  # 150 mV and its ripple lie below the swing
    assert high == pytest.approx(0.2)


def test_icarus_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="iverilog was not found"):
        model_bench.run_model(nominal(), (0, -68, 40, 100), tmp_path, Schedule())


def test_icarus_wrong_code_count_fails(tmp_path):
    with pytest.raises(ModelError, match="four codes"):
        model_bench.run_model(nominal(), (0, 40), tmp_path, Schedule())


def test_bench_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "MODEL FAIL: SIGNOFF_DIR is not set" in capsys.readouterr().out
