import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import tracking  # noqa: E402

F0 = 30e6
SWING = 4e6
F_IN = 5 * 100e6 / 4096
STOP = 4096 * 10e-9


def _grid():
    return np.arange(0.0, STOP + 0.05e-9, 0.05e-9)


def _frequency(time, swing=SWING, second=0.0, third=0.0, offset=0.0, delay=0.0):
    angle = 2 * np.pi * F_IN * (time - delay)
    return F0 + offset + swing * np.sin(angle) + second * np.cos(2 * angle) + third * np.sin(3 * angle)


def _rises(time, freq):
    """Times at which the accumulated phase of freq passes each whole cycle."""
    phase = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (freq[1:] + freq[:-1]))])
    cycles = np.arange(np.ceil(phase[0] + 0.25), np.floor(phase[-1]))
    return np.interp(cycles, phase, time)


def test_matching_model_leaves_no_error():
    time = _grid()
    freq = _frequency(time)
    track = tracking.phase_error(_rises(time, freq), time, freq, F_IN)
    assert abs(track.offset) < 50
    assert abs(track.gain_error) < 1e-4 and abs(track.quadrature) < 1e-4
    assert max(track.amplitudes.values()) < 200
    assert track.swing == pytest.approx(SWING, rel=1e-4)


def test_harmonics_and_offset_of_the_ring_are_found():
    time = _grid()
    ring = _frequency(time, second=20e3, third=-8e3, offset=15e3)
    track = tracking.phase_error(_rises(time, ring), time, _frequency(time), F_IN)
    assert track.offset == pytest.approx(15e3, abs=100)
    assert track.amplitudes[2] == pytest.approx(20e3, rel=0.01)
    assert track.amplitudes[3] == pytest.approx(8e3, rel=0.01)
    assert abs(track.gain_error) < 1e-4


def test_model_with_twice_the_swing_reads_half_gain():
    time = _grid()
    track = tracking.phase_error(_rises(time, _frequency(time)), time,
                                 _frequency(time, swing=2 * SWING), F_IN)
    assert track.gain_error == pytest.approx(-0.5, abs=1e-3)
    assert track.amplitudes[1] == pytest.approx(SWING, rel=1e-3)


def test_swapped_sign_reads_minus_two():
    time = _grid()
    track = tracking.phase_error(_rises(time, _frequency(time, swing=-SWING)), time,
                                 _frequency(time), F_IN)
    assert track.gain_error == pytest.approx(-2.0, abs=1e-3)


def test_late_ring_reads_a_positive_lag():
    time = _grid()
    delay = 50e-9
    track = tracking.phase_error(_rises(time, _frequency(time, delay=delay)), time,
                                 _frequency(time), F_IN)
    assert track.quadrature == pytest.approx(2 * np.pi * F_IN * delay, rel=0.01)


def test_short_or_unordered_edges_fail():
    time = _grid()
    freq = _frequency(time)
    rises = _rises(time, freq)
    with pytest.raises(tracking.TrackingError):
        tracking.phase_error(rises[:10], time, freq, F_IN)
    with pytest.raises(tracking.TrackingError):
        tracking.phase_error(rises[::-1], time, freq, F_IN)
    with pytest.raises(tracking.TrackingError):
        tracking.phase_error(rises, time, freq[:-1], F_IN)
    with pytest.raises(tracking.TrackingError):
        tracking.phase_error(rises + STOP, time, freq, F_IN)
    with pytest.raises(tracking.TrackingError):
        tracking.phase_error(rises, time, np.full_like(time, np.nan), F_IN)


def test_error_phasors_cancel_between_equal_rings():
    time = _grid()
    ring = _frequency(time, third=-8e3)
    first = tracking.phase_error(_rises(time, ring), time, _frequency(time), F_IN)
    second = tracking.phase_error(_rises(time, ring)[3:], time, _frequency(time), F_IN)
    assert abs(first.errors[3]) == pytest.approx(8e3, rel=0.01)
    assert abs(first.errors[3] - second.errors[3]) < 100


def test_coupling_finds_a_pull_by_the_other_ring():
    time = _grid()
    rises = _rises(time, _frequency(time))
    other = _rises(time, _frequency(time, swing=-SWING, offset=1e6))
    other_phase = np.interp(rises, other, np.arange(len(other)))
    pull = 0.002 * np.sin(2 * np.pi * other_phase + 0.4) + 0.0005 * np.cos(4 * np.pi * other_phase)
    amplitudes, share = tracking.coupling(rises, pull, other)
    assert amplitudes[1] == pytest.approx(0.002, rel=0.01)
    assert amplitudes[2] == pytest.approx(0.0005, rel=0.02)
    assert share > 0.99
    unrelated = 0.002 * np.sin(2 * np.pi * 7.3e5 * rises)
    amplitudes, share = tracking.coupling(rises, unrelated, other)
    assert amplitudes[1] < 2e-4 and share < 0.05


def test_coupling_needs_one_error_an_edge():
    time = _grid()
    rises = _rises(time, _frequency(time))
    with pytest.raises(tracking.TrackingError):
        tracking.coupling(rises, np.zeros(len(rises) - 1), rises)
