import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import periods  # noqa: E402

VDD = 1.8
RAMP = 0.2e-9


def square(rises, falls, stop, vdd=VDD, step=37e-12, seed=1):
    """Trapezoid wave with 50 % crossings exactly at the given edges, on a jittered grid."""
    edges = sorted([(time, 1.0) for time in rises] + [(time, 0.0) for time in falls])
    first = 0.0 if edges[0][1] == 1.0 else 1.0
    corner_times, corner_levels = [0.0], [first]
    for time, level in edges:
        corner_times += [time - RAMP / 2, time + RAMP / 2]
        corner_levels += [1.0 - level, level]
    corner_times.append(stop)
    corner_levels.append(corner_levels[-1])

    count = int(stop / step)
    jitter = np.random.default_rng(seed).uniform(-0.4, 0.4, count + 1) * step
    time = np.clip(np.arange(count + 1) * step + jitter, 0.0, stop)
    time[0], time[-1] = 0.0, stop
    return time, vdd * np.interp(time, corner_times, corner_levels)


def periodic(freq, duty, stop, delay=3.3e-9):
    rises = delay + np.arange(int((stop - delay) * freq) - 1) / freq
    return rises, rises + duty / freq


# FREQUENCY AND EDGES

@pytest.mark.parametrize("freq", [37.3e6, 12.1e6])
@pytest.mark.parametrize("duty", [0.25, 0.5, 0.7])
def test_frequency_of_known_wave(freq, duty):
    rises, falls = periodic(freq, duty, 600e-9)
    time, wave = square(rises, falls, 600e-9)
    fitted = periods.fit_frequency(periods.crossings(time, wave, VDD / 2, 0.2 * VDD),
                                   100e-9, 500e-9)
    assert fitted == pytest.approx(freq, rel=1e-6)


def test_crossings_fall_on_the_right_edges():
    rises, falls = periodic(25e6, 0.3, 300e-9)
    time, wave = square(rises, falls, 300e-9)
    rise, fall = periods.edges(time, wave, VDD / 2, 0.2 * VDD)
    np.testing.assert_allclose(rise, rises, rtol=0, atol=1e-15)
    np.testing.assert_allclose(fall, falls, rtol=0, atol=1e-15)


def test_fit_uses_only_the_window():
    slow = 5e-9 + np.arange(5) / 25e6
    fast = 205e-9 + np.arange(12) / 40e6
    rises = np.concatenate([slow, fast])
    assert periods.fit_frequency(rises, 200e-9, 600e-9) == pytest.approx(40e6, rel=1e-12)
    assert periods.fit_frequency(rises, 0, 200e-9) == pytest.approx(25e6, rel=1e-12)


def test_least_squares_averages_edge_error():
    rises = 1e-9 + np.arange(11) / 20e6
    rises[-1] += 50e-12
    fitted = periods.fit_frequency(rises, 0, 1e-6)
    end_to_end = 10 / (rises[-1] - rises[0])
    assert abs(fitted / 20e6 - 1) < abs(end_to_end / 20e6 - 1) / 2


@pytest.mark.parametrize("count, minimum", [(3, 3), (2, 2)])
def test_fewest_periods_accepted(count, minimum):
    rises = 10e-9 + np.arange(count + 1) * 50e-9
    assert periods.fit_frequency(rises, 0, 1e-6, minimum) == pytest.approx(20e6, rel=1e-12)


@pytest.mark.parametrize("count, minimum", [(2, 3), (1, 2), (0, 2)])
def test_too_few_periods_raise(count, minimum):
    rises = 10e-9 + np.arange(count + 1) * 50e-9
    with pytest.raises(periods.TooFewPeriods):
        periods.fit_frequency(rises, 0, 1e-6, minimum)


# Four periods at 20 MHz, then four at 25 MHz; with an odd count the middle period is left out.
@pytest.mark.parametrize("count, early, late", [(8, 20e6, 25e6), (9, 20e6, 25e6), (2, 20e6, 20e6)])
def test_half_fits(count, early, late):
    rises = 10e-9 + np.concatenate([np.arange(5) * 50e-9, 200e-9 + np.arange(1, 6) * 40e-9])
    if count == 9:
        rises = np.concatenate([[rises[0] - 50e-9], rises])
    rises = rises[:count + 1]
    found = periods.half_fits(rises, 0, 1e-6)
    assert found == pytest.approx((early, late), rel=1e-12)


