#!/usr/bin/env python3
"""Bank switch sizing from the g5v0d10v5 tables in build/gmid (run sweep_g5v0d10v5.py first)."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
FREQUENCY = 2.45e9
OMEGA = 2 * math.pi * FREQUENCY
SETTLE = 5e-9
FINGER = 4.9
TOLERANCE = 0.05

# long feeds load their node with substrate capacitance, so faster settling is taken instead
FEED_LIMIT = 67e3
# a longer body feed lets the kit's g5v0d10v5 settle in a false operating point with the body near 0.5 V
BODY_LENGTH = 10.0

# kit constants read off the model files
MIM_PER_UM2 = 2.0e-15
MIM_DW = 0.15
HIGH_PO_SHEET = 325.0
HIGH_PO_HEAD = 345.8
# well junctions at 3.3 V reverse, per um2 of drawn area with perimeter, from an ac probe
PW2DN_PER_UM2 = 0.30e-15
PS2DN_PER_UM2 = 0.25e-15

# each kit mim and the subcircuit that carries its bottom plate
PLATE_MODELS = {"sky130_fd_pr__cap_mim_m3_1": "mazbal_plate", "sky130_fd_pr__cap_mim_m3_2": "mazbal_plate_m4"}
GROUNDS = ("vss", "0")
# cells that stay schematic, whose mims carry their bottom plates as mazbal_plate instances
PLATE_CELLS = ("mazbal_rbank.sp", "mazbal_cbank.sp", "mazbal_lna.sp", "mazbal_detector.sp", "mazbal_core.sp")

FEEDS = {"sd": "sd", "gate": "g", "body": "b", "dnw": "dn"}
SWITCH_PARAMS = ["w", "nf", "wff"] + [f"{prefix}{key}" for key in FEEDS.values() for prefix in ("w", "l")]
# the bridge is drawn, so its switches leave their well junctions to the extracted layout
SWITCH_MODELS = ("mazbal_switch", "mazbal_switch_drawn")


class CellError(Exception):
    pass


def table(corner, sweep):
    path = ROOT / "build" / "gmid" / f"g5v0d10v5_{corner}_{sweep}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run sizing/sweep_g5v0d10v5.py --corner {corner}")
    with open(path) as handle:
        width = float(handle.readline().split(",")[0].split("=")[1])
        names = handle.readline().strip().split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=2)
    return width, {name: data[:, i] for i, name in enumerate(names)}


def device(corner, vddh):
    width, on = table(corner, "on")
    _, off = table(corner, "off")
    ron_um = 0.05 / np.interp(vddh, on["v"], on["id"]) * width
    cgg_on_um = np.interp(vddh, on["v"], on["cgg"]) / width
    cgg_off_um = np.interp(vddh, off["v"], off["cgg"]) / width
    cj_off_um = np.interp(vddh, off["v"], off["capbd"]) / width
    cj_zero_um = np.interp(0.0, off["v"], off["capbd"]) / width
    return {
        "ron_um": float(ron_um),
        "cgg_on_um": float(cgg_on_um),
        "cgg_off_um": float(cgg_off_um),
        "cj_off_um": float(cj_off_um),
        "cj_zero_um": float(cj_zero_um),
        # gate and body float at rf, so each device's off capacitance is half its overlap plus half its junction
        "coff_um": float(cgg_off_um / 4 + cj_off_um / 2),
    }


def mim(side):
    return MIM_PER_UM2 * (side + MIM_DW) ** 2


def mim_side(capacitance):
    return math.sqrt(capacitance / MIM_PER_UM2) - MIM_DW


def plate_coefficients(name="mazbal_plate", path=CELLS / "mazbal_switch.sp"):
    """Area, fringe and margin of a mim bottom plate, as the plate subcircuit in the switch cell gives them."""
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(f".subckt {name} "):
            values = dict(re.findall(r"(\w+)=(\S+)", line))
            try:
                return {key: float(values[key]) for key in ("area", "fringe", "margin")}
            except (KeyError, ValueError):
                raise CellError(f"{path}: garbled {name} line") from None
    raise CellError(f"{path}: no {name} subcircuit")


def plate(w, l, coefficients=None):
    """Bottom-plate capacitance of a w by l capm, F."""
    c = coefficients or plate_coefficients()
    w, l = w + 2 * c["margin"], l + 2 * c["margin"]
    return c["area"] * w * l + c["fringe"] * 2 * (w + l)


def high_po(resistance, width=0.35):
    """Width and length of a res_high_po for a resistance, widening it when the head would dominate."""
    while True:
        head = HIGH_PO_HEAD / (width + 0.1558)
        length = (resistance - head) * width / HIGH_PO_SHEET - 0.247
        if length >= 2.0 or width > 20:
            return round(width, 2), round(max(length, 0.5), 2)
        width *= 1.5


def high_po_resistance(width, length):
    return HIGH_PO_HEAD / (width + 0.1558) + HIGH_PO_SHEET * (length + 0.247) / width


def well(width, fingers):
    well_x = 2 * (fingers * 1.08 + 0.58) + 2.0
    well_y = width / fingers + 2.0
    return well_x * well_y, (well_x + 3.0) * (well_y + 3.0)


def fingers_for(width, finger=FINGER):
    fingers = max(1, round(width / finger))
    if fingers > 1 and fingers % 2:
        fingers += 1
    return fingers


def nodes(dev, width, fingers, side_cap, cff):
    well_area, dnw_area = well(width, fingers)
    junction = dev["cj_zero_um"] * width
    return {
        "sd": side_cap + junction + dev["cgg_off_um"] * width / 2 + cff,
        "gate": dev["cgg_on_um"] * width + 2 * cff,
        "body": 4 * junction + PW2DN_PER_UM2 * well_area,
        "dnw": PW2DN_PER_UM2 * well_area + PS2DN_PER_UM2 * dnw_area,
    }


def switch(dev, width, side_cap, ff_side, settle=SETTLE, cap_limit=None, finger=FINGER):
    """Switch and feed geometry for one binary group; side_cap is the mim load on each channel end."""
    fingers = fingers_for(width, finger)
    cff = mim(ff_side)
    node = nodes(dev, width, fingers, side_cap, cff)
    feeds = {}
    for name, cap in node.items():
        resistance = settle / cap
        if cap_limit and name == "sd":
            resistance = min(resistance, cap_limit)
        if name != "sd":
            resistance = min(resistance, FEED_LIMIT)
        feed_width, feed_length = high_po(resistance)
        if name == "body" and feed_length > BODY_LENGTH:
            feed_length = BODY_LENGTH
            resistance = high_po_resistance(feed_width, feed_length)
        feeds[name] = (resistance, feed_width, feed_length)
    return {
        "w": width,
        "nf": fingers,
        "wff": ff_side,
        "ron": 2 * dev["ron_um"] / width,
        "coff": dev["coff_um"] * width / 2,
        "cff": cff,
        "side_cap": side_cap,
        "node": node,
        "feeds": feeds,
    }


def instance_values(sized):
    values = {"w": sized["w"], "nf": sized["nf"], "wff": sized["wff"]}
    for name, key in FEEDS.items():
        values[f"w{key}"] = sized["feeds"][name][1]
        values[f"l{key}"] = sized["feeds"][name][2]
    return values


def feed_taus(dev, values, side_cap):
    """Time constant of every feed as drawn, from the instance's own geometry."""
    node = nodes(dev, values["w"], int(values["nf"]), side_cap, mim(values["wff"]))
    return {name: high_po_resistance(values[f"w{key}"], values[f"l{key}"]) * node[name]
            for name, key in FEEDS.items()}


