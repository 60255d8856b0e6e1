"""Tests of scripts/merge_fingers.py on a hand-written extracted netlist."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def merged():
    return merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines())


def test_fingers_fold_into_one_device():
    devices = [line for line in merged() if "sg13_lv_nmos" in line]
    assert len(devices) == 1
    fields = devices[0].split()
    assert fields[:6] == ["X0", "a", "g", "b", "vss", "sg13_lv_nmos"]
    values = dict(field.split("=") for field in fields[6:])
    assert values["w"] == "15u" and values["ng"] == "3" and values["l"] == "0.13u"
    # drain side a: 1.7 + 0.95 (X1's source) + 0.95
    assert float(values["ad"][:-1]) == pytest.approx(3.6)
    assert float(values["as"][:-1]) == pytest.approx(3.6)
    assert float(values["pd"][:-1]) == pytest.approx(21.44)


def test_other_elements_are_copied():
    lines = merged()
    assert any(line.startswith("X3 vdd g a vdd sg13_lv_pmos w=4u l=1u ng=1") for line in lines)
    assert "X4 a b vss rppd l=16u w=0.5u" in lines
    assert "C0 a g 0.13723f" in lines
    assert lines[-1] == ".ends pair"


def test_multiplier_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos w=5u l=0.13u m=2 ad=1p as=1p pd=1u ps=1u"])
