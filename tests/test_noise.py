import importlib.util
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from tester import noise

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

CORNERS = {
    "tt": dict(process="tt", rescap="typical", parameters="nom", temp=27, vdd=1.8, vddh=3.3),
    "ss_hot": dict(process="ss", rescap="high", parameters="high", temp=85, vdd=1.71, vddh=3.0),
    "ff_cold": dict(process="ff", rescap="low", parameters="low", temp=-40, vdd=1.89, vddh=3.6),
    "ss_cold": dict(process="ss", rescap="high", parameters="high", temp=-40, vdd=1.71, vddh=3.0),
}


def header(corner):
    c = CORNERS[corner]
    continuous = KIT / "continuous"
    rescap = f"res_{c['rescap']}__cap_{c['rescap']}"
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {continuous}/parameters_fet_{c['process']}.spice",
        f".include {continuous}/parameters_res_{c['parameters']}.spice",
        f".include {continuous}/parameters_cap_{c['parameters']}.spice",
        *(f".include {continuous}/models_{part}.spice" for part in
          ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f".include {KIT}/corners/{c['process']}.spice",
        f".include {KIT}/corners/{c['process']}/specialized_cells.spice",
        f".include {KIT}/rescap/{rescap}.spice",
        f".include {KIT}/rescap/{rescap}__lin.spice",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']} vddh={c['vddh']}",
    ]
    return "\n".join(lines) + "\n"


def case(name, corner, folder, **params):
    """A case deck with its corner header written beside it and its .param values set."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    text = (CASES / name).read_text()
    text = text.replace(".include header.spice", f".include {folder / 'header.spice'}")
    text = text.replace(".include ../../cells/", f".include {ROOT / 'cells'}/")
    if "antenna_dtemp=" in text:
        params.setdefault("antenna_dtemp", 16.85 - CORNERS[corner]["temp"])
    for key, value in params.items():
        text, count = re.subn(rf"(\.param .*\b{key}=)\S+", rf"\g<1>{value:.6g}", text)
        assert count == 1, f"{name} has no .param {key}"
    return text


def printed(text, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(text)
    noise.startup(folder)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s+=\s+(\S+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def sheet(corner, width, folder):
    values = printed(case("sheet_resistance.sp", corner, folder, width=width), folder, f"sheet_w{width:g}")
    return values["sheet"]


def switch_case(corner, folder):
    return case("noise_switch.sp", corner, folder)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold", "ss_cold"])
def test_on_switch_matches_resistor(corner, tmp_path):
    """DR5: the corrected on stack and a res_generic_po of its AC resistance make the same output noise."""
    impedance = printed(case("switch_impedance.sp", corner, tmp_path), tmp_path, "impedance")
    resistance = impedance["zre"]
    assert abs(impedance["zim"]) < 0.1 * resistance
    length = resistance / sheet(corner, 2, tmp_path) * 2

    temperature = CORNERS[corner]["temp"]
    switch = noise.estimate(switch_case(corner, tmp_path), "out", "vant", "rant", temperature,
                            folder=tmp_path / "switch")
    resistor = noise.estimate(case("noise_resistor.sp", corner, tmp_path, length=length), "out", "vant", "rant",
                              temperature, folder=tmp_path / "resistor")

    assert sum(s.on for s in switch.switches) == 2
    assert abs(10 * math.log10(switch.total / resistor.total)) < 0.1
    assert abs(10 * math.log10(switch.antenna / resistor.antenna)) < 0.1

    # the kit's own sum is over 1 dB low, so the agreement is the correction's doing
    assert switch.kit_total < 10 ** -0.1 * switch.total


@pytest.mark.parametrize("corner, expected", [("ss_hot", 3.49), ("ff_cold", 2.56)])
def test_pad_noise_figure(corner, expected, tmp_path):
    """DR7: a 3.01 dB pad at the corner temperature behind a 290 K source."""
    shunt = 50 * (math.sqrt(2) + 1) / (math.sqrt(2) - 1)
    series = 50 / (2 * math.sqrt(2))
    netlist = case("noise_pad.sp", corner, tmp_path, shunt=shunt / sheet(corner, 1, tmp_path),
                   series=series / sheet(corner, 4, tmp_path) * 4)
    result = noise.estimate(netlist, "out", "vant", "rant", CORNERS[corner]["temp"], folder=tmp_path / "pad")
    assert not result.switches
    assert result.nf_db == pytest.approx(expected, abs=0.05)


def test_uncorrected_switch_fails(tmp_path):
    """The kit's negative channel noise is caught when it is not replaced."""
    with pytest.raises(noise.NoiseError, match="noise contribution"):
        noise.estimate(switch_case("tt", tmp_path), "out", "vant", "rant", 27, folder=tmp_path, correct=False)


