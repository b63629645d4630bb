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


class ValleyBench(balance.Balance):
    """A balance whose leakage is a complex residue around a known code, per bridge code."""

    def __init__(self, minima):
        super().__init__(session=None, vdd=1.8)
        self.minima = minima
        self.reads = []

    def transfer(self, n1, n2, r, c):
        self.reads.append((n1, n2, r, c))
        r_best, c_best = self.minima[(n1, n2)]
        residue = complex(0.094 * (r - r_best), 0.19 * (c - c_best)) + 0.03 * (c - c_best) + 1e-6
        return {"v(rxout)": residue, "v(port)": 0.25, "v(txs)": 1.0}


MINIMA = {(8, 8): (150.3, 22.6), (15, 1): (40.2, 101.7), (1, 15): (201.6, 9.4)}


@pytest.mark.parametrize("k", sorted(balance.BRIDGES))
def test_search_of_a_ratio_is_the_search_at_its_bridge_codes(k):
    n1, n2 = balance.BRIDGES[k]
    by_ratio = ValleyBench(MINIMA).search(k)
    at_codes = ValleyBench(MINIMA).search_at(n1, n2)
    assert by_ratio == at_codes
    assert (by_ratio["n1"], by_ratio["n2"]) == (n1, n2)
    r_best, c_best = MINIMA[(n1, n2)]
    assert (by_ratio["r"], by_ratio["c"]) == (round(r_best), round(c_best))


def test_search_at_reads_only_its_own_bridge_codes():
    bench = ValleyBench(MINIMA)
    found = bench.search_at(15, 1)
    assert {read[:2] for read in bench.reads} == {(15, 1)}
    assert found["il_db"] == pytest.approx(6.02, abs=0.01)
    assert found["reads"] == len({read[2:] for read in bench.reads[:-1]})


def test_search_refuses_an_unknown_ratio():
    with pytest.raises(balance.BalanceError):
        ValleyBench(MINIMA).search(1.5)
