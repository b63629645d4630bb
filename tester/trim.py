#!/usr/bin/env python3
import cmath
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

from tester import balance, measure  # noqa: E402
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
CALIBRATION = os.path.join(os.path.dirname(os.path.abspath(__file__)), "detector_tt.csv")
CORE = "cells/mazbal_core.sp"
FIXTURES = "benches/fixtures.sp"
MIXER = "benches/mixer_load.sp"
DETECTOR_GATE = "xcore.xdet.gate"
GATE_SOURCE = "igate"

# the tester's dc voltmeter: 16 bits over +/-3.2 V
VOLTMETER_RESOLUTION = 100e-6

# the gate current sweep covers about 0.7 V each way through the 50 kohm gate feed; the cubic spline through
# steps of 0.2 ua (about 11 mv) maps a sine within 6 uv of one through 0.1 ua steps, at half the sweep's time
GATE_CURRENT = 14e-6
GATE_CURRENT_STEP = 0.2e-6

# the level aims each read at half the typical full scale; a read is taken again 6 dB lower when its
# change passes 0.8 of it, and again higher while the change is below the floor and the level can rise
LEVEL_TARGET = 0.5
SATURATION_SHARE = 0.8
READING_FLOOR = 20 * VOLTMETER_RESOLUTION
LEVEL_RETRIES = 8

TRAN_NS = float(os.environ.get("TRIM_TRAN_NS", "62"))
TRAN_LIMIT_NS = float(os.environ.get("TRIM_TRAN_LIMIT_NS", "250"))
TRAN_STEPS_PER_CYCLE = int(os.environ.get("TRIM_TRAN_STEPS", "32"))
TRAN_CYCLES = 20

# the detector's output settles with its filter capacitor through the load and filter resistors, about
# 10.7 ns, so the transient runs on in 10 ns steps until the reading moves less than a quarter of the
# voltmeter's resolution over the last step
SETTLE_CHECK = 10e-9
SETTLED_CHANGE = 0.25 * 100e-6
READING_SPAN_CYCLES = 4

# the tx turns on as a raised cosine of 40 steps over 10 ns, the sine's amplitude altered at each pause. A step
# turn-on rang the networks out of balance into a detector excursion 240 times the settled reading, which
# took 92 ns to settle at tt matched; after this ramp the reading settles by about 70 ns
TURN_ON = 10e-9
TURN_ON_STEPS = 40
PREWARP = os.environ.get("TRIM_PREWARP", "1") == "1"
TRAN_METHOD = os.environ.get("TRIM_TRAN_METHOD", "trap")

# klu gives the sparse solver's node voltages to about 1e-9 in 0.6 of its time per ac point and 0.85 per
# transient step, and the trim runs no .noise, which klu breaks. Where an operating point under klu falls back
# to gmin stepping (every one at vswr_90 before its antenna reactance moved to the port side, detector sweep
# included), it takes two to three times the sparse solver's time, so the first operating points decide the
# solver of the dc and ac analyses, and transients keep klu
FAST_SOLVER, SAFE_SOLVER = "klu", "sparse"
SOLVER_TRIALS = 8

# an extra transient at this level, compared with ac at the same code
LINEARITY_DBM = os.environ.get("TRIM_LINEARITY_DBM")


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


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_ANTENNA", "SIGNOFF_VDD", "SIGNOFF_VDDH")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise TrimError("environment lacks " + ", ".join(missing))
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_SEED"):
        settings[name] = os.environ.get(name, "")
    settings["SIGNOFF_KCODE"] = os.environ.get("SIGNOFF_KCODE", str(BRIDGE_CODE))
    bridge_codes(settings["SIGNOFF_KCODE"])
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


def bridge_codes(kcode):
    """C1 and C2 codes for a bridge-ratio code: n2 = KCODE, n1 = 16 - n2, KCODE 0 read as 1."""
    try:
        value = float(kcode)
    except (TypeError, ValueError):
        raise TrimError(f"KCODE is not a number: {kcode!r}") from None
    if value != int(value) or not 0 <= value <= 15:
        raise TrimError(f"KCODE {kcode!r} is not a whole number from 0 to 15")
    n2 = max(1, int(value))
    return 16 - n2, n2


