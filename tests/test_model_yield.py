import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import model_yield  # noqa: E402
from model_yield import Outcome, Part, Spreads, YieldError  # noqa: E402
from tester import Schedule  # noqa: E402

CASES = ROOT / "tests" / "cases"
GOOD = CASES / "yield_values_good.csv"
LSB = 2.441e-9


def good_without(tmp_path, name):
    lines = [line for line in GOOD.read_text().splitlines() if not line.startswith(name + ",")]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


# SPREADS FROM VALUES

def test_spreads_known_answer():
    found = model_yield.spreads(model_yield.read_values([GOOD]))
    assert found.untrimmed == pytest.approx(math.sqrt(12.5) * 1e-6, rel=1e-9)
    assert found.drift == pytest.approx(math.sqrt(80) * 1e-6, rel=1e-9)
    # 2.5 and 2.6 nA, positive sign first through 950 Ohm
    assert found.lsb == pytest.approx(2.55e-9, rel=1e-9)
    assert found.lsb_spread == pytest.approx(0.1 / math.sqrt(2) / 2.55, rel=1e-6)
    assert found.gain_error == pytest.approx(math.sqrt(0.025) * 1e-2, rel=1e-9)
    assert found.ripple == pytest.approx(math.sqrt(12.5) * 1e-3, rel=1e-9)
    assert found.notes == []
    assert found.counts["trim_step"] == 2 and found.counts["offset_held"] == 2


def test_two_files_are_separate_samples(tmp_path):
    copy = tmp_path / "copy.csv"
    copy.write_text(GOOD.read_text())
    found = model_yield.spreads(model_yield.read_values([GOOD, copy]))
    assert found.counts["offset_untrimmed"] == 4 and found.counts["trim_step"] == 4
    assert found.untrimmed == pytest.approx(math.sqrt(12.5) * 1e-6, rel=1e-9)


def test_missing_gain_error_takes_the_stated_default(tmp_path):
    found = model_yield.spreads(model_yield.read_values([good_without(tmp_path, "gain_error")]))
    assert found.gain_error == model_yield.GAIN_ERROR_DEFAULT
    assert found.notes and "default 0.5 % rms" in found.notes[0]


def test_missing_ripple_gives_parts_without_ripple(tmp_path):
    found = model_yield.spreads(model_yield.read_values([good_without(tmp_path, "chopper_ripple")]))
    assert found.ripple == 0.0
    assert found.notes and "no chopper_ripple rows" in found.notes[0]


@pytest.mark.parametrize("name", ["offset_held", "offset_untrimmed", "trim_step"])
def test_missing_row_fails(tmp_path, name):
    with pytest.raises(YieldError, match=name):
        model_yield.spreads(model_yield.read_values([good_without(tmp_path, name)]))


def test_missing_file_fails(tmp_path):
    with pytest.raises(YieldError, match="missing"):
        model_yield.read_values([tmp_path / "values.csv"])


def test_garbled_value_fails():
    with pytest.raises(YieldError, match="not a number"):
        model_yield.read_values([CASES / "yield_values_garbled.csv"])


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value,unit", "header"),
    ("1.8 sample 2,4.0,uV", "1.8 sample 2,4.0,mV", "expected uV"),
    ("1.8 sample 2,4.0,uV", "1.8 sample 2,nan,uV", "is nan"),
    ("tt sample 2,2.34,uV,schematic", "tt sample 2,2.34,uV", "fields"),
])
def test_garbled_file_fails(tmp_path, old, new, message):
    path = tmp_path / "values.csv"
    path.write_text(GOOD.read_text().replace(old, new))
    with pytest.raises(YieldError, match=message):
        model_yield.read_values([path])


@pytest.mark.parametrize("old, new, message", [
    ("trim_step,tt sample 2,2.34", "trim_step,tt sample 1,2.34", "3 trim_step rows"),
    ("trim_step,tt sample 1,2.25", "trim_step,tt sample 1,-2.25", "not positive"),
])
def test_bad_steps_fail(tmp_path, old, new, message):
    path = tmp_path / "values.csv"
    path.write_text(GOOD.read_text().replace(old, new))
    with pytest.raises(YieldError, match=message):
        model_yield.spreads(model_yield.read_values([path]))


# DRAW

def test_draw_reproduces_the_spreads():
    given = Spreads(untrimmed=4e-6, lsb=2.5e-9, lsb_spread=0.02, gain_error=0.004, drift=8e-6, ripple=6e-3)
    parts = model_yield.draw(given, 1000, seed=1)
    vos0 = np.array([part.vos0 for part in parts])
    lsb = np.array([part.scale for part in parts]) * LSB
    gain = np.array([part.gain for part in parts])
    drift = np.array([part.drift for part in parts])
    assert np.sqrt(np.mean(vos0 ** 2)) == pytest.approx(4e-6, rel=0.1)
    assert abs(np.mean(vos0)) < 0.5e-6
    assert np.mean(lsb) == pytest.approx(2.5e-9, rel=0.005)
    assert np.std(lsb) / np.mean(lsb) == pytest.approx(0.02, rel=0.1)
    assert np.mean(gain) == pytest.approx(10.0, rel=0.001)
    assert np.std(gain) / 10 == pytest.approx(0.004, rel=0.1)
    assert np.sqrt(np.mean(drift ** 2)) == pytest.approx(8e-6, rel=0.1)
    ripple = np.array([part.ripple for part in parts])
    assert np.sqrt(np.mean(ripple ** 2)) == pytest.approx(6e-3, rel=0.1)
    assert abs(np.mean(ripple)) < 0.6e-3
    assert model_yield.draw(given, 1000, seed=1) == parts
    assert model_yield.draw(given, 1000, seed=2) != parts