def instance_text(values):
    return " ".join(f"{name}={values[name]:g}" for name in SWITCH_PARAMS)


def report(label, sized):
    feeds = sized["feeds"]
    taus = ", ".join(f"{name} {feeds[name][0] / 1e3:.1f}k {feeds[name][0] * sized['node'][name] * 1e9:.1f} ns"
                     for name in feeds)
    print(f"{label}: ron {sized['ron']:.1f} ohm, coff {sized['coff'] * 1e15:.2f} fF, "
          f"ron*coff {sized['ron'] * sized['coff'] * 1e12:.2f} ps, cff {sized['cff'] * 1e15:.2f} fF")
    print(f"  feeds: {taus}")
    print(f"  {instance_text(instance_values(sized))}")


# cell reading

def _number(text, params, where):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1].strip()
        if text in params:
            return params[text]
    try:
        return float(text)
    except ValueError:
        raise CellError(f"{where}: cannot read {text!r} as a size") from None


def read_cell(path):
    """Instances of a cell file as (subckt, name, model, params, line number), .param values resolved."""
    path = Path(path)
    if not path.exists():
        raise CellError(f"{path}: no such cell file")
    params, instances = {}, []
    subckt = None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("$")[0].strip()
        where = f"{path.name}:{number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            subckt = words[1]
            for key, value in re.findall(r"(\w+)=(\S+)", line):
                params[key] = _number(value, params, where)
        elif head == ".ends":
            subckt = None
        elif head == ".param":
            for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                params[key] = _number(value, params, where)
        elif head.startswith("x"):
            positional = [word for word in words if "=" not in word]
            assigned = dict(re.findall(r"(\w+)=(\S+)", line))
            model = positional[-1]
            values = {key: _number(value, params, where) for key, value in assigned.items()
                      if model not in SWITCH_MODELS or key in SWITCH_PARAMS}
            if model in SWITCH_MODELS:
                missing = [key for key in SWITCH_PARAMS if key not in values]
                if len(positional) != 8 or missing:
                    raise CellError(f"{where}: garbled mazbal_switch instance "
                                    f"({'missing ' + ', '.join(missing) if missing else 'wrong port count'})")
            instances.append({"subckt": subckt, "name": words[0], "model": model, "params": values,
                              "nodes": positional[1:-1], "where": where})
    return instances


