import math

import numpy as np
from scipy.interpolate import CubicSpline

REFERENCE_OHMS = 50.0

ANTENNA_CASES = {
    "match": 0.0,
    "vswr_0": 0.2,
    "vswr_90": 0.2j,
    "vswr_180": -0.2,
    "vswr_270": -0.2j,
}


class MeasureError(ValueError):
    pass


def checked_array(values, name, complex_ok=True, error=MeasureError):
    if values is None:
        raise error(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError) as problem:
        raise error(f"{name} is not numeric: {problem}") from None
    if array.size == 0:
        raise error(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise error(f"{name} holds nan or inf")
    return array


def _scalar(value, name, complex_ok=False):
    array = checked_array(value, name, complex_ok)
    if array.size != 1:
        raise MeasureError(f"{name} must be one value, got {array.size}")
    return array.reshape(()).item()


def _positive(value, name):
    value = _scalar(value, name)
    if value <= 0:
        raise MeasureError(f"{name} must be positive, got {value}")
    return value


def db20(ratio):
    ratio = np.abs(checked_array(ratio, "ratio"))
    if np.any(ratio == 0):
        raise MeasureError("zero magnitude has no dB value")
    return 20 * np.log10(ratio)


# isolation and insertion loss

def isolation_db(antenna_gain, tx_gain):
    antenna = np.abs(checked_array(antenna_gain, "antenna-to-RXOUT gain"))
    tx = np.abs(checked_array(tx_gain, "TX-to-RXOUT gain"))
    if antenna.shape != tx.shape:
        raise MeasureError(f"gain shapes differ: {antenna.shape} and {tx.shape}")
    if np.any(antenna == 0) or np.any(tx == 0):
        raise MeasureError("a zero gain gives no isolation")
    result = 20 * np.log10(antenna / tx)
    return float(result) if result.ndim == 0 else result


def s21(v_port, v_source, z_source=REFERENCE_OHMS, z_load=REFERENCE_OHMS):
    port = checked_array(v_port, "port voltage")
    source = checked_array(v_source, "source voltage")
    if np.any(source == 0):
        raise MeasureError("source voltage is zero")
    z_source = _positive(z_source, "source resistance")
    z_load = _positive(z_load, "load resistance")
    return 2 * port / source * math.sqrt(z_source / z_load)


def insertion_loss_db(v_port, v_source, z_source=REFERENCE_OHMS, z_load=REFERENCE_OHMS):
    result = -db20(s21(v_port, v_source, z_source, z_load))
    return float(result) if np.ndim(result) == 0 else result


# two-port conversion and stability

def _two_port(matrix, name):
    matrix = checked_array(matrix, name)
    if matrix.ndim == 2:
        matrix = matrix[np.newaxis]
    if matrix.ndim != 3 or matrix.shape[1:] != (2, 2):
        raise MeasureError(f"{name} must be 2x2 per frequency, got shape {matrix.shape}")
    return matrix


def z_to_s(z, z0=REFERENCE_OHMS):
    z = _two_port(z, "Z matrix")
    z0 = _positive(z0, "reference impedance")
    identity = np.eye(2)
    normal = z / z0
    return np.linalg.solve((normal + identity).transpose(0, 2, 1), (normal - identity).transpose(0, 2, 1)).transpose(0, 2, 1)


def y_to_s(y, z0=REFERENCE_OHMS):
    y = _two_port(y, "Y matrix")
    z0 = _positive(z0, "reference impedance")
    identity = np.eye(2)
    normal = y * z0
    return np.linalg.solve((identity + normal).transpose(0, 2, 1), (identity - normal).transpose(0, 2, 1)).transpose(0, 2, 1)


def mu_factor(s):
    s = _two_port(s, "S matrix")
    s11, s12, s21_, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21_
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21_)
    if np.any(denominator == 0):
        raise MeasureError("mu is undefined for a two-port with S22 = delta S11* and no feedback")
    return (1 - np.abs(s11) ** 2) / denominator


def mu_min(s):
    mu = mu_factor(s)
    index = int(np.argmin(mu))
    return float(mu[index]), index


# detector

def _curve(vgs, vout):
    vgs = checked_array(vgs, "detector sweep input", complex_ok=False)
    vout = checked_array(vout, "detector sweep output", complex_ok=False)
    if vgs.ndim != 1 or vgs.shape != vout.shape:
        raise MeasureError(f"detector curve shapes differ: {vgs.shape} and {vout.shape}")
    if vgs.size < 3:
        raise MeasureError("detector curve needs at least three points")
    step = np.diff(vgs)
    if np.all(step < 0):
        vgs, vout, step = vgs[::-1], vout[::-1], -step[::-1]
    if not np.all(step > 0):
        raise MeasureError("detector sweep input is not monotonic")
    return vgs, vout


