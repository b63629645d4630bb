#!/usr/bin/env python3
"""First-cut LNA sizes from the nfet_01v8 gm/ID table (build/gmid/nfet_01v8_<corner>_l0.15.csv)."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 2.45e9
OMEGA = 2 * math.pi * FREQUENCY
CURRENT = 4e-3
SOURCE = complex(68, 17)
Q = 10
FINGER = 4.5
MIRROR_CURRENT = 100e-6
OVERLAP = 2.449e-10 * 1e-6
MIM_DENSITY = 2.12e-15
INPUT_COUPLING = 5.1e-12
LOAD_INDUCTANCE = 4e-9
MIXER_GATES = 32e-15
DETECTOR_INPUT = 14e-15
WIRE = 10e-15
REFERENCE = 50
POLY_SHEET = 48
POLY_LOW = 0.82
TUNE_SERIES_WIDTH = 24
# the load node model reads mu about 5% high against stab.sp, and the trimmed ct is smaller than the first cut
MODEL_OPTIMISM = 1.1


def table(corner):
    path = ROOT / "build" / "gmid" / f"nfet_01v8_{corner}_l0.15.csv"
    if not path.exists():
        subprocess.run([sys.executable, str(ROOT / "sizing" / "sweep_nfet_01v8.py"), "--corner", corner], check=True)
    with open(path) as handle:
        width = float(handle.readline().split(",")[0].split("=")[1])
        names = handle.readline().strip().split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=2)
    return width, {name: data[:, index] for index, name in enumerate(names)}


def output_reflection(frequency, series, cdd, tune):
    """|s22| of the load node alone; with s12 s21 small, mu is about 1/|s22|."""
    omega = 2 * np.pi * frequency
    inductor = 1j * omega * LOAD_INDUCTANCE + OMEGA * LOAD_INDUCTANCE / Q
    tuning = series + 1 / (1j * omega * tune)
    fixed = 1j * omega * (cdd + MIXER_GATES + DETECTOR_INPUT + WIRE)
    z = 1 / (fixed + 1 / tuning + 1 / inductor)
    return np.abs((z - REFERENCE) / (z + REFERENCE))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--gmid", type=float, default=14.0, help="gm/ID of the input device")
    parser.add_argument("--fingers", type=int, help="override the finger count")
    args = parser.parse_args()
    reference, t = table(args.corner)

    # operating point at the chosen gm/ID, on the falling side of the curve
    gmid = t["gm"] / t["id"]
    strong = t["vgs"] > 0.6
    index = np.flatnonzero(strong)[np.argmin(np.abs(gmid[strong] - args.gmid))]
    density = t["id"][index] / reference

    # width in whole 4.5 um fingers (inside the 3 to 5 um model bin), an even count
    fingers = args.fingers or 2 * math.ceil(CURRENT / density / FINGER / 2)
    width = fingers * FINGER
    scale = width / reference
    gm = np.interp(CURRENT / scale, t["id"], t["gm"]) * scale
    cgs = t["cgg"][index] * scale + 2 * OVERLAP * width
    cdd = t["cdd"][index] * scale + OVERLAP * width
    omega_t = gm / cgs

    # input match: re(zin) = wt*ls, series resonance with the source and the coupling reactances
    source_inductance = SOURCE.imag / OMEGA
    ls = SOURCE.real / omega_t
    lg = 1 / (OMEGA**2 * cgs) + 1 / (OMEGA**2 * INPUT_COUPLING) - ls - source_inductance

    # load tank
    total = 1 / (OMEGA**2 * LOAD_INDUCTANCE)
    tune = total - cdd - MIXER_GATES - DETECTOR_INPUT
    side = math.sqrt(tune / MIM_DENSITY)

    # tuning capacitor series resistor, the only loss at the output above the band
    # smallest value whose mu from 3 to 20 ghz, at the low resistor corner, stays above the 0.1 ghz floor
    floor = 1 / output_reflection(np.array([0.1e9]), 0, cdd, tune)[0]
    high = np.logspace(np.log10(3e9), np.log10(20e9), 200)
    series = next(
        value for value in np.arange(0.5, 40, 0.5)
        if 1 / output_reflection(high, POLY_LOW * value, cdd, tune).max() >= MODEL_OPTIMISM * floor
    )

    # mirror, 100 ua in, before the trim for its lower drain voltage
    mirror_width = width * MIRROR_CURRENT / CURRENT

    rows = [
        ("vgs_v", t["vgs"][index]),
        ("gm_id", gm / CURRENT),
        ("gm_ms", 1e3 * gm),
        ("fingers", fingers),
        ("width_um", width),
        ("cgs_ff", 1e15 * cgs),
        ("ft_ghz", omega_t / (2 * math.pi) / 1e9),
        ("ls_nh", 1e9 * ls),
        ("ls_loss_ohm", OMEGA * ls / Q),
        ("lg_nh", 1e9 * lg),
        ("lg_loss_ohm", OMEGA * lg / Q),
        ("cdd_ff", 1e15 * cdd),
        ("load_nh", 1e9 * LOAD_INDUCTANCE),
        ("load_loss_ohm", OMEGA * LOAD_INDUCTANCE / Q),
        ("tune_ff", 1e15 * tune),
        ("tune_side_um", side),
        ("mu_floor", floor),
        ("tune_series_ohm", series),
        ("tune_series_l_um", math.ceil(series * TUNE_SERIES_WIDTH / POLY_SHEET)),
        ("mirror_width_um", mirror_width),
    ]
    for name, value in rows:
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
