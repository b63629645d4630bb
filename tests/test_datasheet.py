import json
import os

import pytest

from doc import datasheet

CASES = os.path.join(os.path.dirname(__file__), "cases")

LIMITS = """
[[spec]]
name = "iso"
about = "Isolation"
figure = "trim.iso_db"
min = 45
unit = "dB"

[[spec]]
name = "loss"
about = "Insertion loss"
figure = "il.il_db"
max = 6
unit = "dB"
"""

PROJECT = """
include = "{limits}"

[[spec]]
name = "offset"
about = "Offset"
figure = "trim.offset_mv"
unit = "mV"
stretch = true
"""


def write_report(folder, values, items=None, notes=(), cells="* mazbal_bridge, extracted by the project\n"):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},dB,schematic\n" for row, where, value in values))
    for bench in ("trim", "il"):
        run = spec / bench / "tt"
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(cells + ".subckt mazbal_bridge a b\n.ends\n")
    report = {"name": "mazbal", "version": "1", "verdict": "PASS", "figures": {},
              "checks": {"spec": {"items": items or [{"name": "iso", "status": "pass"},
                                                      {"name": "loss", "status": "pass"}],
                                  "notes": list(notes)}}}
    (folder / "report.json").write_text(json.dumps(report))
    return str(folder / "report.json")


def write_config(folder):
    limits = folder / "test.limits.toml"
    limits.write_text(LIMITS)
    config = folder / "test.toml"
    config.write_text(PROJECT.format(limits=limits))
    return str(config)


def table_rows(lines):
    return {line.split(" | ")[0].lstrip("| "): [cell.strip() for cell in line.strip("|").split("|")]
            for line in lines[2:]}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_limit_in_both_orders(tmp_path, order):
    values = [("iso", "tt antenna=match", 52.5), ("iso", "tt antenna=vswr_0", 47.25),
              ("iso", "ss_hot antenna=match", 50.0),
              ("loss", "tt", 5.5), ("loss", "ff_cold", 5.0)]
    values += [("loss", "tt", 4.0), ("offset", "tt", -3.0), ("offset", "tt", 7.0)]
    report = write_report(tmp_path / "run", values[::order])
    lines, _ = datasheet.results_table(report, write_config(tmp_path))
    rows = table_rows(lines)
    assert rows["Isolation (dB)"][1:5] == ["47.25", "50.00", "", ""]
    assert rows["Isolation (dB)"][5] == "tt antenna=vswr_0"
    assert rows["Insertion loss (dB)"][1:4] == ["5.500", "", "5.000"]
    assert rows["Insertion loss (dB)"][5] == "tt"
    assert rows["Offset (mV)"][1] == "-3.000 to 7.000"
    assert rows["Isolation (dB)"][6] == "at least 45 dB"
    assert rows["Offset (mV)"][6] == "reported (stretch)"
    assert rows["Isolation (dB)"][8] == "schematic, bridge extracted"


def test_project_rows_and_status(tmp_path):
    limits = tmp_path / "test.limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "test.toml"
    config.write_text(f'include = "{limits}"\n' + LIMITS.replace('"iso"', '"iso2"').replace('"loss"', '"loss2"'))
    values = [("iso", "tt", 44.0), ("loss", "tt", 5.0), ("iso2", "tt", 50.0)]
    items = [{"name": "iso", "status": "fail", "pending": "open"}, {"name": "loss", "status": "pass"},
             {"name": "iso2", "status": "pass"}, {"name": "loss2", "status": "fail", "pending": "not built"}]
    lines, _ = datasheet.results_table(write_report(tmp_path / "run", values, items), str(config))
    statuses = [line.strip("|").split("|")[-2].strip() for line in lines[2:]]
    limits_text = [line.strip("|").split("|")[-3].strip() for line in lines[2:]]
    assert statuses == ["missed, pending", "met", "met", "not run, pending"]
    assert limits_text == ["at least 45 dB", "at most 6 dB", "at least 45 dB (project)", "at most 6 dB (project)"]


