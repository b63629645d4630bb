#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tester import balance, measure  # noqa: E402
from tester.level import STEPS_PER_CYCLE, prewarped, source_amplitude  # noqa: E402
from tester.session import Session, SimulationError, command_environment, evaluable_header  # noqa: E402

SOURCES = [ROOT / "tb" / "mazbal_ctrl_cosim.sv", ROOT / "rtl" / "mazbal_ctrl.sv"]
INPUTS = (["clk", "rst_n", "load"] + [f"kcode{bit}" for bit in range(3, -1, -1)]
          + [f"rcode{bit}" for bit in range(7, -1, -1)] + [f"ccode{bit}" for bit in range(6, -1, -1)])
OUTPUTS = ([f"c1code{bit}" for bit in range(3, -1, -1)] + [f"c2code{bit}" for bit in range(3, -1, -1)]
           + [f"rcode{bit}" for bit in range(7, -1, -1)] + [f"ccode{bit}" for bit in range(6, -1, -1)])

KCODE = 8
TX_DBM = 10.0
PERIOD = 10e-9
RESET_RELEASE = 3e-9

# the register's outputs read 0 in the operating point and take the reset code 1 ns later, so the load waits
# five of the feeds' 8.5 ns RC; the R bank's bit 7, which the reset code turns on, settles more slowly than
# that when it turns on, so it has not fully settled at the load
LOAD_EDGE = 45e-9
AFTER_LOAD = 100e-9

# d_cosim's output delay stands in for the register's clock-to-output (0.7 ns fast to 2.2 ns slow in the flow)
CLOCK_TO_OUT = 1e-9
WINDOW_CYCLES = 4
FINAL_SPAN = 10e-9
ISOLATION_LIMIT_DB = 45.0


class CosimError(RuntimeError):
    pass


def compile_register(folder):
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not installed")
    program = folder / "mazbal_ctrl_cosim.vvp"
    program.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not program.is_file():
        raise CosimError(f"iverilog failed:\n{compiled.stderr.strip()}")
    return program


def pin_sources(vdd, r, c):
    """Every macro input behind 1 kohm with 1 ns edges: clock, reset, one load strobe and the codes."""
    edge = 1e-9
    high = PERIOD / 2 - edge
    lines = [f"vin_clk in_clk_drive 0 pulse(0 {vdd:.6g} {PERIOD / 2 - edge / 2:.6g} {edge:.6g} {edge:.6g} "
             f"{high:.6g} {PERIOD:.6g})",
             f"vin_rst_n in_rst_n_drive 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + edge:.6g} {vdd:.6g})"]
    strobe = LOAD_EDGE - PERIOD / 2
    lines.append(f"vin_load in_load_drive 0 pwl(0 0 {strobe:.6g} 0 {strobe + edge:.6g} {vdd:.6g} "
                 f"{strobe + PERIOD:.6g} {vdd:.6g} {strobe + PERIOD + edge:.6g} 0)")
    for prefix, code, bits in (("kcode", KCODE, 4), ("rcode", r, 8), ("ccode", c, 7)):
        for bit in range(bits):
            level = vdd if (code >> bit) & 1 else 0.0
            lines.append(f"vin_{prefix}{bit} in_{prefix}{bit}_drive 0 dc {level:.6g}")
    for pin in INPUTS:
        lines.append(f"rin_{pin} in_{pin}_drive in_{pin} 1k")
    return lines


def register_lines(program, vdd):
    """mazbal_ctrl in Icarus between the input pins and the core's code pins."""
    inputs = " ".join(f"in_{pin}" for pin in INPUTS)
    digital_in = " ".join(f"d_{pin}" for pin in INPUTS)
    digital_out = " ".join(f"q_{pin}" for pin in OUTPUTS)
    drives = " ".join(f"{pin}_drive" for pin in OUTPUTS)
    lines = [
        f"apins [{inputs}] [{digital_in}] pin_in",
        f".model pin_in adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=10p fall_delay=10p",
        f"actrl [{digital_in}] [{digital_out}] ctrl",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{program}"] delay={CLOCK_TO_OUT:.6g}',
        f"abank [{digital_out}] [{drives}] pin_out",
        f".model pin_out dac_bridge out_low=0 out_high={vdd:.6g} t_rise=1n t_fall=1n",
    ]
    for pin in OUTPUTS:
        lines.append(f"rout_{pin} {pin}_drive {pin} 1k")
    return lines


