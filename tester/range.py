#!/usr/bin/env python3
import argparse
import cmath
import csv
import math
import os
import re
import sys
import time

# one core per run, including numpy's own pools
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tester import balance, measure  # noqa: E402
from tester.session import Session, SimulationError  # noqa: E402

# temperature, vdd and vddh of each corner
CORNERS = {
    "tt": (27.0, 1.8, 3.3),
    "ss_hot": (85.0, 1.71, 3.0),
    "ff_cold": (-40.0, 1.89, 3.6),
    "ss_cold": (-40.0, 1.71, 3.0),
}
CELLS = ("switch", "bridge", "rbank", "cbank", "driver", "lna", "detector")
# the sign-off netlist of the drawn bridge, its well junctions at the corner
EXTRACTED_BRIDGE = "build/{corner}/mazbal_bridge.sp"
HEADER_PATTERN = "build/headers/header_{corner}.spice"
RECORD_PATTERN = "doc/range_{corner}.csv"
FOLDER_PATTERN = "build/records/range_{corner}"

CIRCLE_GAMMA = 0.2
PHASE_STEP = 15
RAIL_MARGIN = 4
CHECK_SPAN = 2
CHECK_ROUNDS = 8

# bridge codes (n1 = C1CODE, n2 = C2CODE) for k = (13 + n2)/(13 + n1)
BRIDGES = {"1": (8, 8), "0.5": (15, 1), "2": (1, 15)}

COLUMNS = (
    "case", "k", "n1", "n2", "gamma", "phase_deg", "r_code", "c_code", "iso_db", "leakage_db",
    "r_rail_lsb", "c_rail_lsb", "rail_lsb", "flag", "search_r", "search_c", "reads", "moves",
)


class RangeError(RuntimeError):
    pass


# pure helpers

def circle_phases(step=PHASE_STEP):
    if step <= 0 or 360 % step:
        raise RangeError(f"phase step {step} does not divide the circle")
    return list(range(0, 360, step))


def reflection(magnitude, phase_deg):
    if not 0 <= magnitude < 1:
        raise RangeError(f"reflection magnitude {magnitude} is outside 0 to 1")
    # exact values on the axes, so 0 and 180 degrees give a purely real load
    quarter, rest = divmod(phase_deg % 360, 90)
    if rest == 0:
        return magnitude * (1, 1j, -1, -1j)[int(quarter)]
    return magnitude * cmath.exp(1j * math.radians(phase_deg))


def antenna_lines(gamma, z0=measure.REFERENCE_OHMS, frequency=balance.FREQUENCY):
    if abs(gamma) >= 1:
        raise RangeError(f"reflection {gamma} is not passive")
    impedance = z0 * (1 + gamma) / (1 - gamma)
    kind, value = measure.series_reactance_part(impedance.imag, frequency)
    if kind is None:
        return [f"rant port antsrc {impedance.real:.6g}"]
    return [f"rant port antmid {impedance.real:.6g}", f"{kind}ant antmid antsrc {value:.6g}"]


def range_cases():
    cases = [(f"vswr_{phase}", "1", reflection(CIRCLE_GAMMA, phase), phase) for phase in circle_phases()]
    cases += [(f"match_k{k}", k, 0j, None) for k in ("1", "0.5", "2")]
    return cases


def rail_flag(code, bits, margin=RAIL_MARGIN):
    distance = measure.rail_distance(code, bits)
    if distance == 0:
        return "on_rail"
    if distance < margin:
        return "near_rail"
    return "ok"


def worst_flag(flags):
    order = ("ok", "near_rail", "on_rail")
    for flag in flags:
        if flag not in order:
            raise RangeError(f"unknown rail flag {flag!r}")
    return max(flags, key=order.index)


