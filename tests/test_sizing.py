import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing"
CELLS = ["mazbal_switch.sp", "mazbal_bridge.sp", "mazbal_rbank.sp", "mazbal_cbank.sp", "mazbal_lna.sp",
         "mazbal_detector.sp", "mazbal_core.sp"]


@pytest.fixture(scope="session", autouse=True)
def tables():
    # the sweep writes the tt tables only when build/gmid lacks them
    folder = ROOT / "build" / "gmid"
    if not all((folder / f"g5v0d10v5_tt_{sweep}.csv").exists() for sweep in ("on", "off")):
        subprocess.run([sys.executable, str(SIZING / "sweep_g5v0d10v5.py"), "--corner", "tt"], check=True)


def check(script, cells=None):
    command = [sys.executable, str(SIZING / script), "--check"]
    if cells:
        command += ["--cells", str(cells)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


@pytest.fixture
def cells(tmp_path):
    for name in CELLS:
        shutil.copy(ROOT / "cells" / name, tmp_path / name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def instance(path, name):
    # the instance line as the cell has it now, so the tests follow retuned sizes
    for line in path.read_text().splitlines():
        if line.startswith(name + " ") and "mazbal_switch" in line:
            return line
    raise AssertionError(f"{name} not found in {path.name}")


def value(line, key):
    return re.search(rf"\b{key}=([0-9.]+)", line).group(1)


@pytest.mark.parametrize("script", ["size_switch.py", "size_banks.py"])
def test_cells_pass(script):
    result = check(script)
    assert result.returncode == 0, result.stderr
    assert "check passed" in result.stdout


def test_doubled_width_fails(cells):
    width = value(instance(cells / "mazbal_cbank.sp", "xs3"), "w")
    doubled = f"{2 * float(width):g}"
    edit(cells / "mazbal_cbank.sp", f"mazbal_switch w={width} ", f"mazbal_switch w={doubled} ")
    result = check("size_banks.py", cells)
    assert result.returncode != 0
    assert f"xs3: w is {doubled}" in result.stderr


def test_doubled_feed_fails(cells):
    length = value(instance(cells / "mazbal_rbank.sp", "xs2"), "lsd")
    doubled = f"{2 * float(length):g}"
    edit(cells / "mazbal_rbank.sp", f"lsd={length} ", f"lsd={doubled} ")
    result = check("size_switch.py", cells)
    assert result.returncode != 0
    assert f"xs2: lsd is {doubled}" in result.stderr


def test_doubled_unit_mim_fails(cells):
    edit(cells / "mazbal_bridge.sp", ".param unit=10.34", ".param unit=20.68")
    result = check("size_banks.py", cells)
    assert result.returncode != 0
    assert "unit mim w is 20.68" in result.stderr


@pytest.mark.parametrize("script", ["size_switch.py", "size_banks.py"])
@pytest.mark.parametrize("garble", [
    lambda line: line.replace(" w=" + value(line, "w"), " w=" + value(line, "w").replace(".", ",") + ",5", 1),
    lambda line: line.replace(" ldn=" + value(line, "ldn"), "", 1),
    lambda line: line.replace("xs5 a5 s5 g5 b5 vddh", "xs5 a5 s5 g5 vddh", 1),
])
def test_garbled_instance_fails(cells, script, garble):
    line = instance(cells / "mazbal_cbank.sp", "xs5")
    edit(cells / "mazbal_cbank.sp", line, garble(line))
    result = check(script, cells)
    assert result.returncode != 0
    assert "garbled" in result.stderr or "cannot read" in result.stderr


def test_missing_instance_fails(cells):
    edit(cells / "mazbal_rbank.sp", "xs7 a7", "xq7 a7")
    result = check("size_banks.py", cells)
    assert result.returncode != 0
    assert "xs7 not found" in result.stderr


def test_half_width_r_switch_fails(cells):
    # the r bank's first cut, ron half the leg, against the quarter the sizing asks
    width = value(instance(cells / "mazbal_rbank.sp", "xs4"), "w")
    halved = f"{float(width) / 2:g}"
    edit(cells / "mazbal_rbank.sp", f"mazbal_switch w={width} ", f"mazbal_switch w={halved} ")
    result = check("size_banks.py", cells)
    assert result.returncode != 0
    assert f"xs4: w is {halved}" in result.stderr



def resized_mim(cells):
    line = next(line for line in (cells / "mazbal_rbank.sp").read_text().splitlines() if line.startswith("xca5 "))
    side = value(line, "w")
    return line, line.replace(f"w={side} l={side}", "w=50 l=50"), "xpa5: plate w is " + side


@pytest.mark.parametrize("cell, old, new, message", [
    ("mazbal_lna.sp", "xpin g1 vss mazbal_plate", "* xpin g1 vss mazbal_plate", "mim xcin has no plate xpin on g1"),
    ("mazbal_cbank.sp", "xpa3 a3 vss", "xpa3 node vss", "plate xpa3 sits on node vss, its mim's bottom plate is a3"),
    ("mazbal_rbank.sp", "xpa2 m2 vss mazbal_plate_m4", "xpa2 m2 vss mazbal_plate",
     "plate xpa2 is a mazbal_plate, its mim sky130_fd_pr__cap_mim_m3_2 needs mazbal_plate_m4"),
    # the antenna trim capacitor's plate is free only while it sits on vss
    ("mazbal_core.sp", "xcant ant vss", "xcant vss ant", "mim xcant has no plate xpant on ant"),
    ("mazbal_rbank.sp", None, None, None),
])
def test_plate_faults_fail(cells, cell, old, new, message):
    if old is None:
        old, new, message = resized_mim(cells)
    edit(cells / cell, old, new)
    result = check("size_banks.py", cells)
    assert result.returncode != 0
    assert message in result.stderr
