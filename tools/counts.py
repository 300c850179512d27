from dataclasses import dataclass, field

import numpy as np

import periods

HYSTERESIS = 0.2     # of vdd, about the vdd/2 threshold of every digital net
LOW_LEVEL = 0.3      # of vdd, a level read between LOW_LEVEL and HIGH_LEVEL is no logic level
HIGH_LEVEL = 0.7
READ_DELAY = 3e-9    # after each rising edge of gclk
LATENCY = 1          # edges from the end of a counted interval to the edge that brings its word
CODE_BITS = 4
CODE_LIMIT = 7
CODE_RANGE = 1.68    # the specification's full-scale code range, in counts per clock
# The flops decide a transition within about 0.2 ns of their bank clock's crossing either way at
# typical, so a transition this close to a sampling edge may fall on either side of it.
SAMPLE_GUARD = 0.5e-9
PHASES = 7

ENABLE = "v(en)"
CLOCK = "v(gclk)"
# Each gclk edge is sampled by one of two banks, whose clocks come from gclk through a gate.
BANK_CLOCKS = ["v(xtop.xsample.clk_even)", "v(xtop.xsample.clk_odd)"]
BANK_DELAY = 2e-9    # latest bank clock edge after its gclk edge that is taken as its own
# Outputs of the even and the odd bank, read this long after the bank's own edge.
BANK_OUTPUTS = [{ring: [f"v({bank}{prefix}{phase})" for phase in range(1, PHASES + 1)]
                 for ring, prefix in (("A", "a"), ("B", "b"))} for bank in ("q", "o")]
BANK_READ = 3e-9
VALID = "v(valid)"
CODE = [f"v(code{bit})" for bit in range(CODE_BITS)]
TOP = "xtop"
RINGS = {ring: [f"v({TOP}.{prefix}{phase})" for phase in range(1, PHASES + 1)]
         for ring, prefix in (("A", "ra"), ("B", "rb"))}


class WordError(periods.MeasureError):
    pass


def ns(seconds):
    return f"{seconds * 1e9:.3f} ns"


# EDGES AND LEVELS

def rising_edges(time, signal, vdd):
    return periods.crossings(time, signal, vdd / 2, HYSTERESIS * vdd)


def transitions(time, signal, vdd):
    """Rising and falling crossings of vdd/2 together, in time order."""
    rises, falls = periods.edges(time, signal, vdd / 2, HYSTERESIS * vdd)
    return np.sort(np.concatenate([rises, falls]))


def levels(time, signal, at, vdd):
    """Logic level at the given times: 1, 0, or -1 where the signal is between the bands."""
    time = np.asarray(time, dtype=float)
    at = np.asarray(at, dtype=float)
    if len(at) and (at.min() < time[0] or at.max() > time[-1]):
        raise periods.MeasureError(
            f"a read time lies outside the run of {ns(time[0])} to {ns(time[-1])}")
    value = np.interp(at, time, np.asarray(signal, dtype=float))
    return np.where(value >= HIGH_LEVEL * vdd, 1, np.where(value <= LOW_LEVEL * vdd, 0, -1))


# WORDS

@dataclass
class Words:
    times: np.ndarray  # read times, one a clock edge
    bits: np.ndarray   # one row a word, least significant bit first, levels as from levels()
    valid: np.ndarray  # level of valid at each read time

    @property
    def code(self):
        """Two's complement value of each word, read as if every bit were at a level."""
        weights = 2 ** np.arange(CODE_BITS)
        weights[-1] = -weights[-1]
        return (self.bits == 1) @ weights

    def check(self, index):
        """Reason why the word at index is not a whole valid word, or None."""
        at = ns(self.times[index])
        middle = np.flatnonzero(self.bits[index] == -1)
        if len(middle):
            return f"code{middle[0]} is between logic levels at {at}"
        if self.valid[index] != 1:
            state = "between logic levels" if self.valid[index] == -1 else "low"
            return f"valid is {state} at {at}"
        if abs(self.code[index]) > CODE_LIMIT:
            return f"word {self.code[index]} at {at} is outside -{CODE_LIMIT}..+{CODE_LIMIT}"
        return None


