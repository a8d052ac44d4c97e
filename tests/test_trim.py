import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import ln_trim
import measure
import tester
from synthetic import Amplifier, FakeSession

LSB = 2.44e-9
ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def run_fake(tmp_path, amplifier, **options):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    session = FakeSession(tmp_path, amplifier, **options)
    lines = []
    status = ln_trim.run(tester.Tester(session, tmp_path / "header.spice", tmp_path / "cells.spice"), lines.append)
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return status, lines, figures, session


def in_use(amplifier, code):
    return amplifier.input_offset(code, 1e-3, 1.8, 27.0)


# KNOWN ANSWERS

@pytest.mark.parametrize("offset", [88.2e-6, -61.7e-6, 143.9e-6, -117.3e-6, 3.1e-6, -1.9e-6])
def test_trims_known_offset(tmp_path, offset):
    amplifier = Amplifier(offset)
    status, lines, figures, _ = run_fake(tmp_path, amplifier)
    code = round(-offset / (LSB * 900))
    assert status == 0, lines
    assert figures["code"] == code
    assert figures["offset_untrimmed_uv"] == pytest.approx(1e6 * abs(offset), abs=1e-3)
    assert figures["offset_trimmed_uv"] == pytest.approx(1e6 * abs(in_use(amplifier, code)), abs=1e-3)
    assert figures["offset_trimmed_uv"] <= 1e6 * LSB * 900 / 2
    assert figures["offset_held_uv"] == pytest.approx(figures["offset_trimmed_uv"], abs=1e-3)
    assert "cpu_s" in figures
    assert figures["ripple_mv"] == pytest.approx(2e3 * amplifier.ripple, rel=1e-6)
    assert not any(line.startswith("TRIM FAIL") for line in lines)


def test_positive_codes_aim_at_tester_residue(tmp_path):
    # Aiming at zero residue through 50 Ohm would give code 86 and 11 uV in use.
    amplifier = Amplifier(-200e-6)
    status, lines, figures, _ = run_fake(tmp_path, amplifier)
    assert status == 0, lines
    assert figures["code"] == 91
    assert figures["offset_trimmed_uv"] == pytest.approx(1e6 * abs(in_use(amplifier, 91)), abs=1e-3)
    assert any("code +91 residue" in line and "aim +11.102 uV" in line for line in lines)


def test_negative_codes_use_balance_resistance(tmp_path):
    amplifier = Amplifier(200e-6)
    status, lines, figures, _ = run_fake(tmp_path, amplifier)
    assert status == 0, lines
    assert figures["code"] == -91
    assert figures["offset_trimmed_uv"] == pytest.approx(1e6 * abs(in_use(amplifier, -91)), abs=1e-3)


@pytest.mark.parametrize("ripple", [15e-3, -4e-3])
def test_ripple_figure_is_peak_to_peak_at_out(tmp_path, ripple):
    amplifier = Amplifier(40e-6, ripple=ripple)
    status, lines, figures, _ = run_fake(tmp_path, amplifier)
    assert status == 0, lines
    assert figures["ripple_mv"] == pytest.approx(2e3 * abs(ripple), rel=1e-6)
    reported = [line for line in lines if line.startswith("chopper ripple")]
    assert reported and f"{2e3 * ripple:+.3f} mV at OUT" in reported[0]


@pytest.mark.parametrize("offset, end", [(400e-6, -127), (-400e-6, 127)])
def test_offset_beyond_range_fails_at_end_code(tmp_path, offset, end):
    status, lines, figures, _ = run_fake(tmp_path, Amplifier(offset))
    assert status == 1
    assert figures["code"] == end
    assert figures["offset_trimmed_uv"] > 100
    assert set(figures) == {"offset_untrimmed_uv", "offset_trimmed_uv", "offset_held_uv", "ripple_mv", "code", "cpu_s"}
    assert lines[-1].startswith("TRIM FAIL:") and "beyond the trim range" in lines[-1]


# TEST INPUT IN SERIES WITH INP

def test_test_offset_follows_the_seed():
    assert ln_trim.offset_for_seed("1") == pytest.approx(150e-6)
    assert ln_trim.offset_for_seed(6) == pytest.approx(-150e-6)
    with pytest.raises(ValueError):
        ln_trim.offset_for_seed("one")


