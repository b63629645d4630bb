import ctypes
import os
import re
from pathlib import Path

import numpy as np

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")

REAL_FLAG = 1
COMPLEX_FLAG = 2

ERROR_PATTERNS = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"no convergence", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"gmin stepping failed", re.IGNORECASE),
    re.compile(r"source stepping failed", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"unknown (subckt|model|parameter)", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"can't find", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"fatal", re.IGNORECASE),
    re.compile(r"no such command", re.IGNORECASE),
    re.compile(r"transient op", re.IGNORECASE),
    re.compile(r"op(eration|erating) point failed", re.IGNORECASE),
    re.compile(r"not converge", re.IGNORECASE),
    re.compile(r"illegal|syntax", re.IGNORECASE),
    re.compile(r"undefined parameter|formula\(\) error", re.IGNORECASE),
)

# harmless lines that match the patterns above
BENIGN_PATTERNS = (
    re.compile(r"reltol", re.IGNORECASE),
    re.compile(r"^\s*\*"),
    re.compile(r"warning", re.IGNORECASE),
    re.compile(r"^\s*circuit:", re.IGNORECASE),
)


class SimulationError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(_Complex)),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_library = None
_active = None


def _load_library():
    global _library
    if _library is None:
        library = ctypes.CDLL(LIBRARY)
        library.ngSpice_Init.argtypes = [
            _SendChar, _SendStat, _ControlledExit, _SendData, _SendInitData, _BGThreadRunning,
            ctypes.c_void_p,
        ]
        library.ngSpice_Init.restype = ctypes.c_int
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Command.restype = ctypes.c_int
        library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        library.ngSpice_Circ.restype = ctypes.c_int
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        library.ngSpice_CurPlot.restype = ctypes.c_char_p
        library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        _library = library
    return _library