def test_negative_or_nan_contribution_fails():
    with pytest.raises(noise.NoiseError, match="-1e-20"):
        noise.check_contributions({"rant": 4e-19, "m.xa": -1e-20}, {}, set(), 4e-19)
    with pytest.raises(noise.NoiseError, match="nan"):
        noise.check_contributions({"rant": 4e-19, "r.xb": math.nan}, {}, set(), 4e-19)
    with pytest.raises(noise.NoiseError, match=r"\(id\)"):
        noise.check_contributions({"m.xa": 1e-20}, {"m.xa": {"id": -2e-20, "rd": 3e-20}}, set(), 1e-20)
    noise.check_contributions({"m.xa": 1e-20}, {"m.xa": {"id": -2e-20, "rd": 3e-20}}, {"m.xa"}, 1e-20)


@pytest.mark.parametrize("holding, kelvin", [("dtemp=0", "358.1"), ("temp=16.85", "317.0")])
def test_antenna_must_be_at_290_kelvin(holding, kelvin, tmp_path):
    """The antenna at the corner temperature fails, and so does temp=16.85, which ngspice makes noisy at 317 K."""
    netlist = re.sub(r"dtemp=\{antenna_dtemp\}", holding, case("noise_switch.sp", "ss_hot", tmp_path))
    with pytest.raises(noise.NoiseError, match=f"{kelvin} K"):
        noise.estimate(netlist, "out", "vant", "rant", 85, folder=tmp_path)


def test_contribution_names():
    values = {
        "onoise_spectrum": 3.0,
        "onoise_rant": 1.0,
        "onoise_rant_thermal": 1.0,
        "onoise.m.xsw.xm1.msky130_fd_pr__nfet_g5v0d10v5": 2.0,
        "onoise.m.xsw.xm1.msky130_fd_pr__nfet_g5v0d10v5.id": 1.5,
        "onoise.m.xsw.xm1.msky130_fd_pr__nfet_g5v0d10v5.rd": 0.5,
        "onoise_r.xsw.xra.rbody": 0.25,
        "onoise_r.xsw.xra.rbody_thermal": 0.25,
    }
    totals, components = noise.split_contributions(values)
    assert totals == {"rant": 1.0, "m.xsw.xm1.msky130_fd_pr__nfet_g5v0d10v5": 2.0, "r.xsw.xra.rbody": 0.25}
    assert components["m.xsw.xm1.msky130_fd_pr__nfet_g5v0d10v5"] == {"id": 1.5, "rd": 0.5}


def test_series_resistance_inverts_its_noise():
    channel, series, scale = 50.0, 3.0, 2e-17
    noise_power = scale * series / (channel + series) ** 2
    assert noise.series_resistance(channel, noise_power, scale) == pytest.approx(series, rel=1e-9)
    assert noise.series_resistance(channel, 0.0, scale) == 0.0


def test_series_split_of_a_negligible_device():
    channel, scale = 50.0, 2e-17
    # the most noise a series resistor can give is scale / (4 channel), at a resistance equal to the channel
    too_much = 3 * scale / (4 * channel)
    assert noise.split_series(channel, too_much, scale, 1e6 * too_much) == (channel, True)
    with pytest.raises(noise.NoiseError):
        noise.split_series(channel, too_much, scale, 1e5 * too_much)
    possible = scale * 3.0 / (channel + 3.0) ** 2
    series, unsplit = noise.split_series(channel, possible, scale, 1e12 * possible)
    assert series == pytest.approx(3.0, rel=1e-9) and not unsplit


