import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "sizing"))

import mazbal_bridge as layout  # noqa: E402
from size_switch import plate, plate_coefficients  # noqa: E402

CASES = ROOT / "tests" / "cases"
SIDES = (3.74, 10.34, 30.0)
PITCH = 60.0
# a few percent, well inside the 37 % and 45 % that a fringe-only formula misses by
HOLD = 0.03


class PlateError(Exception):
    pass


# capm and its plates for each kit mim: cap layer, bottom metal, top metal, via, ext2spice model
METALS = {
    "mazbal_plate": ((89, 44), (70, 20), (71, 20), (70, 44), "sky130_fd_pr__cap_mim_m3_1"),
    "mazbal_plate_m4": ((97, 44), (71, 20), (72, 20), (71, 44), "sky130_fd_pr__cap_mim_m3_2"),
}


def draw(path, plate_name, sides=SIDES):
    """Isolated mims drawn as the bridge draws them: capm, its plate 0.3 um beyond, the top metal with a via."""
    cap, bottom, top_metal, via, _ = METALS[plate_name]
    library = gdstk.Library()
    top = library.new_cell("plates")
    for index, side in enumerate(sides):
        cell = library.new_cell(f"mim{index}")
        margin = layout.PLATE
        for (layer, datatype), (x0, y0, x1, y1) in (
            (cap, (0, 0, side, side)),
            (bottom, (-margin, -margin, side + margin, side + margin)),
            (top_metal, (0.2, 0.2, side - 0.2, side - 0.2)),
            (via, (side / 2 - 0.1, side / 2 - 0.1, side / 2 + 0.1, side / 2 + 0.1)),
        ):
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        top.add(gdstk.Reference(cell, (index * PITCH, 0)))
    library.write_gds(str(path))


def extract(folder, plate_name):
    magic = shutil.which("magic")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not magic or not rcfile.exists():
        pytest.fail(f"magic or its sky130A rc file ({rcfile}) is missing, so the plates cannot be checked")
    draw(folder / "plates.gds", plate_name)
    (folder / "extract.tcl").write_text("gds flatten true\ngds read plates.gds\nload plates\nextract all\n"
                                        "ext2spice cthresh 0\next2spice\nquit -noprompt\n")
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"], cwd=folder,
                         capture_output=True, text=True, timeout=300)
    netlist = folder / "plates.spice"
    if run.returncode != 0 or not netlist.exists():
        pytest.fail(f"magic failed ({run.returncode}): {run.stdout[-400:]} {run.stderr[-400:]}")
    return netlist.read_text()


def plates(text, model="sky130_fd_pr__cap_mim_m3_1"):
    """Bottom-plate capacitance to substrate of every mim of one model in an ext2spice netlist, by side in um."""
    mims = {}
    for top, bottom, l, w in re.findall(rf"^X\S+ (\S+) (\S+) {model} l=(\S+) w=(\S+)", text, re.M):
        if l != w:
            raise PlateError(f"mim {l} by {w} is not square")
        mims[bottom] = float(w)
    if not mims:
        raise PlateError(f"no {model} in the extraction")
    found = {}
    for a, b, value in re.findall(r"^C\d+ (\S+) (\S+) (\S+?)f?(?: \*\*FLOATING)?$", text, re.M):
        for node, other in ((a, b), (b, a)):
            if node in mims and other == "VSUBS":
                found[mims[node]] = float(value) * 1e-15
    missing = sorted(side for side in mims.values() if side not in found)
    if missing:
        raise PlateError(f"no bottom plate to substrate for the mims of side {missing}")
    return found


def fit(found, margin):
    """Area (F/um2) and fringe (F/um) of the drawn plate, margin beyond the capm, by least squares."""
    if len(found) < 2:
        raise PlateError("two sizes at least are needed to tell area from fringe")
    sides = np.array(sorted(found)) + 2 * margin
    rows = np.column_stack([sides ** 2, 4 * sides])
    values = np.array([found[side] for side in sorted(found)])
    (area, fringe), *_ = np.linalg.lstsq(rows, values, rcond=None)
    return area, fringe


@pytest.fixture(scope="module", params=sorted(METALS))
def extracted(request, tmp_path_factory):
    name = request.param
    return name, plates(extract(tmp_path_factory.mktemp(name), name), METALS[name][4])


def test_magic_terms(extracted):
    name, found = extracted
    coefficients = plate_coefficients(name)
    area, fringe = fit(found, coefficients["margin"])
    assert area == pytest.approx(coefficients["area"], rel=HOLD, abs=0)
    assert fringe == pytest.approx(coefficients["fringe"], rel=HOLD, abs=0)


def test_magic_sizes(extracted):
    name, found = extracted
    assert sorted(found) == list(SIDES)
    for side, value in found.items():
        assert plate(side, side, plate_coefficients(name)) == pytest.approx(value, rel=HOLD, abs=0)


def test_fit_known_answer():
    found = plates((CASES / "plates_extracted.spice").read_text())
    area, fringe = fit(found, 0.3)
    assert area == pytest.approx(12.37e-18, rel=1e-3, abs=0)
    assert fringe == pytest.approx(40.99e-18, rel=1e-3, abs=0)


def test_fringe_only_fails_the_hold():
    # a fringe-only rule fitted to the 10.34 um unit matches it and no other size
    fringe_only = {side: 74.8e-18 * 4 * (side + 0.6) for side in SIDES}
    area, fringe = fit(fringe_only, 0.3)
    assert abs(area) < 1e-21
    assert fringe != pytest.approx(40.99e-18, rel=HOLD, abs=0)


def test_one_size_cannot_fit():
    with pytest.raises(PlateError, match="two sizes"):
        fit({10.34: 3.27e-15}, 0.3)


@pytest.mark.parametrize("text, message", [
    ("* SPICE3 file\nC0 a VSUBS 1f\n", "no sky130_fd_pr__cap_mim_m3_1"),
    ("X0 t b sky130_fd_pr__cap_mim_m3_1 l=5 w=5\nC0 t VSUBS 1f\n", "no bottom plate"),
    ("X0 t b sky130_fd_pr__cap_mim_m3_1 l=5 w=6\nC0 b VSUBS 1f\n", "not square"),
])
def test_garbled_extraction_fails(text, message):
    with pytest.raises(PlateError, match=message):
        plates(text)


def test_plate_coefficients_missing(tmp_path):
    (tmp_path / "mazbal_switch.sp").write_text(".subckt mazbal_switch a b\n.ends\n")
    with pytest.raises(Exception, match="no mazbal_plate_m4"):
        plate_coefficients("mazbal_plate_m4", tmp_path / "mazbal_switch.sp")
