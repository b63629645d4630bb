#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
KIT_PREFIX = "sky130_fd_pr__"
BLOCKS = ("mazbal_bridge", "mazbal_rbank", "mazbal_cbank", "mazbal_lna", "mazbal_detector", "mazbal_driver")
CORE_COUNTS = {"mazbal_driver": 23}

# figures and benches that do not come from transistor simulation alone
SOURCES = {
    "model.il_error_db": "model against schematic",
    "model": "model",
    "ctrl_tb": "RTL in Icarus",
    "ctrl_flow": "OpenROAD flow",
}

BEGIN = "<!-- begin {name}: written by doc/datasheet.py, do not edit -->"
END = "<!-- end {name} -->"


class DatasheetError(RuntimeError):
    pass


# results of a sign-off run

def load_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"report {path} can't be read: {error}") from None


def load_rows(config, benches=None):
    """The [[spec]] rows of a configuration and of every file it includes, in order; benches, if given,
    collects each [[bench]] by name."""
    rows = []
    seen = set()

    def visit(path):
        if path in seen:
            return
        seen.add(path)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"configuration {path} can't be read: {error}") from None
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            visit(os.path.join(ROOT, name))
        if benches is not None:
            benches.update({bench["name"]: bench for bench in data.get("bench", []) if "name" in bench})
        locked = path.endswith(".limits.toml")
        rows.extend({**row, "project": not locked} for row in data.get("spec", []))

    visit(config)
    if not rows:
        raise DatasheetError(f"{config} holds no [[spec]] rows")
    return rows


def read_values(path):
    """values.csv of a sign-off run: {row: [(corner, where, value)]}."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path} lacks its row, where and value columns")
            entries = list(reader)
    except OSError as error:
        raise DatasheetError(f"values {path} can't be read: {error}") from None
    values = {}
    for number, entry in enumerate(entries, 2):
        where = (entry["where"] or "").split()
        if not where:
            raise DatasheetError(f"{path} line {number} names no corner")
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path} line {number} value {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number} value is {value}")
        values.setdefault(entry["row"], []).append((where[0], " ".join(where[1:]), value))
    return values


def worst(entries, row):
    """The worst value and where it was, by the row's own limit; a row without one gives its span."""
    if not entries:
        raise DatasheetError(f"row {row.get('name')} has no values")
    if "min" in row and "max" not in row:
        return min(entries, key=lambda entry: entry[-1])
    if "max" in row and "min" not in row:
        return max(entries, key=lambda entry: entry[-1])
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(entries, key=lambda entry: abs(entry[-1] - middle))
    return None


def number(value, unit=None):
    if float(value).is_integer() and unit in (None, "", "LSB"):
        return f"{int(value)}"
    return f"{value:#.4g}".rstrip(".")


def corner_cell(entries, row):
    if not entries:
        return ""
    unit = row.get("unit")
    choice = worst(entries, row)
    if choice is None:
        low = min(entry[-1] for entry in entries)
        high = max(entry[-1] for entry in entries)
        return number(low, unit) if low == high else f"{number(low, unit)} to {number(high, unit)}"
    return number(choice[-1], unit)


def worst_at(entries, row):
    choice = worst(entries, row) if entries else None
    if choice is None:
        return ""
    return f"{choice[0]} {choice[1]}".strip()


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = " and ".join(parts) or "reported"
    if row.get("stretch"):
        text += " (stretch)"
    elif row.get("project"):
        text += " (project)"
    return text


def status_text(row, items, notes, has_values):
    name = row["name"]
    if name in items:
        item = items[name]
        if item["status"] == "pass":
            return "met"
        if item["status"] == "fail":
            if not has_values:
                return "not run, pending"
            return "missed, pending" if item.get("pending") else "missed"
        return item["status"]
    for note in notes:
        if note.startswith(f"stretch row {name},"):
            verdict = note.split(",", 1)[1].split(":")[0].strip()
            for word in ("not measured", "missed", "met", "measured"):
                if verdict.startswith(word):
                    return "reported" if word == "measured" else word
    return "not run" if not has_values else "reported"


