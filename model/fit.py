import math

import numpy as np
from scipy.optimize import curve_fit

from tester import measure


class FitError(ValueError):
    pass


def _values(values, name, complex_ok=True):
    return measure.checked_array(values, name, complex_ok, FitError)


def _positive(value, name):
    value = float(_values(value, name, complex_ok=False).reshape(-1)[0])
    if not value > 0:
        raise FitError(f"{name} must be positive, got {value}")
    return value


# linear fits against the codes

def linear(rows, values, name="fit"):
    """Least-squares coefficients of values against the regressor rows, and the largest residual."""
    rows = _values(rows, f"{name} regressors", complex_ok=False)
    values = _values(values, f"{name} values")
    if rows.ndim != 2 or rows.shape[0] != values.shape[0]:
        raise FitError(f"{name} has {values.shape[0]} values for regressors of shape {rows.shape}")
    if rows.shape[0] < rows.shape[1]:
        raise FitError(f"{name} needs at least {rows.shape[1]} points, got {rows.shape[0]}")
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise FitError(f"{name} regressors are degenerate")
    coefficients, *_ = np.linalg.lstsq(rows.astype(complex), values, rcond=None)
    residual = values - rows @ coefficients
    return coefficients, float(np.max(np.abs(residual)))


def pi_branches(y):
    """Branch admittances of the pi network of a reciprocal three-port: series (0, 1), (0, 2), (1, 2)
    and the shunts at each port."""
    y = _values(y, "three-port Y matrix")
    if y.shape != (3, 3):
        raise FitError(f"three-port Y matrix has shape {y.shape}")
    mutual = 0.5 * (y + y.T)
    return {
        "01": -mutual[0, 1],
        "02": -mutual[0, 2],
        "12": -mutual[1, 2],
        "0": mutual[0].sum(),
        "1": mutual[1].sum(),
        "2": mutual[2].sum(),
    }


def bridge(samples, frequency):
    """Model parameters of the bridge from its Y matrices {(n1, n2): Y} (ports tx, ant, bal): each bank
    as a fixed part and one step for each of its four bits, the shunts linear in both codes."""
    omega = 2 * math.pi * _positive(frequency, "frequency")
    if not samples or len(samples) < 5:
        raise FitError("bridge fit needs Y matrices at five or more code pairs")
    codes = sorted(samples)
    branches = {code: pi_branches(samples[code]) for code in codes}
    n1 = np.array([code[0] for code in codes], dtype=float)
    n2 = np.array([code[1] for code in codes], dtype=float)
    ones = np.ones_like(n1)
    parameters, residuals = {}, {}

    def put(prefix, names, coefficients):
        for name, value in zip(names, coefficients):
            parameters[f"c{prefix}{name}"] = value.imag / omega
            parameters[f"g{prefix}{name}"] = value.real

    for bank, key, own in (("1", "01", n1), ("2", "02", n2)):
        values = [branches[code][key] for code in codes]
        rows = np.column_stack([ones] + [np.floor(own / 2 ** bit) % 2 for bit in range(4)])
        coefficients, residuals[f"c{bank}"] = linear(rows, values, f"C{bank} bank")
        put(bank, ("_fixed", "_bit0", "_bit1", "_bit2", "_bit3"), coefficients)
    for node, key in (("tx", "0"), ("ant", "1"), ("bal", "2")):
        values = [branches[code][key] for code in codes]
        coefficients, residuals[node] = linear(np.column_stack([ones, n1, n2]), values, f"{node} shunt")
        put(node, ("_fixed", "_n1", "_n2"), coefficients)
    coupling = np.mean([branches[code]["12"] for code in codes])
    parameters["c_ant_bal"] = coupling.imag / omega
    parameters["g_ant_bal"] = coupling.real
    residuals["ant_bal"] = float(max(abs(branches[code]["12"] - coupling) for code in codes))
    return parameters, residuals


def balance_network(samples, frequency):
    """G and C of the bank node against the R and C codes from admittances {(r, c): y}."""
    omega = 2 * math.pi * _positive(frequency, "frequency")
    if not samples:
        raise FitError("balance network fit has no admittances")
    codes = sorted(samples)
    rows = np.array([[1.0, r, c] for r, c in codes])
    coefficients, residual = linear(rows, [samples[code] for code in codes], "balance network")
    parameters = {}
    for name, value in zip(("_fixed", "_r", "_c"), coefficients):
        parameters[f"gbank{name}"] = value.real
        parameters[f"cbank{name}"] = value.imag / omega
    return parameters, residual


