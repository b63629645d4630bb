#!/usr/bin/env python3
"""DC sweeps of sky130_fd_pr__nfet_g5v0d10v5 (L 0.5) into build/gmid/g5v0d10v5_<corner>_*.csv."""

import argparse
import subprocess
from pathlib import Path

import numpy as np

from kit import header_lines, junctions, spiceinit

ROOT = Path(__file__).resolve().parent.parent
DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"
WIDTH = 10.0
FINGERS = 2
LENGTH = 0.5
STRIP = 0.58
INSTANCE = f"m.xm.m{DEVICE}"
QUANTITIES = ["id", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cbd", "cbs", "capbd", "capbs"]



def deck(corner, sweep, output):
    g = junctions(WIDTH / FINGERS, FINGERS, STRIP)
    saves = " ".join(f"@{INSTANCE}[{q}]" for q in QUANTITIES)
    header = "\n".join(header_lines(corner))
    if sweep == "on":
        # channel at 50 mV, gate swept, body and source grounded
        bias = "vd d 0 0.05\nvg g 0 0\nvs s 0 0\nvb b 0 0\n"
        command = "dc vg 0 3.6 0.02"
    else:
        # gate grounded, source and drain swept together as in an off leg
        bias = "vd d 0 0\nvg g 0 0\nvs s d 0\nvb b 0 0\n"
        command = "dc vd 0 3.6 0.02"
    return f"""g5v0d10v5 {sweep} sweep
{header}
xm d g s b {DEVICE} w={WIDTH} l={LENGTH} nf={FINGERS} ad={g['ad']} as={g['as']} pd={g['pd']} ps={g['ps']}
{bias}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
{command}
wrdata {output} {saves}
.endc
.end
"""


def run(corner, sweep, folder):
    raw = folder / f"g5v0d10v5_{corner}_{sweep}.dat"
    path = folder / f"g5v0d10v5_{corner}_{sweep}.sp"
    path.write_text(deck(corner, sweep, raw))
    spiceinit(folder)
    subprocess.run(["ngspice", "-b", path.name], cwd=folder, check=True, capture_output=True)
    data = np.loadtxt(raw, skiprows=1)
    names = ["v"] + QUANTITIES
    csv = folder / f"g5v0d10v5_{corner}_{sweep}.csv"
    columns = [data[:, 0]] + [data[:, i + 1] for i in range(len(QUANTITIES))]
    table = np.column_stack(columns)
    np.savetxt(csv, table, delimiter=",", header=f"w={WIDTH},l={LENGTH},nf={FINGERS}\n" + ",".join(names), comments="")
    return csv


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    folder = ROOT / "build" / "gmid"
    folder.mkdir(parents=True, exist_ok=True)
    for sweep in ("on", "off"):
        print(run(args.corner, sweep, folder))


if __name__ == "__main__":
    main()
