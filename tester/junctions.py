#!/usr/bin/env python3
import argparse
import csv
import os
import re
import sys
import time

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tester import balance, level, measure, range as sweep  # noqa: E402
from tester.session import Session, SimulationError  # noqa: E402

LEVEL_DBM = 10.0
STEPS_PER_CYCLE = 32
WINDOW_CYCLES = 20

# nfet_g5v0d10v5 ratings; a forward junction above 0.3 v starts to conduct at 85 c
GATE_RATING = 5.5
DRAIN_RATING = 10.5
FORWARD_LIMIT = 0.3

# (label, antenna reflection, bridge ratio) and the corners of the printout
CASES = (("match_k2", 0j, 2.0), ("vswr_0_k1", 0.2 + 0j, 1.0))
CORNERS = ("ss_hot", "ff_cold")

# switch instances of each bank cell, with their port nets in the cell
BANKS = (("xbridge", "mazbal_bridge"), ("xrbank", "mazbal_rbank"), ("xcbank", "mazbal_cbank"))

COLUMNS = (
    "corner", "case", "switch", "state", "forward_v", "forward_at",
    "m1_vgs", "m1_vgd", "m1_vds", "m2_vgs", "m2_vgd", "m2_vds", "flag",
)


class JunctionError(RuntimeError):
    pass


def switch_instances(text, cell):
    """(instance, a, b) of every mazbal_switch in one cell's subcircuit."""
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise JunctionError(f"no subcircuit {cell}")
    found = []
    for line in body.group(0).splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and any(token.startswith("mazbal_switch") for token in tokens):
            found.append((tokens[0].lower(), tokens[1].lower(), tokens[2].lower()))
    if not found:
        raise JunctionError(f"{cell} holds no mazbal_switch")
    return found


def switch_nodes(prefix, instance, a, b):
    inner = f"{prefix}.{instance}"
    return {
        "a": f"{prefix}.{a}",
        "b": f"{prefix}.{b}",
        "mid": f"{inner}.xcore.mid",
        "g1": f"{inner}.xcore.g1",
        "g2": f"{inner}.xcore.g2",
        "body": f"{inner}.body",
        "dnw": f"{inner}.dnw",
    }


def drawn_nodes(prefix, instance, a, b, extracted):
    """The same nodes in the drawn bridge's flat extraction, where x1/n becomes x1_n."""
    found = re.findall(rf"^\S+\s+(?:(\S+_dw)\s+{instance}_body|{instance}_body\s+(\S+_dw))\s", extracted,
                       re.MULTILINE | re.IGNORECASE)
    wells = {first or second for first, second in found}
    if len(wells) != 1:
        raise JunctionError(f"{instance}: {len(wells)} deep n-well nets beside its body in the extraction")
    return {
        "a": f"{prefix}.{a}",
        "b": f"{prefix}.{b}",
        "mid": f"{prefix}.{instance}_xcore_mid",
        "g1": f"{prefix}.{instance}_xcore_g1",
        "g2": f"{prefix}.{instance}_xcore_g2",
        "body": f"{prefix}.{instance}_body",
        "dnw": f"{prefix}.{wells.pop().lower()}",
    }


def stress(waves):
    """Most forward junction and peak device voltages of one stack from its node waveforms."""
    names = ("a", "b", "mid", "g1", "g2", "body", "dnw")
    arrays = {}
    for name in names:
        if name not in waves or waves[name] is None:
            raise JunctionError(f"waveform of node {name} is missing")
        array = np.asarray(waves[name], dtype=float)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise JunctionError(f"waveform of node {name} is empty or not finite")
        arrays[name] = array
    if len({array.size for array in arrays.values()}) != 1:
        raise JunctionError("waveforms differ in length")

    # p-well body to each n+ diffusion, and p-well to deep n-well
    forward = {name: float(np.max(arrays["body"] - arrays[name])) for name in ("a", "mid", "b", "dnw")}
    worst = max(forward, key=forward.get)

    def peak(first, second):
        return float(np.max(np.abs(arrays[first] - arrays[second])))

    return {
        "forward_v": forward[worst],
        "forward_at": worst,
        "m1_vgs": peak("g1", "mid"),
        "m1_vgd": peak("g1", "a"),
        "m1_vds": peak("a", "mid"),
        "m2_vgs": peak("g2", "b"),
        "m2_vgd": peak("g2", "mid"),
        "m2_vds": peak("mid", "b"),
    }


def flag(row):
    gate = max(row[f"m{device}_{kind}"] for device in (1, 2) for kind in ("vgs", "vgd"))
    drain = max(row["m1_vds"], row["m2_vds"])
    if gate > GATE_RATING or drain > DRAIN_RATING:
        return "over_rating"
    if row["forward_v"] > FORWARD_LIMIT:
        return "forward"
    return "ok"


