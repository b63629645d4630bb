#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tester import balance, measure  # noqa: E402
from tester.session import Session, SimulationError, command_environment, evaluable_header  # noqa: E402


def log(text):
    print(text, file=sys.stderr, flush=True)


def main():
    started = time.time()
    try:
        folder = command_environment(balance.BalanceError)
        vdd, vddh = balance.supplies()
        header = evaluable_header(os.environ["SIGNOFF_HEADER"], folder / "header_il.spice")
        lines = balance.deck(header, os.environ["SIGNOFF_NETLIST"], vdd, vddh)
        (folder / "il.cir").write_text("\n".join(lines) + "\n")
        results = {}
        with open(folder / "ngspice.log", "w") as spice_log, Session(log=spice_log) as session:
            session.load(lines)
            session.command("save v(rxout) v(port) v(txs)")
            bench = balance.Balance(session, vdd)

            # each ratio at the codes that balance it at this corner
            for k in (1.0, 0.5):
                result = bench.search(k)
                results[k] = result
                log(
                    f"k {k:g}: n1 {result['n1']} n2 {result['n2']}, R {result['r']} C {result['c']}, "
                    f"leakage {result['leakage_db']:.2f} dB, IL {result['il_db']:.3f} dB, {result['reads']} reads"
                )
    except (balance.BalanceError, measure.MeasureError, SimulationError, OSError) as error:
        log(f"il failed: {error}".replace("=", ":"))
        return 1

    figures = {
        "il_k1_db": results[1.0]["il_db"],
        "il_k05_db": results[0.5]["il_db"],
        "il_k05_gain_db": results[1.0]["il_db"] - results[0.5]["il_db"],
        "k1_r_code": results[1.0]["r"],
        "k1_c_code": results[1.0]["c"],
        "k1_leakage_db": results[1.0]["leakage_db"],
        "k05_r_code": results[0.5]["r"],
        "k05_c_code": results[0.5]["c"],
        "k05_leakage_db": results[0.5]["leakage_db"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    log(f"il done in {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
