#!/usr/bin/env python3
"""DC sweeps of sky130_fd_pr__nfet_01v8 into build/gmid/nfet_01v8_<corner>_<length>.csv."""

import argparse
import subprocess
from pathlib import Path

import numpy as np

from kit import header_lines, junctions, spiceinit

ROOT = Path(__file__).resolve().parent.parent
DEVICE = "sky130_fd_pr__nfet_01v8"
FINGER = 4.5
FINGERS = 4
STRIP = 0.29
INSTANCE = f"m.xm.m{DEVICE}"
QUANTITIES = ["id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cdd", "cbd", "cbs", "capbd", "capbs"]



def deck(corner, length, drain, output):
    g = junctions(FINGER, FINGERS, STRIP)
    width = FINGER * FINGERS
    saves = " ".join(f"@{INSTANCE}[{q}]" for q in QUANTITIES)
    header = "\n".join(header_lines(corner))
    return f"""nfet_01v8 gate sweep
{header}
xm d g 0 0 {DEVICE} w={width} l={length} nf={FINGERS} ad={g['ad']} as={g['as']} pd={g['pd']} ps={g['ps']}
vd d 0 {drain}
vg g 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
dc vg 0 1.8 0.01
wrdata {output} {saves}
.endc
.end
"""


def run(corner, length, drain, folder):
    stem = f"nfet_01v8_{corner}_l{length:g}"
    raw = folder / f"{stem}.dat"
    path = folder / f"{stem}.sp"
    path.write_text(deck(corner, length, drain, raw))

    spiceinit(folder)
    subprocess.run(["ngspice", "-b", path.name], cwd=folder, check=True, capture_output=True)
    data = np.loadtxt(raw, skiprows=1)
    csv = folder / f"{stem}.csv"
    names = ["vgs"] + QUANTITIES
    header = f"w={FINGER * FINGERS},l={length},nf={FINGERS},vds={drain}\n" + ",".join(names)
    np.savetxt(csv, data[:, : len(names)], delimiter=",", header=header, comments="")
    return csv


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--length", type=float, default=0.15)
    parser.add_argument("--vds", type=float, default=0.9)
    args = parser.parse_args()
    folder = ROOT / "build" / "gmid"
    folder.mkdir(parents=True, exist_ok=True)
    print(run(args.corner, args.length, args.vds, folder))


if __name__ == "__main__":
    main()
