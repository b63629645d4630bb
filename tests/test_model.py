import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from model import blocks, fit, run

F0 = 2.45e9
OMEGA = 2 * math.pi * F0


# iip3 from a synthetic two-tone record of a known cubic

def two_tone_record(a1, a3, amplitude, low=2.448e9, high=2.452e9, points=1 << 14, span=250e-9):
    time = 20e-9 + span / points * np.arange(points)
    drive = amplitude * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time))
    return time, a1 * drive + a3 * drive ** 3


def intercept_dbm(a1, a3):
    # input amplitude of the intercept per tone, 4/3 |a1/a3|, as available power from 50 ohm
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


@pytest.mark.parametrize("a3", [-0.02, 0.02, -0.002])
def test_iip3_of_known_cubic(a3):
    amplitude = 0.05
    time, output = two_tone_record(0.6, a3, amplitude)
    lines = fit.two_tone(time, output, 2.448e9, 2.452e9)
    tone_dbm = 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)
    assert fit.iip3(tone_dbm, lines) == pytest.approx(intercept_dbm(0.6, a3), abs=0.05)
    assert lines["im3_low"] == pytest.approx(0.75 * abs(a3) * amplitude ** 3, rel=1e-3)


def test_iip3_takes_the_stronger_product_in_either_order():
    tones = {"low": 1.0, "high": 1.0, "im3_low": 1e-3, "im3_high": 1e-4}
    swapped = {"low": 1.0, "high": 1.0, "im3_low": 1e-4, "im3_high": 1e-3}
    assert fit.iip3(0.0, tones) == pytest.approx(30.0)
    assert fit.iip3(0.0, swapped) == pytest.approx(30.0)


def test_product_slope_reads_three():
    levels = np.array([0.02, 0.04])
    products = [fit.two_tone(*two_tone_record(0.6, 0.02, level), 2.448e9, 2.452e9)["im3_low"] for level in levels]
    assert fit.product_slope(20 * np.log10(levels), products) == pytest.approx(3.0, abs=0.01)


def test_tone_refuses_a_record_off_its_bins():
    time, output = two_tone_record(0.6, 0.02, 0.05, span=251e-9)
    with pytest.raises(fit.FitError):
        fit.two_tone(time, output, 2.448e9, 2.452e9)


@pytest.mark.parametrize("damage", ["nan", "uneven", "short", "missing"])
def test_tone_refuses_garbled_records(damage):
    time, output = two_tone_record(0.6, 0.02, 0.05)
    if damage == "nan":
        output[100] = np.nan
    elif damage == "uneven":
        time[100] += 0.3 * (time[1] - time[0])
    elif damage == "short":
        time, output = time[:4], output[:4]
    else:
        output = None
    with pytest.raises(fit.FitError):
        fit.tone(time, output, 2.448e9)


def test_iip3_refuses_missing_lines():
    with pytest.raises(fit.FitError):
        fit.iip3(0.0, {"low": 1.0, "high": 1.0, "im3_low": 1e-3})


# fits with known answers

def test_cubic_recovers_known_terms():
    g3, c3 = -3e-5, 6e-16
    levels = np.array([0.5, 1.0, 1.5])
    admittance = (14e-3 + 12e-3j) + 0.75 * (g3 + 1j * OMEGA * c3) * levels ** 2
    result = fit.cubic(levels, admittance, F0)
    assert result["g3"] == pytest.approx(g3, rel=1e-9)
    assert result["c3"] == pytest.approx(c3, rel=1e-9)
    assert result["residual"] < 1e-12


@pytest.mark.parametrize("levels", [[1.0, 1.0], [0.0, 1.0], [1.0]])
def test_cubic_refuses_degenerate_levels(levels):
    with pytest.raises(fit.FitError):
        fit.cubic(levels, [1e-3] * len(levels), F0)


def pi_matrix(series_01, series_02, series_12, shunt_0, shunt_1, shunt_2):
    return np.array([
        [shunt_0 + series_01 + series_02, -series_01, -series_02],
        [-series_01, shunt_1 + series_01 + series_12, -series_12],
        [-series_02, -series_12, shunt_2 + series_02 + series_12],
    ])


