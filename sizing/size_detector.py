#!/usr/bin/env python3
"""First-cut detector sizes from the nfet_01v8 gm/ID table (build/gmid/nfet_01v8_<corner>_l0.15.csv)."""

import argparse
import math

import numpy as np

from size_lna import MIM_DENSITY, OVERLAP, table

CURRENT = 100e-6
REST_DROP = 0.5
TAU = 5e-9
FILTER_RESISTANCE = 5e3
GATE_SHARE = 0.7
HIGH_PO_SHEET = 320.0
HIGH_PO_WIDTH = 0.35
FINGER = 3.2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--gmid", type=float, default=16.0, help="gm/ID of the detector device, near threshold")
    args = parser.parse_args()
    reference, t = table(args.corner)

    gmid = t["gm"] / t["id"]
    near = t["vgs"] > 0.5
    index = np.flatnonzero(near)[np.argmin(np.abs(gmid[near] - args.gmid))]
    density = t["id"][index] / reference
    fingers = max(1, round(CURRENT / density / FINGER))
    width = fingers * FINGER
    cgate = t["cgg"][index] * width / reference + 2 * OVERLAP * width

    # the square-law reading for a small amplitude a is about rest drop * (gm/id * a)^2 / 4
    coupling = cgate * GATE_SHARE / (1 - GATE_SHARE)
    load = REST_DROP / CURRENT
    capacitance = TAU / FILTER_RESISTANCE

    rows = [
        ("vgs_v", t["vgs"][index]),
        ("fingers", fingers),
        ("width_um", width),
        ("cgate_ff", 1e15 * cgate),
        ("coupling_ff", 1e15 * coupling),
        ("coupling_side_um", math.sqrt(coupling / MIM_DENSITY)),
        ("rxout_load_ff", 1e15 * coupling * cgate / (coupling + cgate)),
        ("load_kohm", load / 1e3),
        ("load_length_um", load / HIGH_PO_SHEET * HIGH_PO_WIDTH),
        ("filter_length_um", FILTER_RESISTANCE / HIGH_PO_SHEET * HIGH_PO_WIDTH),
        ("filter_side_um", math.sqrt(capacitance / MIM_DENSITY)),
        ("square_law_per_v2", REST_DROP * args.gmid**2 / 4),
    ]
    for name, value in rows:
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