def antenna_lines(case):
    impedance = measure.antenna_impedance(case)
    kind, value = measure.series_reactance_part(impedance.imag, FREQUENCY)
    if kind is None:
        return [f"rant port antsrc {impedance.real:.6g}"]
    return [f"rant port antmid {impedance.real:.6g}", f"{kind}ant antmid antsrc {value:.6g}"]


def port_side_reactance(lines):
    """The antenna's series branch with its reactance on the port side of its resistor. With the inductor of
    vswr_90 against the vant source, every operating point under klu fell back to gmin stepping."""
    if len(lines) == 1:
        return list(lines)
    resistor, reactance = (line.split() for line in lines)
    if resistor[:3] != ["rant", "port", "antmid"] or reactance[1:3] != ["antmid", "antsrc"]:
        raise TrimError("antenna lines are not a resistor from port and a reactance to antsrc: " + " | ".join(lines))
    return [f"{reactance[0]} port antmid {reactance[3]}", f"rant antmid antsrc {resistor[3]}"]


def build_deck(settings):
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
        "code_pins": " ".join(balance.code_pins()),
        "tx_amplitude": "0",
        "frequency": f"{FREQUENCY:.6g}",
        "antenna_lines": "\n".join(port_side_reactance(antenna_lines(settings["SIGNOFF_ANTENNA"]))),
        "code_lines": "\n".join(balance.code_pin_lines()),
    }
    with open(TEMPLATE) as handle:
        text = string.Template(handle.read()).substitute(fields)
    return text.splitlines()