@pytest.mark.parametrize("test_offset, own, code", [(150e-6, 3.1e-6, -70), (-150e-6, 3.1e-6, 67), (-150e-6, -6.2e-6, 71)])
def test_untrimmed_figure_leaves_out_the_test_offset(tmp_path, test_offset, own, code):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    amplifier = Amplifier(own)
    session = FakeSession(tmp_path, amplifier)
    lines = []
    status = ln_trim.run(tester.Tester(session, tmp_path / "header.spice", tmp_path / "cells.spice"), lines.append, test_offset)
    assert status == 0, lines
    assert session.test_offset == test_offset
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, lines) if match}
    assert figures["code"] == code
    assert figures["offset_untrimmed_uv"] == pytest.approx(1e6 * abs(own), abs=1e-3)
    expected = abs(test_offset + in_use(amplifier, code))
    assert figures["offset_trimmed_uv"] == pytest.approx(1e6 * expected, abs=1e-3)


# LIMIT CYCLE

def test_limit_cycle_fails_the_trim(tmp_path):
    status, lines, figures, _ = run_fake(tmp_path, Amplifier(40e-6, oscillation=0.15))
    assert status == 1
    assert figures == {}
    assert "limit cycle" in lines[-1]


def test_small_ringing_passes_the_trim(tmp_path):
    status, lines, figures, _ = run_fake(tmp_path, Amplifier(40e-6, oscillation=0.2e-3))
    assert status == 0, lines


# TESTER AVERAGING

def test_intercept_noise_known_answers():
    # 36 nV/rtHz: 2 periods give 36n sqrt(16 kHz) = 4.55 uV a plateau, sqrt(5) times that an intercept.
    assert measure.intercept_noise(2, 36e-9) == pytest.approx(10.18e-6, rel=1e-3)
    assert measure.intercept_noise(256, 36e-9) == pytest.approx(0.900e-6, rel=1e-3)
    assert measure.intercept_noise(measure.TESTER_PERIODS) <= 1e-6
    with pytest.raises(measure.MeasureError):
        measure.intercept_noise(0)


def noisy_trims(tmp_path, periods, parts=12):
    """In-use offsets after trim of parts with random offsets and the noise bench's floor."""
    schedule = tester.Schedule(average=periods, time_step=measure.PERIOD / 16, max_step=measure.PERIOD / 16)
    random = np.random.default_rng(7)
    residues = []
    for part in range(parts):
        folder = tmp_path / f"part_{periods}_{part}"
        folder.mkdir()
        (folder / "header.spice").write_text("* header\n")
        (folder / "cells.spice").write_text("* cells\n")
        amplifier = Amplifier(random.uniform(-150e-6, 150e-6), noise=measure.NOISE_FLOOR, seed=100 + part)
        bench = tester.Tester(FakeSession(folder, amplifier), folder / "header.spice", folder / "cells.spice", schedule)
        lines = []
        assert ln_trim.run(bench, lines.append) == 0, lines
        code = next(int(line.split("=")[1]) for line in lines if line.startswith("code ="))
        residues.append(abs(in_use(amplifier, code)))
    return residues


def test_tester_averaging_keeps_the_trim_within_its_budget(tmp_path):
    # Half a step of quantisation plus the 3 uV noise line of the trimmed-offset budget.
    budget = LSB * 900 / 2 + 3e-6
    assert max(noisy_trims(tmp_path, measure.TESTER_PERIODS)) <= budget
    assert max(noisy_trims(tmp_path, 2)) > budget


# WORST OF THE HELD CONDITIONS

@pytest.mark.parametrize("drift, worst", [
    ({(1.62, 0.0): 9e-6, (1.98, 100.0): -4e-6}, (1.62, 0.0)),
    ({(1.62, 0.0): 4e-6, (1.98, 100.0): -9e-6}, (1.98, 100.0)),
])
def test_held_offset_is_the_largest(tmp_path, drift, worst):
    amplifier = Amplifier(87.84e-6, drift=drift)
    status, lines, figures, _ = run_fake(tmp_path, amplifier)
    assert status == 0, lines
    expected = abs(amplifier.input_offset(-40, 1e-3, *worst))
    assert figures["offset_held_uv"] == pytest.approx(1e6 * expected, abs=1e-3)
    assert f"largest held offset at {worst[0]:g} V, {worst[1]:g} C" in lines


# ONE STEP AFTER VERIFICATION

@pytest.mark.parametrize("error, kept", [(3.0e-6, -41), (1.5e-6, -40)])
def test_verification_moves_one_step_and_keeps_the_better(tmp_path, error, kept):
    amplifier = Amplifier(40 * LSB * 900, code_error={-40: error})
    status, lines, figures, session = run_fake(tmp_path, amplifier)
    assert status == 0, lines
    assert figures["code"] == kept
    assert session.runs == 9


def test_verification_moves_only_once(tmp_path):
    amplifier = Amplifier(40 * LSB * 900, code_error={-40: 8e-6, -41: 8e-6, -42: 8e-6})
    status, lines, figures, session = run_fake(tmp_path, amplifier)
    assert status == 0, lines
    assert figures["code"] == -41
    assert session.runs == 9


