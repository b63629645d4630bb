import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("ctrl_cosim", ROOT / "benches" / "ctrl_cosim.py")
cosim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cosim)

FREQUENCY = 2.45e9


def leakage_transient(envelope, stop=100e-9, steps_per_cycle=32):
    """A Tx-frequency sine whose amplitude follows envelope(t), with a DC offset and uneven steps."""
    count = int(stop * FREQUENCY * steps_per_cycle)
    time = np.linspace(0, stop, count)
    time[1:-1] += np.sin(np.arange(1, count - 1)) * 0.2 * (time[1] - time[0])
    return time, 0.4 + envelope(time) * np.cos(2 * np.pi * FREQUENCY * time + 0.3)


def test_isolation_track_known_answer():
    # 1 V leakage per 1 V of Tx against an antenna gain of 0.5 is -6.02 dB, 1 mV is 53.98 dB
    time, signal = leakage_transient(lambda t: np.where(t < 40e-9, 1.0, 1e-3))
    ends, isolation = cosim.isolation_track(time, signal, FREQUENCY, 1.0, 0.5)
    # linear interpolation at 32 steps a cycle reads the sine about 0.03 dB low
    assert isolation[ends < 38e-9] == pytest.approx(-6.02, abs=0.05)
    assert isolation[ends > 42e-9] == pytest.approx(53.98, abs=0.05)
    _, doubled = cosim.isolation_track(time, 2 * signal - 0.4, FREQUENCY, 1.0, 0.5)
    assert doubled[ends > 42e-9] == pytest.approx(53.98 - 6.02, abs=0.05)


@pytest.mark.parametrize("time, signal, amplitude, gain, message", [
    (np.arange(5) * 1e-9, np.zeros(4), 1.0, 0.5, "do not match"),
    (np.array([0, 2e-9, 1e-9, 3e-9]), np.zeros(4), 1.0, 0.5, "not increasing"),
    (np.linspace(0, 1e-9, 50), np.zeros(50), 1.0, 0.5, "fewer than"),
    (np.linspace(0, 10e-9, 500), np.ones(500), 0.0, 0.5, "positive"),
    (np.linspace(0, 10e-9, 500), np.ones(500), 1.0, 0.5, "reads zero"),
])
def test_isolation_track_garbled(time, signal, amplitude, gain, message):
    with pytest.raises(cosim.CosimError, match=message):
        cosim.isolation_track(time, signal, FREQUENCY, amplitude, gain)


def step_track(edge=40e-9, stop=140e-9, tau=8e-9, start_db=15.0, final_db=58.0):
    ends = np.arange(1e-9, stop, 0.4e-9)
    # leakage decays exponentially from the edge towards its final level
    leak = 10 ** (-final_db / 20) + (10 ** (-start_db / 20) - 10 ** (-final_db / 20)) * np.exp(-np.clip(ends - edge, 0, None) / tau)
    return ends, -20 * np.log10(leak)


def test_settling_known_answer():
    figures = cosim.settling(*step_track(), 40e-9)
    # 45 dB is reached when 10^(-58/20) + (10^(-15/20) - 10^(-58/20)) e^(-t/8 ns) = 10^(-45/20)
    expected = 8 * np.log((10 ** (-15 / 20) - 10 ** (-58 / 20)) / (10 ** (-45 / 20) - 10 ** (-58 / 20)))
    assert figures["settle_ns"] == pytest.approx(expected, abs=0.5)
    assert figures["iso_final_db"] == pytest.approx(58.0, abs=0.05)
    assert figures["iso_before_db"] == pytest.approx(15.0, abs=0.01)
    assert figures["final_drift_db"] == pytest.approx(0.0, abs=0.01)
    slower = cosim.settling(*step_track(tau=16e-9, stop=220e-9), 40e-9)
    assert slower["settle_ns"] == pytest.approx(2 * expected, abs=1.0)

    # still rising at the end: the drift over the final span shows it
    rising = cosim.settling(*step_track(tau=30e-9, stop=200e-9), 40e-9)
    assert rising["final_drift_db"] > 0.3