def header_values(text):
    values = {}
    for name, pattern in (
        ("temp", r"^\s*\.temp\s+(\S+)"),
        ("vdd", r"^\s*\.param\s+vdd\s*=\s*(\S+)"),
        ("vddh", r"^\s*\.param\s+vddh\s*=\s*(\S+)"),
    ):
        found = re.findall(pattern, text, re.IGNORECASE | re.MULTILINE)
        if len(found) != 1:
            raise RangeError(f"header sets {name} {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise RangeError(f"header {name} is not a number: {found[0]!r}") from None
    return values


def check_header(values, corner):
    if corner not in CORNERS:
        raise RangeError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    expected = dict(zip(("temp", "vdd", "vddh"), CORNERS[corner]))
    for name, value in expected.items():
        if not math.isclose(values[name], value, abs_tol=1e-6):
            raise RangeError(f"header {name} is {values[name]}, corner {corner} needs {value}")


def read_header(path, corner):
    if not os.path.isfile(path):
        raise RangeError(f"header {path} not found")
    with open(path) as handle:
        values = header_values(handle.read())
    check_header(values, corner)
    return values


def strip_includes(text):
    return "\n".join(line for line in text.splitlines() if not re.match(r"\s*\.include\b", line, re.IGNORECASE))


def local_check(read, r, c, r_bits=balance.R_BITS, c_bits=balance.C_BITS, span=CHECK_SPAN, rounds=CHECK_ROUNDS):
    """Recentre a (2 span + 1) square on its lowest read until the centre is lowest; returns r, c, moves."""
    for moves in range(rounds):
        square = {
            (r + dr, c + dc): read(r + dr, c + dc)
            for dr in range(-span, span + 1)
            for dc in range(-span, span + 1)
            if 0 <= r + dr < 1 << r_bits and 0 <= c + dc < 1 << c_bits
        }
        for code, value in square.items():
            if value is None or not math.isfinite(value):
                raise RangeError(f"read at R {code[0]}, C {code[1]} gave {value}")
        best = min(square, key=square.get)
        if square[best] >= square[(r, c)]:
            return r, c, moves
        r, c = best
    raise RangeError(f"local check still moving after {rounds} rounds")


def cached(read):
    store = {}

    def wrapped(r, c):
        if (r, c) not in store:
            store[(r, c)] = read(r, c)
        return store[(r, c)]

    wrapped.store = store
    return wrapped


# circuit

def leaf_netlist(folder, extracted=True, bridge=EXTRACTED_BRIDGE, corner="tt"):
    # the bridge is drawn, so it comes in as the extraction that the sign-off run simulates
    bridge = bridge.format(corner=corner)
    parts = []
    for cell in CELLS:
        path = os.path.join(ROOT, "cells", f"mazbal_{cell}.sp")
        if cell == "bridge" and extracted:
            path = os.path.join(ROOT, bridge)
            if not os.path.isfile(path):
                raise RangeError(f"{bridge} not found (make extract)")
        with open(path) as handle:
            parts.append(f"* mazbal_{cell}\n" + strip_includes(handle.read()))
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(parts) + "\n")
    return path


def snapshot(deck, folder):
    # the cells change under a long run, so every case reads copies taken at the start
    parts = ("cells/mazbal_core.sp", "benches/fixtures.sp", "benches/mixer_load.sp")
    sources = {os.path.join(ROOT, path): path for path in parts}
    lines = []
    for line in deck:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1) in sources:
            copy = os.path.join(os.path.abspath(folder), os.path.basename(sources[match.group(1)]))
            with open(match.group(1)) as source, open(copy, "w") as target:
                target.write(source.read())
            line = f".include {copy}"
            del sources[match.group(1)]
        lines.append(line)
    if sources:
        raise RangeError("deck does not include " + ", ".join(sorted(sources.values())))
    return lines


def case_deck(base, gamma):
    lines = list(base)
    antenna = [index for index, line in enumerate(lines) if line.startswith("rant ")]
    if len(antenna) != 1:
        raise RangeError(f"deck holds {len(antenna)} antenna resistors, expected one")
    index = antenna[0]
    lines[index:index + 1] = antenna_lines(gamma)
    return lines


