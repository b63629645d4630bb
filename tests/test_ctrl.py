import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tb = load("ctrl_tb")
flow = load("ctrl_flow")

CLEAN_LOG = "checks = 4213\nfailures = 0\nx_outputs = 0\ndone\n"


def test_log_counts():
    assert tb.parse_log(CLEAN_LOG) == {"checks": 4213, "failures": 0, "x_outputs": 0}
    text = ("FAIL 3.0 ns: reset before any clock: 7 bank bits unknown\nFAIL 19.9 ns: reset held\n"
            "checks = 120\nfailures = 2\nx_outputs = 7\ndone\n")
    assert tb.parse_log(text) == {"checks": 120, "failures": 2, "x_outputs": 7}


@pytest.mark.parametrize("text, message", [
    ("", "0 lines of checks"),
    ("checks = 10\nfailures = 0\ndone\n", "0 lines of x_outputs"),
    ("checks = 10\nfailures = 0\nfailures = 0\nx_outputs = 0\ndone\n", "2 lines of failures"),
    ("checks = 10\nfailures = none\nx_outputs = 0\ndone\n", "not a count"),
    ("checks = 10\nfailures = -1\nx_outputs = 0\ndone\n", "not a count"),
    ("checks = 10\nfailures = 0\nx_outputs = 0\n", "did not reach its end"),
    ("checks = 0\nfailures = 0\nx_outputs = 0\ndone\n", "no check"),
    ("FAIL 5.0 ns: KCODE 0 gives n2 = 0\nchecks = 10\nfailures = 0\nx_outputs = 0\ndone\n", "lists 1 failures and counts 0"),
    ("checks = 10\nfailures = 2\nx_outputs = 0\ndone\n", "lists 0 failures and counts 2"),
    ("checks = 10\nfailures = 0\nx_outputs = 3\ndone\n", "without a failure"),
])
def test_log_garbled(text, message):
    with pytest.raises(tb.BenchError, match=message):
        tb.parse_log(text)


def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the testbench")


def test_testbench_passes_the_register(tmp_path):
    icarus()
    counts, _ = tb.run(tmp_path)
    assert counts["failures"] == 0 and counts["x_outputs"] == 0
    assert counts["checks"] > 4000


def bench_on_copy(tmp_path, edit):
    """The testbench on a copy of the register with one edit."""
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    shutil.copytree(ROOT / "tb", copy / "tb")
    source = (ROOT / "rtl" / "mazbal_ctrl.sv").read_text()
    changed = edit(source)
    assert changed != source
    (copy / "rtl" / "mazbal_ctrl.sv").write_text(changed)
    completed = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp"), str(copy / "tb" / "mazbal_ctrl_tb.sv"),
                                str(copy / "rtl" / "mazbal_ctrl.sv")], capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    simulated = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    return tb.parse_log(simulated.stdout)


def test_testbench_catches_kcode_zero(tmp_path):
    icarus()
    counts = bench_on_copy(tmp_path, lambda text: text.replace("(KCODE == 4'd0) ? 4'd1 : KCODE", "KCODE"))
    assert counts["failures"] > 0 and counts["x_outputs"] == 0


def test_testbench_catches_a_bit_outside_the_strobe(tmp_path):
    icarus()

    def edit(text):
        text = text.replace("            CCODE_Q <= CCODE;\n", "            CCODE_Q[5:0] <= CCODE[5:0];\n")
        return text.replace("        end else if (LOAD) begin\n",
                            "        end else begin\n            CCODE_Q[6] <= CCODE[6];\n        end\n"
                            "        if (RST_N && LOAD) begin\n")

    counts = bench_on_copy(tmp_path, edit)
    assert counts["failures"] > 0


def test_testbench_counts_an_unreset_bit(tmp_path):
    icarus()
    counts = bench_on_copy(tmp_path, lambda text: text.replace("            CCODE_Q <= C_RESET;\n", ""))
    assert counts["x_outputs"] == 7 * 7
    assert counts["failures"] > 0


def test_route_violations():
    log = (CASES / "ctrl_route.log").read_text()
    assert flow.route_violations(log, (CASES / "ctrl_route_drc.rpt").read_text()) == 2
    clean = log.replace("violations = 2.", "violations = 0.")
    assert flow.route_violations(clean, "") == 0


