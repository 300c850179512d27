import math
from dataclasses import dataclass

import numpy as np

HARMONICS = 4
MIN_CYCLES = 16


class TrackingError(ValueError):
    pass


@dataclass
class Track:
    offset: float        # mean frequency of the ring less the model's, Hz
    amplitudes: dict     # harmonic of the input to the amplitude of the frequency error, Hz
    errors: dict         # the same errors as phasors
    gain_error: float    # error at the input frequency in phase with the model's swing, of the swing
    quadrature: float    # error a quarter period behind the swing, of the swing; a lag is positive
    swing: float         # model's frequency swing at the input frequency, Hz
    rest_rms: float      # phase error left after the fit, cycles
    rises: np.ndarray = None
    residual: np.ndarray = None   # that phase error at each rising edge


def harmonic_fit(time, values, freq_in, orders, linear):
    """Least-squares fit to a constant, optionally a slope, and sines and cosines of the
    harmonics of freq_in. Returns the slope, the phasor of each harmonic and the residual."""
    centre = 0.5 * (time[0] + time[-1])
    columns = [np.ones_like(time)]
    if linear:
        columns.append(time - centre)
    for order in range(1, orders + 1):
        angle = 2 * np.pi * order * freq_in * time
        columns += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(columns)
    coeff, *_ = np.linalg.lstsq(basis, values, rcond=None)
    first = 2 if linear else 1
    phasors = {order: coeff[first + 2 * order - 1] - 1j * coeff[first + 2 * order - 2]
               for order in range(1, orders + 1)}
    return (coeff[1] if linear else 0.0), phasors, values - basis @ coeff


def phase_error(rises, time, model_freq, freq_in, orders=HARMONICS):
    """A ring's phase, one cycle a rising edge of one phase, against the phase that the model's
    frequency on the time grid accumulates from the first edge.

    The frequency error is the slope of the difference in cycles. Its harmonics are phasors
    of waveforms Re(F exp(j 2 pi k f t)), the model's swing is one of these, and the gain error
    is the part of the first harmonic's error that lies along that swing.
    """
    rises = np.asarray(rises, dtype=float)
    time = np.asarray(time, dtype=float)
    model_freq = np.asarray(model_freq, dtype=float)
    if time.shape != model_freq.shape or time.ndim != 1:
        raise TrackingError("the model's frequency must have one value a time point")
    if len(rises) < MIN_CYCLES + 1:
        raise TrackingError(f"{max(len(rises) - 1, 0)} cycles, at least {MIN_CYCLES} needed")
    if np.any(np.diff(rises) <= 0):
        raise TrackingError("the rising edges are not in time order")
    if rises[0] < time[0] or rises[-1] > time[-1]:
        raise TrackingError("the edges run outside the model's time grid")
    if not np.all(np.isfinite(model_freq)) or np.any(model_freq <= 0):
        raise TrackingError("the model's frequency is not positive everywhere")

    accumulated = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (model_freq[1:] + model_freq[:-1]))])
    model_phase = np.interp(rises, time, accumulated)
    difference = np.arange(len(rises)) - (model_phase - model_phase[0])

    offset, phasors, residual = harmonic_fit(rises, difference, freq_in, orders, linear=True)
    errors = {order: 2j * np.pi * order * freq_in * phasor for order, phasor in phasors.items()}

    inside = (time >= rises[0]) & (time <= rises[-1])
    _, swings, _ = harmonic_fit(time[inside], model_freq[inside], freq_in, 1, linear=False)
    swing = swings[1]
    if abs(swing) == 0:
        raise TrackingError("the model's frequency does not move at the input frequency")
    relative = errors[1] / swing
    return Track(float(offset), {order: float(abs(error)) for order, error in errors.items()},
                 {order: complex(error) for order, error in errors.items()},
                 float(relative.real), float(-relative.imag), float(abs(swing)),
                 float(math.sqrt(np.mean(residual ** 2))), rises, residual)


def coupling(rises, residual, other_rises, orders=14):
    """Amplitude in cycles of each harmonic of the other ring's phase, up to orders, in a ring's
    phase error, and the share of the error's variance that they hold together.

    A ring pulled by the other moves with the phase between them. The other ring's phase at
    each edge is interpolated between its own whole cycles, and edges outside them are left out.
    """
    rises = np.asarray(rises, dtype=float)
    residual = np.asarray(residual, dtype=float)
    other = np.asarray(other_rises, dtype=float)
    if rises.shape != residual.shape:
        raise TrackingError("one phase error is needed an edge")
    if len(other) < MIN_CYCLES + 1 or np.any(np.diff(other) <= 0):
        raise TrackingError("the other ring needs rising edges in time order")
    chosen = (rises >= other[0]) & (rises <= other[-1])
    if np.count_nonzero(chosen) < 4 * orders + 2:
        raise TrackingError("too few edges overlap the other ring's")
    angle = 2 * np.pi * np.interp(rises[chosen], other, np.arange(len(other)))
    columns = [np.ones(np.count_nonzero(chosen))]
    for order in range(1, orders + 1):
        columns += [np.sin(order * angle), np.cos(order * angle)]
    basis = np.column_stack(columns)
    values = residual[chosen]
    coeff, *_ = np.linalg.lstsq(basis, values, rcond=None)
    amplitudes = {order: float(math.hypot(coeff[2 * order - 1], coeff[2 * order]))
                  for order in range(1, orders + 1)}
    left = values - basis @ coeff
    total = np.var(values)
    share = float(1 - np.var(left) / total) if total > 0 else 0.0
    return amplitudes, share
