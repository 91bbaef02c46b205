"""Fits of the block curves to the parameters of model/lednam.va."""

from dataclasses import dataclass

import numpy as np

from .wave import DataError

# The Verilog-A spline has 16 coefficients on 13 even intervals over lo to hi.
COEFFICIENTS = 16
INTERVALS = COEFFICIENTS - 3


def kernel(t):
    """Uniform cubic B-spline, support -2 to 2."""
    a = np.abs(np.asarray(t, dtype=float))
    inner = (4 - 6 * a**2 + 3 * a**3) / 6
    outer = (2 - a) ** 3 / 6
    return np.where(a < 1, inner, np.where(a < 2, outer, 0.0))


def basis(x, lo, hi):
    """Basis functions at x, one column per coefficient, flat outside lo to hi."""
    if not hi > lo:
        raise DataError(f"spline range {lo:g} to {hi:g} is empty")
    u = (np.clip(np.asarray(x, dtype=float), lo, hi) - lo) * INTERVALS / (hi - lo)
    return np.stack([kernel(u - (k - 1)) for k in range(COEFFICIENTS)], axis=-1)


@dataclass(frozen=True)
class Spline:
    lo: float
    hi: float
    coefficients: tuple

    def __call__(self, x):
        return basis(x, self.lo, self.hi) @ np.asarray(self.coefficients)

    def derivative(self, x, step=1e-4):
        return (self(np.asarray(x) + step) - self(np.asarray(x) - step)) / (2 * step)

    def parameters(self, prefix):
        values = {f"{prefix}_lo": self.lo, f"{prefix}_hi": self.hi}
        values.update({f"{prefix}_{k}": c for k, c in enumerate(self.coefficients)})
        return values


def _finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise DataError(f"{name}: the curve holds a value that is not a number")


def fit_spline(x, y, lo, hi, name="curve"):
    """Least-squares spline through the points of x that lie in lo to hi."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape:
        raise DataError(f"{name}: {x.size} abscissae against {y.size} values")
    _finite(name, x, y)
    inside = (x >= lo) & (x <= hi)
    if inside.sum() < 4 * COEFFICIENTS:
        raise DataError(f"{name}: {inside.sum()} points in {lo:g} to {hi:g}, "
                        f"at least {4 * COEFFICIENTS} are needed")
    coefficients, *_ = np.linalg.lstsq(basis(x[inside], lo, hi), y[inside], rcond=None)
    return Spline(float(lo), float(hi), tuple(float(c) for c in coefficients))


@dataclass(frozen=True)
class Device:
    """ln(I + least) = base(s) + slope(s) * dv + curvature * dv**2, dv the drain against level."""

    base: Spline
    slope: Spline
    curvature: float
    level: float
    least: float

    def current(self, s, drain):
        dv = np.asarray(drain, dtype=float) - self.level
        log = self.base(s) + self.slope(s) * dv + self.curvature * dv**2
        return np.maximum(np.exp(log) - self.least, 0.0)

    def parameters(self, prefix):
        values = self.base.parameters(prefix)
        values.update(self.slope.parameters(prefix + "d"))
        values[f"{prefix}_d2"] = self.curvature
        return values


def fit_device(s, drain, current, lo, hi, level, least, name="device"):
    """Output-device current against the pair's state s and the drain voltage.

    The points are the sweeps of s at a few drain voltages, flattened. The
    fit is in ln(I + least), so the floor currents count as much as the peaks.
    """
    s = np.asarray(s, dtype=float)
    drain = np.asarray(drain, dtype=float)
    current = np.asarray(current, dtype=float)
    if not s.shape == drain.shape == current.shape:
        raise DataError(f"{name}: the sweep columns differ in length")
    _finite(name, s, drain, current)
    if np.any(current < -least):
        raise DataError(f"{name}: current below -{least:g} A, the device is read the wrong way round")
    levels = np.unique(np.round(drain, 9))
    if levels.size < 3:
        raise DataError(f"{name}: {levels.size} drain voltages, at least 3 are needed")
    inside = (s >= lo) & (s <= hi)
    dv = drain[inside] - level
    B = basis(s[inside], lo, hi)
    X = np.hstack([B, dv[:, None] * B, (dv**2)[:, None]])
    y = np.log(np.maximum(current[inside], 0.0) + least)
    coefficients, *_ = np.linalg.lstsq(X, y, rcond=None)
    base = Spline(float(lo), float(hi), tuple(float(c) for c in coefficients[:COEFFICIENTS]))
    slope = Spline(float(lo), float(hi), tuple(float(c) for c in coefficients[COEFFICIENTS:2 * COEFFICIENTS]))
    return Device(base, slope, float(coefficients[-1]), float(level), float(least))


def charge(s, capacitance):
    """Charge against s from samples of dQ/ds, zero at the first sample (trapezoids)."""
    s = np.asarray(s, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if s.shape != capacitance.shape or s.size < 2:
        raise DataError("charge: need matching samples of s and capacitance")
    _finite("charge", s, capacitance)
    if np.any(np.diff(s) <= 0):
        raise DataError("charge: s must rise from sample to sample")
    if np.any(capacitance <= 0):
        raise DataError("charge: a capacitance sample is not positive")
    steps = np.diff(s) * (capacitance[1:] + capacitance[:-1]) / 2
    return np.concatenate([[0.0], np.cumsum(steps)])


def slope_at(x, y, x0, span):
    """Least-squares slope of y against x over x0 +- span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    near = np.abs(x - x0) <= span
    if near.sum() < 3:
        raise DataError(f"fewer than 3 points within {span:g} of {x0:g}")
    return float(np.polyfit(x[near], y[near], 1)[0])


def model_card(name, values):
    """The .model line of lednam_amp, one parameter a continuation line."""
    lines = [f".model {name} lednam_amp"]
    for key in sorted(values):
        value = values[key]
        if not np.isfinite(value):
            raise DataError(f"model parameter {key} is not a number")
        lines.append(f"+ {key}={value:.10g}")
    return "\n".join(lines) + "\n"
