import math
import os

import numpy as np

from model import fit
from tester import balance, measure

FREQUENCY = balance.FREQUENCY
ROOT = balance.ROOT

# codes of the block runs: bridge pairs (n1, n2) and balance network pairs (r, c)
BRIDGE_CODES = ((1, 15), (2, 14), (4, 12), (7, 9), (8, 8), (9, 7), (12, 4), (14, 2), (15, 1), (1, 1), (15, 15))
BANK_CODES = tuple((r, 0) for r in (0, 32, 64, 96, 128, 160, 192, 224, 255)) + tuple(
    (0, c) for c in (16, 32, 48, 64, 80, 96, 112, 127)
) + ((128, 64), (255, 127))

# large-signal drive of the banks: peak volts across each bank, and the transient
LEVELS = (0.5, 1.0, 1.5)
TRAN_NS = 32.0
TRAN_STEPS_PER_CYCLE = 24
TRAN_CYCLES = 10

# lna: the source of its noise run (the bench's 68 + j17 ohm) and the frequencies of its resonator fits
LNA_SOURCE = (68.0, 17.0)
LNA_FREQUENCIES = (2.35e9, 2.45e9, 2.55e9)
DETECTOR_GATE = "xdet.gate"
GATE_CURRENT = 6e-6
GATE_CURRENT_STEP = 0.25e-6
DETECTOR_REACH = 0.3
DETECTOR_POLES = (1e6, 50e6)


class BlockError(RuntimeError):
    pass


def _pins(prefix, bits, suffix=""):
    return [f"{prefix}{bit}{suffix}" for bit in range(bits)]


def _supplies(vdd, vddh, suffix=""):
    return [
        f"vvddh{suffix} vddh_board{suffix} 0 dc {vddh:.6g}",
        f"xvddhpin{suffix} vddh{suffix} vddh_board{suffix} 0 supply_pin",
    ]


def _drivers(groups, suffix=""):
    """Code pin sources behind 1 kohm and the core's drivers for each (pin prefix, gate prefix, bias prefix, bits)."""
    lines = []
    for pin, gate, bias, bits in groups:
        for bit in range(bits):
            name = f"{pin}{bit}{suffix}"
            lines += [
                f"v{name} {name}_drive 0 dc 0",
                f"r{name} {name}_drive {name} 1k",
                f"xdrv_{name} {name} {gate}{bit}{suffix} {bias}{bit}{suffix} vdd vddh{suffix} 0 mazbal_driver",
            ]
    return lines


def _head(title, header, netlist, vdd):
    return [
        title,
        f".include {os.path.abspath(header)}",
        f".include {os.path.abspath(netlist)}",
        f".include {ROOT}/benches/fixtures.sp",
        f".include {ROOT}/benches/mixer_load.sp",
        f"vvdd vdd_board 0 dc {vdd:.6g}",
        "xvddpin vdd vdd_board 0 supply_pin",
    ]


BRIDGE_GROUPS = (("c1code", "c1g", "c1b", 4), ("c2code", "c2g", "c2b", 4))
BANK_GROUPS = (("rcode", "rg", "rb", 8), ("ccode", "cg", "cb", 7))


def _bridge(suffix=""):
    s = suffix
    gates = " ".join(_pins("c1g", 4, s) + _pins("c1b", 4, s) + _pins("c2g", 4, s) + _pins("c2b", 4, s))
    return [f"xbridge{s} tx{s} ant{s} bal{s} {gates} vddh{s} 0 mazbal_bridge"] + _drivers(BRIDGE_GROUPS, s)


def _antenna_capacitor(suffix="", core=None):
    """The core's antenna trim capacitor (xcant), with its nodes renamed for a block run."""
    core = core or os.path.join(ROOT, "cells", "mazbal_core.sp")
    with open(core) as handle:
        found = [line.split() for line in handle if line.split()[:1] == ["xcant"]]
    if len(found) != 1 or found[0][1:3] != ["ant", "vss"]:
        raise BlockError(f"{core} holds {len(found)} antenna trim capacitors from ant to vss, expected one")
    return [" ".join([f"xcant{suffix}", f"ant{suffix}", "0"] + found[0][3:])]


def _bank(suffix=""):
    s = suffix
    r = " ".join(_pins("rg", 8, s) + _pins("rb", 8, s))
    c = " ".join(_pins("cg", 7, s) + _pins("cb", 7, s))
    return [
        f"xrbank{s} bank{s} {r} vddh{s} 0 mazbal_rbank",
        f"xcbank{s} bank{s} {c} vddh{s} 0 mazbal_cbank",
    ] + _drivers(BANK_GROUPS, s)