def detector_reading(vgs, vout, bias, amplitude, saturate=False, points=512):
    """Mean of the DC transfer over bias + amplitude*sin, for one amplitude or an array."""
    vgs, vout = _curve(vgs, vout)
    bias = _scalar(bias, "detector bias")
    amplitudes = checked_array(amplitude, "amplitude", complex_ok=False)
    if np.any(amplitudes < 0):
        raise MeasureError("amplitude must not be negative")
    if not vgs[0] <= bias <= vgs[-1]:
        raise MeasureError(f"bias {bias} V lies outside the swept range {vgs[0]} to {vgs[-1]} V")
    reach = min(bias - vgs[0], vgs[-1] - bias)
    if not saturate and np.any(amplitudes > reach * (1 + 1e-9)):
        raise MeasureError(
            f"amplitude {amplitudes.max():.4g} V passes the swept range (at most {reach:.4g} V about {bias:.4g} V)"
        )

    # a cubic spline keeps the square law below the sweep step, where linear interpolation would
    # flatten it to zero
    return _sine_mean(CubicSpline(vgs, vout), vgs[0], vgs[-1], bias, amplitudes, points)


def _sine_mean(curve, low, high, bias, amplitudes, points=512):
    # uniform phase samples are exact for the sine average of a smooth curve
    phase = 2 * np.pi * (np.arange(points) + 0.5) / points
    swing = bias + np.multiply.outer(amplitudes, np.sin(phase))
    values = curve(np.clip(swing, low, high)).mean(axis=-1)
    return float(values) if values.ndim == 0 else values


def detector_amplitude(vgs, vout, bias, change, iterations=80):
    """Inverse of detector_reading: the amplitude whose mean departs from the bias point by change."""
    vgs, vout = _curve(vgs, vout)
    bias = _scalar(bias, "detector bias")
    change = _scalar(change, "detector change")
    reach = min(bias - vgs[0], vgs[-1] - bias)
    rest = detector_reading(vgs, vout, bias, 0.0)
    top = detector_reading(vgs, vout, bias, reach) - rest
    if top == 0:
        raise MeasureError("detector curve is flat about the bias point")
    if change / top > 1:
        raise MeasureError(f"reading change {change:.4g} V is past the detector's range {top:.4g} V")
    if change / top <= 0:
        return 0.0

    # one spline for the whole bisection, which runs on every tester read
    curve = CubicSpline(vgs, vout)
    low, high = 0.0, reach
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if (_sine_mean(curve, vgs[0], vgs[-1], bias, np.asarray(middle)) - rest) / top < change / top:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# tester readings

def quantise(value, resolution):
    """A voltmeter reading: the value rounded to the nearest step of the resolution."""
    value = _scalar(value, "reading")
    resolution = _positive(resolution, "voltmeter resolution")
    return math.floor(value / resolution + 0.5) * resolution


def single_point(vector, name):
    """The one value of a one-point analysis."""
    array = checked_array(vector, name)
    if array.size != 1:
        raise MeasureError(f"{name} must hold one point, got {array.size}")
    return complex(array.reshape(()).item())


def detector_sweep(gate, vdet, reference, points=None):
    """VDET against the gate voltage of a dc sweep, less the replica's VDETREF at rest."""
    gate = checked_array(gate, "detector gate sweep", complex_ok=False)
    vdet = checked_array(vdet, "VDET sweep", complex_ok=False)
    reference = _scalar(reference, "VDETREF at rest")
    if points is not None and (gate.size != points or vdet.size != points):
        raise MeasureError(f"detector sweep holds {gate.size} and {vdet.size} points, expected {points}")
    return _curve(gate, vdet - reference)


def tester_reading(vgs, vout, bias, amplitude, resolution):
    """VDET - VDETREF for a gate amplitude, as the tester's voltmeter reads it; past the sweep the
    detector is held at the sweep's ends, as a saturated detector would be."""
    return quantise(detector_reading(vgs, vout, bias, amplitude, saturate=True), resolution)


