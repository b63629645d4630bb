import math
import os

import numpy as np
import pytest
import skrf

from tester import measure
from tester.measure import MeasureError
from tester.session import Session, deck_lines

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQUENCY = 2.45e9
OMEGA = 2 * math.pi * FREQUENCY


def ac_point(session, *nodes):
    session.command("destroy all")
    session.run(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
    return [session.vector(f"v({node})")[0] for node in nodes]


# isolation against the rc bridge

def bridge_closed_form(c1, c2, ra, rb, cb, rs=50.0):
    z1 = 1 / (1j * OMEGA * c1)
    z2 = 1 / (1j * OMEGA * c2)
    zb = 1 / (1 / rb + 1j * OMEGA * cb)
    branch1, branch2 = z1 + ra, z2 + zb

    # tx excitation
    parallel = 1 / (1 / branch1 + 1 / branch2)
    tx = parallel / (parallel + rs)
    tx_gain = tx * (ra / branch1 - zb / branch2)

    # antenna excitation behind ra
    shunt = 1 / (1 / rs + 1 / branch2)
    across = z1 + shunt
    ant = across / (ra + across)
    ant_gain = ant - ant * shunt / across * zb / branch2
    return 20 * math.log10(abs(ant_gain) / abs(tx_gain))


@pytest.mark.parametrize("rb, cb", [(26.0, 0.1e-12), (25.1, 0.01e-12), (20.0, 0.3e-12)])
def test_isolation_rc_bridge(rb, cb):
    with Session() as session:
        session.load(deck_lines(os.path.join(CASES, "rc_bridge.sp")))
        session.alterparam("rb", rb)
        session.alterparam("cb", cb)
        session.alter_ac("vtx", 1)
        session.alter_ac("vant", 0)
        (tx,) = ac_point(session, "rxout")
        session.alter_ac("vtx", 0)
        session.alter_ac("vant", 1)
        (ant,) = ac_point(session, "rxout")
    expected = bridge_closed_form(1e-12, 2e-12, 50.0, rb, cb)
    assert expected > 20
    assert measure.isolation_db(ant, tx) == pytest.approx(expected, abs=0.01)


def test_isolation_closed_form_has_its_null():
    assert bridge_closed_form(1e-12, 2e-12, 50.0, 25.0, 1e-21) > 150


def test_isolation_array_and_sign():
    result = measure.isolation_db([1.0, 2.0], [0.01, 0.02j])
    assert np.allclose(result, [40.0, 40.0])
    assert measure.isolation_db(0.01, 1.0) == pytest.approx(-40.0)


# tx insertion loss against equation 9 of the reference

def equation_9(k, qc):
    # the paper prints the mismatch term as +10 log(1 - G^2), a gain; as a loss it must be subtracted
    gamma = (1 - k) / (3 + k)
    return -10 * math.log10(1 - gamma**2) + 10 * math.log10((1 + k) * (1 + (1 + k) / (2 * qc)))


def bridge_il(k, qc):
    with Session() as session:
        session.load(deck_lines(os.path.join(CASES, "lossy_bridge.sp")))
        session.alterparam("k", k)
        session.alterparam("qc", qc)
        port, source = ac_point(session, "port", "txs")
    return measure.insertion_loss_db(port, source)


@pytest.mark.parametrize("k", [0.5, 1.0, 2.0])
def test_insertion_loss_equation_9(k):
    assert bridge_il(k, 28.0) == pytest.approx(equation_9(k, 28.0), abs=0.05)


def test_insertion_loss_printed_sign_differs_by_mismatch():
    gamma = 1 / 5
    printed = 10 * math.log10(1 - gamma**2) + 10 * math.log10(3 * (1 + 3 / 1e9))
    assert bridge_il(2.0, 1e9) - printed == pytest.approx(-20 * math.log10(1 - gamma**2), abs=0.01)


def test_insertion_loss_reference_values():
    assert measure.insertion_loss_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert measure.insertion_loss_db(0.25, 1.0) == pytest.approx(6.0206, abs=1e-3)
    assert measure.insertion_loss_db(0.5, 1.0, 50, 12.5) == pytest.approx(-6.0206, abs=1e-3)


# two-port conversion and stability

def random_two_port(seed, count=7):
    generator = np.random.default_rng(seed)
    return generator.normal(size=(count, 2, 2)) * 40 + 1j * generator.normal(size=(count, 2, 2)) * 40


def test_z_to_s_against_skrf():
    z = random_two_port(1) + np.eye(2) * 60
    assert np.allclose(measure.z_to_s(z), skrf.network.z2s(z, 50), atol=1e-12)
    assert np.allclose(measure.z_to_s(z, 75), skrf.network.z2s(z, 75), atol=1e-12)


def test_y_to_s_against_skrf():
    y = random_two_port(2) / 2500 + np.eye(2) * 0.02
    assert np.allclose(measure.y_to_s(y), skrf.network.y2s(y, 50), atol=1e-12)


def test_mu_matched_attenuator():
    loss = 10 ** (-6 / 20)
    s = np.array([[0, loss], [loss, 0]], dtype=complex)
    assert measure.mu_factor(s)[0] == pytest.approx(1 / loss**2, rel=1e-12)


def test_mu_unilateral_amplifier():
    for s22 in (0.3, 1.25):
        s = np.array([[0.5 - 0.2j, 0], [4, s22]], dtype=complex)
        assert measure.mu_factor(s)[0] == pytest.approx(1 / s22, rel=1e-12)


def test_mu_agrees_with_rollet_from_skrf():
    s = skrf.network.z2s(random_two_port(3, 400) + np.eye(2) * 30, 50)
    network = skrf.Network(frequency=skrf.Frequency(1, 400, 400, unit="GHz"), s=s)
    rollet = network.stability
    delta = np.abs(np.linalg.det(s))
    mu = measure.mu_factor(s)
    stable = (rollet > 1) & (delta < 1)
    assert 50 < np.count_nonzero(stable) < 350
    assert np.array_equal(mu > 1, stable)


def test_mu_min_picks_the_lowest():
    s = np.array(
        [[[0, 0.5], [0.5, 0]], [[0, 0.9], [0.9, 0]], [[0, 0.7], [0.7, 0]]], dtype=complex
    )
    value, index = measure.mu_min(s)
    assert index == 1
    assert value == pytest.approx(1 / 0.81)


# detector map against a square law

K, VT = 2e-3, 0.5
GATE = np.linspace(0.0, 1.8, 901)


def square_law(v):
    return K * np.clip(v - VT, 0, None) ** 2


def square_law_mean(bias, amplitude):
    x = (bias - VT) / amplitude
    if x >= 1:
        return K * ((bias - VT) ** 2 + amplitude**2 / 2)
    alpha = math.asin(x)
    arc = math.pi + 2 * alpha
    return K * amplitude**2 / (2 * math.pi) * (x**2 * arc + 4 * x * math.cos(alpha) + arc / 2 - math.sin(2 * alpha) / 2)


@pytest.mark.parametrize("bias, amplitude", [(0.8, 0.1), (0.8, 0.25), (0.6, 0.3), (0.45, 0.4), (0.7, 0.7)])
def test_detector_square_law(bias, amplitude):
    reading = measure.detector_reading(GATE, square_law(GATE), bias, amplitude)
    assert reading == pytest.approx(square_law_mean(bias, amplitude), rel=2e-3)


@pytest.mark.parametrize("amplitude", [2e-4, 5e-4, 1e-3])
def test_detector_resolves_amplitudes_below_the_sweep_step(amplitude):
    # the sweep step is 2 mV; the rise above rest must still follow K A^2 / 2
    bias = 0.8013
    rise = measure.detector_reading(GATE, square_law(GATE), bias, amplitude) - square_law(np.array(bias))
    assert rise == pytest.approx(K * amplitude**2 / 2, rel=0.02)


def test_detector_closed_form_matches_full_conduction():
    assert square_law_mean(0.8, 0.3 - 1e-12) == pytest.approx(K * (0.09 + 0.045), rel=1e-6)


def test_detector_array_of_amplitudes():
    amplitudes = np.array([0.0, 0.1, 0.2])
    readings = measure.detector_reading(GATE, square_law(GATE), 1.0, amplitudes)
    assert np.allclose(readings, [square_law_mean(1.0, a) if a else K * 0.25 for a in amplitudes], rtol=2e-3)


def test_detector_past_range_raises():
    with pytest.raises(MeasureError, match="passes the swept range"):
        measure.detector_reading(GATE, square_law(GATE), 1.5, 0.4)


def test_detector_saturation_on_request():
    reading = measure.detector_reading(GATE, square_law(GATE), 1.5, 0.4, saturate=True)
    clipped = np.clip(1.5 + 0.4 * np.sin(np.linspace(0, 2 * np.pi, 20001)), 0, 1.8)
    assert reading == pytest.approx(np.mean(square_law(clipped)), rel=2e-3)


def test_detector_inverse():
    rest = measure.detector_reading(GATE, square_law(GATE), 0.6, 0.0)
    change = measure.detector_reading(GATE, square_law(GATE), 0.6, 0.35) - rest
    assert measure.detector_amplitude(GATE, square_law(GATE), 0.6, change) == pytest.approx(0.35, rel=1e-4)
    falling = -square_law(GATE)
    assert measure.detector_amplitude(GATE, falling, 0.6, -change) == pytest.approx(0.35, rel=1e-4)
    with pytest.raises(MeasureError, match="past the detector"):
        measure.detector_amplitude(GATE, square_law(GATE), 0.6, 100 * change)


# worst-of picker

def test_worst_of_both_orders():
    first = {"iso_match": 52.0, "iso_vswr_0": 46.5, "iso_vswr_90": 55.1}
    second = dict(reversed(list(first.items())))
    for figures in (first, second):
        assert measure.worst_of(figures, "min") == ("iso_vswr_0", 46.5)
        assert measure.worst_of(figures, "max") == ("iso_vswr_90", 55.1)


def test_worst_of_negative_values():
    assert measure.worst_of({"a": -3.0, "b": -1.0}, "min") == ("a", -3.0)
    assert measure.worst_of({"b": -1.0, "a": -3.0}, "max") == ("b", -1.0)


# bad input

@pytest.mark.parametrize(
    "call",
    [
        lambda: measure.isolation_db(float("nan"), 1.0),
        lambda: measure.isolation_db(None, 1.0),
        lambda: measure.isolation_db("garbled", 1.0),
        lambda: measure.isolation_db(1.0, 0.0),
        lambda: measure.isolation_db([1.0, 2.0], [1.0]),
        lambda: measure.insertion_loss_db(0.5, 0.0),
        lambda: measure.insertion_loss_db(0.5, 1.0, -50),
        lambda: measure.z_to_s(np.ones((3, 3))),
        lambda: measure.z_to_s([[1, 2], [3, float("nan")]]),
        lambda: measure.mu_factor(np.zeros((2, 2))),
        lambda: measure.detector_reading(GATE, np.where(GATE > 1, np.nan, GATE), 0.6, 0.1),
        lambda: measure.detector_reading(GATE[::-1].copy() * np.r_[1, -np.ones(900)], GATE, 0.6, 0.1),
        lambda: measure.detector_reading(GATE, GATE[:-1], 0.6, 0.1),
        lambda: measure.detector_reading(GATE, GATE, 2.5, 0.1),
        lambda: measure.detector_reading(GATE, GATE, 0.6, -0.1),
        lambda: measure.worst_of({}, "min"),
        lambda: measure.worst_of({"a": float("nan")}, "min"),
        lambda: measure.worst_of({"a": 1.0}, "median"),
        lambda: measure.antenna_gamma("vswr_45"),
        lambda: measure.fundamental([0, 1e-9], [0, 1], FREQUENCY, 5),
        lambda: measure.rail_distance(256, 8),
    ],
)
def test_bad_input_raises(call):
    with pytest.raises(MeasureError):
        call()


# antenna cases and transient helpers

def test_antenna_impedances():
    assert measure.antenna_impedance("match") == 50
    assert measure.antenna_impedance("vswr_0") == pytest.approx(75)
    assert measure.antenna_impedance("vswr_180") == pytest.approx(100 / 3)
    gamma = (measure.antenna_impedance("vswr_90") - 50) / (measure.antenna_impedance("vswr_90") + 50)
    assert gamma == pytest.approx(0.2j)
    kind, value = measure.series_reactance_part(measure.antenna_impedance("vswr_270").imag, FREQUENCY)
    assert kind == "c"
    assert 1 / (OMEGA * value) == pytest.approx(-measure.antenna_impedance("vswr_270").imag)


def test_fundamental_on_uneven_steps():
    generator = np.random.default_rng(4)
    time = np.cumsum(generator.uniform(2e-12, 8e-12, 40000))
    signal = 0.3 * np.cos(OMEGA * time + 0.4) + 0.05 * np.cos(3 * OMEGA * time) + 0.2
    value = measure.fundamental(time, signal, FREQUENCY, 20)
    assert abs(value) == pytest.approx(0.3, rel=2e-3)
    assert np.angle(value) == pytest.approx(0.4, abs=5e-3)


def test_window_mean_before_the_end():
    time = np.linspace(0, 100e-9, 10001)
    ramp = 1e7 * time
    assert measure.window_mean(time, ramp, 10e-9) == pytest.approx(0.95, rel=1e-6)
    assert measure.window_mean(time, ramp, 10e-9, before=30e-9) == pytest.approx(0.65, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.window_mean(time, ramp, 10e-9, before=95e-9)
    with pytest.raises(MeasureError):
        measure.window_mean(time, ramp, 10e-9, before=-1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_change_of_an_exponential(sign):
    # a reading 1 mV off its end value, decaying with 10 ns: the mean over 1.6 ns at the end less the mean 10 ns before
    time = np.linspace(0, 60e-9, 60001)
    tau, span, interval = 10e-9, 1.6e-9, 10e-9
    reading = -0.6e-3 + sign * 1e-3 * np.exp(-time / tau)
    mean = tau / span * (1 - math.exp(-span / tau)) * 1e-3 * sign
    expected = mean * (math.exp(-60e-9 / tau) - math.exp(-50e-9 / tau)) * math.exp(span / tau)
    assert measure.settling_change(time, reading, span, interval) == pytest.approx(expected, rel=1e-3)
    assert np.sign(measure.settling_change(time, reading, span, interval)) == -sign
    assert measure.settling_change(time, np.full_like(time, -0.6e-3), span, interval) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("call", [
    lambda: measure.settling_change(np.linspace(0, 5e-9, 11), np.zeros(11), 1.6e-9, 10e-9),
    lambda: measure.settling_change(np.linspace(0, 50e-9, 11), np.zeros(11), 1.6e-9, 0),
    lambda: measure.settling_change(np.linspace(0, 50e-9, 11), np.r_[np.zeros(10), np.nan], 1.6e-9, 10e-9),
])
def test_settling_change_refuses_short_or_garbled_records(call):
    with pytest.raises(MeasureError):
        call()


def test_rail_distance():
    assert measure.rail_distance(0, 8) == 0
    assert measure.rail_distance(251, 8) == 4
    assert measure.rail_distance(3, 7) == 3
    assert measure.rail_distance(120, 7) == 7


# trim command on bad settings

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_trim(tmp_path, **changes):
    import subprocess
    import sys

    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* no cells\n")
    environment = dict(os.environ)
    environment.update(
        SIGNOFF_HEADER=str(header),
        SIGNOFF_NETLIST=str(netlist),
        SIGNOFF_DIR=str(tmp_path / "run"),
        SIGNOFF_CORNER="tt",
        SIGNOFF_ANTENNA="match",
        SIGNOFF_VDD="1.8",
        SIGNOFF_VDDH="3.3",
        SIGNOFF_TEMP="27",
        SIGNOFF_SEED="1",
    )
    environment.update(changes)
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "tester", "trim.py")],
        cwd=tmp_path,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_trim_missing_netlist(tmp_path):
    result = run_trim(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "missing.sp"))
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr and "not found" in result.stderr
    assert "=" not in result.stdout


