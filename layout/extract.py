#!/usr/bin/env python3
"""The bridge's simulated netlists: Magic's extraction with each device's fingers merged and the
well junctions at the switch's junction capacitance for each corner's process, VDDH and temperature."""

import argparse
import os
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
MAGIC = ROOT / "build" / "extracted" / "mazbal_bridge.spice"
GDS = ROOT / "build" / "gds" / "mazbal_bridge.gds"
OUT = ROOT / "build" / "extracted" / "mazbal_bridge.merged.spice"
CORNER_PATTERN = "build/{corner}/mazbal_bridge.sp"
SWITCH = ROOT / "cells" / "mazbal_switch.sp"
CONFIGURATIONS = [ROOT / "signoff" / "mazbal.limits.toml", *sorted((ROOT / "signoff" / "crossed").glob("*.toml"))]

DNWELL = (64, 18)
NWELL = (64, 20)

# Magic's well capacitance, 120 aF/um2 by area only, for p-well over deep n-well and deep n-well to substrate
MAGIC_WELL = 120e-18

# the diode's temperature law takes ngspice's default tnom; the cards' tref is no ngspice diode parameter
TNOM = 27

# both junctions of every well stand off VDDH: body and substrate at vss, the deep n-well fed from VDDH
REVERSE = "vddh"

# the kit's typical cj, which its sidewall scale factors divide by
TYPICAL_CJ = {"sw_pw_dnw_cj": 3.824e-4, "sw_dnw_sub_cj": 7.743e-5}
SIDEWALL = {"sw_pw_dnw_cj": "sw_func_pw_dnw_cj", "sw_dnw_sub_cj": "sw_func_dnw_sub_cj"}

# the tester's tools and the typical netlist use tt's junctions
TYPICAL_CORNER = "tt"


class ExtractError(Exception):
    pass


def junction_models(text):
    """{card name: {parameter: value text}} for the switch's mazbal_pw2dn and mazbal_ps2dn."""
    cards, taking = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".model" and words[1] in ("mazbal_pw2dn", "mazbal_ps2dn"):
            taking = words[1]
            cards[taking] = {}
            words = words[3:]
        elif taking and line.startswith("+"):
            words = words[1:]
        else:
            taking = None
            continue
        for word in words:
            if "=" not in word:
                raise ExtractError(f"cannot read '{word}' in the {taking} card")
            name, value = word.split("=", 1)
            cards[taking][name.lower()] = value.strip("{}")
    if sorted(cards) != ["mazbal_ps2dn", "mazbal_pw2dn"]:
        raise ExtractError("the switch netlist lacks the mazbal_pw2dn or mazbal_ps2dn model card")
    for name, card in cards.items():
        missing = {"cj", "mj", "pb", "cta", "tpb", "cjsw", "mjsw", "php", "ctp", "tphp"} - set(card)
        if missing:
            raise ExtractError(f"{name} lacks " + ", ".join(sorted(missing)))
    return cards


def junction(card, area_um2, perimeter_um):
    """The junction's capacitance at its VDDH reverse bias, as an expression of the corner and temperature."""
    delta = f"(temper-{TNOM})"
    bottom = (f"{area_um2:.6g}*({card['cj']})*(1+{card['cta']}*{delta})"
              f"*(1+{REVERSE}/({card['pb']}-{card['tpb']}*{delta}))^(-{card['mj']})")
    side = (f"{perimeter_um:.6g}*({card['cjsw']})*(1+{card['ctp']}*{delta})"
            f"*(1+{REVERSE}/({card['php']}-{card['tphp']}*{delta}))^(-{card['mjsw']})")
    return f"{{{bottom}+{side}}}"


def evaluate(expression, values):
    """A junction expression's value for a corner's cj, sidewall scales, temper and vddh."""
    body = expression.strip("{}")
    if not re.fullmatch(r"[-+*/^().0-9eE_a-z ]+", body):
        raise ExtractError(f"cannot evaluate '{expression}'")
    try:
        return float(eval(body.replace("^", "**"), {"__builtins__": {}}, dict(values)))
    except (NameError, SyntaxError, ZeroDivisionError) as error:
        raise ExtractError(f"cannot evaluate '{expression}': {error}") from None


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"