def small_signal_deck(header, netlist, vdd, vddh):
    """Bridge three-port, balance network node and lna with its loads, each on its own supply pins."""
    source_l = LNA_SOURCE[1] / (2 * math.pi * FREQUENCY)
    lines = _head("mazbal model blocks, small signal", header, netlist, vdd)
    # the antenna trim capacitor sits on ant in the core, so the bridge's ant shunt carries it
    lines += ["* bridge, ports tx ant bal"] + _supplies(vdd, vddh, "_b") + _bridge("_b") + _antenna_capacitor("_b")
    lines += [f"vport{index} {node}_b 0 dc 0 ac 0" for index, node in enumerate(("tx", "ant", "bal"))]
    lines += ["* balance network"] + _supplies(vdd, vddh, "_n") + _bank("_n")
    lines += ["vbank bank_n 0 dc 0 ac 0"]
    lines += [
        "* lna with the mixer, detector and wire loads of the core",
        "iiref vdd iref dc 100u",
        "xlna lna_in rxout iref vdd 0 mazbal_lna",
        "cwire rxout 0 10f",
        "xmix rxout vdd 0 mixer_load",
        "xdet rxout vdet vdetref iref vdd 0 mazbal_detector",
        # ngspice makes a resistor given temp=t noisy at t + 27 c, so -10.15 holds it at 290 k
        "vin lna_src 0 dc 0 ac 0",
        f"rsrc lna_src lna_mid {LNA_SOURCE[0]:.6g} temp=-10.15",
        f"lsrc lna_mid lna_in {source_l:.6g}",
        "iout 0 rxout dc 0 ac 0",
        f"igate 0 {DETECTOR_GATE} dc 0 ac 0",
        ".end",
    ]
    return lines


def large_signal_deck(header, netlist, vdd, vddh, levels=LEVELS):
    """One copy of the bridge and one of the balance network for each drive level, each bank driven
    across itself by a sine with its far end held."""
    lines = _head("mazbal model blocks, drive level", header, netlist, vdd)
    for index, level in enumerate(levels):
        s = f"_{index}"
        lines += _supplies(vdd, vddh, s) + _bridge(s) + _bank(s)
        lines += [
            f"vtx{s} tx{s} 0 dc 0 sin(0 {level:.6g} {FREQUENCY:.6g})",
            f"vant{s} ant{s} 0 dc 0",
            f"vbal{s} bal{s} 0 dc 0",
            f"vbank{s} bank{s} 0 dc 0 sin(0 {level:.6g} {FREQUENCY:.6g})",
        ]
    lines.append(".end")
    return lines


