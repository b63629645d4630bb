#!/usr/bin/env python3
"""Detector sizes from the nfet_01v8 gm/ID table (build/gmid/nfet_01v8_<corner>_l0.15.csv), and with
--check its bias current at every locked corner from an operating point of the core."""

import argparse
import math
import os
import re
import sys

import numpy as np

from size_lna import MIM_DENSITY, OVERLAP, table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = os.path.join(ROOT, "cells", "mazbal_detector.sp")

# the lna's iref mirror device, whose gate biases the detector
MIRROR_CURRENT = 100e-6
MIRROR_FINGER = 4.95
MIRROR_FINGERS = 2
FINGERS = 2
STRIP = 0.29

REST_DROP = 0.47
# the detector's drain sits about 0.1 v above the mirror's under its cascode, which at l = 0.15 raises
# its current by a tenth over the mirror's density; the load is sized for the tt current that --check prints
CHECKED_CURRENT = 110e-6
TAU = 5e-9
FILTER_RESISTANCE = 5e3
COUPLING = 50e-15
CHECK_CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
DEVICES = ("xmd", "xmr")
CURRENT_SPAN = (80e-6, 200e-6)


def junctions(finger, fingers, strip=STRIP):
    # strips alternate source and drain, and the outer two are sources
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return {
        "ad": drains * finger * strip,
        "as": sources * finger * strip,
        "pd": 2 * drains * (finger + strip),
        "ps": 2 * sources * (finger + strip),
    }


def cell_devices(path=CELL):
    with open(path) as handle:
        text = handle.read()
    devices = {}
    for line in text.splitlines():
        if not re.match(r"\s*x\S+\s.*nfet_01v8", line):
            continue
        fields = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        devices[line.split()[0]] = {key: float(value) for key, value in fields.items()}
    return devices


def area_errors(path=CELL):
    errors = []
    for name, fields in cell_devices(path).items():
        fingers = int(fields.get("nf", 1))
        expected = junctions(fields["w"] / fingers, fingers)
        for key, value in expected.items():
            if key not in fields:
                errors.append(f"{name} lacks {key}")
            elif abs(fields[key] - value) > 0.01 * value:
                errors.append(f"{name} {key}={fields[key]:g}, {fingers} fingers of {fields['w'] / fingers:g} um give {value:.4g}")
    return errors


def sizes(corner):
    reference, t = table(corner)

    # the detector takes the mirror's own current density
    density = MIRROR_CURRENT / (MIRROR_FINGER * MIRROR_FINGERS)
    index = int(np.argmin(np.abs(t["id"] / reference - density)))
    gmid = t["gm"][index] / t["id"][index]
    width = FINGERS * MIRROR_FINGER
    current = density * width
    cgate = t["cgg"][index] * width / reference + 2 * OVERLAP * width
    load = REST_DROP / CHECKED_CURRENT
    return [
        ("vgs_v", t["vgs"][index]),
        ("gmid_per_v", gmid),
        ("width_um", width),
        ("current_ua_at_mirror_vds", 1e6 * current),
        ("cgate_ff", 1e15 * cgate),
        ("coupling_side_um", math.sqrt(COUPLING / MIM_DENSITY)),
        ("rxout_load_ff", 1e15 * COUPLING * cgate / (COUPLING + cgate)),
        ("load_kohm", load / 1e3),
        ("filter_side_um", math.sqrt(TAU / FILTER_RESISTANCE / MIM_DENSITY)),
        ("square_law_per_v2", REST_DROP * gmid**2 / 8),
    ]


def corner_currents(corners=CHECK_CORNERS):
    sys.path.insert(0, ROOT)
    from kit import write_header
    from tester import range as code_range
    from tester import trim
    from tester.session import Session

    os.chdir(ROOT)
    rows = []
    for corner in corners:
        folder = os.path.join("build", "detector", corner)
        os.makedirs(folder, exist_ok=True)
        header = str(write_header(corner, "build/headers"))
        values = code_range.read_header(header, corner)
        settings = {
            "SIGNOFF_HEADER": header,
            "SIGNOFF_NETLIST": code_range.leaf_netlist(folder, extracted=False),
            "SIGNOFF_DIR": folder,
            "SIGNOFF_ANTENNA": "match",
            "SIGNOFF_VDD": f"{values['vdd']:g}",
            "SIGNOFF_VDDH": f"{values['vddh']:g}",
        }
        vectors = [f"@m.xcore.xdet.{device}.msky130_fd_pr__nfet_01v8[id]" for device in DEVICES]
        with open(os.path.join(folder, "ngspice.log"), "w") as log, Session(log=log) as session:
            session.load(trim.build_deck(settings))
            session.command("save v(vdd) v(xcore.xdet.drain) v(xcore.xdet.inner) v(iref) " + " ".join(vectors))
            session.op()
            currents = [float(session.value(vector).real) for vector in vectors]
            drain = float(session.value("v(xcore.xdet.drain)").real)
            drop = float(session.value("v(vdd)").real) - drain
            inner = float(session.value("v(xcore.xdet.inner)").real)
            gate = float(session.value("v(iref)").real)
        rows.append((corner, currents, drop, gate, inner, drain))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--check", action="store_true", help="junction areas, and the bias current at every corner")
    args = parser.parse_args()

    for name, value in sizes(args.corner):
        print(f"{name} = {value:.4g}")
    if not args.check:
        return 0

    failures = area_errors()
    for corner, currents, drop, gate, inner, drain in corner_currents():
        print(
            f"{corner}: detector {1e6 * currents[0]:.1f} ua, replica {1e6 * currents[1]:.1f} ua, "
            f"rest drop {drop:.3f} v, gate {gate:.3f} v, device vds {inner:.3f} v, cascode vds {drain - inner:.3f} v"
        )
        for current in currents:
            if not CURRENT_SPAN[0] <= current <= CURRENT_SPAN[1]:
                failures.append(f"{corner}: current {1e6 * current:.1f} ua outside {CURRENT_SPAN}")
    for failure in failures:
        print(f"fail: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