def read_words(time, bits, valid, clock, vdd, delay=READ_DELAY):
    """The word after each rising clock edge, read delay later, for every edge whose read
    time lies inside the run; word k belongs to clock edge k."""
    if len(bits) != CODE_BITS:
        raise ValueError(f"{len(bits)} code bits given, {CODE_BITS} needed")
    clock = np.asarray(clock, dtype=float)
    times = clock[clock + delay <= time[-1]] + delay
    return Words(times, np.column_stack([levels(time, bit, times, vdd) for bit in bits]),
                 levels(time, valid, times, vdd))


# COUNT ERROR

def interval_counts(events, clock):
    """Entry k counts the events in (clock[k-1], clock[k]]; entry 0 those up to clock[0]."""
    index = np.searchsorted(clock, events, side="left")
    return np.bincount(index, minlength=len(clock) + 1)[:len(clock)]


@dataclass(frozen=True)
class Tally:
    first: int      # clock edge that opens the window
    last: int       # clock edge that closes it
    code_sum: int
    count_a: int    # restored-phase transitions of ring A between the two edges
    count_b: int
    miscount: int   # least sum over cycles of |word - transitions| that the edges allow

    @property
    def cycles(self):
        return self.last - self.first

    @property
    def counted(self):
        return self.count_a - self.count_b

    @property
    def mean_code(self):
        return self.code_sum / self.cycles

    @property
    def mean_count(self):
        return self.counted / self.cycles

    @property
    def error_pct(self):
        return 100.0 * self.miscount / self.cycles / CODE_RANGE


def phase_cycles(rises, start, stop):
    """Whole and fractional periods of a ring between two times, each phase's count of rising
    edges interpolated linearly inside the periods that hold the two times, averaged over the
    phases."""
    cycles = []
    for edges in rises:
        edges = np.asarray(edges, dtype=float)
        position = []
        for time in (start, stop):
            index = int(np.searchsorted(edges, time, side="right"))
            if index < 1 or index >= len(edges):
                raise periods.MeasureError(f"no rising edge of a phase on both sides of {ns(time)}")
            position.append(index + (time - edges[index - 1]) / (edges[index] - edges[index - 1]))
        cycles.append(position[1] - position[0])
    return float(np.mean(cycles))


def least_miscount(codes, low, high):
    """Least sum over the cycles of |code - count|, where the count difference summed up to
    each edge may lie anywhere in [low, high] because of the transitions near that edge.

    codes[k] counts the interval from edge k to edge k + 1, and low and high hold one entry an
    edge. The edges choose independently, so the running code less the running count only has
    to pass through one interval an edge. Moving it only when it must, and only as far as that
    interval, gives the least total movement.
    """
    running = np.concatenate([[0], np.cumsum(codes)])
    lower, upper = running - np.asarray(high), running - np.asarray(low)
    total, bottom, top = 0, lower[0], upper[0]
    for floor, ceiling in zip(lower[1:], upper[1:]):
        if ceiling < bottom:
            total += bottom - ceiling
            bottom = top = ceiling
        elif floor > top:
            total += floor - top
            bottom = top = floor
        else:
            bottom, top = max(bottom, floor), min(top, ceiling)
    return int(total)


