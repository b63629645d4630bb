import math
import os

import numpy as np
import pytest

from tester import loss

CASES = os.path.join(os.path.dirname(__file__), "cases")
COILS = {"ltx": 2.62, "lbal": 2.0, "lprimary": 6.4, "lsecondary": 6.4}


def resistive_core(shunt=300.0, bridge_ant=4.0, bridge_bal=7.0, bank=100.0):
    """Phasors of a resistive stand-in: tx shunt, one bridge resistor to each side, bal into L_BAL and a bank."""
    g = np.array([
        [1 / 50 + 1 / shunt + 1 / bridge_ant + 1 / bridge_bal, -1 / bridge_ant, -1 / bridge_bal],
        [-1 / bridge_ant, 1 / bridge_ant + 1 / 50, 0],
        [-1 / bridge_bal, 0, 1 / bridge_bal + 1 / (COILS["lbal"] + bank)],
    ])
    tx, ant, bal = np.linalg.solve(g, [1 / 50, 0, 0])
    i_lbal = bal / (COILS["lbal"] + bank)
    phasors = {"source": 1.0, "tx": tx, "ant": ant, "port": ant, "bal": bal, "bank": i_lbal * bank,
               "lna_in": 0.0, "i_ltx": tx / shunt, "i_lbal": i_lbal, "i_primary": 0.0, "i_secondary": 0.0,
               "i_bond": ant / 50}
    expected = {
        "L_TX": tx ** 2 / (2 * shunt),
        "bridge": (tx - ant) ** 2 / (2 * bridge_ant) + (tx - bal) ** 2 / (2 * bridge_bal),
        "L_BAL": COILS["lbal"] * i_lbal ** 2 / 2,
        "balance banks": bank * i_lbal ** 2 / 2,
        "antenna": ant ** 2 / 100,
    }
    return phasors, expected


def test_breakdown_of_a_resistive_core():
    phasors, expected = resistive_core()
    available, lost, antenna = loss.breakdown(phasors, COILS)
    assert available == pytest.approx(1 / 400)
    for stage in ("L_TX", "bridge", "L_BAL", "balance banks"):
        assert lost[stage] == pytest.approx(expected[stage], rel=1e-9)
    assert antenna == pytest.approx(expected["antenna"], rel=1e-9)
    assert lost["package"] == pytest.approx(0, abs=1e-12)
    assert sum(lost.values()) + antenna == pytest.approx(available, rel=1e-9)
    shares = loss.cascade_db(available, lost, antenna)
    assert sum(shares.values()) == pytest.approx(10 * math.log10(available / antenna), rel=1e-9)


def test_bridge_share_follows_its_resistors():
    # a bridge resistor twice as large on the antenna side loses more
    low = loss.breakdown(resistive_core(bridge_ant=4.0)[0], COILS)[1]["bridge"]
    high = loss.breakdown(resistive_core(bridge_ant=8.0)[0], COILS)[1]["bridge"]
    assert high > 1.5 * low


def test_swapped_current_fails():
    phasors, _ = resistive_core()
    phasors["i_ltx"] = -phasors["i_ltx"]
    with pytest.raises(loss.LossError, match="gives back"):
        loss.breakdown(phasors, COILS)


def test_balun_that_does_not_close_fails():
    phasors, _ = resistive_core()
    phasors["i_primary"] = 0.01
    with pytest.raises(loss.LossError):
        loss.breakdown(phasors, COILS)


def test_missing_or_garbled_phasors_fail():
    phasors, _ = resistive_core()
    del phasors["i_bond"]
    with pytest.raises(loss.LossError, match="i_bond"):
        loss.breakdown(phasors, COILS)
    phasors, _ = resistive_core()
    phasors["tx"] = complex("nan")
    with pytest.raises(loss.LossError):
        loss.breakdown(phasors, COILS)
    with pytest.raises(loss.LossError, match="lbal"):
        loss.breakdown(resistive_core()[0], {"ltx": 1, "lprimary": 1, "lsecondary": 1})


def test_cascade_known_answer():
    lost = dict.fromkeys(loss.STAGES, 0.0)
    lost["mismatch at TX"] = 0.5
    lost["bridge"] = 0.25
    shares = loss.cascade_db(1.0, lost, 0.25)
    assert shares["mismatch at TX"] == pytest.approx(10 * math.log10(2))
    assert shares["bridge"] == pytest.approx(10 * math.log10(2))
    assert shares["L_TX"] == 0
    with pytest.raises(loss.LossError):
        loss.cascade_db(1.0, lost, 0.5)


def test_coil_resistances_from_a_netlist(tmp_path):
    assert loss.coil_resistances(os.path.join(CASES, "core_coils.sp")) == {
        "ltx": 2.62, "lbal": 2.31, "lprimary": 6.4, "lsecondary": 6.4}
    text = open(os.path.join(CASES, "core_coils.sp")).read()
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(text.replace("2.31", "two"))
    with pytest.raises(loss.LossError, match="'two'"):
        loss.coil_resistances(str(garbled))
    missing = tmp_path / "missing.sp"
    missing.write_text(text.replace("rtx_loss tx_loss vss 2.62\n", ""))
    with pytest.raises(loss.LossError, match="rtx_loss"):
        loss.coil_resistances(str(missing))


def test_spice_numbers():
    assert loss.spice_number("1.5n") == pytest.approx(1.5e-9)
    assert loss.spice_number("2.2MEG") == pytest.approx(2.2e6)
    assert loss.spice_number("470f") == pytest.approx(4.7e-13)
    assert loss.spice_number("-3e-2") == pytest.approx(-0.03)
    for text in ("", "n", "1.5x", "{l_tx}"):
        with pytest.raises(loss.LossError):
            loss.spice_number(text)
