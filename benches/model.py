#!/usr/bin/env python3
import json
import math
import os
import sys
import time
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, fit, run  # noqa: E402
from tester import balance, measure  # noqa: E402
from tester.session import Session, SimulationError, command_environment, evaluable_header  # noqa: E402

# per-tone available power of the two-tone runs, the higher one giving the figure
# the products there stand about 40 dB over the transient's floor, and the model's cubic terms
# keep the intercept level-independent as long as the products rise 3 dB per dB
TONE_DBM = (6.0, 12.0)
SLOPE_RANGE = (2.7, 3.3)
PARAMETERS = "model_parameters.json"


def log(text):
    print(text, file=sys.stderr, flush=True)


def transistor_balance(session, header, vdd, vddh, folder):
    lines = balance.deck(header, os.environ["SIGNOFF_NETLIST"], vdd, vddh)
    (folder / "balance.cir").write_text("\n".join(lines) + "\n")
    session.load(lines)
    session.command("save v(rxout) v(port) v(txs)")
    result = balance.Balance(session, vdd).search(1.0)
    session.command("remcirc")
    return result


def block_runs(session, header, vdd, vddh, codes, folder):
    n1, n2, r, c = codes
    lines = blocks.small_signal_deck(header, os.environ["SIGNOFF_NETLIST"], vdd, vddh)
    (folder / "blocks.cir").write_text("\n".join(lines) + "\n")
    session.load(lines)
    bench = blocks.Blocks(session, vdd)
    bank_codes = tuple(dict.fromkeys(blocks.BANK_CODES + ((r, c),)))
    values = {
        "bridge": bench.bridge(),
        "bank": bench.balance_network(bank_codes),
        "lna": bench.lna(),
        "detector": bench.detector(),
        "noise": bench.lna_noise(),
    }
    session.command("remcirc")

    lines = blocks.large_signal_deck(header, os.environ["SIGNOFF_NETLIST"], vdd, vddh)
    (folder / "levels.cir").write_text("\n".join(lines) + "\n")
    session.load(lines)
    values["levels"] = blocks.Blocks(session, vdd).drive_levels((n1, n2), (r, c))
    session.command("remcirc")
    return values


def fitted(values, codes):
    n1, n2, r, c = codes
    frequency = balance.FREQUENCY
    parameters = {"n1": n1, "n2": n2, "rcode": r, "ccode": c}

    bridge, residuals = fit.bridge(values["bridge"], frequency)
    parameters.update(bridge)
    for name, residual in residuals.items():
        log(f"transistors: bridge {name} fit, largest residual {1e6 * residual:.2f} uS")

    network, residual = fit.balance_network(values["bank"], frequency)
    parameters.update(network)
    log(f"transistors: balance network fit over {len(values['bank'])} codes, largest residual {1e6 * residual:.2f} uS")
    modelled = (network["gbank_fixed"] + network["gbank_r"] * r + network["gbank_c"] * c) + 2j * math.pi * frequency * (
        network["cbank_fixed"] + network["cbank_r"] * r + network["cbank_c"] * c)
    error = abs(modelled - values["bank"][(r, c)]) / abs(values["bank"][(r, c)])
    log(f"transistors: balance network at R {r} C {c} {1e3 * values['bank'][(r, c)]:.4f} mS, fit off by {100 * error:.3f} %")

    levels = values["levels"]
    names = {"c1": ("g1_cubic", "c1_cubic"), "c2": ("g2_cubic", "c2_cubic"), "bank": ("gbank_cubic", "cbank_cubic")}
    for name, (current, charge) in names.items():
        cubic = fit.cubic(blocks.LEVELS, levels[name], frequency)
        parameters[current], parameters[charge] = cubic["g3"], cubic["c3"]
        change = [100 * (abs(value / levels[name][0]) - 1) for value in levels[name]]
        log(
            f"transistors: {name} admittance against drive {', '.join(f'{a:g}' for a in blocks.LEVELS)} V: "
            f"{', '.join(f'{x:+.4f}' for x in change)} % in magnitude; "
            f"cubic g3 {cubic['g3']:.4g} A/V3, c3 {cubic['c3']:.4g} C/V3, residual {1e6 * cubic['residual']:.3f} uS"
        )

    lna = values["lna"]
    parameters.update(blocks.fit_lna(lna, values["noise"]))
    reverse = abs(lna["reverse"][1] * lna["y_out"][1])
    log(
        f"transistors: lna input {lna['z_in'][1]:.2f} ohm, gain to rxout {abs(lna['y_forward'][1] / lna['y_out'][1]):.2f}, "
        f"output {1e3 * lna['y_out'][1]:.4f} mS, reverse voltage transfer {reverse:.3g} (left out of the model)"
    )
    total, source = values["noise"]
    log(f"transistors: lna noise figure from 68+j17 ohm {10 * math.log10(total / source):.3f} dB")

    c1 = bridge["c1_fixed"] + sum(bridge[f"c1_bit{bit}"] for bit in range(4) if (n1 >> bit) & 1)
    c2 = bridge["c2_fixed"] + sum(bridge[f"c2_bit{bit}"] for bit in range(4) if (n2 >> bit) & 1)
    log(
        f"fitted: C1 {1e12 * c1:.4f} pF at n1 {n1}, C2 {1e12 * c2:.4f} pF at n2 {n2}, shunt at TX "
        f"{1e12 * (bridge['ctx_fixed'] + bridge['ctx_n1'] * n1 + bridge['ctx_n2'] * n2):.4f} pF, balance network "
        f"{1e3 * modelled.real:.4f} mS and {1e12 * modelled.imag / (2 * math.pi * frequency):.4f} pF at R {r} C {c}"
    )

    detector, residual = blocks.fit_detector(values["detector"], lna["gate"][1])
    parameters.update(detector)
    log(
        f"transistors: detector bias {values['detector']['bias']:.4f} V, gate over rxout {detector['det_gain']:.4f}, "
        f"tau {1e9 * detector['det_tau']:.2f} ns, logistic residual {1e3 * residual:.3f} mV"
    )
    return parameters


