import numpy as np
import pytest
import skrf
from skrf.constants import c as light_speed

from tester import touchstone
from tester.session import Session

FREQUENCY = (1e9, 4e9, 4)
TWO_PORTS = (("P1", "v1", "p1"), ("P2", "v2", "p2"))


def ports_deck(title, *lines):
    return [f"* {title}", "v1 s1 0 dc 0 ac 0", "r1 s1 p1 50", "v2 s2 0 dc 0 ac 0", "r2 s2 p2 50", *lines]


def measured(deck, ports=TWO_PORTS):
    with Session() as session:
        session.load(deck)
        frequency, voltages = touchstone.port_voltages(session, ports, *FREQUENCY)
    return frequency, touchstone.scattering(voltages)


def reference_media(frequency):
    # free-space propagation, so a line's length is its delay times c
    return skrf.media.DefinedGammaZ0(skrf.Frequency.from_f(frequency, unit="hz"), z0=50,
                                     gamma=2j * np.pi * np.asarray(frequency) / light_speed)


def test_series_resistor_against_scikit_rf():
    frequency, s = measured(ports_deck("series resistor", "rdut p1 p2 30"))
    expected = reference_media(frequency).resistor(30).s
    assert np.allclose(s, expected, atol=1e-9)
    # 30 ohm in series: S11 = 30/130, S21 = 100/130
    assert s[0, 0, 0].real == pytest.approx(30 / 130, rel=1e-9)
    assert s[0, 1, 0].real == pytest.approx(100 / 130, rel=1e-9)


def test_matched_line_against_scikit_rf():
    delay = 100e-12
    frequency, s = measured(ports_deck("matched line", f"tdut p1 0 p2 0 z0=50 td={delay:g}"))
    expected = reference_media(frequency).line(delay * light_speed, unit="m").s
    assert np.allclose(s, expected, atol=1e-6)
    assert np.allclose(abs(s[:, 1, 0]), 1, atol=1e-6)


def test_one_way_amplifier_keeps_port_order():
    # port 1 sees 50 ohm and drives port 2 with a gain of two behind 50 ohm: S21 = 1, S12 = 0
    frequency, s = measured(ports_deck("one-way amplifier", "rin p1 0 50", "e1 x 0 p1 0 2", "rout x p2 50"))
    expected = np.array([[0, 0], [1, 0]])
    assert np.allclose(s, expected, atol=1e-9)


def test_resistive_splitter_three_ports():
    ports = TWO_PORTS + (("P3", "v3", "p3"),)
    deck = ports_deck("resistive splitter", "v3 s3 0 dc 0 ac 0", "r3 s3 p3 50",
                      "ra p1 hub {50/3}", "rb p2 hub {50/3}", "rc p3 hub {50/3}")
    frequency, s = measured(deck, ports)
    expected = 0.5 * (np.ones((3, 3)) - np.eye(3))
    assert np.allclose(s, expected, atol=1e-9)


def test_touchstone_file_reads_back(tmp_path):
    frequency = np.array([1e9, 2e9, 3e9])
    s = np.tile(0.5 * (np.ones((3, 3)) - np.eye(3)), (3, 1, 1)) * np.exp(1j * np.arange(3))[:, None, None]
    touchstone.network(frequency, s, "splitter").write_touchstone(filename="splitter", dir=str(tmp_path))
    again = skrf.Network(str(tmp_path / "splitter.s3p"))
    assert np.allclose(again.f, frequency)
    assert np.allclose(again.s, s, atol=1e-9)
    assert np.allclose(again.z0, 50)


def test_scattering_known_answer():
    # an open port reads twice the EMF's half, a short reads zero
    voltages = np.array([[[1.0]], [[0.0]], [[0.5]]])
    assert np.allclose(touchstone.scattering(voltages)[:, 0, 0], [1, -1, 0])
    assert np.allclose(touchstone.scattering(2 * voltages, source=2.0)[:, 0, 0], [1, -1, 0])


@pytest.mark.parametrize("voltages", [np.zeros((4, 2, 3)), np.zeros((2, 2)), np.zeros((0, 2, 2)),
                                      np.full((1, 2, 2), np.nan), [[["a"]]]])
def test_scattering_refuses_garbled_voltages(voltages):
    with pytest.raises((touchstone.TouchstoneError, ValueError)):
        touchstone.scattering(voltages)


def test_scattering_refuses_zero_source():
    with pytest.raises(touchstone.TouchstoneError):
        touchstone.scattering(np.ones((1, 2, 2)), source=0)


def test_missing_port_node_fails():
    from tester.session import SimulationError

    with pytest.raises(SimulationError):
        measured(ports_deck("no such node", "rdut p1 p2 30"), (("P1", "v1", "p1"), ("P2", "v2", "nowhere")))
