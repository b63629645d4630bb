import shutil
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import mazbal_bridge as layout  # noqa: E402

CAPM = (89, 44)
POLY = (66, 20)
DIFF = (65, 20)
TAP = (65, 44)
IMPLANTS = ((93, 44), (94, 20))  # nsdm, psdm


@pytest.fixture
def cells(tmp_path):
    for name in ("mazbal_bridge.sp", "mazbal_switch.sp"):
        shutil.copy(ROOT / "cells" / name, tmp_path / name)
    return tmp_path


def drawn(cells):
    bridge = layout.build(cells / "mazbal_bridge.sp", cells / "mazbal_switch.sp")
    return bridge.top.copy("flat").flatten()


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def layer(flat, key):
    return [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == key]


def gate_width(flat, box):
    x0, y0, x1, y1 = box
    window = [gdstk.rectangle((x0, y0), (x1, y1))]
    gates = gdstk.boolean(gdstk.boolean(layer(flat, POLY), layer(flat, DIFF), "and"), window, "and")
    return area(gates) / 0.5


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def unimplanted(flat):
    """Area of diffusion and tap that lies under neither nsdm nor psdm, in um2."""
    active = layer(flat, DIFF) + layer(flat, TAP)
    implant = [polygon for key in IMPLANTS for polygon in layer(flat, key)]
    return area(gdstk.boolean(active, implant, "not"))


def test_every_diffusion_and_tap_is_implanted(cells):
    assert unimplanted(drawn(cells)) == 0


@pytest.mark.parametrize("implant, uncovered", [("psdm", 0.0), ("nsdm", 0.0), (None, 4 * 0.45 * 10.45)])
def test_tap_ring_implant_covers_its_tap(implant, uncovered):
    cell = gdstk.Cell("ring")
    drawing = layout.Drawing(cell)
    drawing.ring("tap", 0.0, 0.0, 10.0, 10.0, 0.45)
    if implant:
        drawing.ring(implant, 0.125, 0.125, 9.875, 9.875, 0.7)
    assert unimplanted(cell) == pytest.approx(uncovered, abs=1e-6)


def test_drawn_tap_ring_is_implanted_on_both_edges():
    cell = gdstk.Cell("ring")
    layout.Drawing(cell).tap_ring(0.0, 0.0, 10.0, 10.0, "psdm")
    assert unimplanted(cell) == 0
    # 0.125 um of implant past the tap on its inner and its outer edge, no more
    psdm = layer(cell, IMPLANTS[1])
    (x0, y0), (x1, y1) = gdstk.boolean(psdm, [], "or")[0].bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx((-0.575, -0.575, 10.575, 10.575))
    inner = gdstk.boolean([gdstk.rectangle((0.0, 0.0), (10.0, 10.0))], psdm, "and")
    assert area(inner) == pytest.approx(10.0 ** 2 - 9.75 ** 2)


def test_mim_area_matches_netlist(cells):
    _, mims, switches = layout.read_bridge(cells / "mazbal_bridge.sp")
    assert len(mims) == 62 and len(switches) == 8
    flat = drawn(cells)
    unit = 10.34 ** 2
    squares = [polygon.area() for polygon in layer(flat, CAPM)]
    units = [value for value in squares if value == pytest.approx(unit, rel=1e-6)]
    # every unit and at least one dummy beside each group; the rest are the fixed and feed-forward mims
    assert len(units) >= 60 + 8
    expected = sum(w * l for _, _, _, w, l in mims if w * l != pytest.approx(unit, rel=1e-6))
    expected += sum(4 * s["wff"] ** 2 for _, _, s in switches)
    assert sum(squares) - sum(units) == pytest.approx(expected, rel=2e-3)


