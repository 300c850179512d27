from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


class RawFileError(MeasureError):
    pass


class TooFewPeriods(MeasureError):
    pass


# RAW FILES

HEADER_KEYS = {
    "title", "date", "command", "plotname", "flags",
    "no. variables", "no. points", "dimensions", "option",
}
LINE_LIMIT = 4096  # longest header line accepted before the file is taken as garbled


@dataclass
class RawPlot:
    title: str
    plotname: str
    names: list       # lower case, as in the variable table
    kinds: list       # time, voltage, current
    data: np.ndarray  # one row a point, one column a variable

    @property
    def time(self):
        return self.data[:, 0]

    def vector(self, name):
        key = name.lower()
        if key not in self.names:
            raise RawFileError(f"vector {name} is missing from the raw file")
        return self.data[:, self.names.index(key)]


def _line(data, pos, path):
    end = data.find(b"\n", pos, pos + LINE_LIMIT)
    if end < 0:
        raise RawFileError(f"{path}: header ends without a line break at byte {pos}")
    return data[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _count(header, key, path):
    try:
        value = int(header[key])
    except KeyError:
        raise RawFileError(f"{path}: header has no '{key}' line") from None
    except ValueError:
        raise RawFileError(f"{path}: '{key}' is not a count: {header[key]!r}") from None
    if value < 1:
        raise RawFileError(f"{path}: '{key}' is {value}")
    return value


def _read_plot(data, pos, path):
    header = {}
    while True:
        line, pos = _line(data, pos, path)
        if line.strip() == "Variables:":
            break
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS:
            raise RawFileError(f"{path}: unexpected header line {line!r}")
        header[key] = value.strip()

    flags = header.get("flags", "").lower().split()
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data is not supported")
    if "real" not in flags or not set(flags) <= {"real", "padded"}:
        raise RawFileError(f"{path}: unsupported flags {header.get('flags')!r}")
    variables = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)

    names, kinds = [], []
    for index in range(variables):
        line, pos = _line(data, pos, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: bad variable line {line!r}")
        names.append(fields[1].lower())
        kinds.append(fields[2].lower())
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: a variable is listed twice")

    line, pos = _line(data, pos, path)
    section = line.strip()
    if section == "Binary:":
        size = variables * points * 8
        if len(data) - pos < size:
            raise RawFileError(
                f"{path}: truncated, {len(data) - pos} data bytes of {size} "
                f"({points} points of {variables} variables)")
        # ngspice writes native doubles, little-endian on every host we run
        values = np.frombuffer(data, "<f8", variables * points, pos).reshape(points, variables)
        pos += size
    elif section == "Values:":
        end = data.find(b"\nTitle:", pos)
        end = len(data) if end < 0 else end + 1
        tokens = data[pos:end].split()
        if len(tokens) != points * (variables + 1):
            raise RawFileError(
                f"{path}: {len(tokens)} values where {points} points of "
                f"{variables} variables need {points * (variables + 1)}")
        table = np.array(tokens, dtype=object).reshape(points, variables + 1)
        if list(table[:, 0]) != [str(point).encode() for point in range(points)]:
            raise RawFileError(f"{path}: point numbers out of sequence")
        try:
            values = table[:, 1:].astype(float)
        except ValueError as err:
            raise RawFileError(f"{path}: unreadable value ({err})") from None
        pos = end
    else:
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', found {line!r}")

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds a value that is not finite")
    plot = RawPlot(header.get("title", ""), header.get("plotname", ""), names, kinds,
                   np.array(values, dtype=float))
    return plot, pos


def read_plots(path):
    """Every plot of a raw file, in file order."""
    try:
        data = Path(path).read_bytes()
    except OSError as err:
        raise RawFileError(f"cannot read {path}: {err.strerror}") from None
    plots = []
    pos = 0
    while data[pos:].strip():
        plot, pos = _read_plot(data, pos, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: file is empty")
    return plots


def read_raw(path):
    """The one transient plot of a raw file, with its time axis checked."""
    plots = [plot for plot in read_plots(path) if plot.kinds[0] == "time"]
    if len(plots) != 1:
        raise RawFileError(f"{path}: {len(plots)} transient plots, expected exactly one")
    plot = plots[0]
    if plot.names[0] != "time":
        raise RawFileError(f"{path}: first variable is {plot.names[0]}, not time")
    if np.any(np.diff(plot.time) < 0):
        raise RawFileError(f"{path}: time runs backwards")
    return plot


def write_raw(path, time, vectors, binary=True, title="waveforms"):
    """Write a real transient plot as ngspice does, in binary or ASCII."""
    names = ["time"] + list(vectors)
    columns = [np.asarray(time, dtype=float)] + [np.asarray(vectors[name], dtype=float)
                                                 for name in vectors]
    points = len(columns[0])
    if any(column.shape != (points,) for column in columns):
        raise ValueError("every vector must have the length of the time axis")

    lines = [
        f"Title: {title}",
        "Date: -",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack(columns)

    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\n").encode())
        if binary:
            stream.write(b"Binary:\n")
            stream.write(table.astype("<f8").tobytes())
        else:
            stream.write(b"Values:\n")
            for point, row in enumerate(table):
                text = [f" {point}\t{row[0]:.15e}"] + [f"\t{value:.15e}" for value in row[1:]]
                stream.write(("\n".join(text) + "\n\n").encode())


# CROSSINGS

def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError("time and signal must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("waveform holds a value that is not finite")
    return time, signal


def crossings(time, signal, level, hysteresis, rising=True):
    """Interpolated times at which the signal passes level, one per edge.

    An edge counts once the signal has gone from below level - hysteresis/2 to above
    level + hysteresis/2 (the reverse for falling edges). Its time is the last pass
    through level on the way, linearly interpolated between samples.
    """
    time, signal = _checked(time, signal)
    if not hysteresis >= 0:
        raise MeasureError(f"hysteresis must be zero or more, not {hysteresis}")
    if not rising:
        signal, level = -signal, -level
    low, high = level - hysteresis / 2, level + hysteresis / 2

    # Schmitt state, carried forward through the band
    mark = np.where(signal >= high, 1, np.where(signal <= low, -1, 0))
    held = np.where(mark != 0, np.arange(len(mark)), 0)
    np.maximum.accumulate(held, out=held)
    state = mark[held]
    arrivals = np.flatnonzero((state[1:] == 1) & (state[:-1] == -1)) + 1

    passes = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    before = passes[np.searchsorted(passes, arrivals) - 1]
    fraction = (level - signal[before]) / (signal[before + 1] - signal[before])
    return time[before] + fraction * (time[before + 1] - time[before])


def edges(time, signal, level, hysteresis):
    """Rising and falling crossing times of one waveform."""
    return (crossings(time, signal, level, hysteresis, rising=True),
            crossings(time, signal, level, hysteresis, rising=False))


def inside(times, start, stop):
    times = np.asarray(times, dtype=float)
    return times[(times >= start) & (times <= stop)]


# PERIODS AND PULSES

def fit_frequency(rises, start, stop, min_periods=3):
    """Frequency from the rising edges inside [start, stop], over whole periods only.

    The period is the least-squares slope of edge time against edge number, which
    averages the edge error over every edge instead of taking only the first and last.
    """
    times = inside(rises, start, stop)
    periods = len(times) - 1
    if periods < min_periods:
        raise TooFewPeriods(
            f"{max(periods, 0)} whole periods in {start * 1e9:g} to {stop * 1e9:g} ns, "
            f"at least {min_periods} needed")
    count = np.arange(len(times)) - periods / 2
    period = np.sum(count * (times - times.mean())) / np.sum(count * count)
    return 1.0 / period


def half_fits(rises, start, stop, min_periods=2):
    """Frequencies over the earlier and the later half of the whole periods inside [start, stop].

    Each half takes the floor of half the periods, so with an odd count the middle period is
    left out. Their difference shows a ring that is still settling.
    """
    times = inside(rises, start, stop)
    periods = len(times) - 1
    if periods < min_periods or periods < 2:
        raise TooFewPeriods(
            f"{max(periods, 0)} whole periods in {start * 1e9:g} to {stop * 1e9:g} ns, "
            f"at least {max(min_periods, 2)} needed")
    half = periods // 2
    return (fit_frequency(times[:half + 1], start, stop, 1),
            fit_frequency(times[periods - half:], start, stop, 1))


def pulse_widths(rises, falls, start, stop):
    """High and low times of the whole pulses inside [start, stop]."""
    rises = inside(rises, start, stop)
    falls = inside(falls, start, stop)
    times = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
    order = np.argsort(times, kind="stable")
    times, rising = times[order], rising[order]
    if np.any(rising[1:] == rising[:-1]):
        raise MeasureError("rising and falling edges do not alternate")
    widths = np.diff(times)
    return widths[rising[:-1]], widths[~rising[:-1]]


def shortest_pulses(rises, falls, start, stop):
    """Shortest whole high time and shortest whole low time inside [start, stop]."""
    high, low = pulse_widths(rises, falls, start, stop)
    if len(high) == 0 or len(low) == 0:
        raise MeasureError(
            f"no whole high and low pulse in {start * 1e9:g} to {stop * 1e9:g} ns")
    return high.min(), low.min()


def window_min(time, signal, start, stop):
    time, signal = _checked(time, signal)
    chosen = (time >= start) & (time <= stop)
    if not np.any(chosen):
        raise MeasureError(f"no sample in {start * 1e9:g} to {stop * 1e9:g} ns")
    return signal[chosen].min()


# CURRENTS

def _window(time, signal, start, stop):
    time, signal = _checked(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase from sample to sample")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{start * 1e9:g} to {stop * 1e9:g} ns is not inside the run of "
                           f"{time[0] * 1e9:g} to {time[-1] * 1e9:g} ns")
    inner = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inner], [stop]])
    values = np.concatenate([[np.interp(start, time, signal)], signal[inner],
                             [np.interp(stop, time, signal)]])
    return times, values


def charge(time, current, start, stop):
    """Integral of the current from start to stop, trapezoidal between samples."""
    times, values = _window(time, current, start, stop)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def period_means(time, current, start, period):
    """Mean current over each whole period from start to the end of the run, with the end of
    each period."""
    time, current = _checked(time, current)
    stops = np.arange(start + period, time[-1] + period * 1e-6, period)
    if len(stops) == 0:
        raise MeasureError(f"no whole period of {period * 1e9:g} ns after {start * 1e9:g} ns")
    means = [charge(time, current, stop - period, min(stop, time[-1])) / period for stop in stops]
    return stops, np.array(means)


def time_within(stops, means, bound):
    """End of the first period from which every period's mean current stays within bound; the
    start of the first period if all of them do."""
    stops, means = np.asarray(stops, dtype=float), np.asarray(means, dtype=float)
    over = np.flatnonzero(~(np.abs(means) <= bound))
    if len(over) and over[-1] == len(means) - 1:
        raise MeasureError(f"the current is still {means[-1]:.3g} A over the last period, "
                           f"over {bound:.3g} A")
    if len(over) == 0:
        return float(stops[0] - (stops[1] - stops[0] if len(stops) > 1 else 0))
    return float(stops[over[-1] + 1])