class Bench:
    def __init__(self, session, settings):
        self.session = session
        self.vdd = float(settings["SIGNOFF_VDD"])
        self.antenna = measure.antenna_impedance(settings["SIGNOFF_ANTENNA"])
        self.bridge = bridge_codes(settings.get("SIGNOFF_KCODE", BRIDGE_CODE))
        self.pins = {}
        self.level_dbm = LEVEL_LOW_DBM
        self.solver = FAST_SOLVER
        self.trials = 0
        self.gains = {}
        self.retries = 0
        self.typical = None
        self.unit_amplitude = None
        self.shift = 0j

    # pins and sources

    def set_codes(self, r, c, c1=None, c2=None):
        if c1 is None:
            c1, c2 = self.bridge
        if not (0 <= r < 1 << R_BITS and 0 <= c < 1 << C_BITS):
            raise TrimError(f"code R {r}, C {c} out of range")
        for pin, level in balance.pin_levels(c1, c2, r, c, self.vdd).items():
            if self.pins.get(pin) != level:
                self.session.alter_dc(f"v{pin}", level)
                self.pins[pin] = level

    def excite(self, tx, antenna):
        self.session.alter_ac("vtx", tx)
        self.session.alter_ac("vant", antenna)

    def ac(self, nodes, start=FREQUENCY, stop=FREQUENCY, points=1):
        self.session.command("destroy all")
        self.watch(self.session.run(f"ac lin {points} {start:.6g} {stop:.6g}"))
        return {node: self.session.vector(f"v({node})") for node in nodes}

    def watch(self, output):
        """Moves the run to the sparse solver at the first operating point that falls back to gmin stepping
        among the first few."""
        if self.solver != FAST_SOLVER or self.trials >= SOLVER_TRIALS:
            return
        self.trials += 1
        if any("gmin stepping" in line for line in output or []):
            log(f"operating point {self.trials} fell back to gmin stepping under {FAST_SOLVER}, so the dc and ac "
                f"analyses take {SAFE_SOLVER}")
            self.solver = SAFE_SOLVER
            self.session.command(f"option {SAFE_SOLVER}")

    # detector

    def calibrate(self):
        """The sample's own detector: its Tx-off reading and the dc transfer of its gate."""
        self.session.alter_dc(GATE_SOURCE, 0.0)
        self.session.command("destroy all")
        self.watch(self.session.op())
        bias = measure.single_point(self.session.vector(f"v({DETECTOR_GATE})"), "detector gate").real
        vdet = measure.single_point(self.session.vector("v(vdet)"), "VDET").real
        reference = measure.single_point(self.session.vector("v(vdetref)"), "VDETREF").real

        self.session.command("destroy all")
        self.session.run(f"dc {GATE_SOURCE} {-GATE_CURRENT:.6g} {GATE_CURRENT:.6g} {GATE_CURRENT_STEP:.6g}")
        points = int(round(2 * GATE_CURRENT / GATE_CURRENT_STEP)) + 1
        self.curve = measure.detector_sweep(
            self.session.vector(f"v({DETECTOR_GATE})").real, self.session.vector("v(vdet)").real, reference, points
        )
        self.session.command("destroy all")
        self.bias = bias
        self.reference = reference
        self.reach = min(bias - self.curve[0][0], self.curve[0][-1] - bias)

        # the sweep passes the operating point, so the map at zero amplitude is the tx-off reading
        self.offset = measure.quantise(vdet - reference, VOLTMETER_RESOLUTION)
        self.rest = measure.tester_reading(*self.curve, bias, 0.0, VOLTMETER_RESOLUTION)
        if abs(self.rest - self.offset) > VOLTMETER_RESOLUTION:
            raise TrimError(
                f"detector map at rest {1e3 * self.rest:.4f} mV misses the tx-off reading {1e3 * self.offset:.4f} mV"
            )
        return bias, self.offset

    def mapped(self, gate_amplitude):
        """VDET - VDETREF through the sample's own detector, quantised."""
        return measure.tester_reading(*self.curve, self.bias, gate_amplitude, VOLTMETER_RESOLUTION)

    def source_amplitude(self, level_dbm, port_gain):
        # available power reaching the antenna is 0.5 |V_port|^2 Re(1/Z) per volt of source squared
        delivered = 0.5 * abs(port_gain) ** 2 * (1 / self.antenna).real
        if not delivered > 0:
            raise TrimError("no Tx power reaches the antenna port")
        return math.sqrt(1e-3 * 10 ** (level_dbm / 10) / delivered)

    def set_source(self, port_gain):
        # the tester sets its generator once, for the Tx level at the antenna at the start code
        self.unit_amplitude = self.source_amplitude(0.0, port_gain)

    def level_amplitude(self, level_dbm):
        return self.unit_amplitude * 10 ** (level_dbm / 20)

    def gate_gain(self, r, c):
        """AC gains from the Tx source to the detector gate, RXOUT and the antenna port, taken once per code."""
        if (r, c) not in self.gains:
            self.set_codes(r, c)
            self.excite(1.0, 0.0)
            vectors = self.ac([DETECTOR_GATE, "rxout", "port"])
            self.gains[(r, c)] = {name: measure.single_point(vector, name) for name, vector in vectors.items()}
        return self.gains[(r, c)]

    def reading(self, gains, level_dbm, shifted=False):
        gate = gains[DETECTOR_GATE]
        if shifted:
            # the +10 dBm shift is measured at rxout, and the gate follows rxout through a fixed coupling
            gate = gate + self.shift * gains[DETECTOR_GATE] / gains["rxout"]
        return self.mapped(abs(gate) * self.level_amplitude(level_dbm))

    def leakage_db(self, change, level_dbm):
        inferred = self.typical.amplitude_for(change)
        if inferred <= 0:
            return -200.0, inferred
        return 20 * math.log10(inferred / self.level_amplitude(level_dbm)), inferred

    def read(self, r, c):
        """One tester read at the current Tx level, turned into a leakage level in dB through the typical
        calibration."""
        gains = self.gate_gain(r, c)
        for _ in range(LEVEL_RETRIES):
            reading = self.reading(gains, self.level_dbm)
            change = reading - self.offset
            share = self.typical.share(change)
            if share > SATURATION_SHARE and self.level_dbm > LEVEL_LOW_DBM - 30:
                self.level_dbm = max(LEVEL_LOW_DBM - 30, self.level_dbm - 6)
                self.retries += 1
                log(f"read R {r} C {c} saturated, level lowered to {self.level_dbm:.0f} dBm")
                continue
            if abs(change) < READING_FLOOR and self.level_dbm < LEVEL_HIGH_DBM:
                self.level_dbm = min(LEVEL_HIGH_DBM, self.level_dbm + 6)
                self.retries += 1
                continue
            break
        else:
            raise TrimError(f"read at R {r}, C {c} found no level within the detector's range")

        leakage, inferred = self.leakage_db(change, self.level_dbm)
        log(
            f"read R {r:3d} C {c:3d} level {self.level_dbm:+5.1f} dBm "
            f"reading {1e3 * reading:9.4f} mV leakage {leakage:7.2f} dB"
        )
        if inferred > 0:
            target = self.typical.amplitude_for(LEVEL_TARGET * self.typical.top)
            step = 20 * math.log10(target / inferred)
            if step > 1:
                self.level_dbm = min(LEVEL_HIGH_DBM, self.level_dbm + math.floor(step))
        return leakage

    def read_shifted(self, r, c):
        """A read at +10 dBm with the transient's shift added, for the last polish."""
        gains = self.gate_gain(r, c)
        reading = self.reading(gains, LEVEL_HIGH_DBM, shifted=True)
        change = reading - self.offset
        if self.typical.share(change) > 1:
            # a saturated read is worse than any in range
            return 200.0
        leakage, _ = self.leakage_db(change, LEVEL_HIGH_DBM)
        log(f"shifted read R {r:3d} C {c:3d} reading {1e3 * reading:9.4f} mV leakage {leakage:7.2f} dB")
        return leakage

    def isolation(self, r, c, start=FREQUENCY, stop=FREQUENCY, points=1):
        if (start, stop, points) == (FREQUENCY, FREQUENCY, 1):
            tx = {name: np.array([value]) for name, value in self.gate_gain(r, c).items()}
        else:
            self.set_codes(r, c)
            self.excite(1.0, 0.0)
            tx = self.ac(["rxout", "port"], start, stop, points)
        self.set_codes(r, c)
        self.excite(0.0, 1.0)
        antenna = self.ac(["rxout"], start, stop, points)
        self.excite(1.0, 0.0)
        self.last_tx = tx
        return measure.isolation_db(antenna["rxout"], tx["rxout"]), antenna["rxout"], tx["port"]

    def transient(self, amplitude):
        period = 1 / FREQUENCY
        step = period / TRAN_STEPS_PER_CYCLE
        stop = TRAN_NS * 1e-9
        limit = TRAN_LIMIT_NS * 1e-9
        if stop < TURN_ON + TRAN_CYCLES * period + 5 * balance.FEED_RC:
            raise TrimError(f"transient of {TRAN_NS} ns is shorter than the turn-on, five settling time constants "
                            "and the window")
        if limit < stop + SETTLE_CHECK:
            raise TrimError(f"transient limit of {TRAN_LIMIT_NS} ns leaves no settling check after {TRAN_NS} ns")
        drive = FREQUENCY
        if PREWARP:
            drive = math.atan(math.pi * FREQUENCY * step) / (math.pi * step)
        self.drive = drive
        self.session.command("destroy all")
        # no device bypass: it moved the +10 dbm isolation by up to 8 db either way at a null this deep;
        # gear at 20 steps a cycle was faster but its integration error filled the null to 43 db
        self.session.command(f"option method={TRAN_METHOD} {FAST_SOLVER}")
        for index, level in enumerate(turn_on(amplitude)):
            self.session.command(f"alter @vtx[sin] = [ 0 {level:.9g} {drive:.9g} ]")
            pause = TURN_ON * (index + 1) / TURN_ON_STEPS
            if index == 0:
                self.session.run_until(f"tran {step:.4g} {limit:.4g} 0 {step:.4g}", pause)
            else:
                self.session.resume_until(pause)
        self.session.command(f"alter @vtx[sin] = [ 0 {amplitude:.9g} {drive:.9g} ]")
        paused = self.session.resume_until(stop)
        while True:
            time_axis = self.session.vector("time").real
            reference = self.session.vector("v(vdetref)").real
            difference = self.session.vector("v(vdet)").real - reference
            change = measure.settling_change(time_axis, difference, READING_SPAN_CYCLES / FREQUENCY, SETTLE_CHECK)
            if abs(change) < SETTLED_CHANGE:
                break
            if not paused:
                self.session.clear_stops()
                raise TrimError(f"detector reading still moved {1e6 * change:.1f} uV in the last "
                                f"{1e9 * SETTLE_CHECK:.0f} ns at the transient's {TRAN_LIMIT_NS:.0f} ns limit")
            stop += SETTLE_CHECK
            paused = self.session.resume_until(stop)
        self.session.clear_stops()
        self.session.command(f"option {self.solver}")
        rxout = self.session.vector("v(rxout)").real
        gate = self.session.vector(f"v({DETECTOR_GATE})").real
        self.session.command(f"alter @vtx[sin] = [ 0 0 {FREQUENCY:.6g} ]")
        self.session.command("destroy all")
        if not (time_axis.shape == rxout.shape == gate.shape == difference.shape):
            raise TrimError("transient vectors differ in length")
        result = Transient(time_axis, rxout, gate, difference, amplitude, drive, reference)
        result.settling_change = change
        return result


