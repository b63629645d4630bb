import math

import pytest

from tester import measure, trim
from tester import range as sweep
from tester.measure import MeasureError
from tester.range import RangeError

OMEGA = 2 * math.pi * trim.FREQUENCY


# cases

def test_circle_phases():
    phases = sweep.circle_phases()
    assert phases == [15 * index for index in range(24)]
    assert sweep.circle_phases(90) == [0, 90, 180, 270]


@pytest.mark.parametrize("step", [0, -15, 7, 400])
def test_circle_phases_bad_step(step):
    with pytest.raises(RangeError):
        sweep.circle_phases(step)


@pytest.mark.parametrize(
    "phase, expected",
    [(0, 0.2), (90, 0.2j), (180, -0.2), (270, -0.2j), (360, 0.2), (45, 0.2 * (1 + 1j) / math.sqrt(2))],
)
def test_reflection(phase, expected):
    assert sweep.reflection(0.2, phase) == pytest.approx(expected, abs=1e-12)


def test_reflection_axes_are_exact():
    assert sweep.reflection(0.2, 180).imag == 0
    assert sweep.reflection(0.2, 90).real == 0


@pytest.mark.parametrize("magnitude", [-0.1, 1.0, 1.5])
def test_reflection_not_passive(magnitude):
    with pytest.raises(RangeError):
        sweep.reflection(magnitude, 30)


def test_antenna_lines_inductive():
    resistor, inductor = sweep.antenna_lines(0.2j)
    assert resistor.split()[:3] == ["rant", "port", "antmid"]
    assert float(resistor.split()[3]) == pytest.approx(50 * 0.96 / 1.04, rel=1e-5)
    assert inductor.split()[:3] == ["lant", "antmid", "antsrc"]
    assert float(inductor.split()[3]) == pytest.approx(50 * 0.4 / 1.04 / OMEGA, rel=1e-5)


def test_antenna_lines_capacitive():
    resistor, capacitor = sweep.antenna_lines(-0.2j)
    assert float(resistor.split()[3]) == pytest.approx(50 * 0.96 / 1.04, rel=1e-5)
    assert capacitor.split()[0] == "cant"
    assert float(capacitor.split()[3]) == pytest.approx(1.04 / (50 * 0.4 * OMEGA), rel=1e-5)


@pytest.mark.parametrize("gamma, ohms", [(0.2, 75.0), (-0.2, 100 / 3), (0j, 50.0)])
def test_antenna_lines_real(gamma, ohms):
    (line,) = sweep.antenna_lines(gamma)
    assert line.split()[:3] == ["rant", "port", "antsrc"]
    assert float(line.split()[3]) == pytest.approx(ohms, rel=1e-5)


@pytest.mark.parametrize("case", sorted(measure.ANTENNA_CASES))
def test_antenna_lines_agree_with_trim(case):
    assert sweep.antenna_lines(measure.antenna_gamma(case)) == trim.antenna_lines(case)


def test_circle_agrees_with_named_cases():
    for phase in (0, 90, 180, 270):
        gamma = sweep.reflection(sweep.CIRCLE_GAMMA, phase)
        assert gamma == measure.antenna_gamma(f"vswr_{phase}")


def test_antenna_lines_reject_active_load():
    with pytest.raises(RangeError):
        sweep.antenna_lines(1.2)


def test_range_cases():
    cases = sweep.range_cases()
    names = [case[0] for case in cases]
    assert len(cases) == 27 and len(set(names)) == 27
    circle = [case for case in cases if case[0].startswith("vswr_")]
    assert len(circle) == 24
    assert all(case[1] == "1" and abs(case[2]) == pytest.approx(0.2) for case in circle)
    assert [case[1] for case in cases if case[0].startswith("match_")] == ["1", "0.5", "2"]
    assert all(case[2] == 0 for case in cases if case[0].startswith("match_"))


@pytest.mark.parametrize("k, ratio", [("1", 1.0), ("0.5", 0.5), ("2", 2.0)])
def test_bridge_codes(k, ratio):
    n1, n2 = sweep.BRIDGES[k]
    assert n1 + n2 == 16
    assert (13 + n2) / (13 + n1) == pytest.approx(ratio)


# rails

