#!/usr/bin/env python3
"""The bridge's simulated netlist: Magic's extraction with each device's fingers merged and the
well junctions at the kit's capacitance."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
MAGIC = ROOT / "build" / "extracted" / "mazbal_bridge.spice"
GDS = ROOT / "build" / "gds" / "mazbal_bridge.gds"
OUT = ROOT / "build" / "extracted" / "mazbal_bridge.merged.spice"

DNWELL = (64, 18)
NWELL = (64, 20)

# Magic's well capacitance, 120 aF/um2 by area only, for p-well over deep n-well and deep n-well to substrate
MAGIC_WELL = 120e-18

# the kit's pw2dn and ps2dn at tt (cj, mj, pb, cjsw, mjsw, php), as the model cards in cells/mazbal_switch.sp,
# taken at the typical VDDH across both junctions
JUNCTIONS = {
    "pw2dn": (3.824e-4, 0.33982, 0.58758, 3.743e-10, 0.23357, 0.5348),
    "ps2dn": (7.743e-5, 0.49, 0.5348, 8.1664e-10, 0.20024, 0.5348),
}
REVERSE = 3.3


class ExtractError(Exception):
    pass


def junction(kind, area_um2, perimeter_um, reverse=REVERSE):
    cj, mj, pb, cjsw, mjsw, php = JUNCTIONS[kind]
    area = cj * (1 + reverse / pb) ** -mj * area_um2 * 1e-12
    side = cjsw * (1 + reverse / php) ** -mjsw * perimeter_um * 1e-6
    return area + side


def wells(gds):
    """{lower left corner of each deep n-well: (its area, perimeter, its p-well's area, perimeter)} in um."""
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    if len(tops) != 1:
        raise ExtractError(f"{gds} has {len(tops)} top cells")
    flat = tops[0].copy("flat").flatten()
    deep = gdstk.boolean([p for p in flat.polygons if (p.layer, p.datatype) == DNWELL], [], "or")
    nwell = [p for p in flat.polygons if (p.layer, p.datatype) == NWELL]
    found = {}
    for polygon in deep:
        (x0, y0), _ = polygon.bounding_box()
        isolated = gdstk.boolean([polygon], nwell, "not")
        if len(isolated) != 1:
            raise ExtractError(f"the deep n-well at ({x0:g}, {y0:g}) holds {len(isolated)} p-wells")
        inner = isolated[0]
        found[(round(x0, 2), round(y0, 2))] = (polygon.area(), polygon.perimeter(), inner.area(), inner.perimeter())
    return found


def _value(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", word)
    if not match:
        raise ExtractError(f"cannot read '{word}'")
    scales = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if match.group(2).lower() not in scales:
        raise ExtractError(f"cannot read '{word}'")
    return float(match.group(1)) * scales[match.group(2).lower()]


def merge(text, well_sizes):
    """Merged netlist text and a summary of what changed."""
    lines = text.splitlines()
    head = [line for line in lines if line.startswith("*") or line.lower().startswith((".subckt", ".global"))]
    if not any(line.lower().startswith(".subckt mazbal_bridge ") for line in head):
        raise ExtractError("the extraction holds no .subckt mazbal_bridge")
    devices, others, caps = defaultdict(list), [], defaultdict(float)
    for line in lines:
        words = line.split()
        if not words or line.startswith("*") or words[0].startswith("."):
            continue
        if words[0][0] in "Xx" and words[-1].startswith(("l=", "w=", "ad=")) or "nfet_" in line:
            nets = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if nets[-1].startswith("sky130_fd_pr__nfet") and len(nets) == 5:
                drain, gate, source, body, model = nets
                key = (model, values["l"], gate, body, tuple(sorted((drain, source))))
                devices[key].append((drain, {name: _value(values[name]) for name in ("w", "ad", "as", "pd", "ps")}))
                continue
            others.append(line)
        elif words[0][0] in "Cc" and len(words) == 4:
            a, b = sorted(words[1:3])
            caps[(a, b)] += _value(words[3])
        else:
            others.append(line)

    merged = []
    for n, ((model, length, gate, body, (one, two)), fingers) in enumerate(sorted(devices.items())):
        total = defaultdict(float)
        for drain, sizes in fingers:
            flip = drain != one
            total["w"] += sizes["w"]
            total["ad"] += sizes["as" if flip else "ad"]
            total["as"] += sizes["ad" if flip else "as"]
            total["pd"] += sizes["ps" if flip else "pd"]
            total["ps"] += sizes["pd" if flip else "ps"]
        merged.append(f"Xm{n} {one} {gate} {two} {body} {model} w={total['w']:.6g} l={length} nf={len(fingers)} "
                      f"ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")

    # each deep n-well net is named by its lower left corner; its p-well is the body net it couples most to
    summary = []
    for corner, (deep_area, deep_side, pwell_area, pwell_side) in sorted(well_sizes.items()):
        name = "well_{}_{}_dw".format(*(f"{v:.2f}".rstrip("0").rstrip(".").replace("-", "n").replace(".", "_") for v in corner))
        pairs = [pair for pair in caps if name in pair]
        if not pairs:
            raise ExtractError(f"no deep n-well net {name} in the extraction")
        substrate = tuple(sorted((name, "vss")))
        bodies = [pair for pair in pairs if pair != substrate and any(net.endswith("_body") for net in pair)]
        if substrate not in caps or not bodies:
            raise ExtractError(f"{name} has no capacitance to vss or to a body net")
        body_pair = max(bodies, key=lambda pair: caps[pair])
        pw = junction("pw2dn", pwell_area, pwell_side)
        ps = junction("ps2dn", deep_area, deep_side)
        before = (caps[body_pair], caps[substrate])
        caps[body_pair] += pw - MAGIC_WELL * pwell_area
        caps[substrate] += ps - MAGIC_WELL * deep_area
        if min(caps[body_pair], caps[substrate]) <= 0:
            raise ExtractError(f"{name}: Magic's well capacitance is below its area's share")
        body = next(net for net in body_pair if net != name)
        summary.append((body, before, (caps[body_pair], caps[substrate])))
    if len(summary) != len(well_sizes) or not summary:
        raise ExtractError("not every deep n-well was found")

    wires = [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(caps.items())) if a != b]
    body = [line for line in head if not line.lower().startswith(".subckt")]
    subckt = next(line for line in head if line.lower().startswith(".subckt"))
    text = "\n".join(["* mazbal_bridge, Magic's extraction with merged fingers and the kit's well junctions (layout/extract.py)",
                      *body[1:], subckt, *merged, *others, *wires, ".ends mazbal_bridge", ""])
    return text, len(sum(devices.values(), [])), len(merged), summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--magic", type=Path, default=MAGIC)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args()
    try:
        text, fingers, devices, summary = merge(args.magic.read_text(), wells(args.gds))
    except (ExtractError, OSError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {args.out}: {fingers} fingers as {devices} devices")
    for body, (pw_before, ps_before), (pw, ps) in summary:
        print(f"  {body}: p-well to deep n-well {pw_before * 1e15:.0f} -> {pw * 1e15:.0f} fF, "
              f"deep n-well to vss {ps_before * 1e15:.0f} -> {ps * 1e15:.0f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