def test_half_fits_need_two_periods():
    with pytest.raises(periods.TooFewPeriods, match="at least 2"):
        periods.half_fits(10e-9 + np.arange(2) * 50e-9, 0, 1e-6)


def test_no_edges_raise():
    with pytest.raises(periods.TooFewPeriods):
        periods.fit_frequency(np.array([]), 0, 1e-6)


# HYSTERESIS

def test_ripple_inside_band_is_one_edge():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8]) * 1e-9
    wave = np.array([0, 0, 0.95, 0.85, 1.0, 1.8, 1.8, 0.8, 0])
    rise, fall = periods.edges(time, wave, 0.9, 0.36)
    assert rise == pytest.approx([(3 + 1 / 3) * 1e-9], abs=1e-18)
    assert fall == pytest.approx([6.9e-9], abs=1e-18)


def test_glitch_that_stays_in_band_is_no_edge():
    time = np.arange(7) * 1e-9
    wave = np.array([0, 0, 1.05, 0.2, 0, 0, 0])
    assert len(periods.crossings(time, wave, 0.9, 0.36)) == 0
    assert len(periods.crossings(time, wave, 0.9, 0.0)) == 1


def test_start_inside_band_is_no_edge():
    time = np.arange(4) * 1e-9
    wave = np.array([0.9, 1.8, 0.0, 1.8])
    assert periods.crossings(time, wave, 0.9, 0.36) == pytest.approx([2.5e-9], abs=1e-18)


# PULSES

def test_pulse_widths_of_known_wave():
    freq, duty = 30e6, 0.3
    rises, falls = periodic(freq, duty, 500e-9)
    time, wave = square(rises, falls, 500e-9)
    rise, fall = periods.edges(time, wave, VDD / 2, 0.2 * VDD)
    high, low = periods.pulse_widths(rise, fall, 100e-9, 400e-9)
    np.testing.assert_allclose(high, duty / freq, rtol=1e-9)
    np.testing.assert_allclose(low, (1 - duty) / freq, rtol=1e-9)

    rise, fall = periods.edges(time, VDD - wave, VDD / 2, 0.2 * VDD)
    high, low = periods.pulse_widths(rise, fall, 100e-9, 400e-9)
    np.testing.assert_allclose(high, (1 - duty) / freq, rtol=1e-9)
    np.testing.assert_allclose(low, duty / freq, rtol=1e-9)


def test_partial_pulses_at_window_ends_are_left_out():
    rises = np.array([10, 50, 90]) * 1e-9
    falls = np.array([30, 70, 110]) * 1e-9
    high, low = periods.pulse_widths(rises, falls, 40e-9, 100e-9)
    assert high == pytest.approx([20e-9], abs=1e-18)
    assert low == pytest.approx([20e-9], abs=1e-18)


# A short pulse early and a short pulse late, of each level, so that a minimum
# taken over the wrong edges or in the wrong order shows.
@pytest.mark.parametrize("rises, falls, shortest", [
    ([10, 50, 90], [15, 70, 110], (5, 20)),    # short high first
    ([10, 50, 90], [30, 70, 94], (4, 20)),     # short high last
    ([10, 33, 90], [30, 70, 110], (20, 3)),    # short low first
    ([10, 50, 88], [30, 70, 110], (20, 18)),   # short low last
])
def test_shortest_pulses_in_both_orders(rises, falls, shortest):
    high, low = periods.shortest_pulses(np.array(rises) * 1e-9, np.array(falls) * 1e-9,
                                        0, 200e-9)
    assert (high, low) == pytest.approx((shortest[0] * 1e-9, shortest[1] * 1e-9), abs=1e-18)


def test_no_whole_pulse_raises():
    with pytest.raises(periods.MeasureError):
        periods.shortest_pulses(np.array([10e-9]), np.array([30e-9]), 0, 100e-9)


