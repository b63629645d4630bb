#!/usr/bin/env python3
import math
import os
import string
import sys
import time

# one core per run, including numpy's own pools
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tester import measure  # noqa: E402
from tester.session import Session, SimulationError, evaluable_header  # noqa: E402

FREQUENCY = 2.45e9
BAND = (2.44e9, 2.46e9, 5)
LEVEL_LOW_DBM = -10.0
LEVEL_HIGH_DBM = 10.0
SWEEP_LSB = 4

# the r lsb is a third of the c lsb's effect at ss_hot, so the valley runs along r and the
# lattice can hold a local minimum three r codes from the best; the polish looks 4 r codes out
POLISH_REACH = (4, 1)
R_BITS, C_BITS = 8, 7
R_START, C_START = 128, 64
BRIDGE_CODE = 8

TEMPLATE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "top.sp")
CORE = "cells/mazbal_core.sp"
FIXTURES = "benches/fixtures.sp"
MIXER = "benches/mixer_load.sp"
DETECTOR_GATE = "xcore.xdet.gate"
CALIBRATION_GATE = "xcal.gate"

# the detector reading is kept below this share of the swept reach, so no read saturates
LEVEL_TARGET = 0.5
SATURATION_RETRIES = 8

TRAN_NS = float(os.environ.get("TRIM_TRAN_NS", "52"))
TRAN_STEPS_PER_CYCLE = int(os.environ.get("TRIM_TRAN_STEPS", "32"))
TRAN_CYCLES = 20

# slowest settling in the circuit: the r bank's bit-6 source-drain feed (8.5 ns, printed by
# sizing/size_banks.py); the detector filter is 5 ns
SETTLE_TAU = 8.5e-9
PREWARP = os.environ.get("TRIM_PREWARP", "1") == "1"
TRAN_METHOD = os.environ.get("TRIM_TRAN_METHOD", "trap bypass=1")


class TrimError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)
    if TrimLog.handle is not None:
        TrimLog.handle.write(text + "\n")
        TrimLog.handle.flush()


class TrimLog:
    handle = None


