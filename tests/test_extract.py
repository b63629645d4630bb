import re
import subprocess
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
    return extract.evaluate(expression, dict(TYPICAL, temper=temperature, vddh=vddh))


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


def card_lines(text):
    """The switch's two junction cards as written, with their continuation lines."""
    lines, taking = [], False
    for line in text.splitlines():
        if line.lower().startswith(".model"):
            taking = line.split()[1] in ("mazbal_pw2dn", "mazbal_ps2dn")
        elif not line.startswith("+"):
            taking = False
        if taking:
            lines.append(line)
    return lines


def ngspice_junctions(corner, folder):
    """ngspice's capacitance of a 1000 um2, 130 um junction on each card, at the corner's header and VDDH."""
    sys.path.insert(0, str(ROOT / "sizing"))
    import kit

    header = kit.header_lines(corner)
    vddh = kit.corners()[corner]["params"]["vddh"]
    deck = ["well junctions", *header, *card_lines((ROOT / "cells" / "mazbal_switch.sp").read_text()),
            f"vr dnw 0 {vddh}",
            "dpw 0 dnw mazbal_pw2dn area=1000 pj=130",
            "dsub 0 dnw mazbal_ps2dn area=1000 pj=130",
            ".control", "op", "print @dpw[cd] @dsub[cd]", ".endc", ".end"]
    (folder / "junctions.cir").write_text("\n".join(deck) + "\n")
    kit.spiceinit(folder)
    completed = subprocess.run(["ngspice", "-b", "junctions.cir"], cwd=folder, capture_output=True, text=True,
                               timeout=60)
    found = dict(re.findall(r"^@(dpw|dsub)\[cd\] = (\S+)$", completed.stdout, re.MULTILINE))
    assert completed.returncode == 0 and sorted(found) == ["dpw", "dsub"], completed.stdout + completed.stderr
    return {"mazbal_pw2dn": float(found["dpw"]), "mazbal_ps2dn": float(found["dsub"])}


# the locked corners cover every process and -40, 27 and 85 C
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold", "ss_cold"])
def test_corner_netlist_takes_ngspice_junction_at_its_corner(corner, tmp_path):
    process, temperature, vddh = extract.corner_table()[corner]
    setting = extract.corner_values(process, temperature, vddh)
    farads = ngspice_junctions(corner, tmp_path)
    for card in ("mazbal_pw2dn", "mazbal_ps2dn"):
        written = extract.evaluate(extract.junction(CARDS[card], 1000.0, 130.0), setting)
        assert written == pytest.approx(farads[card], rel=1e-4), card


def test_corner_junctions_differ_from_typical():
    table = extract.corner_table()
    values = {name: extract.evaluate(extract.junction(CARDS["mazbal_pw2dn"], 1000.0, 130.0),
                                     extract.corner_values(*table[name])) for name in ("tt", "ss_hot", "ff_cold")}
    # bottom junction by hand: cj 1.211, vddh 3.0 1.028, cta at 85 C 1.094 and pb at 85 C 0.921 for ss_hot;
    # cj 0.788, vddh 3.6 0.975, cta at -40 C 0.892 and pb at -40 C 1.075 for ff_cold
    assert values["ss_hot"] / values["tt"] == pytest.approx(1.254, abs=0.01)
    assert values["ff_cold"] / values["tt"] == pytest.approx(0.737, abs=0.01)


KIT_TEXT = """.param sw_pw_dnw_cj = {0.0003824+corner_factor*8.07e-05} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_dnw_sub_cj = {7.743e-05+corner_factor*-1.491e-05} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
"""


def test_kit_junctions_read_the_corner_shift():
    values = extract.kit_junctions(KIT_TEXT, "xx")
    assert values["sw_pw_dnw_cj"] == pytest.approx(4.631e-4)
    assert values["sw_func_pw_dnw_cj"] == pytest.approx(1.21104, rel=1e-5)
    assert values["sw_dnw_sub_cj"] == pytest.approx(6.252e-5)
    assert values["sw_func_dnw_sub_cj"] == pytest.approx(0.80744, rel=1e-4)


@pytest.mark.parametrize("old, new", [
    ("sw_dnw_sub_cj = {7.743e-05", "sw_dnw_cj = {7.743e-05"),
    ("+corner_factor*8.07e-05}", "*corner_factor}"),
    ("0.0003824+", "nine+"),
])
def test_kit_junctions_refuse_an_unread_form(old, new):
    with pytest.raises(extract.ExtractError):
        extract.kit_junctions(KIT_TEXT.replace(old, new), "xx")


def test_kit_junctions_of_a_missing_process_fail(tmp_path):
    with pytest.raises(extract.ExtractError):
        extract.corner_values("nokit", 27.0, 3.3, folder=tmp_path)


def test_corner_table_holds_the_crossed_corners():
    table = extract.corner_table()
    assert table["tt"] == ("tt", 27.0, 3.3)
    assert table["ff_cold"] == ("ff", -40.0, 3.6)
    assert table["ff_hot_low"] == ("ff", 85.0, 3.0)


@pytest.mark.parametrize("text", [
    '[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n',
    '[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\nparams = {vddh = 3.3}\n'
    '[[corner]]\nname = "tt"\nprocess = "ss"\ntemp = 27\nparams = {vddh = 3.3}\n',
    '[[corner]]\nname = "hot"\nprocess = "ss"\ntemp = 85\nparams = {vddh = 3.0}\n',
    '[[corner]\n',
])
def test_corner_table_refuses_a_garbled_or_conflicting_corner(tmp_path, text):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(extract.ExtractError):
        extract.corner_table([path])


def test_fingers_merge_both_ways_round():
    text, fingers, devices, _ = extract.merge(CASE.read_text(), WELLS, CARDS)
    assert (fingers, devices) == (3, 2)
    merged = {line.split()[1:5][0] + " " + line.split()[1:5][2]: line for line in lines(text, "Xm")}
    pair = merged["a mid"]
    assert "w=10 " in pair and "nf=2 " in pair
    # the flipped finger's drain is on mid, so its ad counts as the source side of the merged device
    assert "ad=2 " in pair and "as=5 " in pair and "pd=8 " in pair and "ps=14" in pair
    assert "w=4 " in merged["b mid"] and "nf=1 " in merged["b mid"]


def test_corner_netlist_takes_numbers():
    setting = dict(TYPICAL, temper=27.0, vddh=3.3)
    text = extract.merge(CASE.read_text(), WELLS, CARDS, setting)[0]
    [pw] = lines(text, "Cpw0")
    expression = extract.junction(CARDS["mazbal_pw2dn"], 900.0, 120.0)
    assert float(pw.split()[3]) == pytest.approx(evaluate(expression, 27, 3.3), rel=1e-5)
    # 900 um2 at 3.824e-4 F/m2 x (1 + 3.3/0.58758)^-0.33982 and 120 um at 3.743e-10 F/m x (1 + 3.3/0.5348)^-0.23357
    assert float(pw.split()[3]) == pytest.approx(900 * 0.2012e-15 + 120 * 0.2432e-15, rel=2e-3)
    with pytest.raises(extract.ExtractError):
        extract.evaluate("{__import__('os')}", setting)


def test_wells_take_the_switch_junctions():
    text, _, _, summary = extract.merge(CASE.read_text(), WELLS, CARDS)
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
