import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "sizing"))

import size_detector  # noqa: E402


def test_junctions_of_two_and_five_fingers():
    two = size_detector.junctions(4.95, 2)
    assert two["ad"] == pytest.approx(1.4355)
    assert two["as"] == pytest.approx(2.871)
    assert two["pd"] == pytest.approx(10.48)
    assert two["ps"] == pytest.approx(20.96)
    five = size_detector.junctions(3.2, 5)
    assert five["ad"] == pytest.approx(3 * 3.2 * 0.29)
    assert five["as"] == pytest.approx(3 * 3.2 * 0.29)


def test_cell_areas_hold():
    assert size_detector.area_errors() == []
    assert set(size_detector.cell_devices()) == {"xmd", "xmr", "xmcd", "xmcr"}


def test_one_strip_area_is_caught(tmp_path):
    text = open(size_detector.CELL).read()
    assert "ad=1.436 as=2.871" in text
    path = tmp_path / "detector.sp"
    path.write_text(text.replace("ad=1.436 as=2.871", "ad=1.436 as=1.436", 1))
    errors = size_detector.area_errors(str(path))
    assert len(errors) == 1 and "xmd as=1.436" in errors[0]