def run_case(session, base, vdd, switches, label, gamma, k):
    session.command("remcirc", check=False)
    session.load(sweep.case_deck(base, gamma))
    nodes = sorted({node for _, _, waves in switches for node in waves.values()})
    # one save per few nodes, since ngspice cuts a long command line
    session.command("save v(rxout) v(port) v(txs)")
    for start in range(0, len(nodes), 8):
        session.command("save " + " ".join(f"v({node})" for node in nodes[start:start + 8]))
    bench = balance.Balance(session, vdd)
    found = bench.search(k)
    n1, n2, r, c = found["n1"], found["n2"], found["r"], found["c"]
    values = bench.transfer(n1, n2, r, c)
    impedance = measure.REFERENCE_OHMS * (1 + gamma) / (1 - gamma)
    amplitude = level.source_amplitude(LEVEL_DBM, values["v(port)"] / values["v(txs)"], impedance)

    period = 1 / balance.FREQUENCY
    step = period / STEPS_PER_CYCLE
    stop = 5 * balance.FEED_RC + WINDOW_CYCLES * period
    session.command(f"alter @vtx[sin] = [ 0 {amplitude:.9g} {balance.FREQUENCY:.9g} ]")
    session.command("destroy all")
    session.command("option method=trap")
    session.run(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
    time_axis = session.vector("time").real
    window = time_axis >= stop - WINDOW_CYCLES * period

    rows = []
    for switch, gate_on, node_map in switches:
        waves = {name: session.vector(f"v({node})").real[window] for name, node in node_map.items()}
        row = stress(waves)
        row.update({"case": label, "switch": switch, "state": "on" if gate_on(n1, n2, r, c) else "off"})
        row["flag"] = flag(row)
        rows.append(row)
    session.command(f"alter @vtx[sin] = [ 0 0 {balance.FREQUENCY:.9g} ]")
    return rows, (n1, n2, r, c, amplitude)


def bit_state(bank, index):
    # which code bit drives each switch: bridge xs1n / xs2n are C1 / C2 bit n, banks xsn bit n
    if bank == "xbridge":
        side, bit = int(index[0]), int(index[1])
        return lambda n1, n2, r, c: ((n1 if side == 1 else n2) >> bit) & 1
    if bank == "xrbank":
        return lambda n1, n2, r, c: (r >> int(index)) & 1
    return lambda n1, n2, r, c: (c >> int(index)) & 1


def switch_list():
    # the bridge is drawn and simulated as its extraction, the banks as schematics
    with open(os.path.join(ROOT, sweep.EXTRACTED_BRIDGE.format(corner="tt"))) as handle:
        extracted = handle.read()
    switches = []
    for instance, cell in BANKS:
        with open(os.path.join(ROOT, "cells", f"{cell}.sp")) as handle:
            text = handle.read()
        for name, a, b in switch_instances(text, cell):
            prefix = f"xcore.{instance}"
            label = f"{instance[1:]}.{name}"
            if instance == "xbridge":
                nodes = drawn_nodes(prefix, name, a, b, extracted)
            else:
                nodes = switch_nodes(prefix, name, a, b)
            switches.append((label, bit_state(instance, name[2:]), nodes))
    return switches


def write_record(path, rows):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by tester/junctions.py, schematic blocks with the extracted bridge, +10 dBm at the antenna\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.3f}" if isinstance(value, float) else value for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description="junction bias and device stress of every switch at +10 dBm")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--record", default="doc/junctions.csv")
    parser.add_argument("--out", default="build/junctions")
    options = parser.parse_args(argv)
    os.chdir(ROOT)
    sys.path.insert(0, os.path.join(ROOT, "sizing"))
    from kit import write_header

    rows = []
    try:
        switches = switch_list()
        for corner in options.corners.split(","):
            folder = os.path.join(options.out, corner)
            os.makedirs(folder, exist_ok=True)
            header = str(write_header(corner, "build/headers"))
            values = sweep.read_header(header, corner)
            base = balance.deck(header, sweep.leaf_netlist(folder, corner=corner), values["vdd"], values["vddh"])
            with open(os.path.join(folder, "ngspice.log"), "w") as spice_log, Session(log=spice_log) as session:
                for label, gamma, k in CASES:
                    started = time.monotonic()
                    case_rows, (n1, n2, r, c, amplitude) = run_case(session, base, values["vdd"], switches, label, gamma, k)
                    for row in case_rows:
                        row["corner"] = corner
                    rows.extend(case_rows)
                    worst = max(case_rows, key=lambda row: row["forward_v"])
                    gate = max(case_rows, key=lambda row: max(row["m1_vgs"], row["m1_vgd"], row["m2_vgs"], row["m2_vgd"]))
                    print(
                        f"{corner} {label}: n1 {n1} n2 {n2} R {r} C {c}, source {amplitude:.3f} V, "
                        f"most forward {worst['forward_v']:.3f} V at {worst['switch']} ({worst['state']}, "
                        f"{worst['forward_at']}), highest gate stress at {gate['switch']}, "
                        f"{time.monotonic() - started:.0f} s",
                        flush=True,
                    )
        write_record(options.record, rows)
    except (JunctionError, level.LevelError, balance.BalanceError, sweep.RangeError, SimulationError, measure.MeasureError, OSError) as error:
        print(f"junctions failed: {error}", file=sys.stderr)
        return 1
    flagged = [row for row in rows if row["flag"] != "ok"]
    for row in flagged:
        print(f"{row['flag']}: {row['corner']} {row['case']} {row['switch']} ({row['state']}) "
              f"forward {row['forward_v']:.3f} V at {row['forward_at']}")
    print(f"{len(rows)} switch rows, {len(flagged)} flagged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