@pytest.mark.parametrize(
    "code, bits, flag",
    [
        (0, 8, "on_rail"), (255, 8, "on_rail"), (1, 8, "near_rail"), (3, 8, "near_rail"),
        (4, 8, "ok"), (251, 8, "ok"), (252, 8, "near_rail"), (254, 8, "near_rail"),
        (0, 7, "on_rail"), (127, 7, "on_rail"), (124, 7, "near_rail"), (123, 7, "ok"), (64, 7, "ok"),
    ],
)
def test_rail_flag(code, bits, flag):
    assert sweep.rail_flag(code, bits) == flag


@pytest.mark.parametrize("code, bits", [(-1, 8), (256, 8), (128, 7)])
def test_rail_flag_out_of_range(code, bits):
    with pytest.raises(MeasureError):
        sweep.rail_flag(code, bits)


def test_worst_flag():
    assert sweep.worst_flag(["ok", "ok"]) == "ok"
    assert sweep.worst_flag(["ok", "near_rail"]) == "near_rail"
    assert sweep.worst_flag(["on_rail", "near_rail"]) == "on_rail"
    with pytest.raises(RangeError):
        sweep.worst_flag(["ok", "fine"])


# header

HEADER = "* tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n.param vddh=3.3\n"


def test_header_values():
    assert sweep.header_values(HEADER) == {"temp": 27.0, "vdd": 1.8, "vddh": 3.3}
    sweep.check_header(sweep.header_values(HEADER), "tt")


@pytest.mark.parametrize(
    "text",
    [
        HEADER.replace(".param vddh=3.3\n", ""),
        HEADER.replace(".temp 27\n", ""),
        HEADER.replace("vdd=1.8", "vdd=1.8v"),
        HEADER + ".param vdd=1.71\n",
        "",
    ],
)
def test_header_missing_or_garbled(text):
    with pytest.raises(RangeError):
        sweep.header_values(text)


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold", "ss_cold", "fast"])
def test_header_wrong_corner(corner):
    with pytest.raises(RangeError):
        sweep.check_header(sweep.header_values(HEADER), corner)


def test_read_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER.replace("27", "85").replace("1.8", "1.71").replace("3.3", "3.0"))
    assert sweep.read_header(str(path), "ss_hot")["vddh"] == 3.0
    with pytest.raises(RangeError):
        sweep.read_header(str(tmp_path / "missing.spice"), "tt")


def test_main_missing_header(tmp_path):
    status = sweep.main(["--corner", "tt", "--header", str(tmp_path / "none.spice"), "--out", str(tmp_path)])
    assert status == 1


def test_main_unknown_corner():
    with pytest.raises(SystemExit):
        sweep.main(["--corner", "typical"])


def test_strip_includes():
    text = ".include mazbal_switch.sp\n.subckt a x\n  .INCLUDE other.sp\nr1 x 0 1k\n.ends a"
    assert sweep.strip_includes(text) == ".subckt a x\nr1 x 0 1k\n.ends a"


# local check

def bowl(r_min, c_min):
    return lambda r, c: (r - r_min) ** 2 + 2 * (c - c_min) ** 2 + 0.5 * (r - r_min) * (c - c_min)


def test_local_check_stays_on_minimum():
    assert sweep.local_check(bowl(65, 41), 65, 41) == (65, 41, 0)


def test_local_check_walks_to_minimum():
    r, c, moves = sweep.local_check(bowl(71, 35), 65, 41)
    assert (r, c) == (71, 35)
    assert moves == 3


def test_local_check_at_rails():
    assert sweep.local_check(bowl(0, 127), 2, 125)[:2] == (0, 127)
    assert sweep.local_check(bowl(-5, 130), 1, 126)[:2] == (0, 127)


def test_local_check_bounded():
    with pytest.raises(RangeError):
        sweep.local_check(bowl(200, 41), 65, 41, rounds=8)


def test_local_check_nan():
    with pytest.raises(RangeError):
        sweep.local_check(lambda r, c: float("nan") if (r, c) == (66, 41) else 0.0, 65, 41)


def test_cached():
    calls = []
    read = sweep.cached(lambda r, c: calls.append((r, c)) or r + c)
    assert read(1, 2) == 3 and read(1, 2) == 3
    assert calls == [(1, 2)]
    assert read.store == {(1, 2): 3}


def test_write_record(tmp_path):
    path = tmp_path / "range.csv"
    row = {column: 1 for column in sweep.COLUMNS}
    sweep.write_record(str(path), "ss_hot", [row])
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by tester/range.py --corner ss_hot"
    assert lines[1] == ",".join(sweep.COLUMNS)
    assert len(lines) == 3
