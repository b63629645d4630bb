import math
import os
import shutil
import subprocess

import numpy as np

from model import fit
from tester import balance, measure

SOURCE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "mazbal.va")
FREQUENCY = balance.FREQUENCY
INTEGER_PARAMETERS = ("n1", "n2")
REFERENCE_KELVIN = 290.0

# two tones on exact bins of a 250 ns record, sampled 26 times a cycle
TONES = (2.448e9, 2.452e9)
RECORD_NS = 250.0
SETTLE_NS = 20.0
RECORD_POINTS = 1 << 14


class ModelError(RuntimeError):
    pass


def compile_model(folder, source=SOURCE):
    """The model compiled by OpenVAF into the run folder."""
    tool = shutil.which("openvaf")
    if tool is None:
        raise ModelError("openvaf is not on the path")
    if not os.path.isfile(source):
        raise ModelError(f"model source {source} not found")
    target = os.path.join(os.path.abspath(folder), "mazbal.osdi")
    if os.path.exists(target):
        os.remove(target)
    result = subprocess.run([tool, source, "-o", target], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        raise ModelError(f"openvaf failed ({result.returncode}): {(result.stdout + result.stderr).strip()[-400:]}")
    return target


def card(parameters, name="mazbal_fit"):
    fields = []
    for key in sorted(parameters):
        value = parameters[key]
        if key in INTEGER_PARAMETERS:
            if value != int(value):
                raise ModelError(f"{key} must be a whole code, got {value}")
            fields.append(f"+ {key}={int(value)}")
        else:
            value = float(value)
            if not math.isfinite(value):
                raise ModelError(f"parameter {key} is {value}")
            fields.append(f"+ {key}={value:.10g}")
    return [f".model {name} mazbal"] + fields


def antenna_lines(case="match"):
    impedance = measure.antenna_impedance(case)
    kind, value = measure.series_reactance_part(impedance.imag, FREQUENCY)
    if kind is None:
        return [f"rant port antsrc {impedance.real:.6g}"]
    return [f"rant port antmid {impedance.real:.6g}", f"{kind}ant antmid antsrc {value:.6g}"]


class Model:
    """The compiled model with one parameter set, run by ngspice in batch mode in its own folder."""

    def __init__(self, osdi, parameters, folder, temperature=27.0):
        self.osdi = os.path.abspath(osdi)
        self.parameters = dict(parameters)
        self.folder = os.path.abspath(folder)
        self.temperature = float(temperature)
        self.runs = 0
        os.makedirs(self.folder, exist_ok=True)

    def with_codes(self, **codes):
        parameters = dict(self.parameters)
        parameters.update(codes)
        clone = Model(self.osdi, parameters, self.folder, self.temperature)
        clone.runs = self.runs
        return clone

    def _deck(self, title, tones, control, antenna="match"):
        lines = [
            f"mazbal model, {title}",
            ".control",
            f"pre_osdi {self.osdi}",
            ".endc",
            f".include {balance.ROOT}/benches/fixtures.sp",
            f".temp {self.temperature:.6g}",
            ".options reltol=1e-4 abstol=1e-15 vntol=1e-9",
        ]
        first, second = tones
        lines += [
            f"vtx txs1 0 dc 0 ac 1 sin(0 {first[0]:.9g} {first[1]:.9g})",
            f"vtx2 txs txs1 dc 0 ac 0 sin(0 {second[0]:.9g} {second[1]:.9g})",
            "rtx txs tx 50",
            "nduplexer tx ant rxout vdet vdetref mazbal_fit",
            "xpackage ant port antenna_network",
            *antenna_lines(antenna),
            "vant antsrc 0 dc 0 ac 0",
            *card(self.parameters),
            ".control",
            "set num_threads=1",
            *control,
            "quit",
            ".endc",
            ".end",
        ]
        return lines

    def _run(self, name, lines):
        tool = shutil.which("ngspice")
        if tool is None:
            raise ModelError("ngspice is not on the path")
        self.runs += 1
        deck = os.path.join(self.folder, f"{name}.cir")
        log = os.path.join(self.folder, f"{name}.log")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        result = subprocess.run([tool, "-b", deck], capture_output=True, text=True, cwd=self.folder)
        with open(log, "w") as handle:
            handle.write(result.stdout + result.stderr)
        text = (result.stdout + result.stderr).lower()
        for marker in ("error", "fatal", "no such vector", "unknown", "singular matrix", "timestep too small"):
            if marker in text:
                line = next(line for line in (result.stdout + result.stderr).splitlines() if marker in line.lower())
                raise ModelError(f"model run {name} failed: {line.strip()}")
        if result.returncode != 0:
            raise ModelError(f"model run {name} exited with {result.returncode}")
        return log

    def _table(self, path, columns):
        if not os.path.isfile(path):
            raise ModelError(f"model run wrote no {os.path.basename(path)}")
        try:
            data = np.loadtxt(path, ndmin=2)
        except ValueError as error:
            raise ModelError(f"{os.path.basename(path)} is garbled: {error}") from None
        if data.shape[1] != columns or data.shape[0] == 0:
            raise ModelError(f"{os.path.basename(path)} holds {data.shape} values, expected {columns} columns")
        if not np.all(np.isfinite(data)):
            raise ModelError(f"{os.path.basename(path)} holds nan or inf")
        return data

    def ac(self, nodes, tx=1.0, antenna_source=0.0, antenna="match", name="ac"):
        """Complex node voltages at 2.45 GHz for an ac Tx source and antenna source."""
        table = os.path.join(self.folder, f"{name}.txt")
        if os.path.exists(table):
            os.remove(table)
        vectors = " ".join(f"v({node})" for node in nodes)
        control = [
            f"alter vtx acmag = {tx:.6g}",
            f"alter vant acmag = {antenna_source:.6g}",
            f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}",
            "set wr_singlescale",
            f"wrdata {table} {vectors}",
        ]
        self._run(name, self._deck(name, ((0, FREQUENCY), (0, FREQUENCY)), control, antenna))
        data = self._table(table, 1 + 2 * len(nodes))
        row = data[0]
        return {node: complex(row[1 + 2 * index], row[2 + 2 * index]) for index, node in enumerate(nodes)}

    def insertion_loss_db(self, antenna="match"):
        values = self.ac(["port", "txs"], antenna=antenna, name="il")
        return float(measure.insertion_loss_db(values["port"], values["txs"]))

    def isolation_db(self, antenna="match"):
        tx = self.ac(["rxout"], tx=1.0, antenna_source=0.0, antenna=antenna, name="leakage")["rxout"]
        receive = self.ac(["rxout"], tx=0.0, antenna_source=1.0, antenna=antenna, name="receive")["rxout"]
        return float(measure.isolation_db(receive, tx))

    def noise_figure_db(self, antenna="match"):
        """Noise figure from the antenna's resistor at 290 K to RXOUT, every other part at the corner temperature."""
        table = os.path.join(self.folder, "noise.txt")
        if os.path.exists(table):
            os.remove(table)
        control = [
            "set sqrnoise",
            f"noise v(rxout) vant lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g} 1",
            "setplot noise1",
            f"wrdata {table} onoise_spectrum onoise_rant",
        ]
        lines = self._deck("noise", ((0, FREQUENCY), (0, FREQUENCY)), control, antenna)
        # the antenna resistor alone is held at 290 K, through dtemp from the corner temperature
        dtemp = REFERENCE_KELVIN - 273.15 - self.temperature
        lines = [f"{line} dtemp={dtemp:.6g}" if line.startswith("rant ") else line for line in lines]
        self._run("noise", lines)
        data = self._table(table, 4)
        total, antenna_share = data[0, 1], data[0, 3]
        if not total > antenna_share > 0:
            raise ModelError(f"model noise run gave total {total} and antenna share {antenna_share}")
        return float(10 * math.log10(total / antenna_share))

    def two_tone(self, tone_dbm, nodes=("port", "rxout"), tones=TONES, name="two_tone", antenna="match"):
        """Uniform records of the nodes over 250 ns after 20 ns of settling, for two tones of the given
        available power each from the 50 ohm Tx source."""
        amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (tone_dbm / 10))
        span = RECORD_NS * 1e-9
        for frequency in tones:
            cycles = frequency * span
            if abs(cycles - round(cycles)) > 1e-6:
                raise ModelError(f"tone {frequency:.6g} Hz is not on a bin of the {RECORD_NS} ns record")
        step = span / RECORD_POINTS
        start = SETTLE_NS * 1e-9
        table = os.path.join(self.folder, f"{name}.txt")
        if os.path.exists(table):
            os.remove(table)
        vectors = " ".join(f"v({node})" for node in nodes)
        # a step that changes with the two-tone envelope puts a floor near -105 dBc on the third-order
        # lines, so the step is held at half the record's by a ceiling below the truncation-error step
        control = [
            f"tran {step:.10g} {start + span:.10g} {start:.10g} {step / 2:.10g}",
            "linearize",
            "set wr_singlescale",
            f"wrdata {table} {vectors}",
        ]
        source = ((amplitude, tones[0]), (amplitude, tones[1]))
        self._run(name, self._deck(name, source, control, antenna))
        data = self._table(table, 1 + len(nodes))
        # linearize keeps both ends, so the last point starts the next record
        data = data[:RECORD_POINTS]
        if data.shape[0] != RECORD_POINTS:
            raise ModelError(f"two-tone record holds {data.shape[0]} points, expected {RECORD_POINTS}")
        return data[:, 0], {node: data[:, 1 + index] for index, node in enumerate(nodes)}

    def iip3(self, tone_dbm, node="port", tones=TONES, antenna="match"):
        time, records = self.two_tone(tone_dbm, (node,), tones, f"two_tone_{tone_dbm:+.0f}".replace("+", "p").replace("-", "m"), antenna)
        lines = fit.two_tone(time, records[node], *tones)
        return fit.iip3(tone_dbm, lines), lines