class Calibration:
    """The tester's typical detector: the change of VDET - VDETREF from its Tx-off reading against the
    gate amplitude, used to compare reads taken at different Tx levels."""

    def __init__(self, amplitude, change):
        amplitude = checked_array(amplitude, "calibration amplitude", complex_ok=False)
        change = checked_array(change, "calibration change", complex_ok=False)
        if amplitude.ndim != 1 or amplitude.shape != change.shape or amplitude.size < 3:
            raise MeasureError(f"calibration columns differ or are short: {amplitude.shape} and {change.shape}")
        if amplitude[0] != 0 or change[0] != 0:
            raise MeasureError("calibration must start at zero amplitude and zero change")
        if not np.all(np.diff(amplitude) > 0):
            raise MeasureError("calibration amplitude is not increasing")
        magnitude = np.abs(change)
        if not (np.all(np.diff(magnitude) > 0) and np.all(np.sign(change[1:]) == np.sign(change[-1]))):
            raise MeasureError("calibration change is not monotonic in one sign")
        self.amplitude = amplitude
        self.change = change
        self.top = float(change[-1])
        self.reach = float(amplitude[-1])
        # the change grows as the square of a small amplitude, so its root interpolates almost linearly
        self._root = np.sqrt(magnitude)

    def share(self, change):
        return _scalar(change, "reading change") / self.top

    def amplitude_for(self, change):
        share = self.share(change)
        if share > 1:
            raise MeasureError(f"reading change {change:.4g} V is past the calibration's {self.top:.4g} V")
        if share <= 0:
            return 0.0
        return float(np.interp(math.sqrt(abs(change)), self._root, self.amplitude))

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
        except OSError as error:
            raise MeasureError(f"calibration {path} can't be read: {error}") from None
        if not lines or lines[0].split(",") != ["amplitude_v", "change_v"]:
            raise MeasureError(f"calibration {path} lacks its amplitude_v,change_v header")
        try:
            rows = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
        except ValueError as error:
            raise MeasureError(f"calibration {path} holds a bad row: {error}") from None
        if rows.ndim != 2 or rows.shape[1] != 2:
            raise MeasureError(f"calibration {path} rows must have two columns")
        return cls(rows[:, 0], rows[:, 1])


# code search

def _descend(read, code, other, axis, bits, start_step):
    size = 1 << bits
    step = start_step
    while step >= 1:
        candidates = [code]
        if code - step >= 0:
            candidates.append(code - step)
        if code + step < size:
            candidates.append(code + step)
        scores = [read(*((value, other) if axis == 0 else (other, value))) for value in candidates]
        code = candidates[int(np.argmin(scores))]
        step //= 2
    return code


def _checked_reads(read):
    """read(r, c) behind a cache that fails on a missing or non-finite figure."""
    cache = {}

    def cached(r, c):
        if (r, c) not in cache:
            value = read(r, c)
            if value is None or not np.isfinite(value):
                raise MeasureError(f"read at R {r}, C {c} gave {value}")
            cache[(r, c)] = float(value)
        return cache[(r, c)]

    return cached, cache


def _start_step(move, least, top):
    step = least
    while step <= abs(move) and step < top:
        step *= 2
    return min(step, top)


