#!/usr/bin/env python3
"""Bridge, R bank and C bank legs from the switch model of size_switch.py."""

import argparse
import re
import sys
from pathlib import Path

from size_switch import (CELLS, FEEDS, FINGER, OMEGA, SETTLE, SWITCH_MODELS, CellError, device, feed_taus, finish,
                         instance_values, mim, mim_side, plate, plate_coefficients, plate_rows, read_cell,
                         switch)

BRIDGE_STEP = 79.5e-15
BRIDGE_LEG_Q = 25.0
BRIDGE_FF = 1.5

# the leg resistance is set on the bank bench for the 94 us step, the off legs' feed loss taking the rest
R_LSB = 94e-6
R_LEG = 8.5e3
R_RON_SHARE = 0.25
# 0.25 rather than 0.1 makes the mims and their plates smaller and the feeds longer for the same settling, which
# lowers both floors; an on leg's susceptance grows with it and takes some of that back at the high r codes
R_REACTANCE = 0.25
R_POLY_WIDTH = 0.4
# an off leg loses about its mim over the feed time constant, so the r feeds settle slower
R_SETTLE = 8e-9
POLY_SHEET = 48.2

# 11.3 rather than 12.6 fF scales the off legs and their floor down with the step, the top staying above 1.85 pF
C_LSB = 11.3e-15
C_LEG_Q = 5.4
# long fingers keep the p-wells small, and 10 um keeps every group but the single finger in one model bin
C_FINGER = 10.0
C_FEED_CAP = 67e3

# carry and bench trims, drawn value and reason
TRIMS = {
    ("bridge", "fixed"): (23.0, "the widest ratio whose k = 0.5 and 2 trims and rx noise figure hold at every corner"),
    ("rbank", "poly"): (45.0, "trimmed on the bank bench to the 94 us lsb"),
    ("rbank", 0): (3.0, "the narrow single finger loses step to its threshold shift"),
    ("rbank", 1): (4.6, "the narrow single finger loses step to its threshold shift"),
    ("rbank", 7): (245.5, "carry into bit 7 through the drivers"),
    ("cbank", 0): (5.67, "the single finger keeps its step"),
}

# carry trims on the bank bench. A small group loses more of its step to the fixed parasitics of its off
# switch (minimum feed-forward mims, plate fringe), so its poly is shorter or its mims larger.
CARRY_REASON = "major carries within a quarter of an lsb at tt on the bank bench"
POLY_TRIMS = {0: 36.86, 1: 41.63, 2: 43.53, 3: 44.3, 4: 44.7, 6: 45.3, 7: 44.7}
MIM_TRIMS = {("cbank", 0): 3.72, ("cbank", 1): 5.21, ("cbank", 2): 7.2}

# fixed parts drawn as dc paths or minimum devices, width and length
FIXED = {
    "rbank": (0.4, 400.0, "dc path only, kept weak because the off legs' bias feeds already give about 2 ms"),
    "cbank": (1.0, 1.0, "minimum mim, the off legs set the floor"),
}

# Feed lengths were scaled to a third of the 15 ns sizing rather than resized, so these sizes are kept as drawn.
# Short feeds scaled that way keep their head resistance and settle in up to 8.5 ns; the script prints the 5 ns
# sizes beside them.
CARRIED_REASON = "kept from the sizing before the retune"
CARRIED = {
    ("bridge", 0): {"lb": 3.33, "ldn": 12.94},
    ("bridge", 1): {"lsd": 7.77, "lg": 12.37, "lb": 3.33, "ldn": 6.55},
    ("bridge", 2): {"lsd": 3.72, "lg": 6.02, "lb": 3.0, "ldn": 3.18},
    ("bridge", 3): {"wsd": 0.35, "lsd": 1.7, "lg": 2.85, "wb": 0.35, "lb": 1.34, "wdn": 0.35, "ldn": 1.43},
}


