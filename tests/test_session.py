import os

import numpy as np
import pytest

from tester.session import Session, SimulationError, command_environment, deck_lines

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture
def session():
    with Session() as opened:
        yield opened


def test_single_thread(session):
    session.command("echo $num_threads")
    assert session.lines[-1].split()[-1] == "1"


def test_operating_point_and_alter(session):
    session.load(["* divider", "v1 a 0 dc 1", "r1 a b 1k", "r2 b 0 3k"])
    session.op()
    assert session.value("v(b)") == pytest.approx(0.75, rel=1e-9)
    session.alter_dc("v1", 2.0)
    session.op()
    assert session.value("v(b)") == pytest.approx(1.5, rel=1e-9)


def test_complex_ac_vector(session):
    session.load(["* rc low pass", "v1 a 0 dc 0 ac 1", "r1 a b 1k", "c1 b 0 1n"])
    session.run("ac lin 3 1e5 1e6")
    frequency = session.vector("frequency").real
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-9)
    assert np.allclose(session.vector("v(b)"), expected, rtol=1e-9)


def test_alterparam(session):
    session.load(deck_lines(os.path.join(CASES, "rc_bridge.sp")))
    session.op()
    session.alterparam("gain", 8)
    session.alter_ac("vtx", 1)
    session.run("ac lin 1 1e9 1e9")
    first = session.vector("v(rxout)")[0]
    session.alterparam("gain", 4)
    session.run("ac lin 1 1e9 1e9")
    assert first / session.vector("v(rxout)")[0] == pytest.approx(2, rel=1e-9)


def test_failed_operating_point_raises(session):
    session.load(deck_lines(os.path.join(CASES, "failing_op.sp")))
    with pytest.raises(SimulationError):
        session.op()


def test_error_line_raises(session):
    session.load(deck_lines(os.path.join(CASES, "garbled.sp")))
    with pytest.raises(SimulationError, match="sqrt"):
        session.op()


def test_unknown_subcircuit_raises(session):
    with pytest.raises(SimulationError, match="unknown subckt"):
        session.load(["* bad", "v1 a 0 dc 1", "x1 a 0 nosuch"])


def test_missing_vector_raises(session):
    session.load(["* one node", "v1 a 0 dc 1", "r1 a 0 1k"])
    session.op()
    with pytest.raises(SimulationError, match="not found"):
        session.vector("v(nowhere)")


def test_infinite_vector_raises(session):
    session.load(["* one node", "v1 a 0 dc 1", "r1 a 0 1k"])
    session.op()
    session.command("let broken = log(0)")
    with pytest.raises(SimulationError, match="nan or inf"):
        session.vector("broken")


def test_unknown_command_raises(session):
    with pytest.raises(SimulationError):
        session.command("frobnicate")


def test_missing_deck_file():
    with pytest.raises(FileNotFoundError):
        deck_lines(os.path.join(CASES, "no_such_deck.sp"))


def test_one_session_at_a_time(session):
    with pytest.raises(SimulationError, match="already open"):
        Session()


class BenchFault(Exception):
    pass


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    return tmp_path


def test_command_environment_makes_the_folder(signoff_environment):
    folder = command_environment(BenchFault)
    assert folder == (signoff_environment / "run").resolve() and folder.is_dir()
    assert command_environment(BenchFault, temperature=True) == (folder, -40.0)


@pytest.mark.parametrize("name, value", [
    ("SIGNOFF_DIR", ""),
    ("SIGNOFF_NETLIST", "/nonexistent/cells.spice"),
    ("SIGNOFF_TEMP", "cold"),
])
def test_command_environment_fails_on_a_bad_setting(signoff_environment, monkeypatch, name, value):
    monkeypatch.setenv(name, value)
    with pytest.raises(BenchFault):
        command_environment(BenchFault, temperature=True)


RC_STEP = ["* rc step, 1 ns", "v1 a 0 dc 0 pulse(0 1 0 1p 1p 1 2)", "r1 a b 1k", "c1 b 0 1p"]


def test_paused_transient_resumes_to_the_straight_answer(session):
    session.load(RC_STEP)
    session.command("save v(b)")
    assert session.run_until("tran 10p 10n 0 10p", 2e-9)
    assert session.vector("time")[-1] == pytest.approx(2e-9, abs=2e-11)
    assert session.resume_until(4e-9)
    end = session.vector("time")[-1]
    assert end == pytest.approx(4e-9, abs=2e-11)
    assert session.vector("v(b)")[-1] == pytest.approx(1 - np.exp(-end / 1e-9), abs=2e-3)
    assert not session.resume_until(20e-9)
    assert session.vector("time")[-1] == pytest.approx(10e-9)
    assert session.vector("v(b)")[-1] == pytest.approx(1 - np.exp(-10), abs=1e-3)


def test_stops_go_and_saves_stay(session):
    session.load(RC_STEP)
    session.command("save v(b)")
    session.run_until("tran 10p 3n 0 10p", 1e-9)
    session.clear_stops()
    status = " ".join(session.command("status"))
    assert "save" in status and "stop" not in status
    assert not session.resume_until(5e-9)
    assert sorted(session.vectors()) == ["b", "time"]


def test_failed_paused_transient_raises(session):
    session.load(deck_lines(os.path.join(CASES, "failing_op.sp")))
    with pytest.raises(SimulationError):
        session.run_until("tran 10p 1n", 0.5e-9)