def kit_junctions(text, process):
    """The well cj of a process from the kit's parameters_fet file, at corner_factor 1 and no process sampling
    (MC_PR_SWITCH 0, as the model header sets), with their sidewall scales."""
    values = {}
    for name, scale in SIDEWALL.items():
        found = re.findall(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
                           text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise ExtractError(f"the kit's {process} parameters set {name} {len(found)} times in a form not read here")
        base, spread = (float(value) for value in found[0])
        values[name] = base + spread
        values[scale] = values[name] / TYPICAL_CJ[name]
    return values


def corner_table(paths=None):
    """{corner name: (process, temperature, VDDH)} of the locked corners and those of the crossed configurations."""
    table = {}
    for path in paths or CONFIGURATIONS:
        try:
            with open(path, "rb") as handle:
                corners = tomllib.load(handle).get("corner", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ExtractError(f"cannot read {path}: {error}") from None
        for corner in corners:
            try:
                entry = (corner["process"], float(corner["temp"]), float(corner["params"]["vddh"]))
            except (KeyError, TypeError, ValueError):
                raise ExtractError(f"corner {corner.get('name')} in {path} lacks its process, temp or vddh") from None
            if table.get(corner["name"], entry) != entry:
                raise ExtractError(f"corner {corner['name']} differs between configurations")
            table[corner["name"]] = entry
    if TYPICAL_CORNER not in table:
        raise ExtractError(f"no corner {TYPICAL_CORNER} among {', '.join(table) or 'none'}")
    return table


def corner_values(process, temperature, vddh, folder=None):
    """Every name a junction expression uses, for one corner."""
    path = (folder or kit_folder()) / "continuous" / f"parameters_fet_{process}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractError(f"kit parameters for process {process} not found: {error}") from None
    return dict(kit_junctions(text, process), temper=temperature, vddh=vddh)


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


def merge(text, well_sizes, cards, setting=None):
    """Merged netlist text and a summary of what changed; the junctions are numbers at a corner's setting (corner_values), or
    expressions of the corner, VDDH and temperature without them."""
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
    summary, junctions = [], []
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
        before = (caps[body_pair], caps[substrate])
        caps[body_pair] -= MAGIC_WELL * pwell_area
        caps[substrate] -= MAGIC_WELL * deep_area
        if min(caps[body_pair], caps[substrate]) < -1e-18:
            raise ExtractError(f"{name}: Magic's well capacitance is below its area's share")
        body = next(net for net in body_pair if net != name)
        n = len(summary)
        pw = junction(cards["mazbal_pw2dn"], pwell_area, pwell_side)
        ps = junction(cards["mazbal_ps2dn"], deep_area, deep_side)
        if setting is not None:
            pw, ps = f"{evaluate(pw, setting):.6g}", f"{evaluate(ps, setting):.6g}"
        junctions.append(f"Cpw{n} {body} {name} {pw}")
        junctions.append(f"Csub{n} vss {name} {ps}")
        summary.append((body, before, (caps[body_pair], caps[substrate])))
    if len(summary) != len(well_sizes) or not summary:
        raise ExtractError("not every deep n-well was found")

    wires = [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(caps.items()))
             if a != b and farads > 1e-18]
    body = [line for line in head if not line.lower().startswith(".subckt")]
    subckt = next(line for line in head if line.lower().startswith(".subckt"))
    text = "\n".join(["* mazbal_bridge, Magic's extraction with merged fingers and the switch's well junctions (layout/extract.py)",
                      *body[1:], subckt, *merged, *others, *wires, *junctions, ".ends mazbal_bridge", ""])
    return text, len(sum(devices.values(), [])), len(merged), summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--magic", type=Path, default=MAGIC)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--switch", type=Path, default=SWITCH)
    args = parser.parse_args()
    try:
        cards = junction_models(args.switch.read_text())
        sizes = wells(args.gds)
        magic = args.magic.read_text()
        written = {}
        for corner, (process, temperature, vddh) in corner_table().items():
            written[corner] = merge(magic, sizes, cards, corner_values(process, temperature, vddh))
    except (ExtractError, OSError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1

    for corner, (text, fingers, devices, summary) in written.items():
        path = ROOT / CORNER_PATTERN.format(corner=corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        junctions = [line.split()[-1] for line in text.splitlines() if line.startswith(("Cpw", "Csub"))]
        print(f"wrote {path.relative_to(ROOT)}: well junctions {sum(map(float, junctions)) * 1e12:.3f} pF in all")
    text, fingers, devices, summary = written[TYPICAL_CORNER]
    args.out.write_text(text)
    print(f"wrote {args.out}: {fingers} fingers as {devices} devices, the junctions at {TYPICAL_CORNER}")
    for body, (pw_before, ps_before), (pw, ps) in summary:
        print(f"  {body}: wiring beside the well junctions, p-well to deep n-well {pw_before * 1e15:.0f} -> "
              f"{pw * 1e15:.0f} fF, deep n-well to vss {ps_before * 1e15:.0f} -> {ps * 1e15:.0f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