def group_ff(unit_side, bit, unit_cap=None):
    """Feed-forward mim side for a group, never below the 1 um minimum."""
    cap = (unit_cap if unit_cap else mim(unit_side)) * 2 ** bit
    return round(max(1.0, mim_side(cap)), 2)


def transfer(side, shunt, coff, on):
    """Through capacitance of a mim-switch-mim leg with a shunt to ground on each channel end."""
    if on:
        return side * side / (2 * side + 2 * shunt)
    inner = side + shunt
    # series chain side | shunt | coff | shunt | side, through term of the pi network
    return side * coff * side / (inner * inner + 2 * inner * coff) if coff else 0.0


def shunt(dev, width, cff):
    # junction to the grounded well stack plus half the overlap to the floating gate
    return dev["cj_off_um"] * width + dev["cgg_off_um"] * width / 4 + cff / 2


def group(dev, bank, bit, width, side_cap, ff_side, instances, cap_limit=None, settle=SETTLE, finger=FINGER):
    trim = TRIMS.get((bank, bit))
    drawn = trim[0] if trim else width
    sized = switch(dev, drawn, side_cap, ff_side, settle=settle, cap_limit=cap_limit, finger=finger)
    expected = instance_values(sized)
    source = {"w": f"trimmed ({trim[1]}) to" if trim else "computed"}
    for key, value in CARRIED.get((bank, bit), {}).items():
        expected[key] = value
        source[key] = f"listed ({CARRIED_REASON})"
    return {
        "bank": bank,
        "bit": bit,
        "computed": width,
        "trim": trim,
        "sized": sized,
        "expected": expected,
        "source": source,
        "instances": instances,
        "taus": feed_taus(dev, expected, side_cap),
    }


def bridge(dev):
    side = 190e-15
    for _ in range(40):
        on_q_step = side / 2
        width = 2 * dev["ron_um"] * OMEGA * on_q_step * BRIDGE_LEG_Q
        sized = switch(dev, width, side, BRIDGE_FF)
        load = shunt(dev, width, sized["cff"])
        step = transfer(side, load, 0, True) - transfer(side, load, sized["coff"] + sized["cff"] / 4, False)
        side *= (BRIDGE_STEP / step) ** 0.5
    off = transfer(side, load, sized["coff"] + sized["cff"] / 4, False)
    fixed = 13 * BRIDGE_STEP - 15 * off
    unit = round(width)
    groups = [group(dev, "bridge", bit, unit * 2 ** bit, side * 2 ** bit, group_ff(BRIDGE_FF, bit),
                    [f"xs1{bit}", f"xs2{bit}"]) for bit in range(4)]
    lines = [f"bridge unit: mim {side * 1e15:.1f} fF (side {mim_side(side):.2f} um), step {step * 1e15:.1f} fF, "
             f"off leg {off * 1e15:.2f} fF, switch {width:.1f} um, fixed {fixed * 1e15:.0f} fF "
             f"(side {mim_side(fixed):.2f} um) before the wire load"]
    devices = [
        ("unit mim", None, r"xc\d\d[ab]\d+$", {"w": mim_side(side), "l": mim_side(side)}, {}),
        ("fixed mim", None, r"xc\df$", {"w": mim_side(fixed), "l": mim_side(fixed)}, {}),
    ]
    trim = TRIMS[("bridge", "fixed")]
    devices[1] = devices[1][:3] + ({"w": trim[0], "l": trim[0]}, {"w": f"trimmed ({trim[1]}) to",
                                                                    "l": f"trimmed ({trim[1]}) to"})
    return {"cell": "mazbal_bridge.sp", "lines": lines, "groups": groups, "devices": devices}