def plate_rows(cells, names=PLATE_CELLS):
    """Every mim whose bottom plate is not on vss needs its plate (xcNAME, xpNAME) on that node, same size and metal."""
    rows = []
    count = 0
    for name in names:
        items = read_cell(Path(cells) / name)
        plates = {(item["subckt"], item["name"]): item for item in items if item["model"] in PLATE_MODELS.values()}
        for item in items:
            if item["model"] not in PLATE_MODELS or item["nodes"][1] in GROUNDS:
                continue
            if not item["name"].startswith("xc"):
                raise CellError(f"{item['where']}: mim {item['name']} is not named xc..., so its plate cannot be found")
            plate_name = "xp" + item["name"][2:]
            found = plates.get((item["subckt"], plate_name))
            if not found:
                raise CellError(f"{item['where']}: mim {item['name']} has no plate {plate_name} on {item['nodes'][1]}")
            if found["nodes"] != [item["nodes"][1], "vss"]:
                raise CellError(f"{found['where']}: plate {plate_name} sits on {' '.join(found['nodes'])}, "
                                f"its mim's bottom plate is {item['nodes'][1]}")
            if found["model"] != PLATE_MODELS[item["model"]]:
                raise CellError(f"{found['where']}: plate {plate_name} is a {found['model']}, its mim "
                                f"{item['model']} needs {PLATE_MODELS[item['model']]}")
            count += 1
            for key in ("w", "l"):
                rows.append((f"{found['where']} {plate_name}", f"plate {key}", found["params"][key], item["params"][key],
                             f"mim {item['name']}"))
    return rows, f"{count} mim plates in {len(names)} cells"


def switches(path):
    return {item["name"]: item for item in read_cell(path) if item["model"] in SWITCH_MODELS}


def differs(drawn, expected):
    return abs(drawn - expected) > TOLERANCE * abs(expected)


def compare(rows):
    """Rows of (where, quantity, drawn, expected, source); returns the failing rows as messages."""
    failures = []
    for where, quantity, drawn, expected, source in rows:
        if differs(drawn, expected):
            failures.append(f"{where}: {quantity} is {drawn:g}, {source} {expected:g} "
                            f"({100 * (drawn / expected - 1):+.1f} %)")
    return failures


def finish(label, rows, summary):
    failures = compare(rows)
    if failures:
        print(f"{label} check failed, {len(failures)} of {len(rows)} sizes differ by more than "
              f"{100 * TOLERANCE:.0f} %:", file=sys.stderr)
        for failure in failures:
            print(f"  {failure}", file=sys.stderr)
        return 1
    print(f"{label} check passed: {summary}, {len(rows)} sizes within {100 * TOLERANCE:.0f} %")
    return 0


def check_switches(dev, cells):
    from size_banks import designs

    rows = []
    count = 0
    for bank, design in designs(dev).items():
        found = switches(Path(cells) / design["cell"])
        for group in design["groups"]:
            for name in group["instances"]:
                if name not in found:
                    raise CellError(f"{design['cell']}: switch instance {name} not found")
                item = found[name]
                count += 1
                for key in SWITCH_PARAMS[1:]:
                    rows.append((f"{item['where']} {name}", key, item["params"][key], group["expected"][key],
                                 group["source"].get(key, "computed")))
    return rows, f"{count} mazbal_switch instances (nf, wff and the four feeds)"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vddh", type=float, default=3.3)
    parser.add_argument("--width", type=float, default=189.0)
    parser.add_argument("--side", type=float, default=220e-15, help="mim load on each channel end, F")
    parser.add_argument("--check", action="store_true", help="compare the bank cells with the sizing")
    parser.add_argument("--cells", default=str(CELLS), help="cells folder to read with --check")
    args = parser.parse_args()
    dev = device(args.corner, args.vddh)

    if args.check:
        try:
            rows, summary = check_switches(dev, args.cells)
        except CellError as error:
            print(f"size_switch check failed: {error}", file=sys.stderr)
            return 1
        return finish("size_switch", rows, summary)

    print(f"ron*w {dev['ron_um']:.0f} ohm um, coff/w {dev['coff_um'] * 1e15:.3f} fF/um, "
          f"ron*coff {dev['ron_um'] * dev['coff_um'] * 1e12:.2f} ps (intrinsic, per device and per stack)")
    print(f"feeds for {SETTLE * 1e9:g} ns, at most {FEED_LIMIT / 1e3:g} kohm, body feeds at most "
          f"{BODY_LENGTH:g} um of res_high_po")
    report(f"w {args.width:g}", switch(dev, args.width, args.side, 1.5))
    return 0


if __name__ == "__main__":
    sys.exit(main())