def test_edges_that_do_not_alternate_raise():
    with pytest.raises(periods.MeasureError):
        periods.pulse_widths(np.array([10e-9, 20e-9]), np.array([30e-9]), 0, 100e-9)


def test_window_min_and_empty_window():
    time = np.arange(10) * 1e-9
    wave = np.array([0.1, 0.5, 0.4, 0.45, 0.6, 0.3, 0.5, 0.2, 0.5, 0.5])
    assert periods.window_min(time, wave, 1e-9, 4e-9) == pytest.approx(0.4)
    assert periods.window_min(time, wave, 4e-9, 8e-9) == pytest.approx(0.2)
    with pytest.raises(periods.MeasureError):
        periods.window_min(time, wave, 20e-9, 30e-9)


def test_waveform_not_finite_raises():
    with pytest.raises(periods.MeasureError):
        periods.crossings([0, 1, 2], [0, np.nan, 1], 0.5, 0.1)


# RAW FILES

@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    time = np.linspace(0, 1e-6, 501)
    vectors = {"v(ra1)": np.sin(time * 3e7), "v(pb7)": 0.3 + time * 1e6, "i(vdd)": -time}
    path = tmp_path / "x.raw"
    periods.write_raw(path, time, vectors, binary=binary)
    plot = periods.read_raw(path)
    assert plot.names == ["time", "v(ra1)", "v(pb7)", "i(vdd)"]
    np.testing.assert_allclose(plot.time, time, rtol=1e-14)
    for name, values in vectors.items():
        np.testing.assert_allclose(plot.vector(name.upper()), values, rtol=1e-14, atol=1e-300)


def pulse_source(time):
    corners = [0, 10, 12, 32, 34, 60, 62, 82, 84, 100]
    levels = [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0]
    return np.interp(time, np.array(corners) * 1e-9, levels)


# Written by ngspice 45 from the decks rc_reference.sp (write, binary and ascii) and rc_batch.sp
# (-r in batch mode) in tests/cases.
@pytest.mark.parametrize("name", ["ngspice_rc_binary.raw", "ngspice_rc_ascii.raw",
                                  "ngspice_rc_batch.raw"])
def test_real_ngspice_file(raw_cases, name):
    plot = periods.read_raw(raw_cases / name)
    assert plot.names == ["time", "v(a)", "v(b)"]
    assert plot.plotname == "Transient Analysis"
    assert plot.data.shape == (233, 3)
    assert plot.time[0] == 0 and plot.time[-1] == pytest.approx(100e-9, rel=1e-12)
    np.testing.assert_allclose(plot.vector("v(a)"), pulse_source(plot.time), atol=1e-12)

    rise, fall = periods.edges(plot.time, plot.vector("v(a)"), 0.9, 0.36)
    np.testing.assert_allclose(rise, [11e-9, 61e-9], rtol=1e-9)
    np.testing.assert_allclose(fall, [33e-9, 83e-9], rtol=1e-9)
    assert periods.fit_frequency(rise, 0, 100e-9, 1) == pytest.approx(20e6, rel=1e-9)

    # RC of 5 ns after a 2 ns ramp, at the end of the first pulse
    tau = 5e-9
    after_ramp = 0.9e9 * (2e-9 - tau * (1 - np.exp(-2e-9 / tau)))
    expected = 1.8 - (1.8 - after_ramp) * np.exp(-20e-9 / tau)
    charged = plot.vector("v(b)")[np.searchsorted(plot.time, 32e-9)]
    assert charged == pytest.approx(expected, rel=1e-3)


def test_real_binary_and_ascii_agree(raw_cases):
    binary = periods.read_raw(raw_cases / "ngspice_rc_binary.raw").data
    ascii_ = periods.read_raw(raw_cases / "ngspice_rc_ascii.raw").data
    np.testing.assert_allclose(ascii_, binary, rtol=1e-14, atol=1e-20)


@pytest.mark.parametrize("name", ["truncated_binary.raw", "truncated_ascii.raw",
                                  "garbled_header.raw"])
def test_damaged_file_raises(raw_cases, name):
    with pytest.raises(periods.RawFileError):
        periods.read_raw(raw_cases / name)


