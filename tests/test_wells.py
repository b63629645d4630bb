import pytest

from tester import range as sweep
from tester import wells


def row(case, r, c, iso, **extra):
    return dict(case=case, k="1", r_code=r, c_code=c, iso_db=iso, **extra)


def test_compare_keeps_each_run_in_its_column():
    typical = row("vswr_90", 120, 2, "59.70")
    corner = row("vswr_90", 118, 5, "61.20", iso_at_typical_db="48.10", c_rail_lsb=5)
    result = wells.compare(typical, corner)
    assert (result["r_typical"], result["c_typical"], result["iso_typical_db"]) == (120, 2, "59.70")
    assert (result["r_corner"], result["c_corner"], result["iso_corner_db"]) == (118, 5, "61.20")
    assert result["iso_corner_at_typical_codes_db"] == "48.10"
    assert result["c_rail_corner_lsb"] == 5


def test_compare_refuses_different_cases():
    with pytest.raises(sweep.RangeError):
        wells.compare(row("vswr_0", 1, 2, "50"), row("vswr_90", 1, 2, "50", iso_at_typical_db="1", c_rail_lsb=2))


def test_compare_refuses_a_missing_code():
    broken = row("vswr_0", 1, 2, "50")
    del broken["c_code"]
    with pytest.raises(sweep.RangeError):
        wells.compare(broken, row("vswr_0", 1, 2, "50", iso_at_typical_db="1", c_rail_lsb=2))


def test_corner_run_reads_the_sign_off_netlist():
    import sys
    import tomllib
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    sys.path.insert(0, str(root / "layout"))
    import extract

    with open(root / "signoff" / "mazbal.toml", "rb") as handle:
        cells = {cell["name"]: cell for cell in tomllib.load(handle)["cell"]}
    assert cells["mazbal_bridge"]["netlist"] == extract.CORNER_PATTERN
    assert wells.BRIDGES["corner"] == extract.CORNER_PATTERN
    assert wells.BRIDGES["typical"] == extract.CORNER_PATTERN.format(corner="tt")
