import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing"
CELLS = ["mazbal_switch.sp", "mazbal_bridge.sp", "mazbal_rbank.sp", "mazbal_cbank.sp"]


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


@pytest.mark.parametrize("script", ["size_switch.py", "size_banks.py"])
def test_cells_pass(script):
    result = check(script)
    assert result.returncode == 0, result.stderr
    assert "check passed" in result.stdout


def test_doubled_width_fails(cells):
    edit(cells / "mazbal_cbank.sp", "mazbal_switch w=19 ", "mazbal_switch w=38 ")
    result = check("size_banks.py", cells)
    assert result.returncode != 0
    assert "xs3: w is 38" in result.stderr


def test_doubled_feed_fails(cells):
    edit(cells / "mazbal_rbank.sp", "lsd=13.61", "lsd=27.22")
    result = check("size_switch.py", cells)
    assert result.returncode != 0
    assert "xs2: lsd is 27.22" in result.stderr


def test_doubled_unit_mim_fails(cells):
    edit(cells / "mazbal_bridge.sp", ".param unit=10.34", ".param unit=20.68")
    result = check("size_banks.py", cells)
    assert result.returncode != 0
    assert "unit mim w is 20.68" in result.stderr


@pytest.mark.parametrize("script", ["size_switch.py", "size_banks.py"])
@pytest.mark.parametrize("old, new", [
    ("xs5 a5 s5 g5 b5 vddh vss mazbal_switch w=76.2", "xs5 a5 s5 g5 b5 vddh vss mazbal_switch w=76,2"),
    ("wdn=0.35 ldn=26.55", "wdn=0.35"),
    ("xs5 a5 s5 g5 b5 vddh", "xs5 a5 s5 g5 vddh"),
])
def test_garbled_instance_fails(cells, script, old, new):
    edit(cells / "mazbal_cbank.sp", old, new)
    result = check(script, cells)
    assert result.returncode != 0
    assert "garbled" in result.stderr or "cannot read" in result.stderr


def test_missing_instance_fails(cells):
    edit(cells / "mazbal_rbank.sp", "xs7 a7", "xq7 a7")
    result = check("size_banks.py", cells)
    assert result.returncode != 0
    assert "xs7 not found" in result.stderr