@pytest.mark.parametrize("log, report, message", [
    ("[INFO DRT-0199]   Number of violations = 0.\n", "", "did not complete"),
    ("[INFO DRT-0198] Complete detail routing.\n", "", "no violation count"),
    ("[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n",
     "violation type: Short\n", "counts 0 violations and its report lists 1"),
])
def test_route_violations_garbled(log, report, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.route_violations(log, report)


def test_timing_known_answer():
    figures = flow.timing((CASES / "ctrl_timing.rpt").read_text())
    assert figures["setup_slack_ns"] == pytest.approx(-0.0864)
    assert figures["setup_slack_slow_ns"] == pytest.approx(1.6395)
    assert figures["hold_slack_ns"] == pytest.approx(0.2471)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.4631)
    assert figures["electrical_violations"] == 1


def swap_corners(text):
    return text.replace("section setup slow", "section setup X").replace("section setup fast", "section setup slow") \
        .replace("section setup X", "section setup fast").replace("section hold slow", "section hold X") \
        .replace("section hold fast", "section hold slow").replace("section hold X", "section hold fast")


def test_timing_worst_in_both_orders():
    text = (CASES / "ctrl_timing.rpt").read_text()
    swapped = flow.timing(swap_corners(text))
    assert swapped["setup_slack_ns"] == pytest.approx(-0.0864)
    assert swapped["setup_slack_fast_ns"] == pytest.approx(1.6395)
    assert swapped["hold_slack_ns"] == pytest.approx(0.2471)
    assert swapped["hold_slack_slow_ns"] == pytest.approx(0.2471)

    # the worst group within one corner, in both orders
    reordered = text.replace("asynchronous                            0.4631\nclk                                     0.4987",
                             "clk                                     0.4987\nasynchronous                            0.0631")
    assert flow.timing(reordered)["hold_slack_slow_ns"] == pytest.approx(0.0631)
    assert flow.timing(reordered)["hold_slack_ns"] == pytest.approx(0.0631)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("section hold fast", "section hold typical"), "no section hold fast"),
    (lambda text: text.replace("section check_setup\nsection end", "section check_setup\n"
                               "Warning: There are 2 unconstrained endpoints.\nsection end"), "unconstrained"),
    (lambda text: text.replace("clk                                     0.2471", "clk                                     INF"),
     "unreadable line"),
    (lambda text: text.replace("clk                                     0.2471\n", ""), "no slack for the clock"),
    (lambda text: text + "section setup slow\nsection end\n", "twice"),
    (lambda text: text.replace("section electrical", "section electric"), "no section electrical"),
    (lambda text: "", "no section"),
])
def test_timing_garbled(edit, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.timing(edit((CASES / "ctrl_timing.rpt").read_text()))


def test_size():
    figures = flow.size((CASES / "ctrl_timing.rpt").read_text())
    assert figures == {"design_area_um2": 4900.0, "core_area_um2": pytest.approx(3363.2256), "cell_count": 109,
                       "cell_area_um2": pytest.approx(1271.2192)}


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("area core 3363.2256\n", ""), "lacks"),
    (lambda text: text.replace("cells 109", "cells many"), "lacks"),
    (lambda text: text.replace("area core 3363.2256", "area core 6000.0"), "does not add up"),
    (lambda text: text.replace("cells 109 1271.2192", "cells 0 0.0"), "does not add up"),
])
def test_size_garbled(edit, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.size(edit((CASES / "ctrl_timing.rpt").read_text()))


def test_flow_needs_its_home(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.run(tmp_path / "run")
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.run(tmp_path / "run")


def test_bench_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tb.BenchError, match="iverilog is not installed"):
        tb.run(tmp_path / "run")


def test_sdc_sets_the_derate_and_port_budgets():
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    assert re.search(r"^set_timing_derate -early 0\.95$", sdc, re.MULTILINE)
    assert re.search(r"^set_timing_derate -late 1\.05$", sdc, re.MULTILINE)
    for command in ("set_input_delay -clock clk -max", "set_input_delay -clock clk -min",
                    "set_output_delay -clock clk -max", "set_output_delay -clock clk -min", "set_load"):
        assert command in sdc


def test_netlist_bench_needs_the_netlist_and_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(flow.FlowError, match="missing"):
        flow.netlist_bench(tmp_path / "run", tmp_path / "6_final.v")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(flow.FlowError, match="PDK_ROOT"):
        flow.netlist_bench(tmp_path / "run", tmp_path / "6_final.v")
