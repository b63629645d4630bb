import math

import numpy as np
import pytest

from tester import measure, trim
from tester.measure import MeasureError
from tester.session import Session, SimulationError

RESOLUTION = trim.VOLTMETER_RESOLUTION
GATE_NODE = f"v({trim.DETECTOR_GATE})"

# a falling square-law detector: vdet = rest - K (v - VT)^2 above threshold
K, VT, REST = 2.0, 0.5, 1.2
BIAS = 0.8
REFERENCE = 1.05


def detector(v):
    return REST - K * np.clip(v - VT, 0, None) ** 2


def exact_change(amplitude):
    # the sine mean of K (v - VT)^2 while the swing stays above threshold
    return -K * amplitude**2 / 2


def typical():
    amplitudes = np.concatenate(([0.0], np.geomspace(1e-4, 0.3, 200)))
    return measure.Calibration(amplitudes, exact_change(amplitudes))


# voltmeter

@pytest.mark.parametrize(
    "value, resolution, expected",
    [
        (0.01234, 1e-4, 0.0123),
        (-0.01236, 1e-4, -0.0124),
        (0.01234, 2e-4, 0.0124),
        (0.00004, 1e-4, 0.0),
        (-0.00006, 1e-4, -0.0001),
    ],
)
def test_quantise(value, resolution, expected):
    assert measure.quantise(value, resolution) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("value, resolution", [(float("nan"), 1e-4), (0.1, 0.0), (0.1, -1e-4), ([0.1, 0.2], 1e-4)])
def test_quantise_bad_input(value, resolution):
    with pytest.raises(MeasureError):
        measure.quantise(value, resolution)


def test_tester_reading_is_quantised_square_law():
    gate = np.linspace(0.3, 1.3, 501)
    amplitude = 0.0731
    reading = measure.tester_reading(gate, detector(gate), BIAS, amplitude, RESOLUTION)
    expected = detector(np.array(BIAS)) + exact_change(amplitude)
    assert abs(reading - expected) <= RESOLUTION / 2 + 1e-9
    assert round(reading / RESOLUTION) == pytest.approx(reading / RESOLUTION, abs=1e-6)


# typical calibration

def test_calibration_inverse_square_law():
    calibration = typical()
    for amplitude in (2e-3, 0.05, 0.21):
        assert calibration.amplitude_for(exact_change(amplitude)) == pytest.approx(amplitude, rel=2e-3)
    assert calibration.amplitude_for(0.0) == 0.0
    assert calibration.amplitude_for(1e-3) == 0.0
    with pytest.raises(MeasureError, match="past the calibration"):
        calibration.amplitude_for(2 * calibration.top)


def test_calibration_record_round_trip(tmp_path):
    calibration = typical()
    path = tmp_path / "detector.csv"
    lines = ["# generated", "amplitude_v,change_v"]
    lines += [f"{a:.9e},{c:.9e}" for a, c in zip(calibration.amplitude, calibration.change)]
    path.write_text("\n".join(lines) + "\n")
    loaded = measure.Calibration.load(path)
    assert loaded.amplitude_for(exact_change(0.1)) == pytest.approx(0.1, rel=1e-4)


def test_committed_calibration_reads():
    calibration = measure.Calibration.load(trim.CALIBRATION)
    assert calibration.top < 0
    assert 0.3 < calibration.reach < 1.2


@pytest.mark.parametrize(
    "text",
    [
        "amplitude,change\n0,0\n0.1,-0.01\n0.2,-0.04\n",
        "amplitude_v,change_v\n0,0\n0.1,-0.01\n0.2,nan\n",
        "amplitude_v,change_v\n0,0\n0.1,-0.01\n0.2,-0.005\n",
        "amplitude_v,change_v\n0,0\n0.1,-0.01\n0.2,0.04\n",
        "amplitude_v,change_v\n0,0\n0.1,-0.01\n0.2\n",
        "amplitude_v,change_v\n0.01,0\n0.1,-0.01\n0.2,-0.04\n",
        "",
    ],
)
def test_garbled_calibration_fails(tmp_path, text):
    path = tmp_path / "detector.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.Calibration.load(path)


def test_missing_calibration_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't be read"):
        measure.Calibration.load(tmp_path / "none.csv")


# a read through the bench, on a session that plays back vectors

