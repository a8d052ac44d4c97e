import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import held_phase_offset as held  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return open(os.path.join(CASES, name)).read()


def test_offsets_of_known_phases():
    # OUT = 10 (VIN + VOS) with VOS +5 uV clock high and -3 uV clock low
    high, low, mean = held.phase_offsets(held.operating_points(case("held_phase_good.txt")), 27.0)
    assert high == pytest.approx(5e-6, abs=1e-9)
    assert low == pytest.approx(-3e-6, abs=1e-9)
    assert mean == pytest.approx(1e-6, abs=1e-9)


def test_missing_phase_fails():
    text = "\n".join(case("held_phase_good.txt").splitlines()[:5])
    with pytest.raises(held.HeldPhaseError, match="clock low"):
        held.phase_offsets(held.operating_points(text), 27.0)


def test_missing_temperature_fails():
    with pytest.raises(held.HeldPhaseError, match="100 C"):
        held.phase_offsets(held.operating_points(case("held_phase_good.txt")), 100.0)


def test_garbled_value_fails():
    with pytest.raises(held.HeldPhaseError, match="garbled"):
        held.operating_points(case("held_phase_garbled.txt"))