def detector_check(values, parameters):
    """Worst difference of the mean VDET change between the transistor map and the model logistic, sine on the gate."""
    detector = values["detector"]
    curve = measure.detector_sweep(detector["gate"], detector["vdet"], 0.0)
    worst = 0.0
    for amplitude in (0.05, 0.1, 0.2):
        transistor = measure.detector_reading(*curve, detector["bias"], amplitude) - measure.detector_reading(
            *curve, detector["bias"], 0.0)
        model = fit.logistic_mean({name: parameters[f"det_{name}"] for name in ("low", "high", "centre", "width")},
                                  amplitude)
        worst = max(worst, abs(model - transistor))
        log(f"detector at {1e3 * amplitude:.0f} mV on the gate: transistors {1e3 * transistor:.3f} mV, "
            f"model {1e3 * model:.3f} mV")
    return worst


def main():
    started = time.time()
    try:
        folder, temperature = command_environment(balance.BalanceError, temperature=True)
        vdd, vddh = balance.supplies()
        osdi = run.compile_model(folder)
        log(f"model compiled to {osdi}")
        header = str(evaluable_header(os.environ["SIGNOFF_HEADER"], folder / "header_model.spice"))

        with open(folder / "ngspice.log", "w") as spice_log, Session(log=spice_log) as session:
            result = transistor_balance(session, header, vdd, vddh, folder)
            codes = (result["n1"], result["n2"], result["r"], result["c"])
            log(
                f"transistors: k 1 balanced at R {result['r']} C {result['c']}, leakage {result['leakage_db']:.2f} dB, "
                f"IL {result['il_db']:.4f} dB, {time.time() - started:.1f} s"
            )
            values = block_runs(session, header, vdd, vddh, codes, folder)
            log(f"block runs done, {time.time() - started:.1f} s")

        parameters = fitted(values, codes)
        detector_error = detector_check(values, parameters)
        (folder / PARAMETERS).write_text(json.dumps(
            {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temperature": temperature, "parameters": parameters},
            indent=1, sort_keys=True) + "\n")

        model = run.Model(osdi, parameters, folder / "model", temperature)
        model_il = model.insertion_loss_db()
        model_isolation = model.isolation_db()
        model_nf = model.noise_figure_db()
        log(f"model: IL {model_il:.4f} dB, isolation {model_isolation:.2f} dB, noise figure {model_nf:.3f} dB "
            "at the transistors' codes")

        products = []
        for tone_dbm in TONE_DBM:
            intercept, lines = model.iip3(tone_dbm)
            products.append(max(lines["im3_low"], lines["im3_high"]))
            log(
                f"model: two tones of {tone_dbm:+.0f} dBm each, antenna tones {fit.dbm(lines['low']):+.2f} and "
                f"{fit.dbm(lines['high']):+.2f} dBm, products {fit.dbm(lines['im3_low']):+.2f} and "
                f"{fit.dbm(lines['im3_high']):+.2f} dBm, IIP3 {intercept:+.2f} dBm"
            )
        slope = fit.product_slope(TONE_DBM, products)
        if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
            raise fit.FitError(f"third-order products rise {slope:.2f} dB per dB, not about 3, so no IIP3 is read")
        log(f"model: {model.runs} runs, done in {time.time() - started:.1f} s")
    except (balance.BalanceError, measure.MeasureError, SimulationError, blocks.BlockError, fit.FitError,
            run.ModelError, OSError) as error:
        log(f"model failed: {error}".replace("=", ":"))
        return 1

    figures = {
        "il_error_db": abs(model_il - result["il_db"]),
        "iip3_dbm": intercept,
        "model_il_db": model_il,
        "transistor_il_db": result["il_db"],
        "model_isolation_db": model_isolation,
        "model_nf_k1_db": model_nf,
        "im3_slope": slope,
        "detector_error_mv": 1e3 * detector_error,
        "k1_r_code": result["r"],
        "k1_c_code": result["c"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