def isolation_track(time, signal, frequency, amplitude, antenna_gain, cycles=WINDOW_CYCLES):
    """Isolation over a sliding window of whole Tx cycles, at the end time of each window."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise CosimError("time and signal do not match")
    if np.any(np.diff(time) <= 0):
        raise CosimError("time is not increasing")
    if not amplitude > 0 or not antenna_gain > 0:
        raise CosimError("the Tx amplitude and the antenna gain must be positive")
    points = 64
    period = 1 / frequency
    count = int((time[-1] - time[0]) / period)
    if count < cycles + 1:
        raise CosimError(f"the transient holds fewer than {cycles + 1} Tx cycles")
    grid = time[-1] - count * period + (np.arange(count * points) + 0.5) * period / points
    products = np.interp(grid, time, signal) * np.exp(-2j * np.pi * frequency * grid)
    per_cycle = products.reshape(count, points).mean(axis=1)
    window = np.convolve(per_cycle, np.ones(cycles) / cycles, mode="valid")
    ends = time[-1] - count * period + period * np.arange(cycles, count + 1)
    leak = 2 * np.abs(window) / amplitude
    if np.any(leak < 1e-9):
        raise CosimError("the leakage reads zero")
    return ends, 20 * np.log10(antenna_gain / leak)


def settling(ends, isolation, edge, final_span=FINAL_SPAN, limit_db=ISOLATION_LIMIT_DB):
    """Time from the code edge until the isolation holds at least limit_db, and the isolation before and at the end."""
    ends = np.asarray(ends, dtype=float)
    isolation = np.asarray(isolation, dtype=float)
    if ends.shape != isolation.shape or ends.size == 0 or not np.all(np.isfinite(isolation)):
        raise CosimError("the isolation track is empty or not finite")
    before = ends <= edge
    after = ends > edge
    final = ends >= ends[-1] - final_span
    if not before.any() or not after.any() or final.sum() < 4 or ends[final][0] <= edge:
        raise CosimError("the transient does not cover the code edge and a final span after it")
    halves = np.array_split(isolation[final], 2)
    figures = {
        "iso_before_db": float(isolation[before][-1]),
        "iso_final_db": float(np.mean(isolation[final])),
        "final_drift_db": float(np.mean(halves[1]) - np.mean(halves[0])),
    }
    if figures["iso_final_db"] < limit_db:
        raise CosimError(f"the final isolation, {figures['iso_final_db']:.2f} dB, is below {limit_db:g} dB")
    low = np.nonzero((isolation < limit_db) & after)[0]
    if low.size and ends[low[-1]] >= ends[final][0]:
        raise CosimError(f"the isolation falls below {limit_db:g} dB in the final span")
    figures["settle_ns"] = float((ends[low[-1] + 1] if low.size else ends[after][0]) - edge) * 1e9
    return figures


def cosim_deck(lines, program, vdd, r, c):
    """The balance deck with its code-pin sources replaced by the register and its own input pins."""
    fixed = set(balance.code_pin_lines())
    kept = [line for line in lines if line not in fixed and line.strip().lower() != ".end"]
    if len(kept) != len([line for line in lines if line.strip().lower() != ".end"]) - len(fixed):
        raise CosimError("the balance deck does not hold every code-pin source")
    return kept + ["* macro pins and the code register"] + pin_sources(vdd, r, c) + register_lines(program, vdd) + [".end"]


def run(folder):
    vdd, vddh = balance.supplies()
    program = compile_register(folder)
    header = evaluable_header(os.environ["SIGNOFF_HEADER"], folder / "header_cosim.spice")
    lines = balance.deck(header, os.environ["SIGNOFF_NETLIST"], vdd, vddh)
    with open(folder / "ngspice.log", "w") as spice_log, Session(log=spice_log) as session:
        session.load(lines)
        session.command("save v(rxout) v(port) v(txs)")
        bench = balance.Balance(session, vdd)
        found = bench.search(1.0)
        n1, n2, r, c = found["n1"], found["n2"], found["r"], found["c"]
        if (n1, n2) != (16 - KCODE, KCODE):
            raise CosimError(f"the search ran at n1 {n1} and n2 {n2}, not at KCODE {KCODE}")
        values = bench.transfer(n1, n2, r, c)
        antenna_gain = abs(bench.receive_gain(n1, n2, r, c))
        iso_ac = float(measure.isolation_db(antenna_gain, values["v(rxout)"]))
        amplitude = source_amplitude(TX_DBM, values["v(port)"] / values["v(txs)"])
        print(f"ctrl_cosim: trimmed R {r} C {c}, {iso_ac:.2f} dB in AC", file=sys.stderr, flush=True)

        period = 1 / balance.FREQUENCY
        step = period / STEPS_PER_CYCLE
        drive = prewarped(balance.FREQUENCY, step)
        session.load(cosim_deck(lines, program, vdd, r, c))
        session.command(f"alter @vtx[sin] = [ 0 {amplitude:.9g} {drive:.9g} ]")
        session.command("save v(rxout) v(rcode0) v(in_clk)")
        session.command("option method=trap")
        session.run(f"tran {step:.4g} {LOAD_EDGE + AFTER_LOAD:.4g} 0 {step:.4g}")
        time = session.vector("time").real
        rxout = session.vector("v(rxout)").real

    ends, isolation = isolation_track(time, rxout, drive, amplitude, antenna_gain)
    np.savetxt(folder / "isolation.csv", np.column_stack([ends * 1e9, isolation]), delimiter=",",
               header="window end (ns), isolation (dB)", fmt="%.6g")
    figures = {"r_code": r, "c_code": c, "iso_ac_db": iso_ac}
    figures.update(settling(ends, isolation, LOAD_EDGE))
    return figures


def main():
    try:
        folder = command_environment(CosimError)
        figures = run(folder)
    except (CosimError, balance.BalanceError, SimulationError, measure.MeasureError) as error:
        print(f"ctrl_cosim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
