import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_in_either_direction_merge():
    text, fingers, count = merge_fingers.merge(CASE.read_text())
    found = devices(text)
    assert fingers == 4 and count == 3
    assert "m=2 mult=2" in found["X0"]
    assert "X1" not in found
    # the reversed finger's drain size is counted as a drain size
    assert "ad=0.58 as=0.29" in found["X0"]


def test_other_length_stays_apart_and_dummy_is_dropped():
    found = devices(merge_fingers.merge(CASE.read_text())[0])
    assert "m=" not in found["X2"] and "l=1" in found["X2"]
    assert "X3" not in found
    assert "m=" not in found["X4"]


def test_capacitors_and_other_lines_are_kept():
    text = merge_fingers.merge(CASE.read_text())[0]
    assert "X5 A B sky130_fd_pr__cap_mim_m3_1 l=9 w=9" in text
    assert "C0 A VSS 1.2f" in text
    assert text.splitlines()[1].startswith(".subckt ln_test") and ".ends" in text


@pytest.mark.parametrize("old, new, message", [
    ("w=4 l=0.5", "w=4x l=0.5", "not a number"),
    ("ad=1.16 pd=8.58 as=1.16", "ad=1.16 pd=8.58", "no as"),
    ("X4 B G VDD VDD", "X4 B G VDD", "four nodes"),
    ("w=4 l=0.5\nX5", "w=4 l=0.5 m=2\nX5", "already multiplied"),
])
def test_garbled_device_fails(old, new, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.merge(CASE.read_text().replace(old, new))


def test_spice_suffixes():
    assert merge_fingers.spice_number("1.2k") == pytest.approx(1200)
    assert merge_fingers.spice_number("3meg") == pytest.approx(3e6)
    assert merge_fingers.spice_number("2.5e-3") == pytest.approx(2.5e-3)
    with pytest.raises(ValueError):
        merge_fingers.spice_number("1.2kx")
