import os

import numpy as np
import pytest

from doc import plots
from tester import records
from tester.session import Session, deck_lines

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_ratio_and_bridge_codes():
    assert records.ratio(1) == pytest.approx(0.5)
    assert records.ratio(8) == pytest.approx(1.0)
    assert records.ratio(15) == pytest.approx(2.0)
    assert records.bridge_codes(3) == (13, 3)
    for n2 in (0, 16):
        with pytest.raises(records.RecordError):
            records.ratio(n2)


def test_with_temperature_changes_only_temp():
    lines = ["* tt", ".option seed=1", ".temp 27", ".param vdd=1.8"]
    assert records.with_temperature(lines, -40) == ["* tt", ".option seed=1", ".temp -40", ".param vdd=1.8"]
    assert lines[2] == ".temp 27"
    with pytest.raises(records.RecordError):
        records.with_temperature(["* tt", ".param vdd=1.8"], 85)
    with pytest.raises(records.RecordError):
        records.with_temperature([".temp 27", ".temp 85"], 85)


def test_header_at_temperature(tmp_path):
    path, values = records.header("tt", str(tmp_path), 85.0)
    assert values == {"temp": 85.0, "vdd": 1.8, "vddh": 3.3}
    text = open(path).read()
    assert ".temp 85" in text and ".temp 27" not in text


class FixedCodes:
    def set_codes(self, *codes):
        self.codes = codes


def test_isolation_sweep_known_answer():
    # antenna gain 500/600 over tx gain 90.9/1090.9 is exactly 10, so 20 dB
    with Session() as session:
        session.load(deck_lines(os.path.join(CASES, "isolation_divider.sp")))
        frequency, isolation = records.isolation_sweep(session, FixedCodes(), (8, 8, 1, 1), 2.4e9, 2.5e9, 3)
        assert np.allclose(frequency, [2.4e9, 2.45e9, 2.5e9])
        assert np.allclose(isolation, 20.0, atol=1e-9)
        # the sources are left as the reads expect them
        session.run("ac lin 1 2.45e9 2.45e9")
        assert abs(session.vector("v(rxout)")[0]) == pytest.approx(1 / 12, rel=1e-9)


def write_record(path, text):
    path.write_text(text)
    return str(path)


def test_record_round_trip(tmp_path):
    path = str(tmp_path / "record.csv")
    records.write(path, [{"case": "match", "iso_db": 58.125}], ("case", "iso_db"), "made here")
    assert open(path).readline() == "# made here\n"
    assert records.read(path, ("case", "iso_db")) == [{"case": "match", "iso_db": 58.125}]
    with pytest.raises(records.RecordError):
        records.write(path, [], ("case",), "empty")


@pytest.mark.parametrize("text", ["# only a comment\n", "case,iso_db\n", "case\nmatch\n", "case,iso_db\nmatch,\n"])
def test_garbled_records_fail(tmp_path, text):
    with pytest.raises(records.RecordError):
        records.read(write_record(tmp_path / "bad.csv", text), ("case", "iso_db"))


def test_missing_record_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.read(str(tmp_path / "none.csv"), ("case",))


def level_rows(order):
    rows = [
        {"level_dbm": 10.0, "dr": 0.0, "dc": 0.0, "iso_ac_db": 58.0, "iso_tran_db": 56.0},
        {"level_dbm": -10.0, "dr": 0.0, "dc": 0.0, "iso_ac_db": 58.0, "iso_tran_db": 60.0},
        {"level_dbm": 10.0, "dr": 1.0, "dc": 0.0, "iso_ac_db": 50.0, "iso_tran_db": 61.0},
    ]
    return rows[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_level_series_takes_the_trimmed_code(order):
    assert plots.level_series(level_rows(order)) == ([-10.0, 10.0], [58.0, 58.0], [60.0, 56.0])


def test_level_series_refuses_short_or_repeated():
    with pytest.raises(records.RecordError):
        plots.level_series(level_rows(1)[:1])
    with pytest.raises(records.RecordError):
        plots.level_series(level_rows(1)[:1] * 2)


def test_band_series():
    rows = [{"case": "match", "r_code": 84.0, "c_code": 33.0, "frequency_ghz": 2.4, "iso_db": 47.0},
            {"case": "match", "r_code": 84.0, "c_code": 33.0, "frequency_ghz": 2.5, "iso_db": 45.0}]
    assert plots.band_series(rows) == {"match": ([2.4, 2.5], [47.0, 45.0], (84, 33))}
    with pytest.raises(records.RecordError):
        plots.band_series(rows + [{**rows[0], "c_code": 34.0}])
    with pytest.raises(records.RecordError):
        plots.band_series([{**rows[0], "case": "vswr_45"}])


def test_balanced_marks_rail_codes():
    assert plots.balanced({"r_code": 71, "c_code": 5})
    assert not plots.balanced({"r_code": 71, "c_code": 0})
    assert not plots.balanced({"r_code": 255, "c_code": 40})


def test_nf_netlist_sets_codes_and_antenna_temperature(tmp_path):
    from tester import noise, ratio

    text = ratio.nf_netlist(tmp_path / "header.spice", tmp_path / "cells.spice",
                            {"n1": 12, "n2": 4, "rcode": 81, "ccode": 8}, 85.0)
    lines = text.splitlines()
    assert lines[0].startswith("MAZBAL receive noise figure")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert ".param n1=12 n2=4 rcode=81 ccode=8" in text
    # 290 K is 16.85 C, so the antenna sits 68.15 C below an 85 C corner
    assert ".param antenna_dtemp=-68.15" in text
    with pytest.raises(noise.NoiseError):
        ratio.nf_netlist(tmp_path / "h", tmp_path / "c", {"gain": 1}, 27.0)