def turn_on(amplitude, steps=None):
    """The tx amplitude of each step of the raised-cosine turn-on, taken at the step's middle."""
    steps = TURN_ON_STEPS if steps is None else steps
    return [amplitude * 0.5 * (1 - math.cos(math.pi * (index + 0.5) / steps)) for index in range(steps)]


class Transient:
    def __init__(self, time_axis, rxout, gate, difference, amplitude, drive, reference=None):
        self.time = time_axis
        self.amplitude = amplitude
        self.drive = drive
        # the source is amplitude * sin, a phasor of -j amplitude against the ac source's 1
        self.rxout = 1j * measure.fundamental(time_axis, rxout, drive, TRAN_CYCLES) / amplitude
        self.gate = 1j * measure.fundamental(time_axis, gate, drive, TRAN_CYCLES) / amplitude
        self.detector = measure.window_mean(time_axis, difference, READING_SPAN_CYCLES / FREQUENCY)
        self.gate_mean = measure.window_mean(time_axis, gate, TRAN_CYCLES / drive)
        window = np.linspace(time_axis[-1] - TRAN_CYCLES / drive, time_axis[-1], TRAN_CYCLES * 64 + 1)
        self.gate_rms = float(np.std(np.interp(window, time_axis, gate)))
        self.reference = None if reference is None else measure.window_mean(time_axis, reference,
                                                                            READING_SPAN_CYCLES / FREQUENCY)
        self.gate_harmonics = [abs(measure.fundamental(time_axis, gate, order * drive, TRAN_CYCLES)) for order in (2, 3)]

        # leakage over successive 5-cycle windows, to show the settling
        self.windows = []
        span = 5 / drive
        for index in range(1, int((time_axis[-1] - time_axis[0]) / span) + 1):
            stop = int(np.searchsorted(time_axis, time_axis[0] + index * span)) + 1
            value = measure.fundamental(time_axis[:stop], rxout[:stop], drive, 5)
            self.windows.append((time_axis[stop - 1], 1j * value / amplitude))