def test_trim_unknown_antenna(tmp_path):
    result = run_trim(tmp_path, SIGNOFF_ANTENNA="vswr_45")
    assert result.returncode != 0
    assert "unknown antenna case" in result.stderr
    assert "=" not in result.stdout


def test_trim_missing_core(tmp_path):
    result = run_trim(tmp_path)
    assert result.returncode != 0
    assert "mazbal_core.sp not found" in result.stderr
    assert "=" not in result.stdout


def test_trim_failed_operating_point(tmp_path):
    pins = " ".join(
        [f"c1code{i}" for i in range(4)] + [f"c2code{i}" for i in range(4)]
        + [f"rcode{i}" for i in range(8)] + [f"ccode{i}" for i in range(7)]
    )
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells" / "mazbal_core.sp").write_text(
        f".subckt mazbal_core tx ant rxout vdet vdetref iref {pins} vdd vddh vss\n"
        "* a source loop across the supply, so the operating point cannot be solved\n"
        "vloop vdd vss dc 0.5\n"
        "xdet rxout vdet vdetref vdd vss mazbal_detector\n"
        "rtx tx vss 50\nrant ant vss 50\nriref iref vss 5k\n.ends\n"
    )
    (tmp_path / "benches" / "mixer_load.sp").write_text(".subckt mixer_load rf vdd vss\nrmix rf vss 1k\n.ends\n")
    (tmp_path / "benches" / "fixtures.sp").write_text(
        ".subckt antenna_network pad port\nrwire pad port 1\n.ends\n"
        ".subckt supply_pin die board vss\nvwire die board 0\n.ends\n"
    )
    (tmp_path / "leaf.sp").write_text(
        ".subckt mazbal_detector rf vdet vdetref vdd vss\n"
        "cin rf gate 1p\nrg gate vss 10k\nrd vdd vdet 10k\nrr vdd vdetref 10k\n.ends\n"
    )
    result = run_trim(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "leaf.sp"))
    assert result.returncode != 0
    assert "trim failed" in result.stderr
    assert "op" in result.stderr.lower()