def included_extractions(text):
    """Cells that a run's cells.spice includes from a configured netlist written from Magic's extraction."""
    found = []
    for path in re.findall(r'^\.include\s+"?([^"\s]+)"?', text, re.MULTILINE | re.IGNORECASE):
        try:
            with open(path) as handle:
                first = handle.readline()
        except OSError as error:
            raise DatasheetError(f"cannot read the included netlist {path}: {error}") from None
        match = re.match(r"\*\s*(\S+), Magic's extraction", first)
        if not match:
            raise DatasheetError(f"{path} is included as a cell netlist but does not say it is an extraction")
        found.append(match.group(1))
    return found


def bench_source(folder, figure):
    """Schematic, or schematic with the cells that the run took from an extraction, read from its cells.spice."""
    bench = figure.split(".")[0]
    if figure in SOURCES or bench in SOURCES:
        return SOURCES.get(figure, SOURCES.get(bench))
    base = os.path.join(folder, "spec", bench)
    if not os.path.isdir(base):
        return ""
    runs = sorted(os.listdir(base))
    for run in runs:
        path = os.path.join(base, run, "cells.spice")
        if os.path.isfile(path):
            with open(path) as handle:
                text = handle.read()
            extracted = re.findall(r"^\*\s*(\S+), extracted by the project", text, re.MULTILINE)
            extracted += included_extractions(text)
            if extracted:
                return "schematic, " + ", ".join(name.replace("mazbal_", "") for name in extracted) + " extracted"
            return "schematic"
    raise DatasheetError(f"no run of bench {bench} in {base} holds its cells.spice")


