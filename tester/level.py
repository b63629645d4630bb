#!/usr/bin/env python3
import argparse
import csv
import math
import os
import sys
import time

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tester import balance, measure, range as sweep  # noqa: E402
from tester.session import Session, SimulationError  # noqa: E402

LEVELS_DBM = (-10.0, 0.0, 5.0, 10.0)
NEIGHBOURHOOD = (2, 1)
STEPS_PER_CYCLE = 32
WINDOW_CYCLES = 20
SETTLE_TAU = 8.5e-9
CORNERS = ("tt", "ss_hot", "ff_cold")
COLUMNS = ("corner", "level_dbm", "r_code", "c_code", "dr", "dc", "iso_ac_db", "iso_tran_db")


class LevelError(RuntimeError):
    pass


def source_amplitude(level_dbm, port_gain, impedance=complex(measure.REFERENCE_OHMS)):
    delivered = 0.5 * abs(port_gain) ** 2 * (1 / impedance).real
    if not delivered > 0:
        raise LevelError("no Tx power reaches the antenna port")
    return math.sqrt(1e-3 * 10 ** (level_dbm / 10) / delivered)


def prewarped(frequency, step):
    """Drive frequency that the trapezoidal rule at this step carries as the wanted one."""
    return math.atan(math.pi * frequency * step) / (math.pi * step)


def best_of(grid):
    """Code of the highest isolation in {(r, c): dB}; a missing or non-finite figure fails."""
    if not grid:
        raise LevelError("the neighbourhood is empty")
    for code, value in grid.items():
        if value is None or not math.isfinite(value):
            raise LevelError(f"code {code} has isolation {value}")
    return max(grid, key=grid.get)


class Levels:
    def __init__(self, session, vdd):
        self.bench = balance.Balance(session, vdd)
        self.session = session

    def transient_isolation(self, n1, n2, r, c, level_dbm):
        values = self.bench.transfer(n1, n2, r, c)
        antenna_gain = abs(self.bench.receive_gain(n1, n2, r, c))
        amplitude = source_amplitude(level_dbm, values["v(port)"] / values["v(txs)"])
        period = 1 / balance.FREQUENCY
        step = period / STEPS_PER_CYCLE
        stop = 5 * SETTLE_TAU + WINDOW_CYCLES * period
        drive = prewarped(balance.FREQUENCY, step)
        self.session.command(f"alter @vtx[sin] = [ 0 {amplitude:.9g} {drive:.9g} ]")
        try:
            self.session.command("destroy all")
            self.session.command("option method=trap")
            self.session.run(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
            leak = abs(measure.fundamental(self.session.vector("time").real, self.session.vector("v(rxout)").real,
                                           drive, WINDOW_CYCLES)) / amplitude
        finally:
            self.session.command(f"alter @vtx[sin] = [ 0 0 {balance.FREQUENCY:.9g} ]")
        return float(measure.isolation_db(antenna_gain, leak))


def run_corner(corner, folder):
    sys.path.insert(0, os.path.join(ROOT, "sizing"))
    from kit import write_header

    os.makedirs(folder, exist_ok=True)
    header = str(write_header(corner, "build/headers"))
    values = sweep.read_header(header, corner)
    lines = balance.deck(header, sweep.leaf_netlist(folder), values["vdd"], values["vddh"])
    rows = []
    with open(os.path.join(folder, "ngspice.log"), "w") as spice_log, Session(log=spice_log) as session:
        session.load(lines)
        session.command("save v(rxout) v(port) v(txs)")
        levels = Levels(session, values["vdd"])
        found = levels.bench.search(1.0)
        n1, n2, r, c = found["n1"], found["n2"], found["r"], found["c"]

        for level in LEVELS_DBM:
            rows.append({"corner": corner, "level_dbm": level, "r_code": r, "c_code": c, "dr": 0, "dc": 0,
                         "iso_ac_db": levels.bench.isolation(n1, n2, r, c),
                         "iso_tran_db": levels.transient_isolation(n1, n2, r, c, level)})
            print(f"{corner} R {r} C {c} {level:+.0f} dBm: AC {rows[-1]['iso_ac_db']:.2f} dB, "
                  f"transient {rows[-1]['iso_tran_db']:.2f} dB", flush=True)

        grid = {(r, c): rows[-1]["iso_tran_db"]}
        for dr in range(-NEIGHBOURHOOD[0], NEIGHBOURHOOD[0] + 1):
            for dc in range(-NEIGHBOURHOOD[1], NEIGHBOURHOOD[1] + 1):
                if (dr, dc) == (0, 0):
                    continue
                code = (r + dr, c + dc)
                grid[code] = levels.transient_isolation(n1, n2, *code, LEVELS_DBM[-1])
                rows.append({"corner": corner, "level_dbm": LEVELS_DBM[-1], "r_code": code[0], "c_code": code[1],
                             "dr": dr, "dc": dc, "iso_ac_db": levels.bench.isolation(n1, n2, *code),
                             "iso_tran_db": grid[code]})
        best = best_of(grid)
        print(f"{corner}: best code at {LEVELS_DBM[-1]:+.0f} dBm R {best[0]} C {best[1]} ({grid[best]:.2f} dB), "
              f"AC trim R {r} C {c} ({grid[(r, c)]:.2f} dB), {best[0] - r:+d} R LSB {best[1] - c:+d} C LSB", flush=True)
    return rows


def write_record(path, rows):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by tester/level.py, schematic, matched antenna, k = 1\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.2f}" if isinstance(value, float) else value for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description="isolation against Tx level at the trimmed code, and a +10 dBm neighbourhood")
    parser.add_argument("--corner", required=True, choices=CORNERS)
    parser.add_argument("--record", help="default doc/level_CORNER.csv")
    options = parser.parse_args(argv)
    os.chdir(ROOT)
    started = time.monotonic()
    try:
        rows = run_corner(options.corner, os.path.join("build", "level", options.corner))
        write_record(options.record or f"doc/level_{options.corner}.csv", rows)
    except (LevelError, balance.BalanceError, sweep.RangeError, SimulationError, measure.MeasureError, OSError) as error:
        print(f"level failed: {error}", file=sys.stderr)
        return 1
    print(f"{options.corner} done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