def tally(words, clock, transitions_a, transitions_b, first, last, guard=SAMPLE_GUARD):
    """The words that count the intervals from clock edge first to clock edge last, against the
    transitions of the two rings between those edges, cycle by cycle.

    The interval ending at edge k is counted by the word of edge k + LATENCY, so the last
    interval needs a word read LATENCY edges after the window. A transition within guard of a
    clock edge may fall on either side of it.
    """
    clock = np.asarray(clock, dtype=float)
    if first < 0 or last >= len(clock) or last <= first:
        raise periods.MeasureError(
            f"count window from clock edge {first} to {last} is not inside the "
            f"{len(clock)} edges of gclk")
    read = np.arange(first + 1, last + 1) + LATENCY
    if read[-1] >= len(words.times):
        raise periods.MeasureError(
            f"the word that counts up to the gclk edge at {ns(clock[last])} "
            f"is read after the end of the run")
    for index in read:
        reason = words.check(index)
        if reason is not None:
            raise WordError(f"count window {ns(clock[first])} to {ns(clock[last])}: {reason}")

    edges = clock[first:last + 1]
    events_a = np.sort(np.asarray(transitions_a, dtype=float))
    events_b = np.sort(np.asarray(transitions_b, dtype=float))

    def upto(events, times):
        return np.searchsorted(events, times, side="right")

    low = upto(events_a, edges - guard) - upto(events_b, edges + guard)
    high = upto(events_a, edges + guard) - upto(events_b, edges - guard)
    codes = words.code[read]

    def between(events):
        return int(upto(events, clock[last]) - upto(events, clock[first]))

    return Tally(first, last, int(codes.sum()), between(events_a), between(events_b),
                 least_miscount(codes, low, high))


def quiet_edge(clock, events, index, guard, step):
    """The clock edge nearest index, going by step (+1 or -1), with no event within guard."""
    clock = np.asarray(clock, dtype=float)
    events = np.sort(np.asarray(events, dtype=float))
    while 0 <= index < len(clock):
        near = np.searchsorted(events, [clock[index] - guard, clock[index] + guard])
        if near[0] == near[1]:
            return index
        index += step
    raise periods.MeasureError(f"no clock edge clear of transitions by {ns(guard)}")


def window_edges(clock, start, stop):
    """First clock edge at or after start and last at or before stop, as indices."""
    clock = np.asarray(clock, dtype=float)
    first = int(np.searchsorted(clock, start, "left"))
    return first, int(np.searchsorted(clock, stop, "right")) - 1


# RING FREQUENCY, START-UP AND SETTLING

def ring_frequency(rises, start, stop, min_periods=3):
    """Mean of the phases' own fits over the whole periods inside [start, stop]."""
    return float(np.mean([periods.fit_frequency(edges, start, stop, min_periods)
                          for edges in rises]))


def longest_gap(rises, start, stop):
    """Longest time inside [start, stop] in which some phase has no rising edge."""
    gaps = [np.diff(np.concatenate([[start], periods.inside(edges, start, stop), [stop]])).max()
            for edges in rises]
    return float(max(gaps))


def window_track(rises, whole_periods=4):
    """Ring frequency over a window of whole periods that ends at every rising edge.

    The rising edges of every phase are merged, and the window ending at one of them starts
    whole_periods times as many edges earlier as there are phases. Its frequency is the mean of
    the phases' own fits inside it, or NaN where a phase has too few periods there, as while a
    ring starts. Sliding the window by one edge puts a settling time within one edge of the
    first window that lies wholly after the transient.
    """
    merged = np.sort(np.concatenate(rises))
    span = whole_periods * len(rises)
    freqs = []
    for start, stop in zip(merged[:-span], merged[span:]):
        try:
            freqs.append(ring_frequency(rises, start, stop, whole_periods - 1))
        except periods.TooFewPeriods:
            freqs.append(np.nan)
    return merged[span:], np.array(freqs)


def difference_track(stamps_a, freqs_a, stamps_b, freqs_b):
    """f_A - f_B at the end of every window of either ring, from each ring's latest window,
    from the first time both rings have one."""
    stamps = np.union1d(stamps_a, stamps_b)
    latest_a = np.searchsorted(stamps_a, stamps, "right") - 1
    latest_b = np.searchsorted(stamps_b, stamps, "right") - 1
    both = (latest_a >= 0) & (latest_b >= 0)
    return stamps[both], (np.asarray(freqs_a)[latest_a[both]]
                          - np.asarray(freqs_b)[latest_b[both]])


