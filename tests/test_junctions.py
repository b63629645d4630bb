import numpy as np
import pytest

from tester import junctions

PHASE = np.linspace(0, 4 * np.pi, 401)


def stack(body_swing=0.0, body_shift=0.0):
    # an off stack at 3.3 v bias, its drain side swinging 1 v and its middle half of that
    drain = 3.3 + np.sin(PHASE)
    middle = 3.3 + 0.5 * np.sin(PHASE)
    return {
        "a": drain,
        "mid": middle,
        "b": np.full_like(PHASE, 3.3),
        "g1": 0.5 * np.sin(PHASE),
        "g2": 0.25 * np.sin(PHASE),
        "body": body_shift + body_swing * np.sin(PHASE),
        "dnw": np.full_like(PHASE, 3.3),
    }


def test_off_stack_known_peaks():
    row = junctions.stress(stack())
    assert row["m1_vds"] == pytest.approx(0.5, abs=1e-3)
    assert row["m2_vds"] == pytest.approx(0.5, abs=1e-3)
    assert row["m1_vgd"] == pytest.approx(3.8, abs=1e-3)
    assert row["m1_vgs"] == pytest.approx(3.3, abs=1e-3)
    assert row["m2_vgs"] == pytest.approx(3.3 + 0.25, abs=1e-3)
    assert row["forward_v"] == pytest.approx(-2.3, abs=1e-3)
    assert row["forward_at"] == "a"
    assert junctions.flag(row) == "ok"


def test_forward_junction_sign_and_place():
    waves = stack()
    waves["mid"] = 0.4 * np.sin(PHASE)
    row = junctions.stress(waves)
    assert row["forward_at"] == "mid"
    assert row["forward_v"] == pytest.approx(0.4, abs=1e-3)
    assert junctions.flag(row) == "forward"

    # the same swing with the body below the diffusion is reverse bias
    waves["body"] = waves["body"] - 1.0
    row = junctions.stress(waves)
    assert row["forward_v"] == pytest.approx(-0.6, abs=1e-3)


def test_worst_picked_in_both_orders():
    waves = stack()
    waves["a"] = -0.35 + 0 * PHASE
    waves["b"] = -0.2 + 0 * PHASE
    assert junctions.stress(waves)["forward_at"] == "a"
    waves["a"], waves["b"] = waves["b"], waves["a"]
    row = junctions.stress(waves)
    assert row["forward_at"] == "b"
    assert row["forward_v"] == pytest.approx(0.35, abs=1e-6)


def test_gate_over_rating_flagged():
    waves = stack()
    waves["g1"] = 6.0 + 0 * PHASE
    waves["mid"] = 0 * PHASE
    assert junctions.flag(junctions.stress(waves)) == "over_rating"


@pytest.mark.parametrize("fault", ["missing", "nan", "empty", "length"])
def test_bad_waveforms_fail(fault):
    waves = stack()
    if fault == "missing":
        del waves["body"]
    elif fault == "nan":
        waves["g2"][5] = np.nan
    elif fault == "empty":
        waves["dnw"] = np.array([])
    else:
        waves["b"] = waves["b"][:-1]
    with pytest.raises(junctions.JunctionError):
        junctions.stress(waves)


def test_switch_instances_read_from_a_cell():
    text = ".subckt cellx n g b vss\nxs0 a0 s0 g0 b0 vddh vss mazbal_switch w=1\nxr n a0 vss res\n.ends cellx\n"
    assert junctions.switch_instances(text, "cellx") == [("xs0", "a0", "s0")]
    with pytest.raises(junctions.JunctionError):
        junctions.switch_instances(text, "celly")


def test_bit_states():
    assert junctions.bit_state("xbridge", "13")(8, 1, 0, 0) == 1
    assert junctions.bit_state("xbridge", "20")(8, 1, 0, 0) == 1
    assert junctions.bit_state("xbridge", "23")(8, 1, 0, 0) == 0
    assert junctions.bit_state("xrbank", "6")(8, 8, 64, 0) == 1
    assert junctions.bit_state("xcbank", "0")(8, 8, 64, 2) == 0


def test_drawn_nodes_from_the_extraction():
    text = "Cw19 well_3_4_dw xs10_body 2e-13\nCw20 a10 xs10_body 4e-15\nCw21 xs11_body well_9_dw 1e-13\n"
    nodes = junctions.drawn_nodes("xcore.xbridge", "xs10", "a10", "b10", text)
    assert nodes["dnw"] == "xcore.xbridge.well_3_4_dw"
    assert nodes["mid"] == "xcore.xbridge.xs10_xcore_mid"
    assert junctions.drawn_nodes("xcore.xbridge", "xs11", "a11", "b11", text)["dnw"] == "xcore.xbridge.well_9_dw"
    with pytest.raises(junctions.JunctionError):
        junctions.drawn_nodes("xcore.xbridge", "xs12", "a12", "b12", text)