def test_schematic_source_without_extraction(tmp_path):
    report = write_report(tmp_path / "run", [("iso", "tt", 50.0), ("loss", "tt", 5.0)], cells="* plain\n")
    lines, _ = datasheet.results_table(report, write_config(tmp_path))
    assert table_rows(lines)["Isolation (dB)"][8] == "schematic"


def test_included_corner_netlist_counts_as_extracted(tmp_path):
    netlist = tmp_path / "mazbal_bridge.sp"
    netlist.write_text("* mazbal_bridge, Magic's extraction with merged fingers\n.subckt mazbal_bridge a b\n.ends\n")
    report = write_report(tmp_path / "run", [("iso", "tt", 50.0), ("loss", "tt", 5.0)],
                          cells=f'* plain\n.include "{netlist}"\n')
    lines, _ = datasheet.results_table(report, write_config(tmp_path))
    assert table_rows(lines)["Isolation (dB)"][8] == "schematic, bridge extracted"


@pytest.mark.parametrize("first_line, message", [
    ("* mazbal_bridge, hand-written\n", "does not say"),
    (None, "cannot read"),
])
def test_included_netlist_that_is_no_extraction_fails(tmp_path, first_line, message):
    netlist = tmp_path / "mazbal_bridge.sp"
    if first_line is not None:
        netlist.write_text(first_line + ".subckt mazbal_bridge a b\n.ends\n")
    report = write_report(tmp_path / "run", [("iso", "tt", 50.0), ("loss", "tt", 5.0)],
                          cells=f'* plain\n.include "{netlist}"\n')
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.results_table(report, write_config(tmp_path))