def confirming_run(bench, r, c, amplitude, antenna_gain, label):
    started = time.monotonic()
    bench.set_codes(r, c)
    result = bench.transient(amplitude)
    seconds = time.monotonic() - started
    isolation = measure.isolation_db(abs(antenna_gain), abs(result.rxout))
    log(
        f"transient {label} at R {r} C {c}: {1e9 * result.time[-1]:.0f} ns in {seconds:.1f} s, isolation "
        f"{isolation:.2f} dB, detector {1e3 * result.detector:.3f} mV, moved {1e6 * result.settling_change:.1f} uV "
        f"in the last {1e9 * SETTLE_CHECK:.0f} ns, drive {result.drive:.7g} Hz"
    )
    settling = ", ".join(
        f"{1e9 * stop:.1f} ns {measure.isolation_db(abs(antenna_gain), abs(value)):.1f}" for stop, value in result.windows
    )
    log(f"isolation over 5-cycle windows: {settling}")
    return result, isolation, seconds


CONFIRM_MODES = ("always", "nominal", "nominal_match")


def confirms(settings):
    # the sign-off bench runs the confirming transient on the nominal run of each antenna case and
    # corner (TRIM_CONFIRM=nominal), and leaves it out of the mismatch samples to fit the time budget
    mode = os.environ.get("TRIM_CONFIRM", "always")
    if mode not in CONFIRM_MODES:
        raise TrimError(f"TRIM_CONFIRM must be one of {', '.join(CONFIRM_MODES)}, not {mode!r}")
    if mode == "always":
        return True
    nominal = not settings["SIGNOFF_SEED"]
    if mode == "nominal":
        return nominal
    return nominal and settings["SIGNOFF_ANTENNA"] == "match"