class PlayBack:
    def __init__(self, offset, gate_gain, sweep=None):
        gate = np.linspace(BIAS - 0.5, BIAS + 0.5, int(round(2 * trim.GATE_CURRENT / trim.GATE_CURRENT_STEP)) + 1)
        self.plots = {
            # vdet at rest sits at the reference plus the offset
            "op": {GATE_NODE: [BIAS], "v(vdet)": [REFERENCE + offset], "v(vdetref)": [REFERENCE]},
            "dc": {GATE_NODE: gate, "v(vdet)": detector(gate) - detector(BIAS) + REFERENCE + offset},
            "ac": {GATE_NODE: [gate_gain], "v(rxout)": [2 * gate_gain], "v(port)": [0.5]},
        }
        if sweep:
            self.plots["dc"].update(sweep)
        self.plot = None
        self.commands = []
        self.ac_output = []
        self.op_output = []

    def command(self, text, check=True):
        self.commands.append(text)
        return []

    def alter_dc(self, source, value):
        pass

    def alter_ac(self, source, value):
        pass

    def op(self):
        self.plot = "op"
        return self.op_output

    def run(self, analysis):
        self.plot = analysis.split()[0]
        return self.ac_output if self.plot == "ac" else []

    def vector(self, name):
        if name not in self.plots[self.plot]:
            raise SimulationError(f"vector {name} not found in plot {self.plot}")
        return np.asarray(self.plots[self.plot][name], dtype=complex if self.plot == "ac" else float)


def bench(session, level_dbm=0.0):
    result = trim.Bench(session, {"SIGNOFF_VDD": "1.8", "SIGNOFF_ANTENNA": "match"})
    result.typical = typical()
    result.calibrate()
    result.set_source(0.5)
    result.level_dbm = level_dbm
    return result


@pytest.mark.parametrize("offset", [0.0123, -0.0079])
def test_read_subtracts_the_tx_off_reading(offset):
    gain = 0.03
    reader = bench(PlayBack(offset, gain))
    assert reader.offset == pytest.approx(offset, abs=RESOLUTION / 2)

    # the tester reads the level from the change alone, and the change is the square law's
    amplitude = reader.level_amplitude(0.0)
    leakage = reader.read(100, 50)
    assert leakage == pytest.approx(20 * math.log10(gain), abs=0.05)
    change = reader.reading(reader.gate_gain(100, 50), 0.0) - reader.offset
    assert change == pytest.approx(exact_change(gain * amplitude), abs=RESOLUTION)


def test_reads_order_by_leakage_in_both_orders():
    low, high = bench(PlayBack(0.004, 0.01)), bench(PlayBack(0.004, 0.03))
    first, second = low.read(1, 1), high.read(1, 1)
    assert second - first == pytest.approx(20 * math.log10(3), abs=0.2)
    high, low = bench(PlayBack(-0.004, 0.03)), bench(PlayBack(-0.004, 0.01))
    assert high.read(1, 1) > low.read(1, 1)


def test_read_lowers_a_saturating_level():
    reader = bench(PlayBack(0.0, 0.2), level_dbm=10.0)
    reader.read(1, 1)
    assert reader.retries >= 1
    assert reader.level_dbm < 10.0