def rbank(dev):
    ron = R_RON_SHARE * R_LEG
    width = round(2 * dev["ron_um"] / ron, 2)
    poly = R_LEG - ron
    poly_length = poly / POLY_SHEET * R_POLY_WIDTH
    side = 2 / (OMEGA * R_REACTANCE * R_LEG)
    leg = complex(R_LEG, -2 / (OMEGA * side))
    lines = [f"r bank unit: leg {R_LEG / 1e3:.1f} kohm ({1e6 * R_LEG / abs(leg) ** 2:.0f} us on, "
             f"lsb {R_LSB * 1e6:.0f} us after the off-leg loss), switch ron {ron:.0f} ohm = w {width:g} um, "
             f"poly {poly:.0f} ohm = w {R_POLY_WIDTH:g} l {poly_length:.2f} um, "
             f"mim {side * 1e15:.1f} fF a unit"]
    sides = group_mims("rbank", side, 8)
    # the node-side mim is cap_mim_m3_2, and the feeds charge its metal-4 plate through the polys
    metal4 = plate_coefficients("mazbal_plate_m4")
    groups = [group(dev, "rbank", bit, round(width * 2 ** bit, 2), mim(sides[bit][0]) + plate(sides[bit][0], sides[bit][0], metal4),
                    group_ff(1.0, bit, 0.1e-15 * width), [f"xs{bit}"], settle=R_SETTLE) for bit in range(8)]
    trim = TRIMS[("rbank", "poly")]
    fixed = FIXED["rbank"]
    polys = [(f"bit {bit} poly", "mazbal_rbank", rf"xr{bit}_\d+$", {"w": R_POLY_WIDTH, "l": POLY_TRIMS.get(bit, trim[0])},
              {"l": f"trimmed ({CARRY_REASON if bit in POLY_TRIMS else trim[1]}) to"}) for bit in range(8)]
    devices = mim_devices("mazbal_rbank", sides) + polys + [
        ("fixed poly", "mazbal_rbank", r"xrf$", {"w": fixed[0], "l": fixed[1]},
         {"w": f"listed ({fixed[2]})", "l": f"listed ({fixed[2]})"}),
    ]
    return {"cell": "mazbal_rbank.sp", "lines": lines, "groups": groups, "devices": devices}


def group_mims(bank, unit, bits):
    """Side and source of each bit group's single mim, one per side of the switch."""
    sides = []
    for bit in range(bits):
        if (bank, bit) in MIM_TRIMS:
            sides.append((MIM_TRIMS[(bank, bit)], f"trimmed ({CARRY_REASON}) to"))
        else:
            sides.append((round(mim_side(unit * 2 ** bit), 2), "computed"))
    return sides


def mim_devices(subckt, sides):
    return [(f"bit {bit} mim", subckt, rf"xc[ab]{bit}$", {"w": side, "l": side},
             {} if source == "computed" else {"w": source, "l": source}) for bit, (side, source) in enumerate(sides)]


def cbank(dev):
    side = 2 * C_LSB
    for _ in range(40):
        ron = 1 / (C_LEG_Q * OMEGA * side / 2)
        width = 2 * dev["ron_um"] / ron
        cff = mim(1.0)
        load = shunt(dev, width, cff)
        on = transfer(side, load, 0, True)
        off = transfer(side, load, dev["coff_um"] * width / 2 + cff / 4, False)
        side *= (C_LSB / (on - off)) ** 0.5
    width = round(width, 2)
    lines = [f"c bank unit: mim {side * 1e15:.1f} fF (side {mim_side(side):.2f} um), on {on * 1e15:.1f} fF, "
             f"off {off * 1e15:.2f} fF, leg q {C_LEG_Q:g} from ron {ron:.0f} ohm = w {width:g} um"]
    sides = group_mims("cbank", side, 7)
    groups = [group(dev, "cbank", bit, round(width * 2 ** bit, 2), mim(sides[bit][0]) + plate(sides[bit][0], sides[bit][0]),
                    group_ff(1.0, bit, 0.1e-15 * width), [f"xs{bit}"], cap_limit=C_FEED_CAP, settle=R_SETTLE, finger=C_FINGER)
              for bit in range(7)]
    fixed = FIXED["cbank"]
    devices = mim_devices("mazbal_cbank", sides) + [
        ("fixed mim", "mazbal_cbank", r"xcf$", {"w": fixed[0], "l": fixed[1]},
         {"w": f"listed ({fixed[2]})", "l": f"listed ({fixed[2]})"}),
    ]
    return {"cell": "mazbal_cbank.sp", "lines": lines, "groups": groups, "devices": devices}


