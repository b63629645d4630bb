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


def test_junctions_at_3v3():
    # pw2dn: 3.824e-4 F/m2 x (1 + 3.3/0.58758)^-0.33982; ps2dn sidewall: 8.1664e-10 F/m x (1 + 3.3/0.5348)^-0.20024
    assert extract.junction("pw2dn", 1.0, 0.0) == pytest.approx(0.2012e-15, rel=2e-3)
    assert extract.junction("ps2dn", 0.0, 1.0) == pytest.approx(0.5505e-15, rel=2e-3)
    assert extract.junction("pw2dn", 1.0, 0.0, reverse=0.0) == pytest.approx(0.3824e-15, rel=1e-6)


def test_fingers_merge_both_ways_round():
    text, fingers, devices, _ = extract.merge(CASE.read_text(), WELLS)
    assert (fingers, devices) == (3, 2)
    merged = {line.split()[1:5][0] + " " + line.split()[1:5][2]: line for line in lines(text, "Xm")}
    pair = merged["a mid"]
    assert "w=10 " in pair and "nf=2 " in pair
    # the flipped finger's drain is on mid, so its ad counts as the source side of the merged device
    assert "ad=2 " in pair and "as=5 " in pair and "pd=8 " in pair and "ps=14" in pair
    assert "w=4 " in merged["b mid"] and "nf=1 " in merged["b mid"]


def test_wells_take_the_kit_junctions():
    text, _, _, summary = extract.merge(CASE.read_text(), WELLS)
    caps = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines(text, "Cw")}
    pw = extract.junction("pw2dn", 900.0, 120.0)
    ps = extract.junction("ps2dn", 1000.0, 130.0)
    assert caps[("well_10_n20_5_dw", "xs10_body")] == pytest.approx(1.2e-13 - 120e-18 * 900 + pw, rel=1e-5)
    assert caps[("vss", "well_10_n20_5_dw")] == pytest.approx(1.5e-13 - 120e-18 * 1000 + ps, rel=1e-5)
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
        extract.merge(text.replace(old, new), WELLS)


def test_missing_well_fails():
    with pytest.raises(extract.ExtractError):
        extract.merge(CASE.read_text(), {(99.0, 99.0): (1.0, 4.0, 1.0, 4.0)})