def test_bridge_fit_recovers_bit_steps_and_shunts():
    steps = [70e-15, 140e-15, 290e-15, 560e-15]

    def bank(n):
        return 1.3e-12 + sum(step for bit, step in enumerate(steps) if (n >> bit) & 1)

    samples = {}
    for n1, n2 in blocks.BRIDGE_CODES:
        samples[(n1, n2)] = pi_matrix(
            1j * OMEGA * bank(n1) + 1e-5 * n1,
            1j * OMEGA * bank(n2),
            1j * OMEGA * 40e-15,
            2.5e-3 + 1j * OMEGA * (1.0e-12 + 3e-15 * n1 + 4e-15 * n2),
            1.2e-3 + 1j * OMEGA * 0.57e-12,
            1.2e-3 + 1j * OMEGA * (0.52e-12 + 3e-15 * n2),
        )
    parameters, residuals = fit.bridge(samples, F0)
    assert parameters["c1_bit2"] == pytest.approx(290e-15, rel=1e-6)
    assert parameters["c2_bit3"] == pytest.approx(560e-15, rel=1e-6)
    assert parameters["c1_fixed"] == pytest.approx(1.3e-12, rel=1e-6)
    assert parameters["g1_bit3"] == pytest.approx(8e-5, rel=1e-6)
    assert parameters["ctx_n2"] == pytest.approx(4e-15, rel=1e-6)
    assert parameters["cbal_n2"] == pytest.approx(3e-15, rel=1e-6)
    assert parameters["c_ant_bal"] == pytest.approx(40e-15, rel=1e-6)
    assert max(residuals.values()) < 1e-12


def test_bridge_fit_refuses_too_few_codes_and_garbled_matrices():
    matrix = pi_matrix(1e-2j, 1e-2j, 1e-4j, 1e-3, 1e-3, 1e-3)
    with pytest.raises(fit.FitError):
        fit.bridge({(8, 8): matrix, (1, 15): matrix}, F0)
    with pytest.raises(fit.FitError):
        fit.pi_branches(np.eye(2))
    broken = matrix.copy()
    broken[0, 0] = np.nan
    with pytest.raises(fit.FitError):
        fit.pi_branches(broken)


def test_balance_network_fit_recovers_lsbs():
    samples = {(r, c): 4.3e-3 + 104e-6 * r + 39e-6 * c + 1j * OMEGA * (0.37e-12 + 13.5e-15 * c)
               for r, c in blocks.BANK_CODES}
    parameters, residual = fit.balance_network(samples, F0)
    assert parameters["gbank_r"] == pytest.approx(104e-6, rel=1e-9)
    assert parameters["cbank_c"] == pytest.approx(13.5e-15, rel=1e-9)
    assert parameters["gbank_c"] == pytest.approx(39e-6, rel=1e-9)
    assert residual < 1e-12


def test_resonator_fits_recover_known_elements():
    frequencies = np.array([2.35e9, 2.55e9])
    omega = 2 * np.pi * frequencies
    series = 74 + 1j * (omega * 6.9e-9 - 1 / (omega * 0.7e-12))
    assert fit.series_rlc(frequencies, series) == pytest.approx((74, 6.9e-9, 0.7e-12), rel=1e-9)
    parallel = 8.4e-3 + 1j * (omega * 0.9e-12 - 1 / (omega * 4.3e-9))
    assert fit.parallel_glc(frequencies, parallel) == pytest.approx((8.4e-3, 0.9e-12, 4.3e-9), rel=1e-9)


def test_resonator_fits_refuse_the_wrong_kind():
    frequencies = np.array([2.35e9, 2.55e9])
    omega = 2 * np.pi * frequencies
    falling = 74 - 1j * omega * 6.9e-9
    with pytest.raises(fit.FitError):
        fit.series_rlc(frequencies, falling)
    with pytest.raises(fit.FitError):
        fit.parallel_glc(frequencies, 1 / (74 + 1j * omega * 6.9e-9))


