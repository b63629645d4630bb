#!/usr/bin/env python3
import argparse
import json
import math
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


from model import fit, run  # noqa: E402
from tester import balance, measure  # noqa: E402

RATIOS = (0.5, 1.0, 2.0)
TX_DBM = (0.0, 5.0, 10.0, 16.0)
SPECTRUM_TX_DBM = 10.0
SPECTRUM_BAND = (2.40e9, 2.50e9)

# a product within 10 dB of the same run with every cubic term at zero is the transient's floor, not the model's
FLOOR_MARGIN_DB = 10.0


class RecordError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def load(folder):
    path = os.path.join(folder, "model_parameters.json")
    osdi = os.path.join(folder, "mazbal.osdi")
    for needed in (path, osdi):
        if not os.path.isfile(needed):
            raise RecordError(f"{needed} not found; run signoff sim signoff/mazbal.toml model --corner tt first")
    try:
        with open(path) as handle:
            record = json.load(handle)
        parameters = record["parameters"]
        temperature = float(record["temperature"])
        corner = record["corner"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path} is garbled: {error}") from None
    return osdi, parameters, temperature, corner


def linear_only(parameters):
    return {name: (0.0 if name.endswith("_cubic") else value) for name, value in parameters.items()}


def balanced(model, k):
    """Codes that null the model's own Tx leakage at ratio k, from the same search as the transistor benches."""
    if k not in balance.BRIDGES:
        raise RecordError(f"no bridge code for k = {k}")
    n1, n2 = balance.BRIDGES[k]

    def leakage(r, c):
        values = model.with_codes(n1=n1, n2=n2, rcode=r, ccode=c).ac(["rxout", "txs"], name="search")
        return float(measure.db20(values["rxout"] / values["txs"]))

    result = measure.search_codes(leakage, balance.R_START, balance.C_START, balance.R_BITS, balance.C_BITS,
                                  reach=balance.POLISH_REACH)
    return model.with_codes(n1=n1, n2=n2, rcode=result["r"], ccode=result["c"]), result["reads"]


def receive_gain(model):
    return model.ac(["rxout"], tx=0.0, antenna_source=1.0, name="receive")["rxout"]


def available_dbm(amplitude):
    """Available power of a source of this peak EMF behind 50 ohm."""
    return 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3)


def tone_source_dbm(model, tx_dbm):
    """Per-tone available power that puts tx_dbm of both tones together at the antenna port."""
    loss = model.insertion_loss_db()
    return tx_dbm - 10 * math.log10(2) + loss


def linearity(folder, out):
    osdi, parameters, temperature, corner = load(folder)
    scratch = os.path.join(folder, "linearity")
    rows = []
    for k in RATIOS:
        model, reads = balanced(run.Model(osdi, parameters, scratch, temperature), k)
        floor = run.Model(osdi, linear_only(model.parameters), scratch, temperature)
        codes = model.parameters
        isolation = model.isolation_db()
        rx = receive_gain(model)
        log(f"k {k:g}: model balanced at R {codes['rcode']} C {codes['ccode']} in {reads} reads, "
            f"isolation {isolation:.2f} dB")
        for tx_dbm in TX_DBM:
            tone_dbm = tone_source_dbm(model, tx_dbm)
            amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (tone_dbm / 10))
            time_axis, records = model.two_tone(tone_dbm, ("port", "rxout"), name="linearity")
            _, quiet = floor.two_tone(tone_dbm, ("port", "rxout"), name="linearity_floor")
            port = fit.two_tone(time_axis, records["port"], *run.TONES)
            rxout = fit.two_tone(time_axis, records["rxout"], *run.TONES)
            port_floor = fit.two_tone(time_axis, quiet["port"], *run.TONES)
            rxout_floor = fit.two_tone(time_axis, quiet["rxout"], *run.TONES)

            port_im3 = max(port["im3_low"], port["im3_high"])
            rxout_im3 = max(rxout["im3_low"], rxout["im3_high"])
            port_clear = 20 * math.log10(port_im3 / max(port_floor["im3_low"], port_floor["im3_high"])) > FLOOR_MARGIN_DB
            rxout_clear = 20 * math.log10(rxout_im3 / max(rxout_floor["im3_low"], rxout_floor["im3_high"])) > FLOOR_MARGIN_DB
            tone_gain = 0.5 * (rxout["low"] + rxout["high"]) / amplitude
            row = {
                "k": k,
                "r_code": codes["rcode"],
                "c_code": codes["ccode"],
                "tx_dbm": 10 * math.log10(10 ** (fit.dbm(port["low"]) / 10) + 10 ** (fit.dbm(port["high"]) / 10)),
                "tone_source_dbm": tone_dbm,
                "port_im3_dbm": fit.dbm(port_im3) if port_clear else None,
                "iip3_dbm": fit.iip3(tone_dbm, port) if port_clear else None,
                "isolation_ac_db": isolation,
                "isolation_tone_db": 20 * math.log10(abs(rx) / tone_gain),
                # the product at rxout as the antenna signal that would give it, available power from 50 ohm
                "rx_im3_dbm": available_dbm(rxout_im3 / abs(rx)) if rxout_clear else None,
            }
            rows.append(row)
            log("  " + ", ".join(f"{name} {'below floor' if value is None else f'{value:.2f}'}"
                                 for name, value in row.items() if name not in ("k", "r_code", "c_code")))
    columns = list(rows[0])
    lines = [
        f"# model of the duplexer (OpenVAF), fitted by the model bench at {corner}; written by model/records.py linearity",
        "# two equal tones at 2.448 and 2.452 GHz, tx_dbm is both together at the antenna port; products within "
        f"{FLOOR_MARGIN_DB:g} dB of the transient's floor are left empty",
        ",".join(columns),
    ]
    for row in rows:
        lines.append(",".join("" if row[name] is None else f"{row[name]:.6g}" for name in columns))
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return rows