def test_missing_file_raises(tmp_path):
    with pytest.raises(periods.RawFileError):
        periods.read_raw(tmp_path / "absent.raw")


def test_empty_file_raises(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(periods.RawFileError):
        periods.read_raw(tmp_path / "empty.raw")


def test_missing_vector_raises(tmp_path):
    periods.write_raw(tmp_path / "x.raw", [0, 1e-9], {"v(a)": [0, 1]})
    with pytest.raises(periods.RawFileError):
        periods.read_raw(tmp_path / "x.raw").vector("v(b)")


@pytest.mark.parametrize("time, values", [([0, 2e-9, 1e-9], [0, 1, 2]),
                                          ([0, 1e-9, 2e-9], [0, np.nan, 2])])
def test_bad_data_raises(tmp_path, time, values):
    periods.write_raw(tmp_path / "x.raw", time, {"v(a)": values})
    with pytest.raises(periods.RawFileError):
        periods.read_raw(tmp_path / "x.raw")


def test_extra_bytes_after_ascii_values_raise(tmp_path):
    periods.write_raw(tmp_path / "x.raw", [0, 1e-9], {"v(a)": [0, 1]}, binary=False)
    with open(tmp_path / "x.raw", "ab") as stream:
        stream.write(b" 2\t2e-9\n")
    with pytest.raises(periods.RawFileError):
        periods.read_raw(tmp_path / "x.raw")


# CURRENTS

def decay(tau=100e-9, peak=-50e-6, start=1e-6, stop=3e-6, points=20001):
    time = np.linspace(0, stop, points)
    current = np.where(time < start, 0.0, peak * np.exp(-(time - start) / tau))
    return time, current


def test_charge_of_an_exponential_decay():
    time, current = decay()
    assert periods.charge(time, current, 1e-6, 3e-6) == pytest.approx(-50e-6 * 100e-9, rel=1e-3)
    assert periods.charge(time, current, 0.2e-6, 0.8e-6) == 0


def test_period_means_of_a_steady_current_and_a_ramp():
    time = np.linspace(0, 100e-9, 1001)
    stops, means = periods.period_means(time, np.full_like(time, 3e-9), 0, 10e-9)
    np.testing.assert_allclose(stops, np.arange(1, 11) * 10e-9)
    np.testing.assert_allclose(means, 3e-9, rtol=1e-9)
    stops, means = periods.period_means(time, time * 1e-3, 20e-9, 10e-9)
    np.testing.assert_allclose(means, (stops - 5e-9) * 1e-3, rtol=1e-9)


def test_time_within_a_bound_of_an_exponential_decay():
    time, current = decay()
    stops, means = periods.period_means(time, current, 1e-6, 10e-9)
    for bound in (5e-9, 50e-9):
        # the period whose mean first falls under the bound ends within one period of the
        # instant the decay crosses it
        crossing = 1e-6 + 100e-9 * np.log(50e-6 / bound)
        assert crossing <= periods.time_within(stops, means, bound) < crossing + 10e-9
    # the sign of the current does not matter
    assert periods.time_within(stops, -means, 5e-9) == periods.time_within(stops, means, 5e-9)
    # means already under the bound are within it from the first period's start
    assert periods.time_within(stops, means * 1e-6, 5e-9) == pytest.approx(1e-6)


def test_time_within_a_bound_that_is_never_met_fails():
    time, current = decay(tau=1e-6)
    stops, means = periods.period_means(time, current, 1e-6, 10e-9)
    with pytest.raises(periods.MeasureError, match="still"):
        periods.time_within(stops, means, 5e-9)
    with pytest.raises(periods.MeasureError, match="still"):
        periods.time_within(stops, np.where(stops > 2e-6, np.nan, 0.0), 5e-9)


@pytest.mark.parametrize("damage", ["nan", "backwards", "outside"])
def test_garbled_current_fails(damage):
    time, current = decay()
    start = 1e-6
    if damage == "nan":
        current[500] = np.nan
    elif damage == "backwards":
        time[500] = time[498]
    else:
        start = 4e-6
    with pytest.raises(periods.MeasureError):
        periods.charge(time, current, start, start + 1e-7)