def test_gate_width_follows_a_resize(cells):
    base = gate_width(drawn(cells), (-1e4, -1e4, 1e4, 1e4))
    for name in ("xs13 a13 b13 c1g3 c1b3", "xs23 a23 b23 c2g3 c2b3"):
        edit(cells / "mazbal_bridge.sp", f"{name} vddh vss mazbal_switch_drawn w=1512 ", f"{name} vddh vss mazbal_switch_drawn w=3024 ")
    wider = gate_width(drawn(cells), (-1e4, -1e4, 1e4, 1e4))
    # every switch has two devices; xs13 and xs23 grow by 2 x 1512 um each
    assert wider - base == pytest.approx(4 * 1512, rel=1e-2)


def test_unequal_banks_fail(cells):
    edit(cells / "mazbal_bridge.sp", "xs13 a13 b13 c1g3 c1b3 vddh vss mazbal_switch_drawn w=1512 ",
         "xs13 a13 b13 c1g3 c1b3 vddh vss mazbal_switch_drawn w=3024 ")
    with pytest.raises(layout.LayoutError):
        drawn(cells)


def test_unit_side_follows_the_netlist(cells):
    edit(cells / "mazbal_bridge.sp", ".param unit=10.34", ".param unit=12.5")
    _, mims, _ = layout.read_bridge(cells / "mazbal_bridge.sp")
    flat = drawn(cells)
    sides = {round(min(b[1][0] - b[0][0], b[1][1] - b[0][1]), 3) for b in (p.bounding_box() for p in layer(flat, CAPM))}
    assert 12.5 in sides and 10.34 not in sides


@pytest.mark.parametrize("order", [1, -1])
def test_unit_is_the_most_common_size(order):
    units = [(f"xu{n}", "tx", f"a{n % 2}", 10.0, 10.0) for n in range(6)]
    fixed = [("xf1", "tx", "ant", 20.0, 20.0), ("xf2", "tx", "bal", 20.0, 20.0)]
    found, big = layout.split_mims((fixed + units)[::order])
    assert sorted(m[0] for m in big) == ["xf1", "xf2"]
    assert {m[3] for m in found} == {10.0}


def test_rows_split_evenly():
    rows = layout.split_rows(310)
    assert sum(rows) == 310 and all(n % 2 == 0 for n in rows) and max(rows) <= layout.FINGERS_PER_ROW
    assert max(rows) - min(rows) <= 2
    with pytest.raises(layout.LayoutError):
        layout.split_rows(41)


@pytest.mark.parametrize("old, new", [
    (" ldn=1.43\n", "\n"),
    ("xs20 a20 b20 c2g0 c2b0 vddh vss", "xs20 a20 b20 c2g0 vddh vss"),
    ("xc2f bal tx sky130_fd_pr__cap_mim_m3_1", "xc2f bal tx sky130_fd_pr__cap_mim_m3_2"),
    ("w={fixed} l={fixed}", "w={fixed} l=wide"),
])
def test_garbled_netlist_fails(cells, old, new):
    edit(cells / "mazbal_bridge.sp", old, new)
    with pytest.raises(layout.LayoutError):
        layout.build(cells / "mazbal_bridge.sp", cells / "mazbal_switch.sp")


def test_changed_stack_fails(cells):
    edit(cells / "mazbal_switch.sp", "xff4 g2 b ", "xff5 g2 b ")
    with pytest.raises(layout.LayoutError):
        layout.read_switch(cells / "mazbal_switch.sp")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout.read_bridge(tmp_path / "mazbal_bridge.sp")


# common centroid of the two banks

def unit_row(bank, bit, side, count):
    return [(f"xc{bank}{bit}{side}{n}", "tx", f"{side}{bank}{bit}", 10.0, 10.0) for n in range(count)]


def test_centroid_of_known_placement():
    mims = unit_row(1, 3, "a", 2) + unit_row(2, 3, "a", 2)
    centres = {"xc13a0": (0.0, 0.0, 1.0), "xc13a1": (10.0, 4.0, 1.0), "xc23a0": (2.0, 0.0, 1.0), "xc23a1": (2.0, 2.0, 1.0)}
    assert layout.centroid_offsets(mims, centres)["a3"] == pytest.approx((3.0, 1.0))
    swapped = {**centres, "xc13a0": centres["xc23a0"], "xc23a0": centres["xc13a0"]}
    assert layout.centroid_offsets(mims, swapped)["a3"] == pytest.approx((5.0, 1.0))


