from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Line:
    slope: float
    intercept: float

    def __call__(self, x):
        return self.slope * np.asarray(x, dtype=float) + self.intercept


def _points(x, y, least=1):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError("x and y must be one-dimensional and of equal length")
    if len(x) < least:
        raise ValueError(f"{len(x)} points given, at least {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a point is not finite")
    return x, y


def fit_line(x, y):
    """Least-squares line through the points."""
    x, y = _points(x, y, least=2)
    if np.ptp(x) <= 1e-12 * np.max(np.abs(x)):
        raise ValueError("every point has the same x, so no line can be fitted")
    dx = x - x.mean()
    slope = np.sum(dx * (y - y.mean())) / np.sum(dx * dx)
    return Line(slope, y.mean() - slope * x.mean())


def signed_span(x, y):
    """y at the largest x less y at the smallest x."""
    x, y = _points(x, y, least=2)
    return y[np.argmax(x)] - y[np.argmin(x)]


def percent_of_span(value, span):
    if not (np.isfinite(span) and span != 0):
        raise ValueError(f"span is {span}, so no figure can be given in % of it")
    return 100.0 * np.asarray(value, dtype=float) / abs(span)


def deviation_pct(x, y, line, span):
    """Largest absolute deviation of the points from line, in % of abs(span)."""
    x, y = _points(x, y)
    return percent_of_span(np.max(np.abs(y - line(x))), span)


def nonlinearity_pct(x, y, span):
    """Largest absolute deviation from the points' own least-squares line."""
    return deviation_pct(x, y, fit_line(x, y), span)


def even_bow_pct(x, residual, span):
    """Largest absolute even part (r(x) + r(-x)) / 2 over the mirrored pairs.

    Every x must have its mirror -x among the points. A point at x = 0 is its own
    mirror, so its even part is its residual.
    """
    x, residual = _points(x, residual)
    tolerance = 1e-9 * np.max(np.abs(x))
    even = []
    for value, deviation in zip(x, residual):
        mirror = np.flatnonzero(np.abs(x + value) <= tolerance)
        if len(mirror) != 1:
            raise ValueError(f"x = {value:g} has {len(mirror)} mirror points, expected one")
        even.append((deviation + residual[mirror[0]]) / 2)
    return percent_of_span(np.max(np.abs(even)), span)


def value_at_zero(x, y):
    x, y = _points(x, y)
    tolerance = 1e-9 * np.max(np.abs(x))
    zero = np.flatnonzero(np.abs(x) <= tolerance)
    if len(zero) != 1:
        raise ValueError(f"{len(zero)} points at x = 0, expected one")
    return y[zero[0]]


def offset_pct(x, y, span):
    """y at x = 0, signed, in % of abs(span)."""
    return percent_of_span(value_at_zero(x, y), span)