def test_no_move_within_half_step(tmp_path):
    amplifier = Amplifier(40 * LSB * 900, code_error={-40: 1.0e-6})
    status, lines, figures, session = run_fake(tmp_path, amplifier)
    assert status == 0, lines
    assert figures["code"] == -40
    assert session.runs == 8


# SEQUENCE

def test_code_convention(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    session = FakeSession(tmp_path, Amplifier(0.0))
    bench = tester.Tester(session, tmp_path / "header.spice", tmp_path / "cells.spice")
    bench.set_code(-5)
    assert session.code == -5
    assert session.commands[-8:] == ["alter vsign 1", "alter vmag6 0", "alter vmag5 0", "alter vmag4 0", "alter vmag3 0",
                                     "alter vmag2 1", "alter vmag1 0", "alter vmag0 1"]
    bench.set_code(70)
    assert session.code == 70 and session.levels["sign"] == 0


def test_held_conditions_at_shunt_resistance(tmp_path):
    status, lines, figures, session = run_fake(tmp_path, Amplifier(50e-6))
    assert status == 0, lines
    commands = session.commands
    shunt = commands.index("alter rsource 0.001")
    assert [line for line in commands[shunt:] if line.startswith(("alter vdd", "option temp"))] == [
        "alter vdd 1.62", "option temp=0", "option temp=100", "alter vdd 1.98", "option temp=0", "option temp=100"]
    assert not any(line.startswith("alter rsource") for line in commands[shunt + 1:])


# FAILURES

@pytest.mark.parametrize("fault, run, message", [
    ("garbled", 1, "is garbled"),
    ("garbled", 5, "is garbled"),
    ("missing", 2, "exceeds the maximum step"),
    ("truncated", 3, "outside the data"),
    ("no_file", 1, "wrote no plateau_001.txt"),
    ("error", 4, "Timestep too small"),
])
def test_bad_ngspice_output_fails(tmp_path, fault, run, message):
    status, lines, figures, _ = run_fake(tmp_path, Amplifier(88.2e-6), fault=fault, fault_run=run)
    assert status == 1
    assert figures == {}
    assert lines[-1].startswith("TRIM FAIL:") and message in lines[-1]


def test_temperature_ignored_by_models_fails(tmp_path):
    status, lines, figures, _ = run_fake(tmp_path, Amplifier(88.2e-6), follows_temperature=False)
    assert status == 1
    assert figures == {}
    assert "did not follow the temperature" in lines[-1]


def test_reversed_dac_fails(tmp_path):
    status, lines, figures, _ = run_fake(tmp_path, Amplifier(88.2e-6, dac_polarity=-1))
    assert status == 1
    assert figures == {}
    assert "wrong sign" in lines[-1]


def test_dead_amplifier_fails(tmp_path):
    status, lines, figures, _ = run_fake(tmp_path, Amplifier(88.2e-6, gain=0.0))
    assert status == 1
    assert figures == {}
    assert "gain" in lines[-1]


# REPEATABILITY ON THE AMPLIFIER

def cells_netlist(folder):
    """The file named by LEDGER_CELLS, or the blocks in cells/ joined into one; the fixture includes the top itself."""
    source = Path(os.environ.get("LEDGER_CELLS", ROOT / "cells"))
    if source.is_dir():
        parts = sorted(part for part in source.glob("*.spice") if part.name != "ln_amp.spice")
        text = "\n".join(part.read_text() for part in parts)
    elif source.is_file():
        text = source.read_text()
    else:
        pytest.fail(f"cells {source} are missing")
    if not re.search(r"^\s*\.subckt\s+ln_core\s", text, re.M | re.I):
        pytest.fail(f"no ln_core subcircuit in {source}")
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    return netlist


@pytest.mark.spice
def test_plateau_repeats_on_the_amplifier(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    netlist = cells_netlist(tmp_path)
    header = tester.kit_header(tmp_path / "header.spice")

    # Shifting the window by one whole period also moves every time point of the run.
    levels = []
    for shift in (0, 1):
        workdir = tmp_path / f"shift_{shift}"
        workdir.mkdir()
        schedule = tester.Schedule(settle_first=tester.Schedule().settle_first + shift)
        bench = tester.Tester(tester.NgspiceSession(workdir), header, netlist, schedule)
        bench.set_source(50.0)
        bench.set_code(0)
        levels.append(bench.plateaus(1)[0])
        bench.close()

    for level in levels:
        assert 0.14 < level < 0.16, f"plateau {level:.6f} V is not 10 times 15 mV"
    assert abs(levels[1] - levels[0]) / measure.GAIN_NOMINAL < 0.45e-6, levels