def results_table(report_path, config):
    report = load_json(report_path)
    folder = os.path.dirname(os.path.abspath(report_path))
    if "checks" not in report or "spec" not in report["checks"]:
        raise DatasheetError(f"report {report_path} has no spec check")
    spec = report["checks"]["spec"]
    items = {item["name"]: item for item in spec.get("items", [])}
    notes = spec.get("notes", [])
    values = read_values(os.path.join(folder, "spec", "values.csv"))
    benches = {}
    rows = load_rows(config, benches)
    for name, value in report.get("figures", {}).items():
        if name.startswith("spec.") and name[5:] not in values:
            raise DatasheetError(f"report figure {name} has no values in values.csv")

    lines = [
        "| Figure | tt | ss_hot | ff_cold | ss_cold | Worst at | Limit | Status | Source |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        entries = values.get(row["name"], [])
        bench = benches.get(row["figure"].split(".")[0], {})
        if bench.get("no_corners"):
            # a bench that runs once has no corner of its own, so its figure stands in the typical column
            entries = [("tt", " ".join(part for part in entry[:2] if part != "tt"), entry[2]) for entry in entries]
        cells = [corner_cell([entry for entry in entries if entry[0] == corner], row) for corner in CORNERS]
        others = sorted({entry[0] for entry in entries} - set(CORNERS))
        if others:
            raise DatasheetError(f"row {row['name']} has values at unknown corners {', '.join(others)}")
        source = bench_source(folder, row["figure"]) if entries else ""
        unit = f" ({row['unit']})" if row.get("unit") else ""
        lines.append(f"| {row['about']}{unit} | " + " | ".join(cells) + f" | {worst_at(entries, row)}"
                     + f" | {limit_text(row)} | {status_text(row, items, notes, bool(entries))} | {source} |")
    return lines, report


def run_name(report_path, report):
    """The run that made a report: its configuration, signoff version, verdict and the commit it ran on."""
    folder = os.path.dirname(os.path.abspath(report_path))
    text = f"sign-off run of {report.get('name', '?')} (signoff {report.get('version', '?')}, verdict {report.get('verdict', '?')}"
    try:
        commit = subprocess.run(["git", "-C", folder, "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", folder, "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
        text += f", commit {commit}" + (" with local changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        text += ", commit unknown"
    return text + ")"


# area

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise DatasheetError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def evaluate(text, params):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expression = text[1:-1].replace("^", "**")
        names = {"floor": math.floor, "ceil": math.ceil, "sqrt": math.sqrt, "abs": abs, "min": min, "max": max}
        try:
            return float(eval(expression, {"__builtins__": {}}, {**names, **params}))
        except Exception as error:
            raise DatasheetError(f"can't evaluate {text}: {error}") from None
    if text in params:
        return params[text]
    return spice_number(text)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DatasheetError("continuation line without a line to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_assignments(tokens):
    joined = " ".join(tokens)
    pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", joined)
    rest = re.sub(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", "", joined).split()
    return dict(pairs), rest


def parse_cells(paths):
    """{subckt: {"params": defaults, "local": .param lines, "instances": [(name, model, params)]}}."""
    cells = {}
    for path in paths:
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise DatasheetError(f"cell {path} can't be read: {error}") from None
        current = None
        for line in logical_lines(text):
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise DatasheetError(f"{path}: .subckt {tokens[1]} inside {current}")
                params, ports = parse_assignments(tokens[2:])
                current = tokens[1].lower()
                cells[current] = {"params": params, "local": {}, "instances": [], "ports": ports}
            elif keyword == ".ends":
                if current is None:
                    raise DatasheetError(f"{path}: .ends without .subckt")
                current = None
            elif keyword == ".param" and current is not None:
                params, _ = parse_assignments(tokens[1:])
                cells[current]["local"].update(params)
            elif keyword.startswith(".") or current is None:
                continue
            elif keyword.startswith("x"):
                params, rest = parse_assignments(tokens[1:])
                if not rest:
                    raise DatasheetError(f"{path}: instance {tokens[0]} names no cell")
                cells[current]["instances"].append((tokens[0], rest[-1].lower(), params))
        if current is not None:
            raise DatasheetError(f"{path}: .subckt {current} has no .ends")
    return cells


def device_area(model, params):
    """Drawn-device area in um2: MIM plate, resistor body, MOS gate and diffusion."""
    def get(name):
        if name not in params:
            raise DatasheetError(f"{model} lacks {name}")
        return params[name]

    count = params.get("m", 1.0) * params.get("mult", 1.0)
    if model.startswith(KIT_PREFIX + "cap_mim"):
        return count * get("w") * get("l")
    if model.startswith(KIT_PREFIX + "res_"):
        return count * get("w") * get("l")
    if "fet" in model:
        return count * (get("w") * get("l") + get("ad") + get("as"))
    raise DatasheetError(f"no area rule for kit device {model}")


def block_area(cells, name, params=None, depth=0):
    """Summed device area of a subckt, with lumped and ideal elements counted as nothing."""
    if depth > 20:
        raise DatasheetError(f"{name} nests too deep")
    if name not in cells:
        raise DatasheetError(f"subckt {name} is not defined")
    cell = cells[name]
    scope = {}
    for key, value in cell["params"].items():
        scope[key] = evaluate(value, scope)
    scope.update(params or {})
    for key, value in cell["local"].items():
        scope[key] = evaluate(value, scope)
    total = 0.0
    for instance, model, assigned in cell["instances"]:
        values = {key: evaluate(value, scope) for key, value in assigned.items()}
        if model.startswith(KIT_PREFIX):
            total += device_area(model, values)
        else:
            total += values.get("m", 1.0) * block_area(cells, model, values, depth + 1)
    return total


def schematic_areas(folder=None):
    folder = folder or os.path.join(ROOT, "cells")
    paths = sorted(os.path.join(folder, name) for name in os.listdir(folder) if name.endswith(".sp"))
    cells = parse_cells(paths)
    return {block: block_area(cells, block) for block in BLOCKS if block in cells}


def flow_area(folder):
    """Area figures that the logic flow's bench printed, {name: value}, from its run in a sign-off report."""
    base = os.path.join(folder, "spec", "ctrl_flow")
    if not os.path.isdir(base):
        return {}
    figures = {}
    for run in sorted(os.listdir(base)):
        path = os.path.join(base, run, "command.log")
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            for name, value in re.findall(r"^(\w*(?:area_um2|cells?|cell_count))\s*=\s*(\S+)\s*$", handle.read(),
                                          re.MULTILINE):
                try:
                    figures[name] = float(value)
                except ValueError:
                    raise DatasheetError(f"{path}: {name} = {value} is not a number") from None
    return figures


def area_table(report_path, bridge_report_path):
    folder = os.path.dirname(os.path.abspath(report_path))
    lines = ["| Block | Area (um2) | Source |", "|---|---|---|"]
    bridge = load_json(bridge_report_path).get("figures", {})
    if "mazbal_bridge.area_um2" not in bridge:
        raise DatasheetError(f"{bridge_report_path} has no mazbal_bridge.area_um2")
    lines.append(f"| mazbal_bridge | {bridge['mazbal_bridge.area_um2']:,.0f} | drawn, from the sign-off run's GDS |")

    flow = flow_area(folder)
    areas = {name: value for name, value in flow.items() if name.endswith("area_um2")}
    counts = {name: value for name, value in flow.items() if not name.endswith("area_um2")}
    if areas:
        for name, value in sorted(areas.items()):
            extra = ", ".join(f"{int(count)} {key.replace('_', ' ')}" for key, count in sorted(counts.items()))
            lines.append(f"| mazbal_ctrl ({name.replace('_um2', '').replace('_', ' ')}) | {value:,.0f} | "
                         f"OpenROAD flow on sky130hd{', ' + extra if extra else ''} |")
    else:
        lines.append("| mazbal_ctrl | not in this run | OpenROAD flow on sky130hd, not run by the sign-off run that "
                     "this table comes from |")

    estimates = schematic_areas()
    drawn_sum = estimates.get("mazbal_bridge")
    ratio = bridge["mazbal_bridge.area_um2"] / drawn_sum if drawn_sum else None
    for block in BLOCKS[1:]:
        if block not in estimates:
            raise DatasheetError(f"no schematic of {block}")
        count = CORE_COUNTS.get(block, 1)
        label = f"{block} (x{count})" if count > 1 else block
        lines.append(f"| {label} | {count * estimates[block]:,.0f} | estimate, sum of device areas |")
    return lines, drawn_sum, ratio


# code map and temperature record

def code_map(report_path):
    """R and C bank end points at tt from the banks bench, and the LSB that each code step gives."""
    values = read_values(os.path.join(os.path.dirname(os.path.abspath(report_path)), "spec", "values.csv"))
    ends = {}
    for row in ("rbank_floor", "rbank_top", "cbank_floor", "cbank_top"):
        found = [value for corner, _, value in values.get(row, []) if corner == "tt"]
        if len(found) != 1:
            raise DatasheetError(f"{row} has {len(found)} values at tt, expected one")
        ends[row] = found[0]
    r_lsb = (ends["rbank_top"] - ends["rbank_floor"]) / 255
    c_lsb = (ends["cbank_top"] - ends["cbank_floor"]) / 127
    if r_lsb <= 0 or c_lsb <= 0:
        raise DatasheetError(f"bank ends do not rise with the code: R LSB {r_lsb}, C LSB {c_lsb}")
    return [
        "| Code | Bits | Reset | Controls | Code 0 | Full code | LSB at tt |",
        "|---|---|---|---|---|---|---|",
        "| KCODE | 4 | 8 | bridge ratio, n2 = KCODE, n1 = 16 - n2 | read as 1 (k = 0.5) | 15 (k = 2) | see the ratio table |",
        f"| RCODE | 8 | 128 | balance node conductance | {ends['rbank_floor']:.4g} mS | "
        f"{ends['rbank_top']:.4g} mS | {1000 * r_lsb:.4g} uS |",
        f"| CCODE | 7 | 64 | balance node capacitance | {ends['cbank_floor']:.4g} pF | "
        f"{ends['cbank_top']:.4g} pF | {1000 * c_lsb:.4g} fF |",
    ]


def ratio_table(path):
    """KCODE against n1, n2 and k, with the balance codes, Tx IL and Rx NF of the ratio record."""
    sys.path.insert(0, ROOT)
    from tester import records

    try:
        rows = records.read(path, ("n2", "n1", "k", "r_code", "c_code", "leakage_db", "il_db", "nf_db"))
    except records.RecordError as error:
        raise DatasheetError(str(error)) from None
    by_n2 = {int(row["n2"]): row for row in rows}
    lines = ["| KCODE | n1 | n2 | Design k | Balance code (R, C) | TX to RXOUT after balance (dB) | Tx IL (dB) | Rx NF (dB) |",
             "|---|---|---|---|---|---|---|---|"]
    for kcode in range(16):
        n2 = max(kcode, 1)
        n1 = 16 - n2
        k = (13 + n2) / (29 - n2)
        row = by_n2.get(n2)
        if row is None:
            raise DatasheetError(f"{path} has no row for n2 = {n2}")
        if int(row["n1"]) != n1 or abs(row["k"] - k) > 1e-3:
            raise DatasheetError(f"{path}: n2 = {n2} gives n1 {row['n1']:g} and k {row['k']:g}, not {n1} and {k:.3f}")
        lines.append(f"| {kcode} | {n1} | {n2} | {k:.3f} | {int(row['r_code'])}, {int(row['c_code'])} | "
                     f"{row['leakage_db']:.1f} | {row['il_db']:.2f} | {row['nf_db']:.2f} |")
    return lines


def temperature_table(path):
    sys.path.insert(0, ROOT)
    from tester import records

    try:
        rows = records.read(path, ("case", "temp_c", "r_code", "c_code", "iso_held_db", "iso_best_db"))
    except records.RecordError as error:
        raise DatasheetError(str(error)) from None
    cases = list(dict.fromkeys(row["case"] for row in rows))
    temperatures = sorted({row["temp_c"] for row in rows})
    table = {(row["case"], row["temp_c"]): row for row in rows}
    codes = {}
    for row in rows:
        if codes.setdefault(row["case"], (row["r_code"], row["c_code"])) != (row["r_code"], row["c_code"]):
            raise DatasheetError(f"{path}: {row['case']} is not held at one code")
    lines = ["| Temperature | " + " | ".join(cases) + " |", "|---" * (len(cases) + 1) + "|"]
    lines.append("| Held code (R, C) | " + " | ".join(f"{int(codes[case][0])}, {int(codes[case][1])}" for case in cases) + " |")
    for temperature in temperatures:
        cells = []
        for case in cases:
            if (case, temperature) not in table:
                raise DatasheetError(f"{path} has no {case} at {temperature:g} C")
            row = table[(case, temperature)]
            cells.append(f"{row['iso_held_db']:.1f} ({row['iso_best_db']:.1f})")
        lines.append(f"| {temperature:g} C | " + " | ".join(cells) + " |")
    return lines


# writing

def replace_section(text, name, lines):
    begin, end = BEGIN.format(name=name), END.format(name=name)
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"the datasheet must hold exactly one {name} section")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's results and area tables from a sign-off report")
    parser.add_argument("--report", default="build/signoff/mazbal/report.json")
    parser.add_argument("--bridge-report", default="build/signoff/mazbal_bridge/report.json")
    parser.add_argument("--config", default="signoff/mazbal.toml")
    parser.add_argument("--temperature", default="doc/temperature.csv")
    parser.add_argument("--ratio", default="doc/ratio_tt.csv")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--readme", default="README.md")
    options = parser.parse_args(argv)
    os.chdir(ROOT)
    try:
        results, report = results_table(options.report, options.config)
        run = run_name(options.report, report)
        results = [f"Figures from the {run}.", ""] + results
        area, drawn_sum, ratio = area_table(options.report, options.bridge_report)
        area += ["", f"The drawn bridge is {ratio:.1f} times its own device sum ({drawn_sum:,.0f} um2)."]
        with open(options.datasheet) as handle:
            text = handle.read()
        text = replace_section(text, "results", results)
        text = replace_section(text, "area", area)
        text = replace_section(text, "codes", code_map(options.report))
        text = replace_section(text, "temperature", temperature_table(options.temperature))
        text = replace_section(text, "ratio", ratio_table(options.ratio))
        with open(options.readme) as handle:
            readme = replace_section(handle.read(), "results", results)
        with open(options.datasheet, "w") as handle:
            handle.write(text)
        with open(options.readme, "w") as handle:
            handle.write(readme)
    except (DatasheetError, OSError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    print(f"{options.datasheet} and {options.readme}: results from {options.report}, {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
