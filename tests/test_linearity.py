import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import linearity  # noqa: E402

X = np.round(0.03 * np.arange(-10, 11), 9)  # mean of X**2 is exactly 0.033


def test_line_of_known_points():
    line = linearity.fit_line(X, 2.5 - 40 * X)
    assert line.slope == pytest.approx(-40, rel=1e-12)
    assert line.intercept == pytest.approx(2.5, rel=1e-12)
    assert line(0.1) == pytest.approx(-1.5, rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_quadratic_bow(sign):
    y = 2 + sign * 40 * X + 4 * X**2
    span = linearity.signed_span(X, y)
    assert span == pytest.approx(sign * 24, rel=1e-12)

    # residual is 4 (x^2 - 0.033), largest at the ends
    line = linearity.fit_line(X, y)
    assert linearity.nonlinearity_pct(X, y, span) == pytest.approx(0.95, rel=1e-9)
    assert linearity.even_bow_pct(X, y - line(X), span) == pytest.approx(0.95, rel=1e-9)
    assert linearity.offset_pct(X, y, span) == pytest.approx(100 * 2 / 24, rel=1e-12)


def test_cubic_bow_has_no_even_part():
    y = 40 * X + 10 * X**3
    line = linearity.fit_line(X, y)
    slope = 40 + 10 * np.sum(X**4) / np.sum(X**2)
    residual = y - slope * X
    span = linearity.signed_span(X, y)
    assert line.slope == pytest.approx(slope, rel=1e-12)
    assert linearity.nonlinearity_pct(X, y, span) \
        == pytest.approx(100 * np.max(np.abs(residual)) / span, rel=1e-9)
    assert linearity.even_bow_pct(X, y - line(X), span) == pytest.approx(0, abs=1e-12)


def test_negative_offset_keeps_its_sign():
    y = -0.01 + 40 * X
    assert linearity.offset_pct(X, y, 24) == pytest.approx(-100 * 0.01 / 24, rel=1e-12)
    assert linearity.offset_pct(X, y, -24) == pytest.approx(-100 * 0.01 / 24, rel=1e-12)


def test_span_follows_x_not_order():
    order = np.random.default_rng(3).permutation(len(X))
    assert linearity.signed_span(X[order], (5 * X)[order]) == pytest.approx(3, rel=1e-12)


# Two bumps of unequal size and opposite sign, swapped in size and place, so the
# worst is taken by magnitude whatever its sign and position.
@pytest.mark.parametrize("first, second", [(0.3, -0.1), (-0.3, 0.1), (0.1, -0.3), (-0.1, 0.3)])
def test_nonlinearity_picks_largest_deviation(first, second):
    y = 40 * X.copy()
    y[3] += first
    y[16] += second
    slope, intercept = np.polyfit(X, y, 1)
    expected = 100 * np.max(np.abs(y - (slope * X + intercept))) / 24
    result = linearity.nonlinearity_pct(X, y, linearity.signed_span(X, y))
    assert result == pytest.approx(expected, rel=1e-9)
    assert result > 100 * 0.8 * max(abs(first), abs(second)) / 24


@pytest.mark.parametrize("outer, inner", [(1.0, -2.0), (-2.0, 1.0), (2.0, -1.0), (-1.0, 2.0)])
def test_even_bow_picks_largest_pair(outer, inner):
    residual = np.zeros(len(X))
    residual[[0, 20]] = outer
    residual[[3, 17]] = inner
    residual[[5, 15]] = [0.7, -0.7]  # odd, no even part
    expected = max(abs(outer), abs(inner))
    assert linearity.even_bow_pct(X, residual, 100) == pytest.approx(expected, rel=1e-12)


def test_even_bow_of_one_sided_residual():
    residual = np.zeros(len(X))
    residual[2] = 3.0
    assert linearity.even_bow_pct(X, residual, 100) == pytest.approx(1.5, rel=1e-12)
    residual[10] = -2.0
    assert linearity.even_bow_pct(X, residual, 100) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("errors", [[0.2, -0.5, 0.1], [-0.2, 0.5, -0.1], [0.5, 0.1, -0.2]])
def test_deviation_from_given_line(errors):
    line = linearity.Line(40.0, 0.0)
    x = np.array([-0.002, 0.0005, 0.01])
    y = line(x) + np.array(errors)
    assert linearity.deviation_pct(x, y, line, -25) == pytest.approx(2.0, rel=1e-12)


# FAULTS

@pytest.mark.parametrize("x, y", [([0.1], [1.0]), ([0.1, 0.1, 0.1], [1, 2, 3]),
                                  ([0, 0.1, 0.2], [0, np.nan, 2]), ([0, 0.1], [0, 1, 2])])
def test_bad_points_raise(x, y):
    with pytest.raises(ValueError):
        linearity.fit_line(x, y)


@pytest.mark.parametrize("span", [0.0, np.nan, np.inf])
def test_unusable_span_raises(span):
    with pytest.raises(ValueError):
        linearity.nonlinearity_pct(X, 40 * X, span)


def test_unpaired_point_raises():
    x = np.array([-0.3, -0.1, 0.0, 0.1, 0.2])
    with pytest.raises(ValueError):
        linearity.even_bow_pct(x, np.zeros(5), 10)


def test_missing_zero_raises():
    x = np.array([-0.3, -0.1, 0.1, 0.3])
    with pytest.raises(ValueError):
        linearity.offset_pct(x, 40 * x, 24)
