import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import extract  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_bridge.spice"
# one deep n-well of 1000 um2 and 130 um round, whose p-well is 900 um2 and 120 um round
WELLS = {(10.0, -20.5): (1000.0, 130.0, 900.0, 120.0)}


def lines(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]


CARDS = extract.junction_models((ROOT / "cells" / "mazbal_switch.sp").read_text())
# the kit's typical cj and their sidewall scale
TYPICAL = {"sw_pw_dnw_cj": 3.824e-4, "sw_func_pw_dnw_cj": 1.0, "sw_dnw_sub_cj": 7.743e-5, "sw_func_dnw_sub_cj": 1.0}


def evaluate(expression, temperature, vddh):
    names = dict(TYPICAL, temper=temperature, vddh=vddh)
    return eval(expression.strip("{}").replace("^", "**"), {}, names)


# ngspice's own capacitance of a 1000 um2, 130 um junction on each card, 3.0 V reverse, typical
@pytest.mark.parametrize("card, temperature, farads", [
    ("mazbal_pw2dn", -40, 228.46e-15),
    ("mazbal_pw2dn", 27, 238.08e-15),
    ("mazbal_pw2dn", 85, 239.75e-15),
    ("mazbal_ps2dn", -40, 101.644e-15),
    ("mazbal_ps2dn", 85, 102.869e-15),
])
def test_junction_follows_the_diode(card, temperature, farads):
    expression = extract.junction(CARDS[card], 1000.0, 130.0)
    assert evaluate(expression, temperature, 3.0) == pytest.approx(farads, rel=1e-4)


def test_junction_falls_with_vddh():
    expression = extract.junction(CARDS["mazbal_pw2dn"], 1000.0, 0.0)
    assert evaluate(expression, 27, 0.0) == pytest.approx(382.4e-15, rel=1e-6)
    assert evaluate(expression, 27, 3.6) < evaluate(expression, 27, 3.0)


def test_fingers_merge_both_ways_round():
    text, fingers, devices, _ = extract.merge(CASE.read_text(), WELLS, CARDS)
    assert (fingers, devices) == (3, 2)
    merged = {line.split()[1:5][0] + " " + line.split()[1:5][2]: line for line in lines(text, "Xm")}
    pair = merged["a mid"]
    assert "w=10 " in pair and "nf=2 " in pair
    # the flipped finger's drain is on mid, so its ad counts as the source side of the merged device
    assert "ad=2 " in pair and "as=5 " in pair and "pd=8 " in pair and "ps=14" in pair
    assert "w=4 " in merged["b mid"] and "nf=1 " in merged["b mid"]


def test_typical_netlist_takes_numbers():
    text = extract.merge(CASE.read_text(), WELLS, CARDS)[0]
    [pw] = lines(text, "Cpw0")
    expression = extract.junction(CARDS["mazbal_pw2dn"], 900.0, 120.0)
    assert float(pw.split()[3]) == pytest.approx(evaluate(expression, 27, 3.3), rel=1e-5)
    # 900 um2 at 3.824e-4 F/m2 x (1 + 3.3/0.58758)^-0.33982 and 120 um at 3.743e-10 F/m x (1 + 3.3/0.5348)^-0.23357
    assert float(pw.split()[3]) == pytest.approx(900 * 0.2012e-15 + 120 * 0.2432e-15, rel=2e-3)
    with pytest.raises(extract.ExtractError):
        extract.typical("{__import__('os')}")


def test_wells_take_the_switch_junctions():
    text, _, _, summary = extract.merge(CASE.read_text(), WELLS, CARDS, follow_corner=True)
    caps = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines(text, "Cw")}
    assert caps[("well_10_n20_5_dw", "xs10_body")] == pytest.approx(1.2e-13 - 120e-18 * 900, rel=1e-5)
    assert caps[("vss", "well_10_n20_5_dw")] == pytest.approx(1.5e-13 - 120e-18 * 1000, rel=1e-5)
    # p-well junction from the body, substrate junction from vss, both to the deep n-well
    [pw] = lines(text, "Cpw0")
    [ps] = lines(text, "Csub0")
    assert pw.split()[1:3] == ["xs10_body", "well_10_n20_5_dw"]
    assert ps.split()[1:3] == ["vss", "well_10_n20_5_dw"]
    assert pw.split(None, 3)[3] == extract.junction(CARDS["mazbal_pw2dn"], 900.0, 120.0)
    assert ps.split(None, 3)[3] == extract.junction(CARDS["mazbal_ps2dn"], 1000.0, 130.0)
    # wiring elsewhere is summed, never scaled
    assert caps[("a", "vss")] == pytest.approx(5e-15)
    assert summary[0][0] == "xs10_body"


@pytest.mark.parametrize("old, new", [
    ("Cw0 xs10_body well_10_n20_5_dw 1.2e-13", "Cw0 xs10_body other_dw 1.2e-13"),
    ("Cw1 vss well_10_n20_5_dw 1.5e-13", "Cw1 vss well_10_n20_5_dw 1.5e-13x"),
    (".subckt mazbal_bridge", ".subckt other"),
    ("Cw1 vss well_10_n20_5_dw 1.5e-13", "Cw1 vss well_10_n20_5_dw 1e-16"),
])
def test_garbled_extraction_fails(old, new):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(extract.ExtractError):
        extract.merge(text.replace(old, new), WELLS, CARDS)


def test_missing_well_fails():
    with pytest.raises(extract.ExtractError):
        extract.merge(CASE.read_text(), {(99.0, 99.0): (1.0, 4.0, 1.0, 4.0)}, CARDS)


@pytest.mark.parametrize("old, new", [
    (".model mazbal_ps2dn", ".model other_ps2dn"),
    (" mj=0.33982", ""),
    ("tpb=0.0025003 ", "tpb 0.0025003 "),
])
def test_garbled_junction_cards_fail(old, new):
    text = (ROOT / "cells" / "mazbal_switch.sp").read_text()
    assert old in text
    with pytest.raises(extract.ExtractError):
        extract.junction_models(text.replace(old, new, 1))