class Session:
    """One libngspice instance per process, reused for every analysis of a run."""

    def __init__(self, log=None):
        global _active
        if _active is not None and _active.alive:
            raise SimulationError("an ngspice session is already open in this process")
        self.log = log
        self.lines = []
        self.alive = True
        self.exit_status = None
        self.library = _load_library()

        # keep the callbacks referenced, ngspice holds raw pointers to them
        self._callbacks = (
            _SendChar(self._on_output),
            _SendStat(lambda text, ident, user: 0),
            _ControlledExit(self._on_exit),
            _SendData(lambda data, count, ident, user: 0),
            _SendInitData(lambda data, ident, user: 0),
            _BGThreadRunning(lambda running, ident, user: 0),
        )
        status = self.library.ngSpice_Init(*self._callbacks, None)
        if status != 0:
            raise SimulationError(f"ngSpice_Init returned {status}")
        _active = self
        self.command("set num_threads=1")
        self.command("set ngbehavior=hsa")

    def _on_output(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log is not None:
            self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, immediate, quit, ident, user):
        self.alive = False
        self.exit_status = status
        return 0

    def _errors(self, lines):
        found = []
        for line in lines:
            body = line[7:] if line.startswith(("stdout ", "stderr ")) else line
            if any(p.search(body) for p in BENIGN_PATTERNS):
                continue
            if any(p.search(body) for p in ERROR_PATTERNS):
                found.append(body.strip())
        return found

    def command(self, text, check=True):
        if not self.alive:
            raise SimulationError(f"ngspice has exited (status {self.exit_status})")
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        output = self.lines[start:]
        if not self.alive:
            raise SimulationError(f"ngspice exited during '{text}': " + " | ".join(output[-5:]))
        if status != 0:
            raise SimulationError(f"ngspice returned {status} for '{text}': " + " | ".join(output[-5:]))
        if check:
            errors = self._errors(output)
            if errors:
                raise SimulationError(f"'{text}' failed: " + " | ".join(errors[:5]))
        return output

    def load(self, lines):
        lines = [str(line) for line in lines]
        if not lines or lines[-1].strip().lower() != ".end":
            lines.append(".end")
        start = len(self.lines)
        buffer = (ctypes.c_char_p * (len(lines) + 1))()
        for index, line in enumerate(lines):
            buffer[index] = line.encode()
        buffer[len(lines)] = None
        status = self.library.ngSpice_Circ(buffer)
        output = self.lines[start:]
        if status != 0 or not self.alive:
            raise SimulationError("netlist did not load: " + " | ".join(output[-5:]))
        errors = self._errors(output)
        if errors:
            raise SimulationError("netlist did not load: " + " | ".join(errors[:5]))

    def run(self, analysis):
        output = self.command(analysis)
        # a failed operating point is sometimes reported on stdout only
        for line in output:
            lower = line.lower()
            if "simulation interrupted" in lower or "analysis failed" in lower:
                raise SimulationError(f"'{analysis}' failed: {line.strip()}")
        return output

    def op(self):
        return self.run("op")

    def run_until(self, analysis, stop):
        """Start a transient that pauses at its first point past stop seconds; True if it paused there, False if
        it reached its own end first."""
        self.clear_stops()
        self.command(f"stop when time > {float(stop):.6g}")
        return self._paused(analysis, self.command(analysis), stop)

    def resume_until(self, stop):
        """Resume a paused transient up to its first point past stop seconds; True if it paused again."""
        self.clear_stops()
        self.command(f"stop when time > {float(stop):.6g}")
        return self._paused("resume", self.command("resume"), stop)

    def clear_stops(self):
        # delete all would drop the save list too, so each stop goes by its number
        for line in self.command("status"):
            match = re.match(r"(?:stdout )?\s*(\d+)\s+stop\b", line)
            if match:
                self.command(f"delete {match.group(1)}")

    def _paused(self, analysis, output, stop):
        # a stop met during a step that was cut is reported with the iteration limit's message, not as a
        # pause, so the stop's own line counts, checked against the time reached
        paused = any("condition met: stop" in line or "pause requested" in line for line in output)
        for line in output:
            lower = line.lower()
            if "analysis failed" in lower or ("simulation interrupted" in lower and not paused):
                raise SimulationError(f"'{analysis}' failed: {line.strip()}")
        if paused and not self.vector("time")[-1] > stop:
            raise SimulationError(f"'{analysis}' stopped at {self.vector('time')[-1]:.6g} s, before {stop:.6g} s")
        return paused

    def alter(self, device, value):
        self.command(f"alter {device} {value!r}" if isinstance(value, float) else f"alter {device} {value}")

    def alter_dc(self, source, value):
        self.command(f"alter {source} dc = {float(value)!r}")

    def alter_ac(self, source, magnitude):
        self.command(f"alter {source} acmag = {float(magnitude)!r}")

    def alterparam(self, name, value):
        self.command(f"alterparam {name} = {float(value)!r}")
        self.command("reset")

    def plot(self):
        return self.library.ngSpice_CurPlot().decode()

    def vectors(self, plot=None):
        names = self.library.ngSpice_AllVecs((plot or self.plot()).encode())
        result = []
        index = 0
        while names and names[index]:
            result.append(names[index].decode())
            index += 1
        return result

    def vector(self, name, plot=None):
        if not self.alive:
            raise SimulationError(f"ngspice has exited (status {self.exit_status})")
        full = f"{plot}.{name}" if plot else name
        info = self.library.ngGet_Vec_Info(full.encode())
        if not info:
            raise SimulationError(f"vector {full} not found in plot {self.plot()}")
        info = info.contents
        length = info.v_length
        if length <= 0:
            raise SimulationError(f"vector {full} is empty")
        if info.v_flags & COMPLEX_FLAG:
            if not info.v_compdata:
                raise SimulationError(f"vector {full} has no complex data")
            raw = np.ctypeslib.as_array(
                ctypes.cast(info.v_compdata, ctypes.POINTER(ctypes.c_double)), shape=(2 * length,)
            )
            data = raw[0::2] + 1j * raw[1::2]
        else:
            if not info.v_realdata:
                raise SimulationError(f"vector {full} has no real data")
            data = np.ctypeslib.as_array(info.v_realdata, shape=(length,)).copy()
        data = np.array(data, copy=True)
        if not np.all(np.isfinite(data)):
            raise SimulationError(f"vector {full} holds nan or inf")
        return data

    def value(self, name, plot=None):
        data = self.vector(name, plot)
        if data.size != 1:
            raise SimulationError(f"vector {name} has {data.size} points, expected one")
        return data[0]

    def destroy(self):
        if self.alive:
            self.command("destroy all", check=False)

    def close(self):
        global _active
        if self.alive:
            try:
                self.command("remcirc", check=False)
            except SimulationError:
                pass
        if _active is self:
            _active = None
        self.alive = False

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False


def deck_lines(path):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"netlist {path} not found")
    with open(path) as handle:
        return handle.read().splitlines()


def evaluable_header(source, destination):
    """Copy a sign-off model header without its antenna case, a string .param ngspice can't evaluate."""
    with open(source) as handle:
        lines = [line for line in handle if not re.match(r"\s*\.param\s+antenna\s*=", line, re.IGNORECASE)]
    with open(destination, "w") as handle:
        handle.writelines(lines)
    return destination


def command_environment(error, temperature=False):
    """The run folder of a command bench, made, and with temperature the corner's temperature as well."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"] + (["SIGNOFF_TEMP"] if temperature else [])
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise error("environment lacks " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise error(f"{name} file {os.environ[name]} not found")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not temperature:
        return folder
    try:
        return folder, float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise error(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}") from None