def settle_time(stamps, values, target, band):
    """First stamp from which every value lies within target +- band (NaN lies outside)."""
    values = np.asarray(values, dtype=float)
    within = np.abs(values - target) <= band
    if len(within) == 0:
        raise periods.MeasureError("no value to settle")
    if not within[-1]:
        raise periods.MeasureError(
            f"still {values[-1]:g} at {ns(stamps[-1])}, outside {target:g} +- {band:g}")
    outside = np.flatnonzero(~within)
    return float(stamps[0] if len(outside) == 0 else stamps[outside[-1] + 1])


def start_time(rises, freq, tolerance=0.1):
    """End of the first whole period from which every single period of every phase, rising
    edge to rising edge, lies within tolerance of freq."""
    ends = np.concatenate([edges[1:] for edges in rises])
    good = np.concatenate([np.abs(1.0 / np.diff(edges) / freq - 1) <= tolerance
                           for edges in rises])
    if len(ends) == 0:
        raise periods.MeasureError("no whole period")
    order = np.argsort(ends, kind="stable")
    ends, good = ends[order], good[order]
    if not good[-1]:
        raise periods.MeasureError(
            f"the period ending at {ns(ends[-1])} is still more than {tolerance:.0%} "
            f"from {freq / 1e6:g} MHz")
    bad = np.flatnonzero(~good)
    return float(ends[0] if len(bad) == 0 else ends[bad[-1] + 1])


# SAMPLING EDGES

def sampling_edges(gated, banks, end, delay=BANK_DELAY):
    """The sampling edge of each gclk edge, the one rising bank clock edge within delay after it,
    and the index of the bank that takes it.

    gated holds the rising edges of gclk and banks those of each bank clock. gclk edges closer
    than delay to the end of the run are dropped, as their bank edge may lie beyond it.
    """
    gated = np.asarray(gated, dtype=float)
    gated = gated[gated + delay <= end]
    edges = [np.asarray(edges, dtype=float) for edges in banks]
    owner = np.concatenate([np.full(len(found), bank) for bank, found in enumerate(edges)])
    merged = np.concatenate(edges)
    order = np.argsort(merged, kind="stable")
    merged, owner = merged[order], owner[order]
    merged = merged[merged <= gated[-1] + delay] if len(gated) else merged[:0]
    index = np.searchsorted(merged, gated, side="left")
    found = np.concatenate([index[1:], [len(merged)]]) - index
    if np.any(found != 1):
        edge = int(np.flatnonzero(found != 1)[0])
        raise periods.MeasureError(
            f"the gclk edge at {ns(gated[edge])} is followed by {found[edge]} bank clock edges "
            f"before the next, one needed")
    late = merged[index] - gated
    if np.any(late > delay):
        edge = int(np.argmax(late))
        raise periods.MeasureError(
            f"the bank clock edge of the gclk edge at {ns(gated[edge])} comes "
            f"{ns(late[edge])} after it, at most {ns(delay)} allowed")
    if len(merged) and len(gated) and merged[0] < gated[0]:
        raise periods.MeasureError(f"a bank clock rises at {ns(merged[0])}, before any gclk edge")
    return merged[index], owner[index]


# RUNS