def test_centroid_weights_by_area():
    mims = unit_row(1, 0, "b", 2) + unit_row(2, 0, "b", 1)
    centres = {"xc10b0": (0.0, 0.0, 3.0), "xc10b1": (4.0, 0.0, 1.0), "xc20b0": (0.0, 0.0, 1.0)}
    assert layout.centroid_offsets(mims, centres)["b0"] == pytest.approx((1.0, 0.0))


def test_mirrored_banks_are_off_centre():
    mims = unit_row(1, 2, "a", 2) + unit_row(2, 2, "a", 2)
    mirrored = {"xc12a0": (-6.0, 0.0, 1.0), "xc12a1": (-6.0, 12.0, 1.0), "xc22a0": (6.0, 0.0, 1.0), "xc22a1": (6.0, 12.0, 1.0)}
    common = {"xc12a0": (-6.0, 0.0, 1.0), "xc12a1": (6.0, 12.0, 1.0), "xc22a0": (6.0, 0.0, 1.0), "xc22a1": (-6.0, 12.0, 1.0)}
    assert layout.off_centre(layout.centroid_offsets(mims, mirrored), 0.01) == ["a2"]
    assert layout.off_centre(layout.centroid_offsets(mims, common), 0.01) == []


@pytest.mark.parametrize("fault", ["undrawn", "one bank", "name"])
def test_centroid_of_broken_input_fails(fault):
    mims = unit_row(1, 1, "a", 1) + unit_row(2, 1, "a", 1)
    centres = {"xc11a0": (0.0, 0.0, 1.0), "xc21a0": (1.0, 0.0, 1.0)}
    if fault == "undrawn":
        del centres["xc21a0"]
    elif fault == "one bank":
        mims = mims[:1]
    else:
        mims[0] = ("xc11x0",) + mims[0][1:]
    with pytest.raises(layout.LayoutError):
        layout.centroid_offsets(mims, centres)


@pytest.mark.parametrize("count", [1, 2, 4, 8])
def test_a_rows_share_the_centroid_in_fours(count):
    rows = list(range(10, 10 + count))
    units = {(bank, 0): [f"{bank}u{n}" for n in range(count)] for bank in ("c1", "c2")}
    owners = layout.a_rows({0: rows}, units)
    for bank in ("c1", "c2"):
        taken = sorted(owner[1] for owner in owners.values() if owner[0] == bank)
        assert taken == sorted(units[bank, 0])
    if count % 4:
        assert all(owners["c1a", n][0] == "c1" and owners["c2a", n][0] == "c2" for n in rows)
    else:
        banks = [owners["c1a", n][0] for n in rows]
        assert banks[:4] == ["c1", "c2", "c2", "c1"]
        assert all(owners["c2a", n][0] == owners["c1a", n][0] for n in rows)


def test_a_rows_need_one_unit_a_row():
    units = {("c1", 0): ["u0", "u1"], ("c2", 0): ["v0"]}
    with pytest.raises(layout.LayoutError):
        layout.a_rows({0: [1, 2]}, units)


@pytest.fixture(scope="module")
def offsets():
    return layout.build().centroids()


def test_drawn_a_units_share_the_centroid(offsets):
    assert layout.off_centre({key: offsets[key] for key in ("a2", "a3")}, 0.01) == []
    # a single or paired unit can't be split, so bits 0 and 1 stay one column apart
    pitch = 10.34 + layout.MIDDLE_GAP
    for key in ("a0", "a1"):
        assert offsets[key] == pytest.approx((-pitch, 0.0), abs=0.01)


@pytest.mark.xfail(strict=True, reason="the b units and the fixed mims are still mirrored about the centre line")
def test_drawn_banks_share_every_centroid(offsets):
    assert layout.off_centre(offsets, 1.0) == []
