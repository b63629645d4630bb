#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ctrl_tb  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "mazbal_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
NUMBER = r"-?\d+(?:\.\d+)?"

# unit delays put each cell 0.1 ns behind its inputs, so a bank bit may trail the edge by up to 1 ns
NETLIST_OPTIONS = ("-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-Pmazbal_ctrl_tb.EDGE_WINDOW=1.0")


class FlowError(Exception):
    pass


def route_violations(route_log, drc_report):
    """Violations left by the detailed router, from its log and its own report."""
    if "Complete detail routing" not in route_log:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("the route log gives no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"violation type:", drc_report))
    if listed != count:
        raise FlowError(f"the route log counts {count} violations and its report lists {listed}")
    return count


def sections(text):
    found = {}
    for match in re.finditer(r"^section ([^\n]+)\n(.*?)^section end$", text, re.MULTILINE | re.DOTALL):
        name = match.group(1).strip()
        if name in found:
            raise FlowError(f"the timing report has section {name} twice")
        found[name] = match.group(2)
    return found


def group_slacks(body, name):
    """Worst slack of each path group in one slack_only table."""
    slacks = {}
    for line in body.splitlines():
        match = re.fullmatch(rf"\s*(\S+)\s+({NUMBER})\s*", line)
        if match and match.group(1) != "Group":
            slacks[match.group(1)] = float(match.group(2))
        elif line.strip() and not re.fullmatch(r"\s*(Group\s+Slack|-+)\s*", line):
            raise FlowError(f"unreadable line in {name}: {line.strip()!r}")
    if "clk" not in slacks:
        raise FlowError(f"{name} has no slack for the clock's path group")
    return slacks


def timing(report):
    """Worst setup and hold slack over the slow and fast corners, and the electrical violations."""
    found = sections(report)
    for name in ["check_setup", "electrical"] + [f"{check} {corner}" for check in ("setup", "hold") for corner in CORNERS]:
        if name not in found:
            raise FlowError(f"the timing report has no section {name}")
    if found["check_setup"].strip():
        raise FlowError("check_setup found unconstrained or unclocked paths:\n" + found["check_setup"].strip())
    result = {}
    for check in ("setup", "hold"):
        worst = None
        for corner in CORNERS:
            name = f"{check} {corner}"
            slack = min(group_slacks(found[name], name).values())
            result[f"{check}_slack_{corner}_ns"] = slack
            if worst is None or slack < worst:
                worst = slack
        result[f"{check}_slack_ns"] = worst
    result["electrical_violations"] = len(re.findall(r"\(VIOLATED\)", found["electrical"]))
    return result


def size(report):
    """Die and core area in um2 and the logic cells, without fill and taps."""
    die = re.findall(rf"^area die ({NUMBER})$", report, re.MULTILINE)
    core = re.findall(rf"^area core ({NUMBER})$", report, re.MULTILINE)
    cells = re.findall(rf"^cells (\d+) ({NUMBER})$", report, re.MULTILINE)
    if len(die) != 1 or len(core) != 1 or len(cells) != 1:
        raise FlowError("the report lacks the die area, the core area or the cell count")
    result = {"design_area_um2": float(die[0]), "core_area_um2": float(core[0]),
              "cell_count": int(cells[0][0]), "cell_area_um2": float(cells[0][1])}
    if not 0 < result["cell_area_um2"] < result["core_area_um2"] <= result["design_area_um2"] or not result["cell_count"]:
        raise FlowError(f"the block's size does not add up: {result}")
    return result


def flow_variable(flow_home, work, name):
    printed = subprocess.run(["make", "-s", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                              f"print-{name}"], capture_output=True, text=True)
    match = re.search(rf"^{name}: (\S+)$", printed.stdout, re.MULTILINE)
    if printed.returncode != 0 or not match or not Path(match.group(1)).is_file():
        raise FlowError(f"the flow gives no file for {name}:\n{printed.stdout}{printed.stderr}")
    return match.group(1)


def netlist_bench(folder, netlist):
    """The register's testbench on the routed netlist with the kit's cell models."""
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    sources = [ctrl_tb.SOURCES[0], netlist, models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    try:
        counts, _ = ctrl_tb.run(folder, sources, NETLIST_OPTIONS)
    except ctrl_tb.BenchError as error:
        raise FlowError(f"netlist testbench: {error}") from None
    return {"netlist_failures": counts["failures"], "netlist_x_outputs": counts["x_outputs"]}


def run(folder):
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # two cores, because the machine is shared with the analog benches
    with open(folder / "flow.log", "w") as log:
        flow = subprocess.run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                               "NUM_CORES=2"], stdout=log, stderr=subprocess.STDOUT)
    if flow.returncode != 0:
        raise FlowError(f"the flow failed (exit {flow.returncode}), see {folder / 'flow.log'}")

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    for path in (results / "6_final.odb", results / "6_final.spef", results / "6_final.v", logs / "5_2_route.log",
                 reports / "5_route_drc.rpt"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    figures = {"route_violations": route_violations((logs / "5_2_route.log").read_text(),
                                                    (reports / "5_route_drc.rpt").read_text())}

    environment = dict(os.environ, CTRL_ODB=str(results / "6_final.odb"), CTRL_SPEF=str(results / "6_final.spef"),
                       CTRL_SDC=str(SDC))
    for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES"):
        environment[name] = flow_variable(flow_home, work, name)
    report = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(REPORT_SCRIPT)],
                            capture_output=True, text=True, env=environment, cwd=folder)
    (folder / "report.log").write_text(report.stdout + report.stderr)
    if report.returncode != 0:
        raise FlowError(f"the timing report failed (exit {report.returncode}):\n{report.stderr[-2000:]}")
    figures.update(timing(report.stdout))
    figures.update(size(report.stdout))
    figures.update(netlist_bench(folder / "netlist_tb", results / "6_final.v"))
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl_flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = run(folder)
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