@pytest.mark.parametrize("values, message", [
    ([("iso", "tt", "abc")], "not a number"),
    ([("iso", "tt", "nan")], "nan"),
    ([("iso", "hot_corner", 50.0)], "unknown corners"),
    ([("iso", "", 50.0)], "no corner"),
])
def test_garbled_values_fail(tmp_path, values, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.results_table(write_report(tmp_path / "run", values), write_config(tmp_path))


def test_missing_or_garbled_report_fails(tmp_path):
    config = write_config(tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.results_table(str(tmp_path / "none.json"), config)
    report = write_report(tmp_path / "run", [("iso", "tt", 50.0)])
    os.remove(tmp_path / "run" / "spec" / "values.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.results_table(report, config)
    (tmp_path / "run" / "report.json").write_text("{ not json")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.results_table(report, config)


def test_bench_without_cells_fails(tmp_path):
    report = write_report(tmp_path / "run", [("iso", "tt", 50.0)])
    os.remove(tmp_path / "run" / "spec" / "trim" / "tt" / "cells.spice")
    with pytest.raises(datasheet.DatasheetError, match="cells.spice"):
        datasheet.results_table(report, write_config(tmp_path))


def test_device_area_known_answer():
    cells = datasheet.parse_cells([os.path.join(CASES, "area_cells.sp")])
    # leaf at defaults: 2 x 0.5 gate + 2 x 0.58 diffusion + 100 mim; at w 4, l 1: 4 + 2.32 + 100; res 0.35 x 20
    assert datasheet.block_area(cells, "leaf") == pytest.approx(102.16, rel=1e-9)
    assert datasheet.block_area(cells, "top") == pytest.approx(7 + 106.32 + 102.16, rel=1e-9)


@pytest.mark.parametrize("name", ["area_garbled.sp", "area_open.sp"])
def test_garbled_cells_fail(name):
    with pytest.raises(datasheet.DatasheetError):
        cells = datasheet.parse_cells([os.path.join(CASES, name)])
        datasheet.block_area(cells, "top")


def test_undefined_subckt_and_missing_size_fail():
    cells = datasheet.parse_cells([os.path.join(CASES, "area_cells.sp")])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.block_area(cells, "nothing")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.device_area("sky130_fd_pr__cap_mim_m3_1", {"w": 1.0})


def test_spice_numbers():
    assert datasheet.spice_number("1.5n") == pytest.approx(1.5e-9)
    assert datasheet.spice_number("2meg") == pytest.approx(2e6)
    assert datasheet.spice_number("10") == 10
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spice_number("ten")


def test_flow_area(tmp_path):
    run = tmp_path / "spec" / "ctrl_flow" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("route_violations = 0\ndesign_area_um2 = 1234.5\ncore_area_um2 = 2000\n")
    assert datasheet.flow_area(str(tmp_path)) == {"design_area_um2": 1234.5, "core_area_um2": 2000.0}
    (run / "command.log").write_text("design_area_um2 = many\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.flow_area(str(tmp_path))
    assert datasheet.flow_area(str(tmp_path / "elsewhere")) == {}


def test_replace_section():
    begin, end = datasheet.BEGIN.format(name="results"), datasheet.END.format(name="results")
    text = f"head\n{begin}\nold\n{end}\ntail\n"
    assert datasheet.replace_section(text, "results", ["new"]) == f"head\n{begin}\nnew\n{end}\ntail\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_section("no markers", "results", ["new"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_section(text + text, "results", ["new"])


def test_project_cells_sum():
    areas = datasheet.schematic_areas()
    assert set(areas) == set(datasheet.BLOCKS)
    assert all(value > 0 for value in areas.values())


def write_ratio(path, skip=None, n1_of_8=8):
    lines = ["# test record", "n2,n1,k,r_code,c_code,leakage_db,il_db,nf_db"]
    for n2 in range(1, 16):
        if n2 == skip:
            continue
        n1 = n1_of_8 if n2 == 8 else 16 - n2
        lines.append(f"{n2},{n1},{(13 + n2) / (29 - n2):.6g},{60 + n2},{2 * n2},-45,{4 + n2 / 10:.2f},{8 - n2 / 10:.2f}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_ratio_table_reads_kcode_zero_as_one(tmp_path):
    lines = datasheet.ratio_table(write_ratio(tmp_path / "ratio.csv"))
    assert len(lines) == 18
    assert lines[2] == "| 0 | 15 | 1 | 0.500 | 61, 2 | -45.0 | 4.10 | 7.90 |"
    assert lines[3] == lines[2].replace("| 0 |", "| 1 |", 1)
    assert lines[10] == "| 8 | 8 | 8 | 1.000 | 68, 16 | -45.0 | 4.80 | 7.20 |"
    assert lines[17].startswith("| 15 | 1 | 15 | 2.000 |")


@pytest.mark.parametrize("skip, n1_of_8", [(9, 8), (None, 7)])
def test_ratio_table_refuses_gaps_and_wrong_codes(tmp_path, skip, n1_of_8):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.ratio_table(write_ratio(tmp_path / "ratio.csv", skip, n1_of_8))


TEMPERATURE = """# test record
case,temp_c,r_code,c_code,iso_held_db,r_best,c_best,iso_best_db
match,27,84,33,58.8,84,33,58.8
vswr_0,27,41,26,58.04,41,26,58.04
match,-40,84,33,36.1,77,32,66.7
vswr_0,-40,41,26,38.6,38,26,56.5
"""


def test_temperature_table(tmp_path):
    path = tmp_path / "temperature.csv"
    path.write_text(TEMPERATURE)
    lines = datasheet.temperature_table(str(path))
    assert lines[0] == "| Temperature | match | vswr_0 |"
    assert lines[2] == "| Held code (R, C) | 84, 33 | 41, 26 |"
    assert lines[3] == "| -40 C | 36.1 (66.7) | 38.6 (56.5) |"
    assert lines[4] == "| 27 C | 58.8 (58.8) | 58.0 (58.0) |"
    path.write_text(TEMPERATURE.replace("match,-40,84,33", "match,-40,85,33"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.temperature_table(str(path))
    path.write_text("\n".join(TEMPERATURE.splitlines()[:-1]) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.temperature_table(str(path))


def test_code_map_lsb(tmp_path):
    values = [("rbank_floor", "tt", 4.0), ("rbank_top", "tt", 29.5), ("cbank_floor", "tt", 0.3),
              ("cbank_top", "tt", 1.57)]
    lines = datasheet.code_map(write_report(tmp_path / "run", values))
    # (29.5 - 4) / 255 = 100 uS, (1.57 - 0.3) / 127 = 10 fF
    assert lines[3].endswith("| 4 mS | 29.5 mS | 100 uS |")
    assert lines[4].endswith("| 0.3 pF | 1.57 pF | 10 fF |")
    swapped = [("rbank_floor", "tt", 29.5), ("rbank_top", "tt", 4.0)] + values[2:]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.code_map(write_report(tmp_path / "swapped", swapped))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.code_map(write_report(tmp_path / "short", values[1:]))


def test_whole_datasheet(tmp_path):
    values = [("iso", "tt", 50.0), ("loss", "tt", 5.0), ("rbank_floor", "tt", 4.0), ("rbank_top", "tt", 29.5),
              ("cbank_floor", "tt", 0.3), ("cbank_top", "tt", 1.57)]
    report = write_report(tmp_path / "run", values)
    bridge = tmp_path / "bridge.json"
    bridge.write_text(json.dumps({"figures": {"mazbal_bridge.area_um2": 200000.0}}))
    temperature = tmp_path / "temperature.csv"
    temperature.write_text(TEMPERATURE)
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# sheet\n" + "".join(
        f"{datasheet.BEGIN.format(name=name)}\n{datasheet.END.format(name=name)}\n"
        for name in ("codes", "ratio", "temperature", "results", "area")))
    readme = tmp_path / "README.md"
    readme.write_text(f"# readme\n{datasheet.BEGIN.format(name='results')}\nstale table\n{datasheet.END.format(name='results')}\n")
    status = datasheet.main(["--report", report, "--bridge-report", str(bridge), "--config", write_config(tmp_path),
                             "--temperature", str(temperature), "--ratio", write_ratio(tmp_path / "ratio.csv"),
                             "--datasheet", str(sheet), "--readme", str(readme)])
    assert status == 0
    assert "| Isolation (dB) | 50.00 |" in readme.read_text() and "stale table" not in readme.read_text()
    text = sheet.read_text()
    assert "| Isolation (dB) | 50.00 |" in text
    assert "| mazbal_bridge | 200,000 | drawn" in text
    assert "| mazbal_ctrl | not in this run |" in text
    assert "| -40 C | 36.1 (66.7) |" in text
    assert text.count("verdict PASS") == 1
    os.remove(bridge)
    assert datasheet.main(["--report", report, "--bridge-report", str(bridge), "--config", write_config(tmp_path),
                           "--temperature", str(temperature), "--ratio", write_ratio(tmp_path / "ratio.csv"),
                           "--datasheet", str(sheet), "--readme", str(readme)]) == 1


def test_bench_without_corners_stands_in_typical(tmp_path):
    limits = tmp_path / "test.limits.toml"
    limits.write_text(LIMITS + '\n[[spec]]\nname = "fails"\nabout = "Failures"\nfigure = "ctrl_tb.failures"\nmax = 0\n')
    config = tmp_path / "test.toml"
    config.write_text(f'include = "{limits}"\n[[bench]]\nname = "ctrl_tb"\ncommand = "true"\nno_corners = "logic"\n')
    values = [("iso", "tt", 50.0), ("loss", "tt", 5.0), ("fails", "once", 0.0)]
    lines, _ = datasheet.results_table(write_report(tmp_path / "run", values), str(config))
    assert table_rows(lines)["Failures"][1:6] == ["0", "", "", "", "tt once"]
    config.write_text(f'include = "{limits}"\n')
    with pytest.raises(datasheet.DatasheetError, match="unknown corners"):
        datasheet.results_table(write_report(tmp_path / "again", values), str(config))