# one-ports over two frequencies

def series_rlc(frequencies, impedances):
    """R, L and C of a series resonator through two impedances (R is their mean resistance)."""
    f = _values(frequencies, "frequencies", complex_ok=False)
    z = _values(impedances, "impedances")
    if f.shape != (2,) or z.shape != (2,) or f[0] == f[1]:
        raise FitError("series RLC needs two impedances at two frequencies")
    omega = 2 * np.pi * f
    # X = omega L - 1/(omega C), linear in L and 1/C
    inductance, elastance = np.linalg.solve(np.column_stack([omega, -1 / omega]), z.imag)
    if not (inductance > 0 and elastance > 0):
        raise FitError(f"impedances {z} are not a series resonator (L {inductance:.4g} H, 1/C {elastance:.4g})")
    return float(np.mean(z.real)), float(inductance), float(1 / elastance)


def parallel_glc(frequencies, admittances):
    """G, C and L of a parallel resonator through two admittances (G is their mean conductance)."""
    f = _values(frequencies, "frequencies", complex_ok=False)
    y = _values(admittances, "admittances")
    if f.shape != (2,) or y.shape != (2,) or f[0] == f[1]:
        raise FitError("parallel GLC needs two admittances at two frequencies")
    omega = 2 * np.pi * f
    capacitance, reluctance = np.linalg.solve(np.column_stack([omega, -1 / omega]), y.imag)
    if not (capacitance > 0 and reluctance > 0):
        raise FitError(f"admittances {y} are not a parallel resonator (C {capacitance:.4g} F, 1/L {reluctance:.4g})")
    return float(np.mean(y.real)), float(capacitance), float(1 / reluctance)


# third order

def cubic(amplitudes, admittances, frequency):
    """Cubic current and charge coefficients (A/V^3, C/V^3) of an element whose fundamental admittance
    at peak amplitude A is Y0 + 3/4 (g3 + j omega c3) A^2."""
    omega = 2 * math.pi * _positive(frequency, "frequency")
    a = _values(amplitudes, "amplitudes", complex_ok=False)
    y = _values(admittances, "admittances")
    if a.ndim != 1 or a.shape != y.shape:
        raise FitError("amplitudes and admittances differ in shape")
    if np.any(a <= 0):
        raise FitError("amplitudes must be positive")
    if np.unique(a).size < 2:
        raise FitError("a cubic fit needs two or more amplitudes")
    (rest, slope), residual = linear(np.column_stack([np.ones_like(a), a * a]), y, "cubic")
    term = slope / 0.75
    return {"g3": float(term.real), "c3": float(term.imag / omega), "y0": complex(rest), "residual": residual}


# detector

def logistic_curve(x, low, high, centre, width):
    return low + (high - low) / (1 + np.exp(-(x - centre) / width))


def logistic(x, y, centre):
    """Low and high limits, centre and width of a logistic through y - y(centre) against x - centre,
    and the largest residual."""
    x = _values(x, "detector input", complex_ok=False)
    y = _values(y, "detector output", complex_ok=False)
    if x.ndim != 1 or x.shape != y.shape:
        raise FitError("detector curve shapes differ")
    if x.size < 8:
        raise FitError(f"detector logistic needs 8 or more points, got {x.size}")
    order = np.argsort(x)
    offset = x[order] - float(centre)
    level = y[order] - np.interp(0.0, offset, y[order])
    low, high = float(level[0]), float(level[-1])
    if abs(high - low) < 1e-9:
        raise FitError("detector curve is flat")
    middle = 0.5 * (low + high)
    crossing = int(np.argmin(np.abs(level - middle)))
    slope = np.gradient(level, offset)[crossing]
    width = abs((high - low) / (4 * slope)) if slope != 0 else np.ptp(offset) / 8
    start = (low, high, float(offset[crossing]), width)
    try:
        values, _ = curve_fit(logistic_curve, offset, level, p0=start, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"detector logistic did not converge: {error}") from None
    if not values[3] > 0 or not np.all(np.isfinite(values)):
        raise FitError(f"detector logistic came out with width {values[3]}")
    residual = float(np.max(np.abs(logistic_curve(offset, *values) - level)))
    return {"low": float(values[0]), "high": float(values[1]), "centre": float(values[2]), "width": float(values[3])}, residual