def spectrum(folder, out):
    osdi, parameters, temperature, corner = load(folder)
    scratch = os.path.join(folder, "spectrum")
    model = run.Model(osdi, parameters, scratch, temperature)
    floor = run.Model(osdi, linear_only(parameters), scratch, temperature)
    tone_dbm = tone_source_dbm(model, SPECTRUM_TX_DBM)
    time_axis, records = model.two_tone(tone_dbm, ("port", "rxout"), name="spectrum")
    _, quiet = floor.two_tone(tone_dbm, ("port", "rxout"), name="spectrum_floor")
    spacing = 1 / (run.RECORD_NS * 1e-9)
    first = math.ceil(SPECTRUM_BAND[0] / spacing - 1e-9)
    last = math.floor(SPECTRUM_BAND[1] / spacing + 1e-9)
    lines = [
        f"# model of the duplexer (OpenVAF), fitted by the model bench at {corner}; written by model/records.py spectrum",
        f"# two equal tones at 2.448 and 2.452 GHz, {SPECTRUM_TX_DBM:+g} dBm together at the antenna port, k = 1 at the "
        "transistors' codes; floor columns are the same run with every cubic term at zero",
        "frequency_ghz,port_dbm,port_floor_dbm,rxout_dbv,rxout_floor_dbv",
    ]
    for index in range(first, last + 1):
        frequency = index * spacing
        values = [
            fit.dbm(max(abs(fit.tone(time_axis, records["port"], frequency)), 1e-15)),
            fit.dbm(max(abs(fit.tone(time_axis, quiet["port"], frequency)), 1e-15)),
            20 * math.log10(max(abs(fit.tone(time_axis, records["rxout"], frequency)) / math.sqrt(2), 1e-15)),
            20 * math.log10(max(abs(fit.tone(time_axis, quiet["rxout"], frequency)) / math.sqrt(2), 1e-15)),
        ]
        lines.append(f"{frequency / 1e9:.4f}," + ",".join(f"{value:.2f}" for value in values))
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="records from the fitted model")
    parser.add_argument("record", choices=("linearity", "spectrum"))
    parser.add_argument("--run", required=True, help="run folder of the model bench")
    parser.add_argument("--out", required=True)
    options = parser.parse_args()
    started = time.time()
    try:
        if options.record == "linearity":
            linearity(options.run, options.out)
        else:
            spectrum(options.run, options.out)
    except (RecordError, run.ModelError, fit.FitError, measure.MeasureError, OSError) as error:
        log(f"{options.record} failed: {error}")
        return 1
    log(f"{options.record} written to {options.out} in {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