def trim(settings):
    folder = settings["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)
    TrimLog.handle = open(os.path.join(folder, "trim.log"), "w")
    started = time.monotonic()
    log(
        f"trim corner {settings['SIGNOFF_CORNER'] or '?'} antenna {settings['SIGNOFF_ANTENNA']} "
        f"kcode {settings['SIGNOFF_KCODE']} "
        f"seed {settings['SIGNOFF_SEED'] or '?'}"
    )
    typical = measure.Calibration.load(CALIBRATION)
    confirm = confirms(settings)

    deck = build_deck(settings)
    with open(os.path.join(folder, "trim.cir"), "w") as handle:
        handle.write("\n".join(deck) + "\n")

    with open(os.path.join(folder, "ngspice.log"), "w") as spice_log, Session(log=spice_log) as session:
        session.load(deck)
        session.command(f"option {FAST_SOLVER}")
        session.command(f"save v(rxout) v(port) v(vdet) v(vdetref) v({DETECTOR_GATE})")
        bench = Bench(session, settings)
        bench.typical = typical

        # detector offset and the sample's own transfer
        bench.set_codes(R_START, C_START)
        bias, offset = bench.calibrate()
        log(f"detector bias {bias:.4f} V, reach {bench.reach:.4f} V, tx-off reading {1e3 * offset:.4f} mV")
        figure("det_offset_mv", 1e3 * offset)

        # search
        bench.set_source(bench.gate_gain(R_START, C_START)["port"])
        result = measure.search_codes(bench.read, R_START, C_START, R_BITS, C_BITS, reach=POLISH_REACH)
        r_trim, c_trim = result["r"], result["c"]
        log(
            f"search stopped at R {result['alternating_stop'][0]} C {result['alternating_stop'][1]} "
            f"after {result['passes']} passes, polished to R {r_trim} C {c_trim} in {result['polish_rounds']} rounds, "
            f"{result['reads']} reads, {bench.retries} taken again at another level"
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

        band, _, _ = bench.isolation(r_trim, c_trim, *BAND)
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

        reads = result["reads"]
        if not confirm:
            log(f"confirming transient not run: TRIM_CONFIRM={os.environ.get('TRIM_CONFIRM')} leaves out this run")
            finish(reads, started)
            return

        # +10 dbm shift at the ac-trimmed code
        amplitude = bench.source_amplitude(LEVEL_HIGH_DBM, port_gain[0])
        ac_rxout = measure.single_point(bench.last_tx["rxout"], "rxout")
        log(f"transient at {LEVEL_HIGH_DBM:+.0f} dBm, source amplitude {amplitude:.4f} V, {TRAN_NS:.0f} ns")
        first, first_isolation, _ = confirming_run(bench, r_trim, c_trim, amplitude, antenna_center[0], "at the trim")
        bench.shift = first.rxout - ac_rxout
        relative = bench.shift / antenna_center[0]
        log(
            f"shift at rxout {abs(bench.shift):.4g} V/V at {math.degrees(cmath.phase(bench.shift)):.1f} deg, "
            f"{100 * abs(relative):.4f} % of the antenna gain at {math.degrees(cmath.phase(relative)):.1f} deg"
        )
        figure("tran_shift_pct", 100 * abs(relative))
        figure("tran_shift_deg", math.degrees(cmath.phase(relative)))

        # last polish with the shift added, at +10 dbm
        polish = measure.polish_codes(bench.read_shifted, r_trim, c_trim, R_BITS, C_BITS, reach=POLISH_REACH)
        r_final, c_final = polish["r"], polish["c"]
        log(f"shifted polish R {r_final} C {c_final} after {polish['polish_rounds']} rounds, {polish['reads']} reads")
        reads += polish["reads"]
        figure("r_polish_lsb", r_final - r_trim)
        figure("c_polish_lsb", c_final - c_trim)
        figure("iso_tran_trim_db", first_isolation)

        confirmed, confirmed_isolation = first, first_isolation
        final_single, final_antenna, final_port = single, antenna_center, port_gain
        if (r_final, c_final) != (r_trim, c_trim):
            final_single, final_antenna, final_port = bench.isolation(r_final, c_final)
            amplitude = bench.source_amplitude(LEVEL_HIGH_DBM, final_port[0])
            confirmed, confirmed_isolation, _ = confirming_run(
                bench, r_final, c_final, amplitude, final_antenna[0], "at the polished code"
            )
        figure("iso_polish_db", final_single[0])
        figure("iso_tran_db", confirmed_isolation)
        figure("tran_ns", 1e9 * confirmed.time[-1])

        # detector: the ac map at the trimmed code, and the shifted map at the confirmed code, against
        # the transients there
        det_ac = bench.mapped(abs(bench.gate_gain(r_trim, c_trim)[DETECTOR_GATE]) * first.amplitude) - bench.offset
        det_tran = measure.quantise(first.detector, VOLTMETER_RESOLUTION) - bench.offset
        figure("det_ac_mv", 1e3 * det_ac)
        figure("det_tran_mv", 1e3 * det_tran)
        figure("det_error_mv", 1e3 * (det_tran - det_ac))

        gains = bench.gate_gain(r_final, c_final)
        shifted = gains[DETECTOR_GATE] * (1 + bench.shift / gains["rxout"])
        det_polish = bench.mapped(abs(shifted) * confirmed.amplitude) - bench.offset
        det_polish_tran = measure.quantise(confirmed.detector, VOLTMETER_RESOLUTION) - bench.offset
        figure("det_polish_mv", 1e3 * det_polish)
        figure("det_polish_tran_mv", 1e3 * det_polish_tran)
        figure("det_polish_error_mv", 1e3 * (det_polish_tran - det_polish))

        det_fundamental = bench.mapped(abs(confirmed.gate) * confirmed.amplitude) - bench.offset
        # a square law adds the powers of every tone at the gate
        total = math.sqrt(
            abs(confirmed.gate * confirmed.amplitude) ** 2 + sum(value**2 for value in confirmed.gate_harmonics)
        )
        det_tones = bench.mapped(total) - bench.offset
        log(
            f"detector at R {r_final} C {c_final}: map of the transient's gate fundamental {1e3 * det_fundamental:.1f} mV "
            f"({1e3 * abs(confirmed.gate) * confirmed.amplitude:.2f} mV peak), with its second and third harmonics "
            f"({1e3 * confirmed.gate_harmonics[0]:.2f} and {1e3 * confirmed.gate_harmonics[1]:.2f} mV) {1e3 * det_tones:.1f} mV"
        )
        log(
            f"transient gate mean {1e3 * (confirmed.gate_mean - bench.bias):+.2f} mV from its bias, "
            f"rms {1e3 * confirmed.gate_rms:.2f} mV against "
            f"{1e3 * abs(confirmed.gate) * confirmed.amplitude / math.sqrt(2):.2f} mV of its fundamental, "
            f"VDETREF {1e3 * (confirmed.reference - bench.reference):+.2f} mV from rest"
        )

        if LINEARITY_DBM is not None:
            level = float(LINEARITY_DBM)
            amplitude = bench.source_amplitude(level, final_port[0])
            check, check_isolation, _ = confirming_run(
                bench, r_final, c_final, amplitude, final_antenna[0], f"at {level:+.0f} dBm"
            )
            bench.isolation(r_final, c_final)
            error = (check.rxout - measure.single_point(bench.last_tx["rxout"], "rxout")) / final_antenna[0]
            log(
                f"transient at {level:+.0f} dBm against ac: {100 * abs(error):.4f} % of the antenna gain "
                f"at {math.degrees(cmath.phase(error)):.1f} deg"
            )
            figure("iso_check_db", check_isolation)
            figure("check_error_pct", 100 * abs(error))
        finish(reads, started)


def finish(reads, started):
    # detector reads of the search and the shifted polish, what a tester pays for; the sweep is the bench's own
    seconds = time.monotonic() - started
    figure("reads", reads)
    figure("seconds", seconds)
    log(f"trim done in {seconds:.1f} s, {reads} reads")


def main():
    try:
        settings = environment()
        trim(settings)
    except (TrimError, balance.BalanceError, SimulationError, measure.MeasureError, OSError) as error:
        message = f"trim failed: {error}"
        print(message.replace("=", ":"), file=sys.stderr)
        if TrimLog.handle is not None:
            TrimLog.handle.write(message + "\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