def test_single_pole_recovers_tau():
    frequencies = np.array([1e6, 50e6])
    gains = -6 / (1 + 2j * np.pi * frequencies * 11e-9)
    assert fit.single_pole(frequencies, gains) == pytest.approx(11e-9, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.single_pole(frequencies, gains[::-1])


def test_logistic_recovers_a_known_detector():
    x = np.linspace(0.45, 1.05, 49)
    known = {"low": 0.46, "high": -1.24, "centre": 0.05, "width": 0.053}
    y = 1.33 + fit.logistic_curve(x - 0.76, *known.values()) - fit.logistic_curve(0.0, *known.values())
    values, residual = fit.logistic(x, y, 0.76)

    # the limits are read against the bias point, so only their span is absolute
    assert values["high"] - values["low"] == pytest.approx(known["high"] - known["low"], rel=1e-4)
    assert values["centre"] == pytest.approx(known["centre"], rel=1e-4)
    assert values["width"] == pytest.approx(known["width"], rel=1e-4)
    assert residual < 1e-6

    # a falling curve reads lower at every amplitude, and about as the square of a small one
    small, double = fit.logistic_mean(values, 0.01), fit.logistic_mean(values, 0.02)
    assert small < 0
    assert double / small == pytest.approx(4, rel=0.05)


def test_logistic_refuses_flat_or_short_curves():
    x = np.linspace(0.45, 1.05, 49)
    with pytest.raises(fit.FitError):
        fit.logistic(x, np.full_like(x, 1.3), 0.76)
    with pytest.raises(fit.FitError):
        fit.logistic(x[:5], x[:5], 0.76)


# the model's equations against the same network in plain spice

PARAMETERS = {
    "n1": 8, "n2": 8, "rcode": 84, "ccode": 33,
    "c1_fixed": 1.3e-12, "c1_bit3": 0.55e-12, "g1_bit3": 1e-4, "c2_fixed": 1.3e-12, "c2_bit3": 0.55e-12,
    "ctx_fixed": 1.07e-12, "gtx_fixed": 2.5e-3, "cant_fixed": 0.57e-12, "gant_fixed": 1.25e-3,
    "cbal_fixed": 0.53e-12, "gbal_fixed": 1.24e-3, "c_ant_bal": 40e-15, "g_ant_bal": 2e-5,
    "gbank_fixed": 4.3e-3, "gbank_r": 104e-6, "gbank_c": 39e-6, "cbank_fixed": 0.37e-12, "cbank_r": 0.25e-15,
    "cbank_c": 13.5e-15, "lna_r_in": 74, "lna_l_in": 6.9e-9, "lna_c_in": 0.75e-12, "lna_gm": -3e-3,
    "lna_gm_quad": -4.5e-12, "lna_g_out": 8.4e-3, "lna_c_out": 0.9e-12, "lna_l_out": 4.3e-9,
}


def spice_equivalent():
    p = PARAMETERS
    c1 = p["c1_fixed"] + p["c1_bit3"]
    c2 = p["c2_fixed"] + p["c2_bit3"]
    g_bank = p["gbank_fixed"] + p["gbank_r"] * p["rcode"] + p["gbank_c"] * p["ccode"]
    c_bank = p["cbank_fixed"] + p["cbank_r"] * p["rcode"] + p["cbank_c"] * p["ccode"]
    return [
        f"c1 tx ant {c1}", f"r1 tx ant {1 / p['g1_bit3']}", f"c2 tx bal {c2}",
        f"ctx tx 0 {p['ctx_fixed']}", f"rtxs tx 0 {1 / p['gtx_fixed']}",
        f"cant ant 0 {p['cant_fixed']}", f"rant_s ant 0 {1 / p['gant_fixed']}",
        f"cbal bal 0 {p['cbal_fixed']}", f"rbal_s bal 0 {1 / p['gbal_fixed']}",
        f"cab ant bal {p['c_ant_bal']}", f"rab ant bal {1 / p['g_ant_bal']}",
        "ltx tx txl 1.5n", "rtxl txl 0 2.31",
        "lbal bal ball 1.5n", "rball ball bank 2.31",
        f"cbank bank 0 {c_bank}", f"rbank bank 0 {1 / g_bank}",
        "lp ant pl 5n", "rpl pl bal 6.4", "ls lna_in sl 5n", "rsl sl 0 6.4", "kb lp ls 0.9",
        f"rin lna_in lin {p['lna_r_in']}", f"lin lin lc {p['lna_l_in']}", f"cin lc 0 {p['lna_c_in']}",
        f"gm rxout 0 lna_in 0 {p['lna_gm']}",
        f"rout rxout 0 {1 / p['lna_g_out']}", f"cout rxout 0 {p['lna_c_out']}", f"lout rxout 0 {p['lna_l_out']}",
        # the quadrature part of the lna transfer, gm_quad times d v(lna_in)/dt into rxout
        "eq qn 0 lna_in 0 1", "vq qn qc 0", f"cq qc 0 {abs(p['lna_gm_quad'])}",
        f"fq rxout 0 vq {-1 if p['lna_gm_quad'] < 0 else 1}",
    ]


def test_model_matches_its_equations_in_spice(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is needed to check the model"
    osdi = run.compile_model(tmp_path)
    model = run.Model(osdi, PARAMETERS, tmp_path / "model")
    values = model.ac(["port", "rxout", "txs"], name="check")

    deck = [
        "plain equivalent",
        f".include {run.balance.ROOT}/benches/fixtures.sp",
        "vtx txs 0 dc 0 ac 1", "rtx txs tx 50",
        *spice_equivalent(),
        "xpackage ant port antenna_network", "rant port antsrc 50", "vant antsrc 0 dc 0",
        ".control", "set num_threads=1", "ac lin 1 2.45e9 2.45e9",
        f"wrdata {tmp_path}/plain.txt v(port) v(rxout)", "quit", ".endc", ".end",
    ]
    (tmp_path / "plain.cir").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(tmp_path / "plain.cir")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    row = np.loadtxt(tmp_path / "plain.txt", ndmin=2)[0]
    port, rxout = complex(row[1], row[2]), complex(row[4], row[5])
    assert abs(values["port"] / port - 1) < 1e-4
    assert abs(values["rxout"] / rxout - 1) < 1e-4


def test_model_run_fails_on_a_missing_parameter_value(tmp_path):
    osdi = run.compile_model(tmp_path)
    broken = dict(PARAMETERS, lna_r_in=float("nan"))
    with pytest.raises(run.ModelError):
        run.Model(osdi, broken, tmp_path / "model").ac(["port"])
    with pytest.raises(run.ModelError):
        run.card({"n1": 8.5})


def test_compile_fails_on_a_missing_source(tmp_path):
    with pytest.raises(run.ModelError):
        run.compile_model(tmp_path, source=str(tmp_path / "absent.va"))


# the bench and the records refuse what they can't use

def test_bench_fails_without_its_environment(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    result = subprocess.run(["python3", os.path.join(root, "benches", "model.py")], capture_output=True, text=True,
                            env=environment, cwd=root)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "environment lacks" in result.stderr


def test_records_refuse_a_missing_or_garbled_run(tmp_path):
    from model import records

    with pytest.raises(records.RecordError):
        records.load(str(tmp_path))
    (tmp_path / "mazbal.osdi").write_bytes(b"")
    (tmp_path / "model_parameters.json").write_text('{"corner": "tt", "parameters": ')
    with pytest.raises(records.RecordError):
        records.load(str(tmp_path))
    (tmp_path / "model_parameters.json").write_text('{"corner": "tt", "parameters": {}}')
    with pytest.raises(records.RecordError):
        records.load(str(tmp_path))


def test_antenna_capacitor_comes_from_the_core(tmp_path):
    core = tmp_path / "core.sp"
    core.write_text(".subckt core tx ant vss\nxcant ant vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12\n.ends\n")
    assert blocks._antenna_capacitor("_b", str(core)) == ["xcant_b ant_b 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12"]
    core.write_text(".subckt core tx ant vss\nxcant vss ant sky130_fd_pr__cap_mim_m3_1 w=12 l=12\n.ends\n")
    with pytest.raises(blocks.BlockError):
        blocks._antenna_capacitor("_b", str(core))
    core.write_text(".subckt core tx ant vss\n.ends\n")
    with pytest.raises(blocks.BlockError):
        blocks._antenna_capacitor("_b", str(core))
