#!/usr/bin/env python3
import argparse
import os
import sys
import time

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tester import balance, measure, records, range as sweep  # noqa: E402
from tester.session import Session, SimulationError  # noqa: E402

START, STOP, POINTS = 1e9, 4e9, 301
RATIOS = (0.5, 1.0, 2.0)

# port name, the 50 ohm source that drives it, the node whose voltage is the port voltage
PORTS = (("TX", "vtx", "tx"), ("ANT", "vant", "port"), ("RXOUT", "vrx", "rxport"))

# the mixer load stays on rxout; the port's dc block keeps the lna's bias where the bench has it
RXOUT_PORT = (
    "crxblock rxout rxport 1u",
    "rrx rxport rxsrc 50",
    "vrx rxsrc 0 dc 0 ac 0",
)


class TouchstoneError(RuntimeError):
    pass


def scattering(voltages, source=1.0):
    """S matrix from port voltages V[f, i, j] at port i with port j driven by an EMF behind the reference
    resistance and every other port terminated in it: S = 2 V / EMF - I."""
    voltages = np.asarray(voltages, dtype=complex)
    if voltages.ndim != 3 or voltages.shape[1] != voltages.shape[2] or voltages.shape[0] < 1:
        raise TouchstoneError(f"port voltages must be frequencies x ports x ports, got shape {voltages.shape}")
    if not np.all(np.isfinite(voltages)):
        raise TouchstoneError("port voltages hold nan or inf")
    if source == 0:
        raise TouchstoneError("the driving EMF is zero")
    return 2 * voltages / source - np.eye(voltages.shape[1])


def port_voltages(session, ports, start, stop, points):
    """AC sweeps driving each port's source in turn with 1 V, the others at 0."""
    names = [source for _, source, _ in ports]
    frequency = None
    columns = []
    for driven in names:
        for source in names:
            session.alter_ac(source, 1.0 if source == driven else 0.0)
        sweep_frequency = records.ac_sweep(session, start, stop, points)
        if frequency is not None and not np.allclose(frequency, sweep_frequency):
            raise TouchstoneError("sweeps differ in frequency")
        frequency = sweep_frequency
        columns.append(np.stack([session.vector(f"v({node})") for _, _, node in ports], axis=-1))
    for source in names:
        session.alter_ac(source, 0.0)
    voltages = np.stack(columns, axis=-1)
    if voltages.shape != (len(frequency), len(ports), len(ports)):
        raise TouchstoneError(f"port voltages have shape {voltages.shape}")
    return frequency, voltages


def network(frequency, s, name, z0=measure.REFERENCE_OHMS):
    import skrf

    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(frequency), unit="hz"), s=s, z0=z0, name=name)


def run(corner, folder, output):
    header, values = records.header(corner, folder)
    cells = sweep.leaf_netlist(folder, corner=corner)
    base = balance.deck(header, cells, values["vdd"], values["vddh"])
    with_port = base[:-1] + list(RXOUT_PORT) + [base[-1]]
    written = []
    with open(os.path.join(folder, "ngspice.log"), "w") as spice_log, Session(log=spice_log) as session:
        for k in RATIOS:
            # balance on the bench's own deck, then measure with the third port added
            records.load(session, base)
            found = balance.Balance(session, values["vdd"]).search(k)
            codes = (found["n1"], found["n2"], found["r"], found["c"])

            records.load(session, with_port)
            session.command("save " + " ".join(f"v({node})" for _, _, node in PORTS))
            balance.Balance(session, values["vdd"]).set_codes(*codes)
            frequency, voltages = port_voltages(session, PORTS, START, STOP, POINTS)
            name = f"mazbal_{corner}_k{k:g}".replace(".", "p")
            result = network(frequency, scattering(voltages), name)
            result.comments = (f"written by tester/touchstone.py: schematic blocks with the extracted bridge at {corner}, "
                               f"k = {k:g}, n1 {codes[0]} n2 {codes[1]} R {codes[2]} C {codes[3]}; ports TX, ANT, RXOUT, "
                               "50 ohm; ANT is the antenna port behind the package network; RXOUT carries the mixer "
                               "load and meets the port through an ideal 1 uF dc block")
            result.write_touchstone(filename=name, dir=output)
            path = os.path.join(output, name + ".s3p")
            written.append(path)
            at = int(np.argmin(abs(frequency - balance.FREQUENCY)))
            s = result.s[at]
            print(f"k {k:g}: R {codes[2]} C {codes[3]}, at {frequency[at] / 1e9:.3f} GHz |S21| "
                  f"{20 * np.log10(abs(s[1, 0])):.2f} dB, |S31| {20 * np.log10(abs(s[2, 0])):.2f} dB, "
                  f"|S32| {20 * np.log10(abs(s[2, 1])):.2f} dB, {path}", flush=True)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="three-port S-parameters at k = 0.5, 1 and 2")
    parser.add_argument("--corner", default="tt", choices=("tt",))
    parser.add_argument("--out", default="build/touchstone")
    options = parser.parse_args(argv)
    os.chdir(ROOT)
    started = time.monotonic()
    try:
        os.makedirs(options.out, exist_ok=True)
        run(options.corner, os.path.join("build", "touchstone", "run"), options.out)
    except (TouchstoneError, records.RecordError, balance.BalanceError, sweep.RangeError, SimulationError,
            measure.MeasureError, OSError) as error:
        print(f"touchstone failed: {error}", file=sys.stderr)
        return 1
    print(f"touchstone done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
