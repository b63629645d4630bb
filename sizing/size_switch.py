#!/usr/bin/env python3
"""Bank switch sizing from the g5v0d10v5 tables in build/gmid (run sweep_g5v0d10v5.py first)."""

import argparse
import math
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 2.45e9
OMEGA = 2 * math.pi * FREQUENCY
SETTLE = 15e-9
FINGER = 4.9
FEED_LIMIT = 200e3

# kit constants read off the model files
MIM_PER_UM2 = 2.0e-15
MIM_DW = 0.15
HIGH_PO_SHEET = 325.0
HIGH_PO_HEAD = 345.8
POLY_SUBSTRATE_PER_UM2 = 0.106e-15
# well junctions at 3.3 V reverse, per um2 of drawn area with perimeter, from an ac probe
PW2DN_PER_UM2 = 0.30e-15
PS2DN_PER_UM2 = 0.25e-15


def table(corner, sweep):
    path = ROOT / "build" / "gmid" / f"g5v0d10v5_{corner}_{sweep}.csv"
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
        "ron_um": ron_um,
        "cgg_on_um": cgg_on_um,
        "cgg_off_um": cgg_off_um,
        "cj_off_um": cj_off_um,
        "cj_zero_um": cj_zero_um,
        # gate and body float at rf, so each device's off capacitance is half its overlap plus half its junction
        "coff_um": cgg_off_um / 4 + cj_off_um / 2,
    }


def mim(side):
    return MIM_PER_UM2 * (side + MIM_DW) ** 2


def mim_side(capacitance):
    return math.sqrt(capacitance / MIM_PER_UM2) - MIM_DW


def high_po(resistance, width=0.35):
    """Length of a res_high_po for a resistance, widening it when the head would dominate."""
    while True:
        head = HIGH_PO_HEAD / (width + 0.1558)
        length = (resistance - head) * width / HIGH_PO_SHEET - 0.247
        if length >= 2.0 or width > 20:
            return round(width, 2), round(max(length, 0.5), 2)
        width *= 1.5


def feed_cap_end(width, length):
    return POLY_SUBSTRATE_PER_UM2 * width * (length + 2.08) / 2


def well(width, fingers):
    well_x = 2 * (fingers * 1.08 + 0.58) + 2.0
    well_y = width / fingers + 2.0
    return well_x * well_y, (well_x + 3.0) * (well_y + 3.0)


def switch(dev, width, side_cap, ff_side, settle=SETTLE, cap_limit=None):
    """Switch and feed geometry for one binary group; side_cap is the mim load on each channel end."""
    fingers = max(1, round(width / FINGER))
    if fingers > 1 and fingers % 2:
        fingers += 1
    cff = mim(ff_side)
    well_area, dnw_area = well(width, fingers)
    junction = dev["cj_zero_um"] * width
    node = {
        "sd": side_cap + junction + dev["cgg_off_um"] * width / 2 + cff,
        "gate": dev["cgg_on_um"] * width + 2 * cff,
        "body": 4 * junction + PW2DN_PER_UM2 * well_area,
        "dnw": PW2DN_PER_UM2 * well_area + PS2DN_PER_UM2 * dnw_area,
    }
    feeds = {}
    for name, cap in node.items():
        resistance = settle / cap
        if cap_limit and name == "sd":
            resistance = min(resistance, cap_limit)
        # long feeds load their node with substrate capacitance, so faster settling is taken instead
        if name != "sd":
            resistance = min(resistance, FEED_LIMIT)
        feeds[name] = (resistance,) + high_po(resistance)
    return {
        "w": width,
        "nf": fingers,
        "ron": 2 * dev["ron_um"] / width,
        "coff": dev["coff_um"] * width / 2,
        "cff": cff,
        "node": node,
        "feeds": feeds,
    }


def instance_params(sized, ff_side):
    feeds = sized["feeds"]
    return (f"w={sized['w']:g} nf={sized['nf']} wff={ff_side:g} "
            f"wsd={feeds['sd'][1]:g} lsd={feeds['sd'][2]:g} wg={feeds['gate'][1]:g} lg={feeds['gate'][2]:g} "
            f"wb={feeds['body'][1]:g} lb={feeds['body'][2]:g} wdn={feeds['dnw'][1]:g} ldn={feeds['dnw'][2]:g}")


def report(label, sized, ff_side):
    feeds = sized["feeds"]
    taus = ", ".join(f"{name} {feeds[name][0] / 1e3:.1f}k {feeds[name][0] * sized['node'][name] * 1e9:.1f} ns"
                     for name in feeds)
    print(f"{label}: ron {sized['ron']:.1f} ohm, coff {sized['coff'] * 1e15:.2f} fF, "
          f"ron*coff {sized['ron'] * sized['coff'] * 1e12:.2f} ps, cff {sized['cff'] * 1e15:.2f} fF")
    print(f"  feeds: {taus}")
    print(f"  {instance_params(sized, ff_side)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vddh", type=float, default=3.3)
    parser.add_argument("--width", type=float, default=156.0)
    args = parser.parse_args()
    dev = device(args.corner, args.vddh)
    print(f"ron*w {dev['ron_um']:.0f} ohm um, coff/w {dev['coff_um'] * 1e15:.3f} fF/um, "
          f"ron*coff {dev['ron_um'] * dev['coff_um'] * 1e12:.2f} ps (intrinsic, per device and per stack)")
    report(f"w {args.width:g}", switch(dev, args.width, 190e-15, 1.5), 1.5)


if __name__ == "__main__":
    main()