def test_settling_takes_the_last_dip_in_both_orders():
    ends, isolation = step_track()
    assert cosim.settling(ends, isolation, 40e-9)["settle_ns"] < 40

    def dipped(*starts):
        track = isolation.copy()
        for start in starts:
            track[(ends > start) & (ends < start + 1e-9)] -= 20
        return track

    after = {start: (ends[ends >= start + 1e-9][0] - 40e-9) * 1e9 for start in (90e-9, 110e-9)}
    assert cosim.settling(ends, dipped(90e-9), 40e-9)["settle_ns"] == pytest.approx(after[90e-9])
    assert cosim.settling(ends, dipped(110e-9), 40e-9)["settle_ns"] == pytest.approx(after[110e-9])
    assert cosim.settling(ends, dipped(90e-9, 110e-9), 40e-9)["settle_ns"] == pytest.approx(after[110e-9])


@pytest.mark.parametrize("edit, message", [
    (lambda ends, isolation: (ends[:0], isolation[:0]), "empty"),
    (lambda ends, isolation: (ends, np.where(ends > 90e-9, np.nan, isolation)), "not finite"),
    (lambda ends, isolation: (ends[ends > 41e-9], isolation[ends > 41e-9]), "does not cover"),
    (lambda ends, isolation: (ends[ends < 45e-9], isolation[ends < 45e-9]), "does not cover"),
    (lambda ends, isolation: (ends, isolation - 20), "below 45 dB"),
])
def test_settling_garbled(edit, message):
    with pytest.raises(cosim.CosimError, match=message):
        cosim.settling(*edit(*step_track()), 40e-9)


def test_settling_fails_on_a_dip_in_the_final_span():
    ends, isolation = step_track()
    isolation[(ends > 135e-9) & (ends < 136e-9)] = 40
    with pytest.raises(cosim.CosimError, match="final span"):
        cosim.settling(ends, isolation, 40e-9)


def test_deck_drives_every_core_code_pin_from_the_register(tmp_path):
    from tester import balance

    lines = balance.deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 3.3)
    deck = "\n".join(cosim.cosim_deck(lines, tmp_path / "ctrl.vvp", 1.8, 84, 33))
    for pin in balance.code_pins():
        assert re.search(rf"^rout_{pin} {pin}_drive {pin} 1k$", deck, re.MULTILINE), pin
        assert not re.search(rf"^v{pin} ", deck, re.MULTILINE), pin
    assert deck.rstrip().endswith(".end") and deck.count("\n.end") == 1
    # first spice pin on the top bit: the clock is pins[21] and C1CODE[3] is bank[22]
    register = re.search(r"^actrl \[(.*?)\] \[(.*?)\] ctrl$", deck, re.MULTILINE)
    assert register.group(1).split()[0] == "d_clk" and register.group(1).split()[-1] == "d_ccode0"
    assert register.group(2).split()[0] == "q_c1code3" and register.group(2).split()[-1] == "q_ccode0"
    assert len(register.group(1).split()) == 22 and len(register.group(2).split()) == 23
    # trimmed codes on the macro's input pins
    for bit in range(8):
        level = 1.8 if (84 >> bit) & 1 else 0
        assert re.search(rf"^vin_rcode{bit} in_rcode{bit}_drive 0 dc {level:g}$", deck, re.MULTILINE)
    assert re.search(r"^vin_kcode3 in_kcode3_drive 0 dc 1.8$", deck, re.MULTILINE)


def test_deck_needs_the_code_pin_sources(tmp_path):
    with pytest.raises(cosim.CosimError, match="code-pin source"):
        cosim.cosim_deck(["title", "r1 a 0 1k", ".end"], tmp_path / "ctrl.vvp", 1.8, 84, 33)