def search_codes(read, r_start=128, c_start=64, r_bits=8, c_bits=7, max_passes=8, max_polish=64, reach=(1, 1),
                 later_steps=(4, 2)):
    """Alternating coarse-to-fine R and C search, then a neighbourhood polish (3x3 by default, reach
    (r, c) codes each way); read(r, c) returns a figure to minimise. After the first pass each axis starts
    its descent at the least power of two above its last move, and at least at later_steps."""
    r_size, c_size = 1 << r_bits, 1 << c_bits
    if not (0 <= r_start < r_size and 0 <= c_start < c_size):
        raise MeasureError(f"start code ({r_start}, {c_start}) is out of range")
    r_reach, c_reach = (int(value) for value in reach)
    if r_reach < 1 or c_reach < 1:
        raise MeasureError(f"polish reach {reach} must be at least one code each way")
    r_later, c_later = (int(value) for value in later_steps)
    if r_later < 1 or c_later < 1:
        raise MeasureError(f"later steps {later_steps} must be at least one code")
    cached, cache = _checked_reads(read)

    # a narrow tilted valley can keep the alternating search creeping, so it ends at the
    # pass bound and the polish below finishes the walk
    r, c = r_start, c_start
    r_step, c_step = r_size // 4, c_size // 4
    settled = False
    passes = 0
    for passes in range(1, max_passes + 1):
        previous = (r, c)
        r = _descend(cached, r, c, 0, r_bits, r_step)
        c = _descend(cached, c, r, 1, c_bits, c_step)
        if (r, c) == previous:
            settled = True
            break
        r_step = _start_step(r - previous[0], r_later, r_size // 4)
        c_step = _start_step(c - previous[1], c_later, c_size // 4)
    stop = (r, c)

    r, c, polishes = _polish(cached, r, c, r_bits, c_bits, (r_reach, c_reach), max_polish)

    return {
        "r": r,
        "c": c,
        "alternating_stop": stop,
        "passes": passes,
        "settled": settled,
        "polish_rounds": polishes,
        "reads": len(cache),
        "cache": cache,
    }


def _polish(cached, r, c, r_bits, c_bits, reach, max_polish):
    r_reach, c_reach = reach
    polishes = 0
    for polishes in range(1, max_polish + 1):
        neighbours = [
            (r + dr, c + dc)
            for dr in range(-r_reach, r_reach + 1)
            for dc in range(-c_reach, c_reach + 1)
            if 0 <= r + dr < 1 << r_bits and 0 <= c + dc < 1 << c_bits
        ]
        best = min(neighbours, key=lambda code: cached(*code))
        if best == (r, c) or cached(*best) >= cached(r, c):
            break
        r, c = best
    else:
        raise MeasureError(f"polish still moving after {max_polish} rounds")
    return r, c, polishes


def polish_codes(read, r, c, r_bits=8, c_bits=7, max_polish=64, reach=(1, 1)):
    """The neighbourhood polish alone, from (r, c); read(r, c) returns a figure to minimise."""
    if not (0 <= r < 1 << r_bits and 0 <= c < 1 << c_bits):
        raise MeasureError(f"start code ({r}, {c}) is out of range")
    reach = tuple(int(value) for value in reach)
    if len(reach) != 2 or min(reach) < 1:
        raise MeasureError(f"polish reach {reach} must be at least one code each way")
    cached, cache = _checked_reads(read)

    r, c, rounds = _polish(cached, r, c, r_bits, c_bits, reach, max_polish)
    return {"r": r, "c": c, "polish_rounds": rounds, "reads": len(cache), "cache": cache}


def best_code(grid):
    """Lowest-leakage (highest isolation) code of a dict {(r, c): isolation_db}."""
    if not grid:
        raise MeasureError("code sweep is empty")
    for code, value in grid.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"code {code} has isolation {value}")
    return max(grid, key=grid.get)


def rail_distance(code, bits):
    top = (1 << bits) - 1
    if not 0 <= code <= top:
        raise MeasureError(f"code {code} is outside 0 to {top}")
    return min(code, top - code)


# figures

def worst_of(figures, mode):
    if mode not in ("min", "max"):
        raise MeasureError(f"mode must be min or max, not {mode!r}")
    if not figures:
        raise MeasureError("no figures to choose from")
    for name, value in figures.items():
        _scalar(value, f"figure {name}")
    pick = min if mode == "min" else max
    name = pick(figures, key=lambda key: figures[key])
    return name, float(figures[name])


def antenna_gamma(case):
    if case not in ANTENNA_CASES:
        raise MeasureError(f"unknown antenna case {case!r}, expected one of {', '.join(ANTENNA_CASES)}")
    return complex(ANTENNA_CASES[case])


def antenna_impedance(case, z0=REFERENCE_OHMS):
    gamma = antenna_gamma(case)
    return z0 * (1 + gamma) / (1 - gamma)


def series_reactance_part(reactance, frequency):
    """Inductance (positive) or capacitance (negative reactance) realising a reactance at one frequency."""
    reactance = _scalar(reactance, "reactance")
    frequency = _positive(frequency, "frequency")
    omega = 2 * math.pi * frequency
    if reactance > 0:
        return "l", reactance / omega
    if reactance < 0:
        return "c", -1 / (omega * reactance)
    return None, 0.0


# transient

def fundamental(time, signal, frequency, cycles):
    """Complex peak amplitude at one frequency over the last whole cycles of a transient."""
    time = checked_array(time, "time", complex_ok=False)
    signal = checked_array(signal, "signal", complex_ok=False)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError("time and signal shapes differ")
    frequency = _positive(frequency, "frequency")
    cycles = int(cycles)
    if cycles < 1:
        raise MeasureError("at least one cycle is needed")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    period = 1 / frequency
    stop = time[-1]
    start = stop - cycles * period
    if start < time[0]:
        raise MeasureError(f"transient is shorter than {cycles} cycles")

    # resample on a uniform grid, since ngspice steps are uneven
    points = cycles * 64
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    values = np.interp(grid, time, signal)
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))


def window_mean(time, signal, span, before=0.0):
    """Mean of signal over span, ending before (seconds) ahead of the record's end."""
    time = checked_array(time, "time", complex_ok=False)
    signal = checked_array(signal, "signal", complex_ok=False)
    span = _positive(span, "span")
    end = time[-1] - float(before)
    if not before >= 0 or end - span < time[0]:
        raise MeasureError("transient is shorter than the averaging span")
    grid = np.linspace(end - span, end, 257)
    return float(np.mean(np.interp(grid, time, signal)))


def settling_change(time, signal, span, interval):
    """How far the mean of signal over span moved in the last interval (end value less earlier value)."""
    interval = _positive(interval, "interval")
    return window_mean(time, signal, span) - window_mean(time, signal, span, before=interval)