def run_case(session, base, vdd, name, k, gamma):
    session.command("remcirc", check=False)
    session.load(case_deck(base, gamma))
    session.command("save v(rxout) v(port) v(txs)")
    bench = balance.Balance(session, vdd)
    n1, n2 = BRIDGES[k]

    def leakage(r, c):
        values = bench.transfer(n1, n2, r, c)
        return float(measure.db20(values["v(rxout)"] / values["v(txs)"]))

    read = cached(leakage)
    search = measure.search_codes(read, balance.R_START, balance.C_START, balance.R_BITS, balance.C_BITS)
    r, c, moves = local_check(read, search["r"], search["c"])
    isolation = bench.isolation(n1, n2, r, c)

    r_rail = measure.rail_distance(r, balance.R_BITS)
    c_rail = measure.rail_distance(c, balance.C_BITS)
    return {
        "case": name,
        "k": k,
        "n1": n1,
        "n2": n2,
        "gamma": f"{abs(gamma):.3g}",
        "r_code": r,
        "c_code": c,
        "iso_db": f"{isolation:.2f}",
        "leakage_db": f"{read(r, c):.2f}",
        "r_rail_lsb": r_rail,
        "c_rail_lsb": c_rail,
        "rail_lsb": min(r_rail, c_rail),
        "flag": worst_flag([rail_flag(r, balance.R_BITS), rail_flag(c, balance.C_BITS)]),
        "search_r": search["r"],
        "search_c": search["c"],
        "reads": len(read.store),
        "moves": moves,
    }


def write_record(path, corner, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by tester/range.py --corner {corner}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def summary(rows, corner, seconds):
    worst = min(rows, key=lambda row: row["rail_lsb"])
    side = "R" if worst["r_rail_lsb"] <= worst["c_rail_lsb"] else "C"
    print(f"range at {corner}: {len(rows)} cases in {seconds:.0f} s")
    print(
        f"least rail distance {worst['rail_lsb']} LSB ({side}) at {worst['case']}, "
        f"R {worst['r_code']} C {worst['c_code']}"
    )
    lowest = min(rows, key=lambda row: float(row["iso_db"]))
    print(f"lowest isolation {lowest['iso_db']} dB at {lowest['case']}")
    flagged = [row for row in rows if row["flag"] != "ok"]
    for row in flagged:
        print(f"{row['flag']}: {row['case']} R {row['r_code']} C {row['c_code']}")
    if not flagged:
        print(f"every case keeps {RAIL_MARGIN} LSB to both rails")
    return flagged


def main(argv=None):
    parser = argparse.ArgumentParser(description="needed balance codes over the antenna and bridge cases")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--header", help="model header (default " + HEADER_PATTERN + ")")
    parser.add_argument("--out", help="run folder (default " + FOLDER_PATTERN + ")")
    parser.add_argument("--record", help="csv record (default " + RECORD_PATTERN + ")")
    parser.add_argument("--cases", help="only these cases, with commas between them")
    options = parser.parse_args(argv)
    corner = options.corner

    os.chdir(ROOT)
    header = options.header
    if not header:
        # the same model header the sizing sweeps use, written from the locked corners
        sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "sizing"))
        from kit import write_header

        header = str(write_header(corner, "build/headers"))
    folder = options.out or FOLDER_PATTERN.format(corner=corner)
    record = options.record or RECORD_PATTERN.format(corner=corner)
    started = time.monotonic()
    try:
        values = read_header(header, corner)
        os.makedirs(folder, exist_ok=True)

        cases = range_cases()
        if options.cases:
            wanted = options.cases.split(",")
            unknown = set(wanted) - {case[0] for case in cases}
            if unknown:
                raise RangeError("unknown cases " + ", ".join(sorted(unknown)))
            cases = [case for case in cases if case[0] in wanted]

        netlist = leaf_netlist(folder, corner=corner)
        base = snapshot(balance.deck(header, netlist, values["vdd"], values["vddh"]), folder)
        with open(os.path.join(folder, "range.cir"), "w") as handle:
            handle.write("\n".join(base) + "\n")

        rows = []
        with open(os.path.join(folder, "ngspice.log"), "w") as spice_log, Session(log=spice_log) as session:
            for name, k, gamma, phase in cases:
                begun = time.monotonic()
                row = run_case(session, base, values["vdd"], name, k, gamma)
                row["phase_deg"] = phase
                rows.append(row)
                print(
                    f"{name:10s} k {k:3s} R {row['r_code']:3d} C {row['c_code']:3d} iso {row['iso_db']:>6s} dB "
                    f"rail {row['rail_lsb']:3d} {row['flag']:9s} reads {row['reads']:3d} "
                    f"moves {row['moves']} {time.monotonic() - begun:5.1f} s",
                    file=sys.stderr,
                    flush=True,
                )

        write_record(record, corner, rows)
        summary(rows, corner, time.monotonic() - started)
    except (RangeError, balance.BalanceError, SimulationError, measure.MeasureError, OSError) as error:
        print(f"range failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
