import re

import pytest

from tester import balance


def test_pin_levels_known_codes():
    levels = balance.pin_levels(15, 1, 0b10010110, 0b0000101, 1.8)
    assert [levels[f"c1code{i}"] for i in range(4)] == [1.8] * 4
    assert [levels[f"c2code{i}"] for i in range(4)] == [1.8, 0, 0, 0]
    assert [levels[f"rcode{i}"] for i in range(8)] == [0, 1.8, 1.8, 0, 1.8, 0, 0, 1.8]
    assert [levels[f"ccode{i}"] for i in range(7)] == [1.8, 0, 1.8, 0, 0, 0, 0]
    assert len(levels) == 23


@pytest.mark.parametrize("codes", [(16, 8, 0, 0), (8, -1, 0, 0), (8, 8, 256, 0), (8, 8, 0, 128)])
def test_pin_levels_refuse_codes_out_of_range(codes):
    with pytest.raises(balance.BalanceError):
        balance.pin_levels(*codes, 1.8)


def test_bridge_codes_give_their_ratio():
    for k, (n1, n2) in balance.BRIDGES.items():
        assert (13 + n2) / (13 + n1) == pytest.approx(k, rel=0.04)
        assert n1 + n2 == 16


def test_deck_drives_every_pin_through_1k(tmp_path):
    lines = balance.deck(tmp_path / "h.spice", tmp_path / "c.spice", 1.71, 3.0)
    text = "\n".join(lines)
    for pin in balance.code_pins():
        assert f"r{pin} {pin}_drive {pin} 1k" in text
    assert re.search(r"^vvdd vdd_board 0 dc 1\.71$", text, re.MULTILINE)
    assert re.search(r"^vvddh vddh_board 0 dc 3$", text, re.MULTILINE)
    assert "xvddpin vdd vdd_board 0 supply_pin" in text
    assert lines[-1] == ".end"


@pytest.mark.parametrize("value", [None, "", "three", "-1", "12"])
def test_supplies_refuse_missing_or_garbled(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_VDDH", "3.3")
    if value is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(balance.BalanceError):
        balance.supplies()