def test_plateau_noise_known_answer():
    # 36 nV/rtHz over 256 periods at 64 kHz: 36n sqrt(125)
    assert model_yield.plateau_noise(256, 36e-9) == pytest.approx(0.4025e-6, rel=1e-3)


# TRIM ON THE MODEL IN ICARUS

def test_known_offsets_trim_to_the_expected_codes(tmp_path):
    # 88.2 uV needs 40.15 codes through R1 || R2, -61.7 uV needs 28.08.
    parts = [Part(gain=10.05, vos0=88.2e-6, scale=1.0, drift=-12e-6, ripple=15e-3),
             Part(gain=9.97, vos0=-61.7e-6, scale=1.0, drift=5e-6, ripple=-8e-3)]
    outcomes = model_yield.trim_parts(parts, tmp_path, Schedule(average=measure.TESTER_PERIODS), floor=0.0,
                                      report=lambda line: None)
    assert [outcome.code for outcome in outcomes] == [-40, 28]
    assert [outcome.failure for outcome in outcomes] == ["", ""]
    # The model's bits: 40 is bits 5 and 3, 28 is bits 4, 3 and 2.
    trimmed = (88.2e-6 - (78.13e-9 + 19.53e-9) * 900, -61.7e-6 + (39.06e-9 + 19.53e-9 + 9.766e-9) * 900.001)
    for outcome, part, offset in zip(outcomes, parts, trimmed):
        assert outcome.untrimmed == pytest.approx(abs(part.vos0), abs=1e-9)
        assert outcome.trimmed == pytest.approx(abs(offset), abs=1e-9)
        assert outcome.held == pytest.approx(abs(offset + part.drift), abs=1e-9)


def test_test_offset_trims_with_the_part(tmp_path):
    parts = [Part(gain=10.0, vos0=2e-6, scale=1.0, drift=0.0)]
    outcomes = model_yield.trim_parts(parts, tmp_path, Schedule(average=measure.TESTER_PERIODS), floor=0.0,
                                      test_offsets=[150e-6], report=lambda line: None)
    assert outcomes[0].code == -69
    assert outcomes[0].untrimmed == pytest.approx(2e-6, abs=1e-9)


def test_offset_beyond_range_fails_the_part(tmp_path):
    parts = [Part(gain=10.0, vos0=-400e-6, scale=1.0, drift=0.0)]
    outcomes = model_yield.trim_parts(parts, tmp_path, Schedule(average=4), floor=0.0, report=lambda line: None)
    assert outcomes[0].code == 127
    assert "beyond the trim range" in outcomes[0].failure


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_yield.shutil, "which", lambda tool: None)
    with pytest.raises(YieldError, match="iverilog was not found"):
        model_yield.trim_parts([Part(10.0, 0.0, 1.0, 0.0)], tmp_path, Schedule(average=4), report=lambda line: None)


@pytest.mark.parametrize("text, message", [
    ("part 0 1.5e-01 3.0e-01\n", "did not finish"),
    ("part 0 1.5e-01 3.0e-01\nbench.sv:90: $finish called at 1 (1ps)\n", "holds 1 parts"),
    ("part 0 1.5e-01 3.0x-01\npart 1 1.5e-01 3.0e-01\nbench.sv:90: $finish called at 1 (1ps)\n", "garbled"),
    ("part 1 1.5e-01 3.0e-01\npart 0 1.5e-01 3.0e-01\nbench.sv:90: $finish called at 1 (1ps)\n", "garbled"),
])
def test_bad_batch_output_fails(text, message):
    with pytest.raises(YieldError, match=message):
        model_yield.read_batch(text, 2)


# FIGURES

def test_share_counts_strictly_below_and_missing_as_a_miss():
    assert model_yield.share([1e-6, 9.99e-6, 10e-6, math.nan, 12e-6], 10e-6) == (2, 5)
    assert model_yield.share([41e-6, 39e-6], 40e-6) == (1, 2)


@pytest.mark.parametrize("values, expected", [((3e-6, 7e-6), 1), ((7e-6, 3e-6), 0), ((7e-6, math.nan), 1)])
def test_worst_part_both_orders(values, expected):
    outcomes = [Outcome(trimmed=value) for value in values]
    assert model_yield.worst(outcomes, "trimmed") == expected


def test_main_without_values_fails(tmp_path, capsys):
    assert model_yield.main([str(tmp_path / "values.csv"), "--workdir", str(tmp_path / "work")]) == 1
    assert "YIELD FAIL" in capsys.readouterr().out
