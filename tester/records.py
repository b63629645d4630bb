import csv
import os
import re
import sys

import numpy as np

from tester import measure, range as sweep

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = tuple(measure.ANTENNA_CASES)


class RecordError(RuntimeError):
    pass


def ratio(n2):
    if not 1 <= n2 <= 15:
        raise RecordError(f"n2 {n2} is outside 1 to 15")
    return (13 + n2) / (29 - n2)


def bridge_codes(n2):
    ratio(n2)
    return 16 - n2, n2


# model header at a corner

def with_temperature(lines, temperature):
    """The header lines with the one .temp line set to temperature."""
    found = [index for index, line in enumerate(lines) if re.match(r"\s*\.temp\b", line, re.IGNORECASE)]
    if len(found) != 1:
        raise RecordError(f"header sets .temp {len(found)} times, expected once")
    lines = list(lines)
    lines[found[0]] = f".temp {float(temperature):g}"
    return lines


def header(corner, folder, temperature=None):
    """The locked corner's model header, written to folder, with only its temperature changed if asked."""
    sys.path.insert(0, os.path.join(ROOT, "sizing"))
    from kit import header_lines

    lines = header_lines(corner)
    values = sweep.header_values("\n".join(lines))
    sweep.check_header(values, corner)
    tag = corner
    if temperature is not None:
        lines = with_temperature(lines, temperature)
        tag = f"{corner}_{float(temperature):g}c"
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"header_{tag}.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    written = sweep.header_values("\n".join(lines))
    for name in ("vdd", "vddh"):
        if written[name] != values[name]:
            raise RecordError(f"header {name} changed from {values[name]} to {written[name]}")
    if temperature is not None and written["temp"] != float(temperature):
        raise RecordError(f"header temperature is {written['temp']}, not {temperature}")
    return path, written


def case_lines(case):
    return sweep.antenna_lines(measure.antenna_gamma(case))


def load(session, lines):
    session.command("remcirc", check=False)
    session.load(lines)
    session.command("save v(rxout) v(port) v(txs)")


# balance search at any bridge code

def trim(bench, n1, n2):
    return bench.search_at(n1, n2)


def ac_sweep(session, start, stop, points):
    session.command("destroy all")
    session.run(f"ac lin {int(points)} {start:.6g} {stop:.6g}")
    return session.vector("frequency").real


def isolation_sweep(session, bench, codes, start, stop, points):
    """Isolation against frequency at fixed codes: antenna-to-RXOUT over TX-to-RXOUT gain."""
    bench.set_codes(*codes)
    frequency = ac_sweep(session, start, stop, points)
    tx = session.vector("v(rxout)")
    session.alter_ac("vtx", 0.0)
    session.alter_ac("vant", 1.0)
    try:
        again = ac_sweep(session, start, stop, points)
        antenna = session.vector("v(rxout)")
    finally:
        session.alter_ac("vtx", 1.0)
        session.alter_ac("vant", 0.0)
    if not np.allclose(frequency, again):
        raise RecordError("the two sweeps differ in frequency")
    return frequency, np.atleast_1d(measure.isolation_db(antenna, tx))


# records

def write(path, rows, columns, title):
    if not rows:
        raise RecordError(f"no rows for {path}")
    with open(path, "w", newline="") as handle:
        handle.write(f"# {title}\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def read(path, columns):
    """Rows of a record as dicts of floats (strings where a column holds a name); fails on a missing column."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise RecordError(f"record {path} can't be read: {error}") from None
    rows = list(csv.DictReader(lines))
    if not rows:
        raise RecordError(f"record {path} holds no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise RecordError(f"record {path} lacks " + ", ".join(missing))
    result = []
    for number, row in enumerate(rows, 2):
        entry = {}
        for name in columns:
            text = row[name]
            if text is None or text == "":
                raise RecordError(f"record {path} line {number} has no {name}")
            try:
                entry[name] = float(text)
            except ValueError:
                entry[name] = text
        result.append(entry)
    return result