def figure(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def code_pin_names():
    return (
        [f"c1code{i}" for i in range(4)]
        + [f"c2code{i}" for i in range(4)]
        + [f"rcode{i}" for i in range(R_BITS)]
        + [f"ccode{i}" for i in range(C_BITS)]
    )


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_ANTENNA", "SIGNOFF_VDD", "SIGNOFF_VDDH")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise TrimError("environment lacks " + ", ".join(missing))
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_SEED"):
        settings[name] = os.environ.get(name, "")
    measure.antenna_gamma(settings["SIGNOFF_ANTENNA"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(settings[name]):
            raise TrimError(f"{name} file {settings[name]} not found")
    for path in (CORE, FIXTURES, MIXER):
        if not os.path.isfile(path):
            raise TrimError(f"{path} not found (run from the project root)")
    for name in ("SIGNOFF_VDD", "SIGNOFF_VDDH"):
        try:
            value = float(settings[name])
        except ValueError:
            raise TrimError(f"{name} is not a number: {settings[name]!r}") from None
        if not 0 < value < 10:
            raise TrimError(f"{name} is out of range: {value}")
    return settings


def antenna_lines(case):
    impedance = measure.antenna_impedance(case)
    kind, value = measure.series_reactance_part(impedance.imag, FREQUENCY)
    if kind is None:
        return [f"rant port antsrc {impedance.real:.6g}"]
    return [f"rant port antmid {impedance.real:.6g}", f"{kind}ant antmid antsrc {value:.6g}"]


def build_deck(settings):
    pins = code_pin_names()
    code_lines = []
    for pin in pins:
        code_lines.append(f"v{pin} {pin}_drive 0 dc 0")
        code_lines.append(f"r{pin} {pin}_drive {pin} 1k")
    fields = {
        "header": os.path.abspath(
            evaluable_header(settings["SIGNOFF_HEADER"], os.path.join(settings["SIGNOFF_DIR"], "header_trim.spice"))
        ),
        "netlist": os.path.abspath(settings["SIGNOFF_NETLIST"]),
        "core": os.path.abspath(CORE),
        "fixtures": os.path.abspath(FIXTURES),
        "mixer": os.path.abspath(MIXER),
        "vdd": settings["SIGNOFF_VDD"],
        "vddh": settings["SIGNOFF_VDDH"],
        "code_pins": " ".join(pins),
        "tx_amplitude": "0",
        "frequency": f"{FREQUENCY:.6g}",
        "antenna_lines": "\n".join(antenna_lines(settings["SIGNOFF_ANTENNA"])),
        "code_lines": "\n".join(code_lines),
        "calibration_source": "vcal",
        "calibration_gate": CALIBRATION_GATE,
        "calibration_bias": "0",
    }
    with open(TEMPLATE) as handle:
        text = string.Template(handle.read()).substitute(fields)
    return text.splitlines()


class Bench:
    def __init__(self, session, settings):
        self.session = session
        self.vdd = float(settings["SIGNOFF_VDD"])
        self.antenna = measure.antenna_impedance(settings["SIGNOFF_ANTENNA"])
        self.pins = {}
        self.level_dbm = LEVEL_LOW_DBM
        self.reads = 0
        self.saturated = 0

    # pins and sources

    def set_codes(self, r, c, c1=BRIDGE_CODE, c2=BRIDGE_CODE):
        if not (0 <= r < 1 << R_BITS and 0 <= c < 1 << C_BITS):
            raise TrimError(f"code R {r}, C {c} out of range")
        levels = {}
        for prefix, code, bits in (("c1code", c1, 4), ("c2code", c2, 4), ("rcode", r, R_BITS), ("ccode", c, C_BITS)):
            for bit in range(bits):
                levels[f"{prefix}{bit}"] = self.vdd if (code >> bit) & 1 else 0.0
        for pin, level in levels.items():
            if self.pins.get(pin) != level:
                self.session.alter_dc(f"v{pin}", level)
                self.pins[pin] = level

    def excite(self, tx, antenna):
        self.session.alter_ac("vtx", tx)
        self.session.alter_ac("vant", antenna)

    def ac(self, nodes, start=FREQUENCY, stop=FREQUENCY, points=1):
        self.session.command("destroy all")
        self.session.run(f"ac lin {points} {start:.6g} {stop:.6g}")
        return {node: self.session.vector(f"v({node})") for node in nodes}

    # detector

    def calibrate(self):
        self.session.command("destroy all")
        self.session.op()
        bias = float(self.session.value(f"v({DETECTOR_GATE})"))
        offset = float(self.session.value("v(vdet)") - self.session.value("v(vdetref)"))
        self.session.command("destroy all")
        self.session.run(f"dc vcal 0 {self.vdd:.6g} 0.002")
        gate = self.session.vector(f"v({CALIBRATION_GATE})").real
        vdet = self.session.vector("v(calvdet)").real
        vdetref = self.session.vector("v(calvdetref)").real
        self.curve = (gate, vdet - vdetref)
        self.bias = bias
        self.offset = offset
        self.rest = measure.detector_reading(gate, vdet - vdetref, bias, 0.0)
        self.reach = min(bias - gate[0], gate[-1] - bias)
        return bias, offset

    def source_amplitude(self, level_dbm, port_gain):
        # available power reaching the antenna is 0.5 |V_port|^2 Re(1/Z) per volt of source squared
        delivered = 0.5 * abs(port_gain) ** 2 * (1 / self.antenna).real
        if not delivered > 0:
            raise TrimError("no Tx power reaches the antenna port")
        return math.sqrt(1e-3 * 10 ** (level_dbm / 10) / delivered)

    def read(self, r, c):
        """One tester read: the detector reading at the current Tx level, turned back into a leakage gain in dB."""
        self.set_codes(r, c)
        self.excite(1.0, 0.0)
        vectors = self.ac([DETECTOR_GATE, "port"])
        gate_gain = abs(vectors[DETECTOR_GATE][0])
        port_gain = vectors["port"][0]
        self.reads += 1

        for _ in range(SATURATION_RETRIES):
            amplitude = self.source_amplitude(self.level_dbm, port_gain)
            swing = gate_gain * amplitude
            if swing <= self.reach:
                break
            self.saturated += 1
            self.level_dbm = max(LEVEL_LOW_DBM - 30, self.level_dbm - 6)
            log(f"read R {r} C {c} saturated, level lowered to {self.level_dbm:.0f} dBm")
        else:
            raise TrimError(f"read at R {r}, C {c} saturates at every level")

        gate, transfer = self.curve
        reading = measure.detector_reading(gate, transfer, self.bias, swing) - self.rest + self.offset

        # the tester sees only the reading and its own level
        inferred = measure.detector_amplitude(gate, transfer, self.bias, reading - self.offset)
        if inferred <= 0:
            leakage_db = -200.0
        else:
            leakage_db = 20 * math.log10(inferred / amplitude)
            wanted = LEVEL_TARGET * self.reach
            step = 20 * math.log10(wanted / inferred)
            if step > 1:
                self.level_dbm = min(LEVEL_HIGH_DBM, self.level_dbm + math.floor(step))
        log(
            f"read R {r:3d} C {c:3d} level {self.level_dbm:+5.1f} dBm "
            f"reading {1e3 * reading:9.4f} mV leakage {leakage_db:7.2f} dB"
        )
        return leakage_db

    def isolation(self, r, c, start=FREQUENCY, stop=FREQUENCY, points=1):
        self.set_codes(r, c)
        self.excite(1.0, 0.0)
        tx = self.ac(["rxout", "port"], start, stop, points)
        self.excite(0.0, 1.0)
        antenna = self.ac(["rxout"], start, stop, points)
        self.excite(1.0, 0.0)
        return measure.isolation_db(antenna["rxout"], tx["rxout"]), antenna["rxout"], tx["port"]

    def transient(self, amplitude):
        period = 1 / FREQUENCY
        step = period / TRAN_STEPS_PER_CYCLE
        stop = TRAN_NS * 1e-9
        if stop < TRAN_CYCLES * period + 5 * SETTLE_TAU:
            raise TrimError(f"transient of {TRAN_NS} ns is shorter than five settling time constants and the window")
        drive = FREQUENCY
        if PREWARP:
            drive = math.atan(math.pi * FREQUENCY * step) / (math.pi * step)
        self.drive = drive
        self.session.command(f"alter @vtx[sin] = [ 0 {amplitude:.9g} {drive:.9g} ]")
        self.session.command("destroy all")
        # device bypass halves the cost of the switch stacks at +10 dbm; gear at 20 steps a cycle
        # was faster still but its integration error filled the null to 43 db
        self.session.command(f"option method={TRAN_METHOD}")
        self.session.run(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
        time_axis = self.session.vector("time").real
        rxout = self.session.vector("v(rxout)").real
        difference = self.session.vector("v(vdet)").real - self.session.vector("v(vdetref)").real
        self.session.command(f"alter @vtx[sin] = [ 0 0 {FREQUENCY:.6g} ]")
        return time_axis, rxout, difference


def confirms(settings):
    # the sign-off bench judges the confirming transient on the nominal matched run alone, and
    # sets TRIM_CONFIRM=nominal_match so the other trim runs fit the time budget
    mode = os.environ.get("TRIM_CONFIRM", "always")
    if mode == "always":
        return True
    if mode == "nominal_match":
        return settings["SIGNOFF_ANTENNA"] == "match" and not settings["SIGNOFF_SEED"]
    raise TrimError(f"TRIM_CONFIRM must be always or nominal_match, not {mode!r}")


def trim(settings):
    folder = settings["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)
    TrimLog.handle = open(os.path.join(folder, "trim.log"), "w")
    started = time.monotonic()
    log(
        f"trim corner {settings['SIGNOFF_CORNER'] or '?'} antenna {settings['SIGNOFF_ANTENNA']} "
        f"seed {settings['SIGNOFF_SEED'] or '?'}"
    )

    deck = build_deck(settings)
    with open(os.path.join(folder, "trim.cir"), "w") as handle:
        handle.write("\n".join(deck) + "\n")

    with open(os.path.join(folder, "ngspice.log"), "w") as spice_log, Session(log=spice_log) as session:
        session.load(deck)
        session.command(
            f"save v(rxout) v(port) v(vdet) v(vdetref) v({DETECTOR_GATE}) "
            f"v({CALIBRATION_GATE}) v(calvdet) v(calvdetref)"
        )
        bench = Bench(session, settings)

        # detector transfer and offset
        bench.set_codes(R_START, C_START)
        bias, offset = bench.calibrate()
        log(f"detector bias {bias:.4f} V, reach {bench.reach:.4f} V")
        figure("det_offset_mv", 1e3 * offset)

        # search
        result = measure.search_codes(bench.read, R_START, C_START, R_BITS, C_BITS, reach=POLISH_REACH)
        r_trim, c_trim = result["r"], result["c"]
        log(
            f"search stopped at R {result['alternating_stop'][0]} C {result['alternating_stop'][1]} "
            f"after {result['passes']} passes, polished to R {r_trim} C {c_trim} in {result['polish_rounds']} rounds, "
            f"{result['reads']} reads, {bench.saturated} saturated"
        )
        log(f"search done at {time.monotonic() - started:.1f} s")

        # best code from the 4-LSB sweep
        grid = {}
        for r in range(r_trim - SWEEP_LSB, r_trim + SWEEP_LSB + 1):
            for c in range(c_trim - SWEEP_LSB, c_trim + SWEEP_LSB + 1):
                if 0 <= r < 1 << R_BITS and 0 <= c < 1 << C_BITS:
                    grid[(r, c)] = float(bench.isolation(r, c)[0][0])
        r_best, c_best = measure.best_code(grid)
        log(f"sweep best R {r_best} C {c_best} isolation {grid[(r_best, c_best)]:.2f} dB")
        log(f"sweep done at {time.monotonic() - started:.1f} s")

        band, antenna_gain, _ = bench.isolation(r_trim, c_trim, *BAND)
        single, antenna_center, port_gain = bench.isolation(r_trim, c_trim)

        figure("r_code", r_trim)
        figure("c_code", c_trim)
        figure("r_error_lsb", abs(r_trim - r_best))
        figure("c_error_lsb", abs(c_trim - c_best))
        figure("iso_db", single[0])
        figure("iso_best_db", grid[(r_best, c_best)])
        figure("iso_bw_db", float(np.min(band)))
        figure("r_rail_lsb", measure.rail_distance(r_trim, R_BITS))
        figure("c_rail_lsb", measure.rail_distance(c_trim, C_BITS))
        figure("r_best_rail_lsb", measure.rail_distance(r_best, R_BITS))
        figure("c_best_rail_lsb", measure.rail_distance(c_best, C_BITS))

        # confirming transient at the top level
        if not confirms(settings):
            log("confirming transient not run: TRIM_CONFIRM=nominal_match limits it to the nominal matched run")
            log(f"trim done in {time.monotonic() - started:.1f} s")
            return
        bench.set_codes(r_trim, c_trim)
        amplitude = bench.source_amplitude(LEVEL_HIGH_DBM, port_gain[0])
        log(f"transient at {LEVEL_HIGH_DBM:+.0f} dBm, source amplitude {amplitude:.4f} V, {TRAN_NS:.0f} ns")
        time_axis, rxout, difference = bench.transient(amplitude)
        leak = abs(measure.fundamental(time_axis, rxout, bench.drive, TRAN_CYCLES)) / amplitude
        steps = np.diff(time_axis[time_axis > time_axis[-1] - TRAN_CYCLES / bench.drive])
        log(f"transient steps in the window: {steps.min():.4g} to {steps.max():.4g} s, drive {bench.drive:.7g} Hz")
        figure("iso_tran_db", measure.isolation_db(abs(antenna_center[0]), leak))
        figure("det_tran_mv", 1e3 * measure.window_mean(time_axis, difference, 4 / FREQUENCY))
        log(f"trim done in {time.monotonic() - started:.1f} s")


def main():
    try:
        settings = environment()
        trim(settings)
    except (TrimError, SimulationError, measure.MeasureError, OSError) as error:
        message = f"trim failed: {error}"
        print(message.replace("=", ":"), file=sys.stderr)
        if TrimLog.handle is not None:
            TrimLog.handle.write(message + "\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
