#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import time

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tester import balance, measure, records, range as sweep  # noqa: E402
from tester.session import Session, SimulationError  # noqa: E402

CORE = os.path.join(ROOT, "cells", "mazbal_core.sp")
SOURCE_OHMS = 50.0
ANTENNA_OHMS = 50.0

# loss resistor of each lumped coil in the core
COILS = {"ltx": "rtx_loss", "lbal": "rbal_loss", "lprimary": "rprimary_loss", "lsecondary": "rsecondary_loss"}

PHASORS = {
    "source": "v(txs)", "tx": "v(tx)", "ant": "v(ant)", "port": "v(port)", "bal": "v(xcore.bal)",
    "bank": "v(xcore.bank)", "lna_in": "v(xcore.lna_in)", "i_ltx": "l.xcore.ltx#branch",
    "i_lbal": "l.xcore.lbal#branch", "i_primary": "l.xcore.lprimary#branch",
    "i_secondary": "l.xcore.lsecondary#branch", "i_bond": "l.xpackage.lbond#branch",
}

# stages in the order the tx power meets them, the antenna last
STAGES = ("mismatch at TX", "L_TX", "bridge", "L_BAL", "balance banks", "balun loss", "LNA input", "package")


class LossError(RuntimeError):
    pass


SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg]?)", text.strip().lower())
    if not match:
        raise LossError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALES[match.group(2)]


def coil_resistances(path=CORE):
    """{coil: its loss resistor in ohm} from the core netlist."""
    with open(path) as handle:
        lines = [line.split() for line in handle]
    found = {}
    for coil, resistor in COILS.items():
        rows = [words for words in lines if words[:1] == [resistor]]
        if len(rows) != 1 or len(rows[0]) < 4:
            raise LossError(f"{path} holds {len(rows)} lines of {resistor}, expected one")
        found[coil] = spice_number(rows[0][3])
    return found


def _power(voltage, current):
    return 0.5 * (voltage * current.conjugate()).real


def breakdown(phasors, resistances):
    """Power lost at each stage, in W of a source of phasor amplitude phasors['source'] behind 50 ohm.

    Branch currents flow from a coil's first node to its second. The bridge's share is what the tx node
    sends in less what reaches ant and bal, so it holds the antenna trim capacitor too."""
    missing = set(PHASORS) - set(phasors)
    if missing:
        raise LossError("phasors lack " + ", ".join(sorted(missing)))
    missing = set(COILS) - set(resistances)
    if missing:
        raise LossError("resistances lack " + ", ".join(sorted(missing)))
    values = {name: complex(value) for name, value in phasors.items()}
    if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in values.values()):
        raise LossError("a phasor is not finite")

    available = abs(values["source"]) ** 2 / (8 * SOURCE_OHMS)
    delivered = _power(values["tx"], (values["source"] - values["tx"]) / SOURCE_OHMS)
    into_primary = _power(values["ant"], values["i_primary"])
    out_of_primary = _power(values["bal"], values["i_primary"])
    into_balance = _power(values["bal"], values["i_lbal"])
    into_package = _power(values["ant"], values["i_bond"])
    antenna = abs(values["port"]) ** 2 / (2 * ANTENNA_OHMS)
    lna = -_power(values["lna_in"], values["i_secondary"])
    balun = 0.5 * (resistances["lprimary"] * abs(values["i_primary"]) ** 2
                   + resistances["lsecondary"] * abs(values["i_secondary"]) ** 2)

    # the coupled windings store but never dissipate
    if not math.isclose(into_primary - out_of_primary, balun + lna, rel_tol=1e-3, abs_tol=1e-6 * available):
        raise LossError(f"balun power does not close: {into_primary - out_of_primary:.4g} W in, "
                        f"{balun + lna:.4g} W lost and passed on")

    lost = {
        "mismatch at TX": available - delivered,
        "L_TX": _power(values["tx"], values["i_ltx"]),
        "bridge": delivered - _power(values["tx"], values["i_ltx"]) - into_package - into_primary
        - into_balance + out_of_primary,
        "L_BAL": 0.5 * resistances["lbal"] * abs(values["i_lbal"]) ** 2,
        "balance banks": _power(values["bank"], values["i_lbal"]),
        "balun loss": balun,
        "LNA input": lna,
        "package": into_package - antenna,
    }
    for stage, watts in lost.items():
        if watts < -1e-6 * available:
            raise LossError(f"{stage} gives back {-watts:.4g} W, so a sign or a node is wrong")
    return available, lost, antenna


def cascade_db(available, lost, antenna):
    """Each stage's share of the insertion loss in dB, taken in STAGES order, so that they add up to it."""
    if available <= 0 or antenna <= 0:
        raise LossError("available and antenna power must be positive")
    shares, remaining = {}, available
    for stage in STAGES:
        after = remaining - lost[stage]
        if after <= 0:
            raise LossError(f"nothing is left after {stage}")
        shares[stage] = 10 * math.log10(remaining / after)
        remaining = after
    if not math.isclose(remaining, antenna, rel_tol=1e-6):
        raise LossError(f"the stages leave {remaining:.6g} W, the antenna takes {antenna:.6g} W")
    return shares


def run(corner, folder, n2):
    header, values = records.header(corner, folder)
    cells = sweep.leaf_netlist(folder, corner=corner)
    n1, _ = records.bridge_codes(n2)
    with open(os.path.join(folder, "ngspice.log"), "w") as spice_log, Session(log=spice_log) as session:
        records.load(session, balance.deck(header, cells, values["vdd"], values["vddh"]))
        session.command("save " + " ".join(sorted(set(PHASORS.values()) | {"v(rxout)"})))
        bench = balance.Balance(session, values["vdd"])
        found = records.trim(bench, n1, n2)
        bench.transfer(n1, n2, found["r"], found["c"])
        phasors = {name: complex(session.vector(vector)[0]) for name, vector in PHASORS.items()}
    available, lost, antenna = breakdown(phasors, coil_resistances())
    return found, available, lost, antenna


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tx insertion loss split over the stages of the core")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--n2", type=int, default=8)
    options = parser.parse_args(argv)
    os.chdir(ROOT)
    started = time.monotonic()
    try:
        found, available, lost, antenna = run(options.corner, os.path.join("build", "loss", options.corner), options.n2)
        shares = cascade_db(available, lost, antenna)
    except (records.RecordError, balance.BalanceError, sweep.RangeError, measure.MeasureError, LossError,
            SimulationError, OSError) as error:
        print(f"loss failed: {error}", file=sys.stderr)
        return 1
    print(f"{options.corner}, k {records.ratio(options.n2):.3f}, matched antenna, R {found['r']} C {found['c']}, "
          f"leakage {found['leakage_db']:.1f} dB (schematic blocks, extracted bridge)")
    print(f"{'stage':<16} {'share of P_av':>14} {'IL part (dB)':>13}")
    for stage in STAGES:
        print(f"{stage:<16} {100 * lost[stage] / available:13.2f} % {shares[stage]:13.3f}")
    total = 10 * math.log10(available / antenna)
    print(f"{'antenna':<16} {100 * antenna / available:13.2f} % {total:13.3f} (Tx IL, bench {found['il_db']:.3f})")
    print(f"done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