@pytest.mark.parametrize(
    "plot, name, value, error",
    [
        ("dc", "v(vdet)", "nan", MeasureError),
        ("dc", "v(vdet)", "short", MeasureError),
        ("dc", "v(vdet)", None, SimulationError),
        ("op", "v(vdetref)", None, SimulationError),
        ("op", "v(vdet)", "long", MeasureError),
    ],
)
def test_garbled_detector_output_fails(plot, name, value, error):
    session = PlayBack(0.0, 0.03)
    vector = np.array(session.plots[plot][name], dtype=float)
    if value is None:
        del session.plots[plot][name]
    elif value == "nan":
        vector[len(vector) // 2] = np.nan
        session.plots[plot][name] = vector
    elif value == "short":
        session.plots[plot][name] = vector[:-1]
    else:
        session.plots[plot][name] = np.concatenate((vector, vector))
    with pytest.raises(error):
        bench(session)


@pytest.mark.parametrize("value", [[0.03, 0.03], [complex("nan")], None])
def test_garbled_ac_read_fails(value):
    session = PlayBack(0.0, 0.03)
    reader = bench(session)
    if value is None:
        del session.plots["ac"][GATE_NODE]
    else:
        session.plots["ac"][GATE_NODE] = value
    with pytest.raises((MeasureError, SimulationError)):
        reader.read(1, 1)


GMIN_STEPPING = ["stderr Note: Starting dynamic gmin stepping", "stderr Note: Dynamic gmin stepping completed"]


@pytest.mark.parametrize("where, solver", [(None, "klu"), ("op", "sparse"), ("ac", "sparse")])
def test_analyses_leave_klu_once_it_falls_back_to_gmin_stepping(where, solver):
    session = PlayBack(0.0, 0.03)
    if where:
        setattr(session, f"{where}_output", GMIN_STEPPING)
    reader = bench(session)
    assert ("option sparse" in session.commands) is (where == "op")
    for code in range(trim.SOLVER_TRIALS + 4):
        reader.read(code, 1)
    assert reader.solver == solver
    assert session.commands.count("option sparse") == (where is not None)


def test_late_fallback_keeps_klu():
    session = PlayBack(0.0, 0.03)
    reader = bench(session)
    for code in range(trim.SOLVER_TRIALS + 1):
        reader.read(code, 1)
    session.ac_output = GMIN_STEPPING
    reader.read(200, 1)
    assert reader.solver == "klu"


# shift and polish

def test_polish_alone_reaches_the_minimum():
    def bowl(r, c):
        return 10 * (r - 93) ** 2 + (c - 35) ** 2

    result = measure.polish_codes(bowl, 89, 35, reach=(4, 1))
    assert (result["r"], result["c"]) == (93, 35)
    with pytest.raises(MeasureError, match="reach"):
        measure.polish_codes(bowl, 89, 35, reach=(0, 1))
    with pytest.raises(MeasureError, match="out of range"):
        measure.polish_codes(bowl, 256, 35)


def test_shift_moves_the_reading():
    session = PlayBack(0.0, 0.05)
    reader = bench(session)
    gains = reader.gate_gain(1, 1)
    plain = reader.reading(gains, 0.0)
    # a shift of -rxout cancels the leakage, and one of 2 rxout triples it
    reader.shift = -gains["rxout"]
    assert reader.reading(gains, 0.0, shifted=True) == pytest.approx(reader.offset, abs=RESOLUTION)
    reader.shift = 2 * gains["rxout"]
    shifted = reader.reading(gains, 0.0, shifted=True)
    assert shifted - reader.offset == pytest.approx(9 * (plain - reader.offset), rel=0.02)


@pytest.mark.parametrize("phase", [0.3, -1.2])
def test_transient_transfer_phase(phase):
    # source amplitude * sin(wt); rxout = 0.02 amplitude sin(wt + phase) is a transfer of 0.02 at +phase
    frequency = trim.FREQUENCY
    time_axis = np.linspace(0, 30 / frequency, 30 * 64 + 1)
    amplitude = 2.0
    omega = 2 * math.pi * frequency
    rxout = 0.02 * amplitude * np.sin(omega * time_axis + phase)
    gate = 0.5 * rxout
    result = trim.Transient(time_axis, rxout, gate, np.zeros_like(time_axis), amplitude, frequency)
    assert abs(result.rxout) == pytest.approx(0.02, rel=3e-3)
    assert np.angle(result.rxout) == pytest.approx(phase, abs=2e-3)
    assert result.gate / result.rxout == pytest.approx(0.5, rel=1e-6)


# confirming transient modes

@pytest.mark.parametrize(
    "mode, antenna, seed, expected",
    [
        ("always", "vswr_90", "3", True),
        ("nominal", "vswr_90", "", True),
        ("nominal", "match", "2", False),
        ("nominal_match", "match", "", True),
        ("nominal_match", "vswr_0", "", False),
    ],
)
def test_confirm_modes(monkeypatch, mode, antenna, seed, expected):
    monkeypatch.setenv("TRIM_CONFIRM", mode)
    assert trim.confirms({"SIGNOFF_ANTENNA": antenna, "SIGNOFF_SEED": seed}) is expected


def test_unknown_confirm_mode_fails(monkeypatch):
    monkeypatch.setenv("TRIM_CONFIRM", "nominal-match")
    with pytest.raises(trim.TrimError):
        trim.confirms({"SIGNOFF_ANTENNA": "match", "SIGNOFF_SEED": ""})


def test_bridge_codes_from_kcode():
    assert trim.bridge_codes("8") == (8, 8)
    assert trim.bridge_codes("1") == (15, 1)
    assert trim.bridge_codes(15) == (1, 15)
    # kcode 0 is read as 1, so n1 never reaches 16
    assert trim.bridge_codes("0") == (15, 1)


@pytest.mark.parametrize("kcode", ["16", "-1", "2.5", "k2", None])
def test_bridge_codes_refuse_garbled(kcode):
    with pytest.raises(trim.TrimError):
        trim.bridge_codes(kcode)


# the confirming transient's settling check, on a square-law detector of known filter time constant

def detector_deck(filter_tau):
    return [
        "* square-law detector behind a 50 ohm divider",
        "vtx txs 0 dc 0 ac 1 sin(0 0 2.45e9)",
        "rtx txs rxout 50",
        "rload rxout 0 50",
        "xcore rxout vdet vdetref core",
        ".subckt core rf vdet vdetref",
        "xdet rf vdet vdetref det",
        ".ends",
        ".subckt det rf vdet vdetref",
        "cc rf gate 10p",
        "rg gate 0 1k",
        "bsquare 0 drain i = 1e-3 * v(gate) * v(gate)",
        "rdrain drain 0 1k",
        "rfilter drain vdet 1k",
        f"cfilter vdet 0 {filter_tau / 2e3:.6g}",
        "rref vdetref 0 1k",
        ".ends",
    ]


def settle_bench(filter_tau):
    session = Session()
    session.load(detector_deck(filter_tau))
    session.command(f"save v(rxout) v(vdet) v(vdetref) v({trim.DETECTOR_GATE})")
    return session, trim.Bench(session, {"SIGNOFF_VDD": "1.8", "SIGNOFF_ANTENNA": "match"})


# 0.2 V behind 50 ohm into 50 ohm beside the 1 kohm gate feed, squared at 1 mA/V2 into 1 kohm
LOADED = 50 * 1e3 / 1050
SETTLED = 1e-3 * (0.2 * LOADED / (50 + LOADED)) ** 2 / 2 * 1e3


def test_confirming_transient_ends_once_settled():
    session, reader = settle_bench(2e-9)
    with session:
        result = reader.transient(0.2)
    assert result.detector == pytest.approx(SETTLED, rel=0.01)
    assert result.time[-1] == pytest.approx(trim.TRAN_NS * 1e-9, abs=1e-10)
    assert abs(result.settling_change) < trim.SETTLED_CHANGE


def test_confirming_transient_runs_on_while_the_reading_moves():
    session, reader = settle_bench(2e-9)
    with session:
        fast = reader.transient(0.2).detector
    session, reader = settle_bench(20e-9)
    with session:
        result = reader.transient(0.2)
    assert result.time[-1] > trim.TRAN_NS * 1e-9 + trim.SETTLE_CHECK
    assert result.detector == pytest.approx(fast, abs=0.5 * RESOLUTION)


def test_confirming_transient_fails_if_never_settled(monkeypatch):
    monkeypatch.setattr(trim, "TRAN_LIMIT_NS", 80.0)
    session, reader = settle_bench(60e-9)
    with session, pytest.raises(trim.TrimError, match="still moved"):
        reader.transient(0.2)


@pytest.mark.parametrize("case", ["vswr_90", "vswr_270"])
def test_port_side_reactance_keeps_the_series_branch(case):
    original = trim.antenna_lines(case)
    moved = trim.port_side_reactance(original)
    assert [line.split()[0] for line in moved] == [original[1].split()[0], "rant"]
    assert [line.split()[1:3] for line in moved] == [["port", "antmid"], ["antmid", "antsrc"]]
    assert sorted(line.split()[3] for line in moved) == sorted(line.split()[3] for line in original)


def test_port_side_reactance_leaves_a_resistor_alone():
    assert trim.port_side_reactance(trim.antenna_lines("vswr_0")) == trim.antenna_lines("vswr_0")


def test_port_side_reactance_refuses_other_lines():
    with pytest.raises(trim.TrimError):
        trim.port_side_reactance(["rant port antsrc 50", "lant antsrc port 1n"])


def test_port_side_reactance_gives_the_same_antenna():
    # a 1 V source behind each branch into 10 ohm: the same current either way round
    results = []
    for lines in (trim.antenna_lines("vswr_90"), trim.port_side_reactance(trim.antenna_lines("vswr_90"))):
        with Session() as session:
            session.load(["* antenna branch", "vport port 0 dc 0 ac 1", *lines, "rload antsrc 0 10"])
            session.run(f"ac lin 1 {trim.FREQUENCY} {trim.FREQUENCY}")
            results.append(complex(session.vector("v(antsrc)")[0]))
    assert results[0] == pytest.approx(results[1], rel=1e-12)
    # the deck's six digits of each part
    assert abs(results[0]) == pytest.approx(10 / abs(measure.antenna_impedance("vswr_90") + 10), rel=1e-5)


def test_turn_on_is_a_raised_cosine():
    levels = trim.turn_on(2.0, steps=4)
    assert levels == pytest.approx([2 * (1 - math.cos(math.pi * (k + 0.5) / 4)) / 2 for k in range(4)])
    assert levels[0] < 0.2 < 1.8 < levels[-1] < 2.0
    assert levels[1] + levels[2] == pytest.approx(2.0)
    assert all(later > earlier for earlier, later in zip(levels, levels[1:]))
