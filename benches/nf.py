#!/usr/bin/env python3
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tester import balance, measure, noise  # noqa: E402
from tester.session import Session, SimulationError, command_environment, evaluable_header  # noqa: E402

DECK = Path(__file__).resolve().parent / "nf.sp"
RATIOS = (1, 2)
FREQUENCY = 2.45e9


def log(text):
    print(text, file=sys.stderr, flush=True)


def balance_codes(header_path, folder):
    """Each ratio's balance codes at this corner, from the bench's own AC search."""
    vdd, vddh = balance.supplies()
    lines = balance.deck(header_path, os.environ["SIGNOFF_NETLIST"], vdd, vddh)
    codes = {}
    with open(folder / "balance.log", "w") as spice_log, Session(log=spice_log) as session:
        session.load(lines)
        session.command("save v(rxout) v(port) v(txs)")
        bench = balance.Balance(session, vdd)
        for ratio in RATIOS:
            result = bench.search(float(ratio))
            log(f"k {ratio}: n1 {result['n1']} n2 {result['n2']}, R {result['r']} C {result['c']}, "
                f"leakage {result['leakage_db']:.2f} dB")
            codes[ratio] = result
    return codes


def netlist(ratio, codes, temperature, header_path):
    title, _, body = DECK.read_text().partition("\n")
    body = noise.resolve_includes(body, DECK.parent)
    for name, key in (("n1", "n1"), ("n2", "n2"), ("rcode", "r"), ("ccode", "c")):
        body = noise.set_param(body, name, codes[key])
    body = noise.set_param(body, "antenna_dtemp", noise.REFERENCE_KELVIN - 273.15 - temperature)
    cells = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    return "\n".join([title, f".include {header_path}", f".include {cells}", body])


def main():
    figures = {}
    try:
        folder, temperature = command_environment(noise.NoiseError, temperature=True)
        header_path = evaluable_header(os.environ["SIGNOFF_HEADER"], folder / "header_nf.spice")
        codes = balance_codes(header_path, folder)
        for ratio in RATIOS:
            figures[f"k{ratio}_r_code"] = codes[ratio]["r"]
            figures[f"k{ratio}_c_code"] = codes[ratio]["c"]
            name = f"nf_k{ratio}"
            start = time.time()
            result = noise.estimate(netlist(ratio, codes[ratio], temperature, header_path), "rxout", "vant", "rant", temperature,
                                    FREQUENCY, folder / name)
            text = noise.report(result, name, count=20)
            (folder / f"{name}.txt").write_text(text + "\n")
            log(text.replace(" = ", ": "))
            log(f"* {name}: {time.time() - start:.1f} s")
            if not result.total > 0:
                raise noise.NoiseError(f"the corrected output noise of k = {ratio} is not positive")
            figures[f"{name}_db"] = result.nf_db
            # the share of the output noise that the on-switch correction adds; the kit's own figure
            # is undefined at ff_cold, where its negative channel terms outweigh the rest
            figures[f"{name}_correction_pct"] = 100 * (result.total - result.kit_total) / result.total
        figures["nf_k2_gain_db"] = figures["nf_k1_db"] - figures["nf_k2_db"]
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise noise.NoiseError("not a number: " + ", ".join(bad))
    except (noise.NoiseError, balance.BalanceError, measure.MeasureError, SimulationError, OSError) as error:
        log(f"nf failed: {error}".replace(" = ", ": "))
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
