#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb" / "mazbal_ctrl_tb.sv", ROOT / "rtl" / "mazbal_ctrl.sv"]
COUNTS = ("checks", "failures", "x_outputs")


class BenchError(Exception):
    pass


def parse_log(text):
    """Counts that the testbench printed, checked against its own failure lines."""
    counts = {}
    for name in COUNTS:
        found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the log has {len(found)} lines of {name}, not one")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise BenchError(f"{name} is not a count: {found[0]!r}")
        counts[name] = int(found[0])
    if not re.search(r"^done$", text, re.MULTILINE):
        raise BenchError("the testbench did not reach its end")
    if counts["checks"] == 0:
        raise BenchError("the testbench made no check")
    listed = len(re.findall(r"^FAIL ", text, re.MULTILINE))
    if listed != counts["failures"]:
        raise BenchError(f"the log lists {listed} failures and counts {counts['failures']}")
    if counts["x_outputs"] and not counts["failures"]:
        raise BenchError("unknown outputs were counted without a failure")
    return counts


def run(folder, sources=SOURCES, options=()):
    """Build and run the testbench on the register's sources, or on a netlist with its cell models."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "mazbal_ctrl_tb.vvp"
    program.unlink(missing_ok=True)

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "mazbal_ctrl_tb", *options, "-o", str(program),
                               *map(str, sources)], capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed (exit {compiled.returncode}):\n{compiled.stderr.strip()[-2000:]}")

    simulated = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / "sim.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed (exit {simulated.returncode}):\n{simulated.stdout[-2000:]}{simulated.stderr}")
    return parse_log(simulated.stdout), simulated.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl_tb")).resolve()
    try:
        counts, text = run(folder)
    except BenchError as error:
        print(f"ctrl_tb: {error}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if line.startswith("FAIL "):
            print(line, file=sys.stderr)
    for name in COUNTS:
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