@dataclass
class Run:
    time: np.ndarray
    enable: tuple        # rising and falling edges of en
    clock: np.ndarray    # sampling edges, one for each rising edge of gclk
    gated: np.ndarray    # rising edges of gclk, at which words and valid change
    banks: np.ndarray    # index of the bank that takes each sampling edge
    valid: np.ndarray    # rising edges of valid
    words: Words
    rises: dict          # ring to one array of rising edges a phase
    transitions: dict    # ring to every transition of its phases, in time order
    vectors: dict = field(default_factory=dict)
    falls: dict = field(default_factory=dict)    # ring to one array of falling edges a phase
    sampled: list = field(default_factory=list)  # bank to ring to one output wave a phase
    vdd: float = 0.0

    @property
    def end(self):
        return float(self.time[-1])

    def enable_rise(self):
        """Time of the one rising edge of en, which must then stay high."""
        rises, falls = self.enable
        if len(rises) != 1:
            raise periods.MeasureError(f"en rises {len(rises)} times, the bench needs once")
        if np.any(falls > rises[0]):
            raise periods.MeasureError(f"en falls at {ns(falls[falls > rises[0]][0])}")
        return float(rises[0])

    def valid_rise(self, after):
        later = self.valid[self.valid > after]
        if len(later) == 0:
            raise periods.MeasureError(f"valid does not rise after {ns(after)}")
        return float(later[0])

    def tally(self, first, last):
        return tally(self.words, self.clock, self.transitions["A"], self.transitions["B"],
                     first, last)

    def valid_edge(self, after):
        """Index of the clock edge that raised valid, the last one before valid rises."""
        return int(np.searchsorted(self.gated, self.valid_rise(after), "left")) - 1

    def quiet_edge(self, index, guard, step):
        events = np.concatenate([self.transitions["A"], self.transitions["B"]])
        return quiet_edge(self.clock, events, index, guard, step)

    def decided(self, index, guard):
        """Transitions of ring A less those of ring B that the samplers put before the sampling
        edge at index, less those that lie before it, counting only transitions within guard of
        the edge. Each is placed by the output of the bank that took the edge."""
        if not self.sampled:
            raise periods.MeasureError("the run has no sampler outputs")
        edge = self.clock[index]
        read = edge + BANK_READ
        if read > self.end:
            raise periods.MeasureError(f"the samplers' outputs after {ns(edge)} are not in the run")
        total = 0
        for ring, sign in (("A", 1), ("B", -1)):
            for phase, (rises, falls) in enumerate(zip(self.rises[ring], self.falls[ring])):
                near = [(time, 1) for time in rises if abs(time - edge) <= guard]
                near += [(time, 0) for time in falls if abs(time - edge) <= guard]
                if not near:
                    continue
                if len(near) > 1:
                    raise periods.MeasureError(
                        f"ring {ring} phase {phase + 1} moves {len(near)} times within "
                        f"{ns(guard)} of {ns(edge)}")
                time, after = near[0]
                level = levels(self.time, self.sampled[self.banks[index]][ring][phase], [read],
                               self.vdd)[0]
                if level < 0:
                    raise periods.MeasureError(
                        f"the sampler of ring {ring} phase {phase + 1} is between levels at {ns(read)}")
                total += sign * (int(level == after) - int(time <= edge))
        return total


def read_run(path, vdd, extra=(), sampled=False):
    """Edges and words of the converter from a transient raw file of a whole-circuit bench,
    with the extra vectors as they are, and the samplers' outputs where asked for."""
    plot = periods.read_raw(path)
    time = plot.time
    gated = rising_edges(time, plot.vector(CLOCK), vdd)
    clock, banks = sampling_edges(gated, [rising_edges(time, plot.vector(name), vdd)
                                          for name in BANK_CLOCKS], time[-1])
    gated = gated[:len(clock)]
    words = read_words(time, [plot.vector(name) for name in CODE], plot.vector(VALID),
                       gated, vdd)
    rises, falls, changes = {}, {}, {}
    for ring, names in RINGS.items():
        edges = [periods.edges(time, plot.vector(name), vdd / 2, HYSTERESIS * vdd)
                 for name in names]
        rises[ring] = [up for up, _ in edges]
        falls[ring] = [down for _, down in edges]
        changes[ring] = np.sort(np.concatenate([np.concatenate(pair) for pair in edges]))
    enable = periods.edges(time, plot.vector(ENABLE), vdd / 2, HYSTERESIS * vdd)
    outputs = [{ring: [plot.vector(name) for name in names] for ring, names in bank.items()}
               for bank in BANK_OUTPUTS] if sampled else []
    return Run(time, enable, clock, gated, banks, rising_edges(time, plot.vector(VALID), vdd),
               words, rises, changes, {name: plot.vector(name) for name in extra}, falls, outputs,
               vdd)