def test_includes_resolved_from_the_deck_folder(tmp_path):
    deck = "\n".join([
        ".include ../cells/mazbal_core.sp",
        ".INCLUDE 'fixtures.sp'",
        ".include /opt/pdk/models.spice",
        ".lib ../models/corners.lib tt",
        "* .include comment.sp",
    ])
    lines = noise.resolve_includes(deck, tmp_path / "benches").splitlines()
    assert lines[0] == f".include {tmp_path / 'cells' / 'mazbal_core.sp'}"
    assert lines[1] == f".INCLUDE '{tmp_path / 'benches' / 'fixtures.sp'}'"
    assert lines[2] == ".include /opt/pdk/models.spice"
    assert lines[3] == f".lib {tmp_path / 'models' / 'corners.lib'} tt"
    assert lines[4] == "* .include comment.sp"


def test_set_param_changes_only_its_definition():
    deck = ".param ratio=1\n.param k1_rcode=65 rcode={ratio == 2 ? 20 : k1_rcode} dtemp=0\n"
    text = noise.set_param(deck, "ratio", 2)
    assert text.splitlines()[0] == ".param ratio=2"
    assert text.splitlines()[1] == deck.splitlines()[1]
    text = noise.set_param(deck, "dtemp", -68.15)
    assert text.splitlines()[1].endswith("dtemp=-68.15")
    assert noise.set_param(deck, "rcode", 7).splitlines()[1] == ".param k1_rcode=65 rcode=7 dtemp=0"
    with pytest.raises(noise.NoiseError, match="0 times"):
        noise.set_param(deck, "code", 1)
    with pytest.raises(noise.NoiseError, match="2 times"):
        noise.set_param(deck + ".param ratio=3\n", "ratio", 2)


def test_command_line_holds_the_deck_antenna(tmp_path):
    """The command line sets the deck's own antenna_dtemp for --temp and gives the library's figure."""
    deck = tmp_path / "switch.sp"
    deck.write_text(case("noise_switch.sp", "ss_hot", tmp_path, antenna_dtemp=0))
    completed = subprocess.run(["python3", str(ROOT / "tester" / "noise.py"), str(deck), "--output", "out",
                                "--temp", "85", "--folder", str(tmp_path / "cli")],
                               capture_output=True, text=True, env={**os.environ, "SIGNOFF_HEADER": "",
                                                                   "SIGNOFF_NETLIST": ""})
    assert completed.returncode == 0, completed.stderr
    printed_db = float(re.search(r"^nf_db = (\S+)$", completed.stdout, re.MULTILINE).group(1))
    result = noise.estimate(switch_case("ss_hot", tmp_path), "out", "vant", "rant", 85, folder=tmp_path / "library")
    assert printed_db == pytest.approx(result.nf_db, abs=1e-4)


def load_nf_bench():
    spec = importlib.util.spec_from_file_location("nf_bench", ROOT / "benches" / "nf.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_nf_bench_deck(tmp_path, monkeypatch):
    """The nf deck at k = 2 and 85 C: the searched codes set, antenna held, every include a file."""
    bench = load_nf_bench()
    (tmp_path / "header.spice").write_text(header("ss_hot") + ".param antenna=match\n")
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    folder, temperature = bench.command_environment(noise.NoiseError, temperature=True)
    assert temperature == 85 and folder.is_dir()

    header_path = bench.evaluable_header(os.environ["SIGNOFF_HEADER"], folder / "header_nf.spice")
    assert "antenna=match" not in header_path.read_text()
    assert ".temp 85" in header_path.read_text()

    codes = {"n1": 1, "n2": 15, "r": 53, "c": 100}
    text = bench.netlist(2, codes, temperature, header_path)
    assert re.search(r"^\.param n1=1 n2=15 rcode=53 ccode=100$", text, re.MULTILINE)
    assert re.search(r"^\.param antenna_dtemp=-68\.15$", text, re.MULTILINE)
    assert "rant port antsrc 50 dtemp={antenna_dtemp}" in text
    for path in re.findall(r"^\.include (\S+)$", text, re.MULTILINE):
        assert Path(path).is_file(), path


def test_nf_bench_needs_its_environment(monkeypatch):
    bench = load_nf_bench()
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(noise.NoiseError, match="SIGNOFF_DIR"):
        bench.command_environment(noise.NoiseError, temperature=True)
