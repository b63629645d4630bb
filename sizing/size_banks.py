#!/usr/bin/env python3
"""Bridge, R bank and C bank legs from the switch model of size_switch.py."""

import argparse
import math

from size_switch import OMEGA, device, instance_params, mim, mim_side, report, switch

BRIDGE_STEP = 79.5e-15
BRIDGE_LEG_Q = 25.0
R_LSB = 94e-6
R_RON_SHARE = 0.4
R_REACTANCE = 0.142
# off legs lose about this much per unit through their bias feeds (banks.sp at tt), so the on leg carries it too
R_OFF_LOSS = 10e-6
C_LSB = 12.6e-15
C_LEG_Q = 3.0
POLY_SHEET = 48.2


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


def bridge(dev):
    ff_side = 1.5
    side = 190e-15
    for _ in range(40):
        on_q_step = side / 2
        width = 2 * dev["ron_um"] * OMEGA * on_q_step * BRIDGE_LEG_Q
        sized = switch(dev, width, side, ff_side)
        load = shunt(dev, width, sized["cff"])
        step = transfer(side, load, 0, True) - transfer(side, load, sized["coff"] + sized["cff"] / 4, False)
        side *= (BRIDGE_STEP / step) ** 0.5
    off = transfer(side, load, sized["coff"] + sized["cff"] / 4, False)
    print(f"bridge unit: mim {side * 1e15:.1f} fF (side {mim_side(side):.2f} um), step {step * 1e15:.1f} fF, "
          f"off leg {off * 1e15:.2f} fF, fixed {13 * BRIDGE_STEP * 1e15 - 15 * off * 1e15:.0f} fF with wire load")
    for bit in range(4):
        ff = group_ff(ff_side, bit)
        report(f"  bridge group {bit}", switch(dev, round(width) * 2 ** bit, side * 2 ** bit, ff), ff)


def rbank(dev):
    ff_side = 1.0
    leg = 1 / (R_LSB + R_OFF_LOSS)
    side = 2 / (OMEGA * R_REACTANCE * leg)
    # 1.5 um keeps clear of the narrow-width bin, which at 1 um gave twice the expected ron
    width = 1.5
    ron = 2 * dev["ron_um"] / width
    poly = leg * (1 - 0.5 * R_REACTANCE ** 2) - ron
    print(f"r bank unit: mim {side * 1e15:.1f} fF (side {mim_side(side):.2f} um), switch ron {ron:.0f} ohm "
          f"({ron / leg:.2f} of the leg), poly {poly:.0f} ohm = {poly / POLY_SHEET:.1f} squares")
    for bit in range(8):
        ff = group_ff(ff_side, bit, 0.1e-15 * width)
        report(f"  r group {bit}", switch(dev, width * 2 ** bit, side * 2 ** bit, ff), ff)


def cbank(dev):
    ff_side = 1.0
    on = C_LSB / 0.9
    side = 2 * on
    ron = 1 / (C_LEG_Q * OMEGA * on)
    width = 2 * dev["ron_um"] / ron
    print(f"c bank unit: mim {side * 1e15:.1f} fF (side {mim_side(side):.2f} um), w {width:.2f} um, ron {ron:.0f} ohm")
    for bit in range(7):
        ff = group_ff(ff_side, bit, 0.1e-15 * width)
        report(f"  c group {bit}", switch(dev, round(width, 1) * 2 ** bit, side * 2 ** bit, ff, cap_limit=25e3), ff)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vddh", type=float, default=3.3)
    args = parser.parse_args()
    dev = device(args.corner, args.vddh)
    bridge(dev)
    rbank(dev)
    cbank(dev)


if __name__ == "__main__":
    main()
