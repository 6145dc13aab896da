import math

import numpy as np
from scipy.optimize import curve_fit

from model.mixer import LO


def _checked(x, y, points):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < points:
        raise ValueError(f"fit needs at least {points} matching points, got {x.size} and {y.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("fit input holds a non-finite value")
    return x, y


def _least_squares(function, x, y, start):
    try:
        values, _ = curve_fit(function, x, y, p0=start, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise ValueError(f"fit did not converge: {error}") from None
    if not np.all(np.isfinite(values)):
        raise ValueError("fit gave a non-finite parameter")
    return values


def transconductor(v, i, span):
    """c0 to c3 of a cubic through the sweep within |v| <= span, and the rms misfit over c1 span."""
    v, i = _checked(v, i, 8)
    inside = np.abs(v) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"fewer than 8 sweep points within {span} V")
    coefficients = np.polynomial.polynomial.polyfit(v[inside], i[inside], 3)
    c0, c1, c2, c3 = coefficients
    if c1 == 0:
        raise ValueError("the sweep shows no transconductance")
    misfit = np.sqrt(np.mean((np.polynomial.polynomial.polyval(v[inside], coefficients) - i[inside]) ** 2))
    return c0, c1, c2, c3, misfit / abs(c1 * span)


def if_compression(i, v):
    """k of v = v1 + k v1^3 (v1 = r1 i) from a cubic through a sweep of the IF voltage against a differential current."""
    i, v = _checked(i, v, 8)
    coefficients = np.polynomial.polynomial.polyfit(i, v, 3)
    _, r1, _, r3 = coefficients
    if r1 <= 0:
        raise ValueError("the IF sweep shows no positive resistance")
    misfit = np.sqrt(np.mean((np.polynomial.polynomial.polyval(i, coefficients) - v) ** 2))
    return r3 / r1**3, misfit / (r1 * np.max(np.abs(i)))


def switch_slope(x, i):
    """Full current and slope of i = I0 tanh(x / Vs) through a steering sweep, with the rms misfit over I0."""
    x, i = _checked(x, i, 6)
    full = i[np.argmax(np.abs(x))] * np.sign(x[np.argmax(np.abs(x))])
    if full == 0:
        raise ValueError("the steering sweep carries no current")
    full, slope = _least_squares(lambda x, full, slope: full * np.tanh(x / slope), x, i, [full, 0.2])
    misfit = np.sqrt(np.mean((full * np.tanh(x / slope) - i) ** 2))
    return full, abs(slope), misfit / abs(full)


def crossing_load(x, conductance):
    """G_L, G_X and V_X of G = G_L + G_X sech^2(x / V_X) through a sweep of the IF conductance."""
    x, conductance = _checked(x, conductance, 6)
    edge = conductance[np.argmax(np.abs(x))]
    peak = conductance[np.argmin(np.abs(x))] - edge
    model = lambda x, held, extra, width: held + extra / np.cosh(x / width) ** 2
    held, extra, width = _least_squares(model, x, conductance, [edge, peak, 0.1])
    misfit = np.sqrt(np.mean((model(x, held, extra, width) - conductance) ** 2))
    return held, extra, abs(width), misfit / abs(held)


def if_capacitance(frequency, impedance, highest):
    """Differential capacitance C of 1/Z = G + j w C, by least squares up to the highest frequency."""
    frequency, admittance = np.asarray(frequency, dtype=float), 1.0 / np.asarray(impedance, dtype=complex)
    inside = (frequency > 0) & (frequency <= highest)
    if np.count_nonzero(inside) < 3 or not np.all(np.isfinite(admittance)):
        raise ValueError("IF impedance needs at least 3 finite points below the fit limit")
    omega = 2 * math.pi * frequency[inside]
    capacitance = np.sum(omega * admittance[inside].imag) / np.sum(omega**2)
    if capacitance <= 0:
        raise ValueError("IF admittance is not capacitive")
    return capacitance


def lo_waveform(t, x):
    """A and sigma of x = A tanh(sigma sin(w (t - t0))) / tanh(sigma) through whole LO periods, and the rms misfit over A."""
    t, x = _checked(t, x, 20)
    periods = (t[-1] - t[0]) * LO
    if periods < 1 - 1e-6:
        raise ValueError(f"LO record holds {periods:.3f} periods, at least one is needed")
    amplitude = 0.5 * (np.max(x) - np.min(x))
    crossing = t[np.argmax((x[:-1] < 0) & (x[1:] >= 0))]

    def model(t, amplitude, sigma, delay):
        return amplitude * np.tanh(sigma * np.sin(2 * math.pi * LO * (t - delay))) / np.tanh(sigma)

    amplitude, sigma, delay = _least_squares(model, t, x, [amplitude, 3.0, crossing])
    misfit = np.sqrt(np.mean((model(t, amplitude, sigma, delay) - x) ** 2))
    return abs(amplitude), abs(sigma), misfit / abs(amplitude)