def designs(dev):
    return {"bridge": bridge(dev), "rbank": rbank(dev), "cbank": cbank(dev)}


def show(design):
    for line in design["lines"]:
        print(line)
    for item in design["devices"]:
        label, _, _, expected, source = item
        notes = "".join(f" ({source[key].split(' (', 1)[1].rsplit(')', 1)[0]})" for key in ("l",) if key in source)
        print(f"  {label}: w {expected['w']:.2f} l {expected['l']:.2f} um{notes}")
    for entry in design["groups"]:
        expected = entry["expected"]
        sized = entry["sized"]
        width = f"w {expected['w']:g} um"
        if entry["trim"]:
            width += f" (trim from {entry['computed']:g}, {entry['trim'][1]})"
        print(f"  {entry['bank']} group {entry['bit']}: {width}, nf {expected['nf']}, wff {expected['wff']:g} um, "
              f"ron {sized['ron']:.1f} ohm, coff {sized['coff'] * 1e15:.2f} fF")
        drawn = ", ".join(f"{name} {expected['w' + key]:g}x{expected['l' + key]:g} "
                          f"{entry['taus'][name] * 1e9:.1f} ns" for name, key in FEEDS.items())
        print(f"    feeds: {drawn}")
        carried = [key for key in entry["source"] if key != "w" and entry["source"][key] != "computed"]
        if carried:
            fresh = instance_values(sized)
            listed = ", ".join(f"{key} {fresh[key]:g}" for key in carried)
            print(f"    {CARRIED_REASON}: {', '.join(carried)} (for {entry['sized']['w']:g} um at 5 ns: {listed})")


def check_banks(dev, cells):
    rows = []
    switch_count = device_count = 0
    for design in designs(dev).values():
        items = read_cell(Path(cells) / design["cell"])
        found = {item["name"]: item for item in items if item["model"] in SWITCH_MODELS}
        for entry in design["groups"]:
            for name in entry["instances"]:
                if name not in found:
                    raise CellError(f"{design['cell']}: switch instance {name} not found")
                item = found[name]
                switch_count += 1
                rows.append((f"{item['where']} {name}", "w", item["params"]["w"], entry["expected"]["w"],
                             entry["source"]["w"]))
        for label, subckt, pattern, expected, source in design["devices"]:
            matches = [item for item in items if item["subckt"] == subckt or subckt is None]
            matches = [item for item in matches if re.match(pattern, item["name"]) and item["model"] not in SWITCH_MODELS]
            if not matches:
                raise CellError(f"{design['cell']}: no {label} found")
            for item in matches:
                device_count += 1
                for key in ("w", "l"):
                    if key not in item["params"]:
                        raise CellError(f"{item['where']}: {label} {item['name']} has no {key}")
                    rows.append((f"{item['where']} {item['name']}", f"{label} {key}", item["params"][key],
                                 expected[key], source.get(key, "computed")))
    return rows, f"{switch_count} switch widths and {device_count} unit and fixed mims and polys in 3 cells"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vddh", type=float, default=3.3)
    parser.add_argument("--check", action="store_true", help="compare the bank cells with the sizing")
    parser.add_argument("--cells", default=str(CELLS), help="cells folder to read with --check")
    args = parser.parse_args()
    dev = device(args.corner, args.vddh)

    if args.check:
        try:
            rows, summary = check_banks(dev, args.cells)
            plates, plate_summary = plate_rows(args.cells)
            rows += plates
            summary += f", {plate_summary}"
        except CellError as error:
            print(f"size_banks check failed: {error}", file=sys.stderr)
            return 1
        return finish("size_banks", rows, summary)

    for design in designs(dev).values():
        show(design)
    return 0


if __name__ == "__main__":
    sys.exit(main())