class Blocks:
    """Block simulations of the duplexer at one corner, in one ngspice session."""

    def __init__(self, session, vdd, solver="klu"):
        self.session = session
        self.vdd = vdd
        self.solver = solver

    def _codes(self, groups, codes, suffixes):
        for suffix in suffixes:
            for (pin, _, _, bits), code in zip(groups, codes):
                if not 0 <= code < 1 << bits:
                    raise BlockError(f"{pin} {code} is outside 0 to {(1 << bits) - 1}")
                for bit in range(bits):
                    self.session.alter_dc(f"v{pin}{bit}{suffix}", self.vdd if (code >> bit) & 1 else 0.0)

    def _ac(self, names, frequencies=(FREQUENCY,)):
        """One ac point at each frequency, since ngspice's lin sweep of two points gives one."""
        values = {name: [] for name in names}
        for frequency in frequencies:
            self.session.command("destroy all")
            self.session.run(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
            for name in names:
                values[name].append(measure.single_point(self._vector(name), name))
        return {name: np.array(points) for name, points in values.items()}

    def _vector(self, name):
        return np.asarray(self.session.vector(name))

    def bridge(self, codes=BRIDGE_CODES):
        """Y matrix of the bridge at each (n1, n2)."""
        samples = {}
        for n1, n2 in codes:
            self._codes(BRIDGE_GROUPS, (n1, n2), ("_b",))
            matrix = np.zeros((3, 3), dtype=complex)
            for column in range(3):
                for index in range(3):
                    self.session.alter_ac(f"vport{index}", 1.0 if index == column else 0.0)
                currents = self._ac([f"i(vport{row})" for row in range(3)])
                for row in range(3):
                    matrix[row, column] = -currents[f"i(vport{row})"][0]
            samples[(n1, n2)] = matrix
        for index in range(3):
            self.session.alter_ac(f"vport{index}", 0.0)
        return samples

    def balance_network(self, codes):
        samples = {}
        self.session.alter_ac("vbank", 1.0)
        for r, c in codes:
            self._codes(BANK_GROUPS, (r, c), ("_n",))
            samples[(r, c)] = -self._ac(["i(vbank)"])["i(vbank)"][0]
        self.session.alter_ac("vbank", 0.0)
        return samples

    def lna(self):
        """Input impedance, transfer to rxout and output admittance of the loaded lna at three frequencies."""
        self.session.alter_ac("vin", 1.0)
        values = self._ac(["v(lna_in)", "i(vin)", "v(rxout)", f"v({DETECTOR_GATE})"], LNA_FREQUENCIES)
        source = values["v(lna_in)"]
        current = -values["i(vin)"]
        forward = values["v(rxout)"] / source
        gate = values[f"v({DETECTOR_GATE})"] / values["v(rxout)"]
        self.session.alter_ac("vin", 0.0)
        self.session.alter_ac("iout", 1.0)
        values = self._ac(["v(rxout)", "v(lna_in)"], LNA_FREQUENCIES)
        output = 1 / values["v(rxout)"]
        reverse = values["v(lna_in)"]
        self.session.alter_ac("iout", 0.0)
        if np.any(current == 0) or np.any(source == 0):
            raise BlockError("lna input draws no current")
        return {
            "z_in": source / current,
            "y_out": output,
            "y_forward": -output * forward,
            "reverse": reverse,
            "gate": gate,
        }

    def lna_noise(self):
        """Output noise density at rxout, all of it and that of the source resistor (V^2/Hz)."""
        self.session.command("set sqrnoise")
        self.session.command("destroy all")
        self.session.run(f"noise v(rxout) vin lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g} 1")
        # the spectrum plot is the current one after a one-point noise run
        vectors = self.session.vectors()
        if "onoise_spectrum" not in vectors or "onoise_rsrc" not in vectors:
            raise BlockError(f"lna noise run left no output spectrum in plot {self.session.plot()}")
        total = float(np.real(self.session.vector("onoise_spectrum")[0]))
        source = float(np.real(self.session.vector("onoise_rsrc")[0]))
        self.session.command("destroy all")
        if not total > source > 0:
            raise BlockError(f"lna noise run gave total {total} and source {source}")
        return total, source

    def detector(self):
        """Dc transfer of the detector gate, its bias and rest points, and its filter gain at two frequencies."""
        self.session.command("destroy all")
        self.session.op()
        bias = measure.single_point(self._vector(f"v({DETECTOR_GATE})"), "detector gate").real
        rest = measure.single_point(self._vector("v(vdet)"), "VDET").real
        reference = measure.single_point(self._vector("v(vdetref)"), "VDETREF").real
        self.session.command("destroy all")
        self.session.run(f"dc igate {-GATE_CURRENT:.6g} {GATE_CURRENT:.6g} {GATE_CURRENT_STEP:.6g}")
        gate = self._vector(f"v({DETECTOR_GATE})").real
        vdet = self._vector("v(vdet)").real
        self.session.alter_ac("igate", 1.0)
        values = self._ac(["v(vdet)", f"v({DETECTOR_GATE})"], DETECTOR_POLES)
        filter_gain = values["v(vdet)"] / values[f"v({DETECTOR_GATE})"]
        self.session.alter_ac("igate", 0.0)
        return {"bias": bias, "rest": rest, "reference": reference, "gate": gate, "vdet": vdet, "filter": filter_gain}

    def drive_levels(self, bridge_codes, bank_codes, levels=LEVELS):
        """Fundamental admittance of each bridge bank and of the balance network at each drive level."""
        suffixes = [f"_{index}" for index in range(len(levels))]
        self._codes(BRIDGE_GROUPS, bridge_codes, suffixes)
        self._codes(BANK_GROUPS, bank_codes, suffixes)
        period = 1 / FREQUENCY
        step = period / TRAN_STEPS_PER_CYCLE
        stop = TRAN_NS * 1e-9
        self.session.command("destroy all")
        self.session.command(f"option method=trap {self.solver}")
        self.session.run(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
        time = self._vector("time").real
        results = {"c1": [], "c2": [], "bank": []}
        for index, level in enumerate(levels):
            s = f"_{index}"
            for name, vector, sign in (("c1", f"i(vant{s})", 1), ("c2", f"i(vbal{s})", 1), ("bank", f"i(vbank{s})", -1)):
                current = sign * measure.fundamental(time, self._vector(vector).real, FREQUENCY, TRAN_CYCLES)
                drive = measure.fundamental(time, self._vector(f"v({'bank' if name == 'bank' else 'tx'}{s})").real,
                                            FREQUENCY, TRAN_CYCLES)
                results[name].append(current / drive)
        self.session.command("destroy all")
        return results


def fit_lna(values, noise):
    frequencies = np.array(LNA_FREQUENCIES)
    ends = [0, 2]
    r_in, l_in, c_in = fit.series_rlc(frequencies[ends], values["z_in"][ends])
    g_out, c_out, l_out = fit.parallel_glc(frequencies[ends], values["y_out"][ends])
    forward = complex(values["y_forward"][1])
    omega = 2 * math.pi * FREQUENCY
    total, source = noise
    own = total - source
    return {
        "lna_r_in": r_in,
        "lna_l_in": l_in,
        "lna_c_in": c_in,
        "lna_gm": forward.real,
        "lna_gm_quad": forward.imag / omega,
        "lna_g_out": g_out,
        "lna_c_out": c_out,
        "lna_l_out": l_out,
        "lna_noise": own * abs(complex(values["y_out"][1])) ** 2,
    }


def fit_detector(values, gain):
    gate = np.asarray(values["gate"])
    keep = np.abs(gate - values["bias"]) <= DETECTOR_REACH
    curve, residual = fit.logistic(gate[keep], np.asarray(values["vdet"])[keep], values["bias"])
    parameters = {f"det_{name}": value for name, value in curve.items()}
    parameters["det_rest"] = values["rest"]
    parameters["det_ref"] = values["reference"]
    parameters["det_gain"] = abs(gain)
    parameters["det_tau"] = fit.single_pole(DETECTOR_POLES, values["filter"])
    return parameters, residual