def logistic_mean(parameters, amplitude, points=512):
    """Mean change of the logistic over a sine of the given amplitude about zero."""
    phase = 2 * np.pi * (np.arange(points) + 0.5) / points
    curve = [parameters[name] for name in ("low", "high", "centre", "width")]
    return float(np.mean(logistic_curve(amplitude * np.sin(phase), *curve)) - logistic_curve(0.0, *curve))


def single_pole(frequencies, gains):
    """Time constant of a first-order low pass through the gain at a low and a higher frequency."""
    f = _values(frequencies, "frequencies", complex_ok=False)
    h = np.abs(_values(gains, "gains"))
    if f.shape != (2,) or h.shape != (2,) or not 0 < f[0] < f[1]:
        raise FitError("single pole needs gains at a low and a higher frequency")
    ratio = h[0] / h[1]
    if not ratio > 1:
        raise FitError(f"gain does not fall with frequency ({h[0]:.4g} then {h[1]:.4g})")
    # |H0/H|^2 = (1 + (w1 tau)^2) / (1 + (w0 tau)^2)
    omega = 2 * np.pi * f
    square = ratio * ratio
    denominator = omega[1] ** 2 - square * omega[0] ** 2
    if not denominator > 0:
        raise FitError("gains fall faster than one pole allows")
    return float(math.sqrt((square - 1) / denominator))


# spectra of uniform transient records

def tone(time, signal, frequency):
    """Complex peak amplitude at one frequency over a uniform record of whole cycles."""
    time = _values(time, "time", complex_ok=False)
    signal = _values(signal, "signal", complex_ok=False)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 8:
        raise FitError("record time and signal differ in shape or are short")
    frequency = _positive(frequency, "frequency")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise FitError("record is not uniformly sampled")

    # the printed times carry nine digits, so the grid is rebuilt from the mean step
    step = (time[-1] - time[0]) / (time.size - 1)
    grid = time[0] + step * np.arange(time.size)
    cycles = frequency * step * time.size
    if abs(cycles - round(cycles)) > 1e-4:
        raise FitError(f"record holds {cycles:.6f} cycles of {frequency:.6g} Hz, not a whole number")
    return complex(2 * np.mean(signal * np.exp(-2j * np.pi * frequency * grid)))


def two_tone(time, signal, low, high):
    """Tone and third-order product amplitudes of a two-tone record."""
    spacing = high - low
    if not spacing > 0:
        raise FitError("two-tone frequencies must rise")
    lines = {
        "low": low,
        "high": high,
        "im3_low": low - spacing,
        "im3_high": high + spacing,
    }
    return {name: abs(tone(time, signal, frequency)) for name, frequency in lines.items()}


def dbm(amplitude, resistance=50.0):
    amplitude = float(np.abs(_values(amplitude, "amplitude")).reshape(-1)[0])
    if not amplitude > 0:
        raise FitError("a zero amplitude has no power")
    return 10 * math.log10(amplitude * amplitude / (2 * _positive(resistance, "resistance")) / 1e-3)


def iip3(input_dbm, tones):
    """Input third-order intercept from the input power of each tone and the output lines, taken on the
    stronger of the two third-order products."""
    for name in ("low", "high", "im3_low", "im3_high"):
        if name not in tones:
            raise FitError(f"two-tone lines lack {name}")
    fundamental = 0.5 * (20 * math.log10(tones["low"]) + 20 * math.log10(tones["high"]))
    product = max(20 * math.log10(tones["im3_low"]), 20 * math.log10(tones["im3_high"]))
    return float(input_dbm) + 0.5 * (fundamental - product)


def product_slope(input_dbm, products):
    """dB of third-order product per dB of input between two or more input levels."""
    levels = _values(input_dbm, "input levels", complex_ok=False)
    lines = _values(products, "product amplitudes", complex_ok=False)
    if levels.shape != lines.shape or levels.size < 2 or np.ptp(levels) == 0:
        raise FitError("product slope needs products at two or more input levels")
    if np.any(lines <= 0):
        raise FitError("a product line is zero")
    return float(np.polyfit(levels, 20 * np.log10(lines), 1)[0])
