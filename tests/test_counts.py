import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import counts  # noqa: E402
import periods  # noqa: E402

VDD = 1.8
RAMP = 0.2e-9
CLOCK_PERIOD = 10e-9
OUTPUT_DELAY = 0.3e-9  # clock edge to the middle of a code or valid edge
BANK_DELAY = 0.4e-9    # gclk edge to its bank clock's edge, at which the phases are sampled
VALID_EDGE = 62        # index of the clock edge that raises valid


# SYNTHETIC CONVERTER
# A ring's cycle count phi(t) is piecewise linear in time. Phase p is high while
# frac(phi - p/7) < 1/2, so the phases' rising edges are spread evenly over a period and the
# merged rising edges, counted from the start, fall at phi = 1/7, 2/7, 3/7 and so on.
# A profile is a list of (freq, kind, end): "cycle" ends the segment at that cycle count,
# "time" at that time, and the last segment runs to the end of the run.

def ring_knots(start, profile, stop):
    times, cycles = [start], [0.0]
    for freq, kind, end in profile[:-1]:
        if kind == "cycle":
            times.append(times[-1] + (end - cycles[-1]) / freq)
            cycles.append(end)
        else:
            cycles.append(cycles[-1] + (end - times[-1]) * freq)
            times.append(end)
    cycles.append(cycles[-1] + (stop - times[-1]) * profile[-1][0])
    times.append(stop)
    return np.array(times), np.array(cycles)


def time_at(knots, cycle):
    times, cycles = knots
    return float(np.interp(cycle, cycles, times))


@dataclass
class Phase:
    rises: np.ndarray
    falls: np.ndarray
    start_high: bool


def ring_phases(knots):
    times, cycles = knots
    top = cycles[-1]
    phases = []
    for phase in range(counts.PHASES):
        offset = phase / counts.PHASES
        whole = np.arange(-1, np.ceil(top) + 1)
        rise = whole + offset
        fall = whole + offset + 0.5
        rise = rise[(rise > 0) & (rise < top)]
        fall = fall[(fall > 0) & (fall < top)]
        phases.append(Phase(np.interp(rise, cycles, times), np.interp(fall, cycles, times),
                            (-offset) % 1.0 < 0.5))
    return phases


def corners(changes, initial, stop):
    """Trapezoid through (time, level) changes, each edge RAMP long and centred on its time."""
    times, levels = [0.0], [initial]
    for time, level in sorted(changes):
        assert time - RAMP / 2 > times[-1]
        times += [time - RAMP / 2, time + RAMP / 2]
        levels += [levels[-1], level]
    times.append(stop)
    levels.append(levels[-1])
    return np.array(times), np.array(levels)


def phase_corners(phase, stop, drop=None, extra=None):
    rises, falls = list(phase.rises), list(phase.falls)
    if extra is not None:
        rises.append(extra[0])
        falls.append(extra[1])
    if drop is not None:
        # one high pulse left out: its rising edge and the falling edge after it
        after = [fall for fall in falls if fall > rises[drop]][0]
        rises.remove(rises[drop])
        falls.remove(after)
    changes = [(time, 1.0) for time in rises] + [(time, 0.0) for time in falls]
    return corners(changes, float(phase.start_high), stop)


def true_counts(events, clock):
    """Events in (clock[k-1], clock[k]] for every k, and those up to clock[0] at k = 0."""
    upto = np.searchsorted(np.sort(events), clock, side="right")
    return np.diff(np.concatenate([[0], upto]))


@dataclass
class Bench:
    stop: float
    enable: object                # middle of the en edge, None for en held low
    clock_start: float            # first sampling edge, BANK_DELAY after the first gclk edge
    rings: dict                   # ring to its knots
    valid_edge: int = VALID_EDGE
    shift: int = 0                # words come this many edges late
    sign: int = 1
    bumps: dict = field(default_factory=dict)      # clock edge to a count added to its word
    mid_bits: list = field(default_factory=list)   # (clock edge, bit) left between levels
    valid_drop: object = None                      # clock edge from which valid is low again
    dropped_pulse: object = None                   # (ring, phase, rise index) left out
    extra_pulse: object = None                     # (ring, phase, rise, fall) added
    drives: dict = field(default_factory=dict)     # more vectors as corners in volts
    decisions: dict = field(default_factory=dict)  # ((ring, phase), sampling edge) to a level

    def __post_init__(self):
        self.phases = {ring: ring_phases(knots) for ring, knots in self.rings.items()}

    @property
    def clock(self):
        count = int((self.stop - self.clock_start - CLOCK_PERIOD / 2 - RAMP) // CLOCK_PERIOD)
        return self.clock_start - BANK_DELAY + np.arange(count + 1) * CLOCK_PERIOD

    @property
    def samples(self):
        """Sampling edges, the bank clocks' edges, one a gclk edge."""
        return self.clock + BANK_DELAY

    def events(self, ring):
        return np.sort(np.concatenate([np.concatenate([phase.rises, phase.falls])
                                       for phase in self.phases[ring]]))

    def differences(self):
        """(count A - count B) in the interval ending at each clock edge."""
        return (true_counts(self.events("A"), self.samples)
                - true_counts(self.events("B"), self.samples))

    def words(self):
        difference = self.differences()
        words = np.zeros(len(self.clock), dtype=int)
        for edge in range(self.valid_edge, len(words)):
            source = edge - counts.LATENCY - self.shift
            words[edge] = self.sign * difference[source] + self.bumps.get(edge, 0)
        return words

    def valid_edge_time(self):
        return self.clock[self.valid_edge] + OUTPUT_DELAY

    def read_edges(self):
        """Indices of the clock edges whose words are read inside the run."""
        return np.flatnonzero(self.clock + counts.READ_DELAY <= self.stop)

    def waves(self):
        clock = self.clock
        enable = [] if self.enable is None else [(self.enable, 1.0)]
        shapes = {"v(en)": corners(enable, 0.0, self.stop)}
        shapes["v(gclk)"] = corners([(time, 1.0) for time in clock]
                                    + [(time + CLOCK_PERIOD / 2, 0.0) for time in clock],
                                    0.0, self.stop)
        # Each bank clock is low only in the half period before its own edge.
        for bank, name in enumerate(counts.BANK_CLOCKS):
            own = self.samples[bank::2]
            falls = [time - CLOCK_PERIOD / 2 for time in own]
            start = 1.0
            if falls[0] < RAMP:
                falls, start = falls[1:], 0.0
            shapes[name] = corners([(time, 1.0) for time in own] + [(time, 0.0) for time in falls],
                                   start, self.stop)

        valid = [(self.valid_edge_time(), 1.0)]
        if self.valid_drop is not None:
            valid.append((clock[self.valid_drop] + OUTPUT_DELAY, 0.0))
        shapes["v(valid)"] = corners(valid, 0.0, self.stop)

        words = self.words()
        for bit in range(counts.CODE_BITS):
            levels = ((words >> bit) & 1).astype(float)
            for edge, which in self.mid_bits:
                if which == bit:
                    levels[edge] = 0.5
            changes, last = [], 0.0
            for time, level in zip(clock, levels):
                if level != last:
                    changes.append((time + OUTPUT_DELAY, level))
                    last = level
            shapes[f"v(code{bit})"] = corners(changes, 0.0, self.stop)

        # Each bank output takes its phase's level at the bank's own sampling edges, where
        # decisions holds the level a sampler took in place of the wave's at that edge.
        for bank, outputs in enumerate(counts.BANK_OUTPUTS):
            own = self.samples[bank::2]
            for ring, names in outputs.items():
                for index, name in enumerate(names):
                    phase = self.phases[ring][index]
                    wave = phase_corners(phase, self.stop)
                    taken = (np.interp(own, *wave) > 0.5).astype(float)
                    for (which, sample), level in self.decisions.items():
                        if which == (ring, index) and sample % 2 == bank:
                            taken[sample // 2] = level
                    changes, last = [], None
                    for time, level in zip(own, taken):
                        if level != last:
                            changes.append((time + OUTPUT_DELAY, level))
                            last = level
                    shapes[name] = corners(changes[1:], changes[0][1], self.stop)

        for ring, names in counts.RINGS.items():
            for index, name in enumerate(names):
                drop = None
                if self.dropped_pulse and self.dropped_pulse[:2] == (ring, index):
                    drop = self.dropped_pulse[2]
                extra = None
                if self.extra_pulse and self.extra_pulse[:2] == (ring, index):
                    extra = self.extra_pulse[2:]
                shapes[name] = phase_corners(self.phases[ring][index], self.stop, drop, extra)

        time = np.unique(np.concatenate([times for times, _ in shapes.values()]
                                        + [times for times, _ in self.drives.values()]))
        vectors = {name: VDD * np.interp(time, *shape) for name, shape in shapes.items()}
        vectors.update({name: np.interp(time, *shape) for name, shape in self.drives.items()})
        return time, vectors

    def write(self, path, drop=(), cut=None):
        time, vectors = self.waves()
        vectors = {name: values for name, values in vectors.items() if name not in drop}
        if cut is not None:
            keep = time <= cut
            time = time[keep]
            vectors = {name: values[keep] for name, values in vectors.items()}
        path.parent.mkdir(parents=True, exist_ok=True)
        periods.write_raw(path, time, vectors)
        return path


def steady_bench(stop=600e-9, **options):
    knots = {"A": ring_knots(20e-9, [(33.4e6, None, None)], stop),
             "B": ring_knots(23e-9, [(28.6e6, None, None)], stop)}
    return Bench(stop, 10e-9, 14.3e-9, knots, valid_edge=8, **options)


# LEVELS AND WORDS

def test_levels_and_the_band_between():
    time = np.array([0, 10e-9])
    wave = np.array([0.0, VDD])
    at = np.array([0, 2.9, 3.1, 5, 6.9, 7.1, 10]) * 1e-9
    assert list(counts.levels(time, wave, at, VDD)) == [0, 0, -1, -1, -1, 1, 1]
    with pytest.raises(periods.MeasureError):
        counts.levels(time, wave, [11e-9], VDD)


def bit_shapes(values, delay=1e-9, period=10e-9):
    """Corners of code bits that settle delay after each edge at 0, period, 2 period..."""
    shapes = []
    for bit in range(counts.CODE_BITS):
        changes, last = [], 0.0
        for index, value in enumerate(values):
            level = float((value >> bit) & 1)
            if level != last:
                changes.append((index * period + delay, level))
                last = level
        shapes.append(corners(changes, 0.0, len(values) * period))
    return shapes


def sampled(shapes):
    time = np.unique(np.concatenate([times for times, _ in shapes]))
    return time, [VDD * np.interp(time, *shape) for shape in shapes]


def read_values(values, delay=1e-9, read_delay=counts.READ_DELAY):
    time, bits = sampled(bit_shapes(values, delay))
    clock = np.arange(len(values)) * 10e-9
    return counts.read_words(time, bits, np.full(len(time), VDD), clock, VDD, read_delay)


def test_words_in_twos_complement():
    values = [0, 1, 3, 7, -1, -3, -7, -8, 5]
    words = read_values(values)
    assert list(words.code) == values
    assert [words.check(index) is None for index in range(len(values))] \
        == [True] * 7 + [False, True]
    assert "outside" in words.check(7)


def test_words_read_three_ns_after_the_edge():
    # each word settles 2.5 ns after its edge, so a read 1 ns after the edge shows the word
    # before
    assert list(read_values([0, 5, 2, 6], delay=2.5e-9).code) == [0, 5, 2, 6]
    assert list(read_values([0, 5, 2, 6], delay=2.5e-9, read_delay=1e-9).code) == [0, 0, 5, 2]


def test_no_word_read_past_the_end():
    time, bits = sampled(bit_shapes([1, 2, 3]))
    clock = np.array([0, 10e-9, 20e-9, 28e-9])
    words = counts.read_words(time, bits, np.full(len(time), VDD), clock, VDD)
    assert len(words.times) == 3


def test_reasons_for_a_word_that_is_not_whole():
    shapes = bit_shapes([3] * 5)
    shapes[2] = corners([(12e-9, 0.5), (18e-9, 0.0)], 0.0, 50e-9)
    shapes.append(corners([(25e-9, 0.45), (35e-9, 0.0)], 1.0, 50e-9))
    time, waves = sampled(shapes)
    words = counts.read_words(time, waves[:4], waves[4], np.arange(5) * 10e-9, VDD)
    assert list(words.valid) == [1, 1, 1, -1, 0]
    assert words.check(0) is None and words.check(2) is None
    assert "code2 is between logic levels at 13.000 ns" in words.check(1)
    assert "valid is between" in words.check(3)
    assert "valid is low" in words.check(4)


# TRANSITIONS BETWEEN CLOCK EDGES

def test_interval_counts_take_the_edge_itself_into_the_interval_it_ends():
    clock = np.array([10, 20, 30, 40]) * 1e-9
    events = np.array([5, 10, 10.5, 19, 20, 31, 45]) * 1e-9
    assert list(counts.interval_counts(events, clock)) == [2, 3, 0, 1]


def test_ripple_on_a_slow_edge_is_one_transition():
    time = np.array([0, 10, 12, 13, 14, 16, 30, 32, 40]) * 1e-9
    wave = np.array([0, 0, 0.52, 0.47, 0.53, 1, 1, 0, 0]) * VDD
    found = counts.transitions(time, wave, VDD)
    assert found == pytest.approx([13.5e-9, 31e-9], abs=1e-18)


def test_transitions_are_both_edges():
    bench = steady_bench()
    time, vectors = bench.waves()
    found = counts.transitions(time, vectors["v(xtop.rb4)"], VDD)
    phase = bench.phases["B"][3]
    np.testing.assert_allclose(found, np.sort(np.concatenate([phase.rises, phase.falls])),
                               rtol=0, atol=1e-15)


# COUNT ERROR
# The steady bench counts 0, 1, 1, 0, 1, 1... with one slip near edge 38, so that the two
# ends of the window from edge 14 to edge 53 differ whichever way a stream slips.

FIRST, LAST = 14, 53


def tally_of(bench, tmp_path, first, last):
    run = counts.read_run(bench.write(tmp_path / "run.raw"), VDD)
    return run.tally(first, last)


def reference_miscount(codes, low, high):
    """Least sum of |code - count| by dynamic programming over every running count each edge
    allows, as a check on the tracking in counts.least_miscount."""
    costs = {value: 0 for value in range(low[0], high[0] + 1)}
    for code, floor, ceiling in zip(codes, low[1:], high[1:]):
        costs = {value: min(cost + abs(code - (value - before)) for before, cost in costs.items())
                 for value in range(floor, ceiling + 1)}
    return min(costs.values())


def expected_miscount(bench, first, last, guard=counts.SAMPLE_GUARD):
    clock = bench.samples[first:last + 1]
    events = {ring: bench.events(ring) for ring in "AB"}

    def upto(ring, times):
        return np.searchsorted(events[ring], times, side="right")

    low = upto("A", clock - guard) - upto("B", clock + guard)
    high = upto("A", clock + guard) - upto("B", clock - guard)
    codes = bench.words()[first + 1 + counts.LATENCY:last + 1 + counts.LATENCY]
    return reference_miscount(list(codes), list(low), list(high))


def test_count_error_of_the_right_pipeline_is_zero(tmp_path):
    bench = steady_bench()
    result = tally_of(bench, tmp_path, FIRST, LAST)
    difference = bench.differences()
    assert result.cycles == 39
    assert result.counted == difference[15:54].sum()
    assert result.count_a == np.count_nonzero((bench.events("A") > bench.samples[FIRST])
                                              & (bench.events("A") <= bench.samples[LAST]))
    assert result.code_sum == result.counted
    assert result.miscount == 0
    assert result.error_pct == 0
    assert result.mean_code == pytest.approx(difference[15:54].mean(), rel=1e-12)


# One edge late or early, most words differ from their own cycle's count, though the window's
# sum differs only by the counts of its end intervals.
@pytest.mark.parametrize("shift", [1, -1])
def test_count_error_of_a_word_stream_off_by_one_edge(tmp_path, shift):
    bench = steady_bench(shift=shift)
    result = tally_of(bench, tmp_path, FIRST, LAST)
    difference = bench.differences()
    wrong = difference[15 - shift:54 - shift].sum() - difference[15:54].sum()
    assert abs(wrong) <= 1
    assert result.code_sum - result.counted == wrong
    assert result.miscount == expected_miscount(bench, FIRST, LAST)
    assert result.miscount >= 5
    assert result.error_pct == pytest.approx(100 * result.miscount / 39 / 1.68, rel=1e-12)
    assert result.error_pct > 5


def test_count_error_of_swapped_sign(tmp_path):
    bench = steady_bench(sign=-1)
    result = tally_of(bench, tmp_path, FIRST, LAST)
    assert result.counted > 20
    assert result.code_sum == -result.counted
    assert result.miscount == expected_miscount(bench, FIRST, LAST)
    assert result.miscount >= 2 * result.counted - 4
    assert result.error_pct == pytest.approx(100 * result.miscount / 39 / 1.68, rel=1e-12)


# A transition within the guard of an edge may go to either cycle, but only to one of them.
@pytest.mark.parametrize("codes, low, high, least", [
    ([1, 1, 1], [0, 1, 2, 3], [0, 1, 2, 3], 0),
    ([2, 0, 1], [0, 1, 2, 3], [0, 2, 2, 3], 0),
    ([2, 1, 0], [0, 1, 2, 3], [0, 2, 2, 3], 2),     # the ambiguous edge takes one count only
    ([0, 2, 1], [0, 1, 2, 3], [0, 1, 2, 3], 2),
    ([1, 1, 1], [0, 0, 0, 0], [0, 0, 0, 0], 3),
    ([-1, 3, -1], [0, 1, 2, 3], [1, 1, 3, 3], 3),
])
def test_least_miscount_of_small_cases(codes, low, high, least):
    assert counts.least_miscount(codes, low, high) == least
    assert reference_miscount(codes, low, high) == least


def test_least_miscount_matches_the_reference_on_random_streams():
    generator = np.random.default_rng(7)
    for _ in range(300):
        cycles = int(generator.integers(1, 12))
        truth = np.concatenate([[0], np.cumsum(generator.integers(-3, 4, cycles))])
        low = truth - generator.integers(0, 2, cycles + 1)
        high = truth + generator.integers(0, 2, cycles + 1)
        codes = generator.integers(-4, 5, cycles)
        assert counts.least_miscount(codes, low, high) \
            == reference_miscount(list(codes), list(low), list(high))


def test_transition_inside_the_guard_may_go_either_side(tmp_path):
    bench = steady_bench()
    clock = bench.samples
    events = {ring: bench.events(ring) for ring in "AB"}
    near = []
    for edge in range(FIRST + 2, LAST - 1):
        close = [(ring, time) for ring in "AB" for time in events[ring]
                 if abs(time - clock[edge]) < counts.SAMPLE_GUARD]
        if len(close) == 1:
            near.append((edge, *close[0]))
    assert near
    edge, ring, time = near[0]
    # the flop puts the transition in the other cycle, so one count moves across the edge
    sign = (1 if ring == "A" else -1) * (1 if time <= clock[edge] else -1)
    bumps = {edge + counts.LATENCY: -sign, edge + 1 + counts.LATENCY: sign}
    run = counts.read_run(steady_bench(bumps=bumps).write(tmp_path / "run.raw"), VDD)
    assert run.tally(FIRST, LAST).miscount == 0
    exact = counts.tally(run.words, run.clock, run.transitions["A"], run.transitions["B"],
                         FIRST, LAST, guard=0.0)
    assert exact.miscount == 2


def test_quiet_edge_skips_edges_with_a_transition_near():
    clock = np.array([10, 20, 30, 40, 50]) * 1e-9
    events = np.array([19.5, 30.2, 41.5, 48.5]) * 1e-9
    assert counts.quiet_edge(clock, events, 1, 1e-9, +1) == 3
    assert counts.quiet_edge(clock, events, 2, 1e-9, -1) == 0
    assert counts.quiet_edge(clock, events, 3, 2e-9, -1) == 0
    with pytest.raises(periods.MeasureError, match="no clock edge clear"):
        counts.quiet_edge(clock, events, 4, 2e-9, +1)


@pytest.mark.parametrize("where, error", [("inside", 2), ("outside", 0)])
def test_missing_pulse_counts_only_inside_the_window(tmp_path, where, error):
    bench = steady_bench()
    index = 8 if where == "inside" else 2
    rise = bench.phases["A"][2].rises[index]
    assert (bench.samples[FIRST] < rise < bench.samples[LAST]) == (where == "inside")
    bench.dropped_pulse = ("A", 2, index)
    result = tally_of(bench, tmp_path, FIRST, LAST)
    assert result.code_sum - result.counted == error
    assert result.miscount == error
    assert result.error_pct == pytest.approx(100 * error / 39 / 1.68, rel=1e-12)


def test_word_that_misses_a_transition(tmp_path):
    bench = steady_bench(bumps={30: -1})
    result = tally_of(bench, tmp_path, FIRST, LAST)
    assert result.code_sum - result.counted == -1
    assert result.miscount == 1
    assert result.error_pct == pytest.approx(100 / 39 / 1.68, rel=1e-12)


# The window from edge 14 to 53 reads the words of edges 16 to 54.
@pytest.mark.parametrize("edge, accepted", [(15, True), (16, False), (54, False), (55, True)])
def test_mid_level_bit_fails_only_inside_the_window(tmp_path, edge, accepted):
    bench = steady_bench(mid_bits=[(edge, 1)])
    if accepted:
        assert tally_of(bench, tmp_path, FIRST, LAST).error_pct == 0
    else:
        with pytest.raises(counts.WordError, match="code1 is between"):
            tally_of(bench, tmp_path, FIRST, LAST)


@pytest.mark.parametrize("valid_edge, accepted", [(16, True), (17, False)])
def test_valid_must_be_high_for_every_word(tmp_path, valid_edge, accepted):
    bench = steady_bench()
    bench.valid_edge = valid_edge
    if accepted:
        assert tally_of(bench, tmp_path, FIRST, LAST).error_pct == 0
    else:
        with pytest.raises(counts.WordError, match="valid is low"):
            tally_of(bench, tmp_path, FIRST, LAST)


def test_window_needs_the_word_after_its_last_edge(tmp_path):
    bench = steady_bench()
    last = bench.read_edges()[-1]
    assert tally_of(bench, tmp_path, FIRST, last - 1).cycles == last - 1 - FIRST
    with pytest.raises(periods.MeasureError, match="after the end of the run"):
        tally_of(bench, tmp_path, FIRST, last)


@pytest.mark.parametrize("first, last", [(20, 20), (30, 20), (-1, 20)])
def test_empty_window_raises(tmp_path, first, last):
    with pytest.raises(periods.MeasureError):
        tally_of(steady_bench(), tmp_path, first, last)


def test_window_edges():
    clock = np.array([10, 20, 30, 40, 50]) * 1e-9
    assert counts.window_edges(clock, 20e-9, 40e-9) == (1, 3)
    assert counts.window_edges(clock, 21e-9, 49e-9) == (2, 3)


# RING FREQUENCY, START-UP AND SETTLING

def test_longest_gap_between_rising_edges():
    rises = [np.array([10, 20, 30, 40]) * 1e-9, np.array([15, 25, 65]) * 1e-9]
    assert counts.longest_gap(rises, 0, 70e-9) == pytest.approx(40e-9, abs=1e-18)
    assert counts.longest_gap(rises, 0, 100e-9) == pytest.approx(60e-9, abs=1e-18)
    assert counts.longest_gap(rises, 12e-9, 50e-9) == pytest.approx(25e-9, abs=1e-18)


def test_window_track_of_a_steady_ring():
    knots = ring_knots(5e-9, [(31.7e6, None, None)], 1e-6)
    rises = [phase.rises for phase in ring_phases(knots)]
    stamps, freqs = counts.window_track(rises)
    np.testing.assert_allclose(freqs, 31.7e6, rtol=1e-9)
    # one window ends at every merged rising edge from the 29th on
    expected = [time_at(knots, 4 + edge / 7) for edge in range(1, len(stamps) + 1)]
    np.testing.assert_allclose(stamps, expected, rtol=0, atol=1e-15)


def test_window_track_follows_a_step_one_edge_at_a_time():
    step = 8 + 1 / 7
    knots = ring_knots(5e-9, [(30e6, "cycle", step), (33e6, None, None)], 1e-6)
    rises = [phase.rises for phase in ring_phases(knots)]
    stamps, freqs = counts.window_track(rises)
    before = stamps <= time_at(knots, step) + 1e-15
    after = stamps >= time_at(knots, step + 4) - 1e-15
    np.testing.assert_allclose(freqs[before], 30e6, rtol=1e-9)
    np.testing.assert_allclose(freqs[after], 33e6, rtol=1e-9)
    between = freqs[~before & ~after]
    assert len(between) == 27
    assert np.all(np.diff(between) >= 0) and np.all((between > 30e6) & (between < 33e6))


def test_settling_after_a_step_is_found_within_one_window():
    step = 8 + 1 / 7
    knots = ring_knots(5e-9, [(30e6, "cycle", step), (33e6, None, None)], 1e-6)
    rises = [phase.rises for phase in ring_phases(knots)]
    stamps, freqs = counts.window_track(rises)
    settled = counts.settle_time(stamps, freqs, 33e6, 0.12e6)
    assert time_at(knots, step) < settled <= time_at(knots, step + 4) + 1e-15
    # a band wider than the step is met by the first window
    assert counts.settle_time(stamps, freqs, 33e6, 4e6) == stamps[0]


def test_window_track_without_a_phase_is_not_a_number():
    knots = ring_knots(5e-9, [(30e6, None, None)], 1e-6)
    rises = [phase.rises for phase in ring_phases(knots)]
    rises[4] = rises[4][rises[4] < 300e-9]
    stamps, freqs = counts.window_track(rises)
    assert np.all(np.isnan(freqs[stamps > 500e-9]))
    assert np.all(np.isfinite(freqs[stamps < 250e-9]))


def test_difference_track_takes_each_ring_latest_window():
    stamps, fd = counts.difference_track(np.array([10, 20, 30.0]), np.array([5, 6, 7.0]),
                                         np.array([15, 30, 40.0]), np.array([1, 2, 3.0]))
    assert list(stamps) == [15, 20, 30, 40]
    assert list(fd) == [4, 5, 5, 4]


@pytest.mark.parametrize("values, settled", [
    ([9, 5, 4.9, 5.1, 5], 20),           # one late
    ([5, 9, 9, 5.05, 5], 40),            # late, after an early in-band value
    ([np.nan, 5, 5, 5, 5], 20),
    ([5, 5, 5, 5, 5], 10),
    ([5.3, 4.7, 5, 5, 5.1], 30),         # above, then below the band
])
def test_settle_time(values, settled):
    stamps = np.array([10, 20, 30, 40, 50.0])
    assert counts.settle_time(stamps, np.array(values), 5, 0.12) == settled


def test_settle_time_raises_when_never_settled():
    with pytest.raises(periods.MeasureError):
        counts.settle_time(np.array([10, 20.0]), np.array([5, 5.2]), 5, 0.12)
    with pytest.raises(periods.MeasureError):
        counts.settle_time(np.array([]), np.array([]), 5, 0.12)


# Two phases at 100 MHz with one period out of band each. The later of the two ends at 50 or
# 63 ns, and the ring starts at the end of the next whole period of either phase.
@pytest.mark.parametrize("first, second, started", [
    ([0, 10, 20, 30, 50, 60, 70, 80], [3, 23, 33, 43, 53, 63, 73], 53),
    ([0, 20, 30, 40, 50, 60, 70, 80], [3, 13, 23, 33, 43, 63, 73, 83], 70),
    ([0, 10, 20], [5, 15, 25], 10),
])
def test_start_time(first, second, started):
    rises = [np.array(first) * 1e-9, np.array(second) * 1e-9]
    assert counts.start_time(rises, 100e6) == pytest.approx(started * 1e-9, abs=1e-18)


def test_start_time_band_is_ten_percent():
    rises = [np.array([0, 10, 20, 29.1, 39.1]) * 1e-9]
    assert counts.start_time(rises, 100e6) == pytest.approx(10e-9, abs=1e-18)
    rises = [np.array([0, 10, 20, 29, 39]) * 1e-9]
    assert counts.start_time(rises, 100e6) == pytest.approx(39e-9, abs=1e-18)


def test_start_time_raises_when_never_started():
    with pytest.raises(periods.MeasureError):
        counts.start_time([np.array([0, 10, 20, 25]) * 1e-9], 100e6)
    with pytest.raises(periods.MeasureError):
        counts.start_time([np.array([5e-9])], 100e6)


# RUNS

def test_run_edges_from_synthetic_waves(tmp_path):
    bench = steady_bench()
    run = counts.read_run(bench.write(tmp_path / "run.raw"), VDD)
    assert run.enable_rise() == pytest.approx(10e-9, abs=1e-15)
    np.testing.assert_allclose(run.clock, bench.samples, rtol=0, atol=1e-15)
    np.testing.assert_allclose(run.gated, bench.clock, rtol=0, atol=1e-15)
    assert run.valid_rise(10e-9) == pytest.approx(bench.valid_edge_time(), abs=1e-15)
    assert list(run.words.code) == list(bench.words()[bench.read_edges()])
    for ring in "AB":
        np.testing.assert_allclose(run.transitions[ring], bench.events(ring), rtol=0,
                                   atol=1e-15)


def test_enable_must_rise_once_and_stay(tmp_path):
    run = counts.read_run(steady_bench().write(tmp_path / "run.raw"), VDD)
    run.enable = (np.array([10e-9, 300e-9]), np.array([200e-9]))
    with pytest.raises(periods.MeasureError, match="rises 2 times"):
        run.enable_rise()
    run.enable = (np.array([10e-9]), np.array([200e-9]))
    with pytest.raises(periods.MeasureError, match="en falls"):
        run.enable_rise()
    with pytest.raises(periods.MeasureError, match="valid does not rise"):
        run.valid_rise(400e-9)


@pytest.mark.parametrize("name", counts.CODE + [counts.CLOCK, "v(xtop.rb7)"])
def test_missing_vector_raises(tmp_path, name):
    path = steady_bench().write(tmp_path / "run.raw", drop=(name,))
    with pytest.raises(periods.RawFileError, match="missing"):
        counts.read_run(path, VDD)


# Written by ngspice 45 with the write command from the kit-free deck subckt_names.sp in
# tests/cases, whose ring phases sit inside instance xtop as in the whole-circuit benches.
def test_vector_names_of_a_real_ngspice_file(raw_cases):
    plot = periods.read_raw(raw_cases / "ngspice_subckt.raw")
    assert plot.names == ["time", counts.ENABLE, counts.CLOCK, counts.VALID, counts.CODE[0],
                          counts.RINGS["A"][0], counts.RINGS["B"][6]]
    assert plot.names[5:] == ["v(xtop.ra1)", "v(xtop.rb7)"]
    time = plot.time

    clock = counts.rising_edges(time, plot.vector("v(gclk)"), VDD)
    np.testing.assert_allclose(clock, 8.05e-9 + np.arange(10) * 10e-9, rtol=0, atol=1e-15)

    ring_a = counts.transitions(time, plot.vector("v(xtop.ra1)"), VDD)
    ring_b = counts.transitions(time, plot.vector("v(xtop.rb7)"), VDD)
    expected_a = np.sort(np.concatenate([13.1e-9 + np.arange(3) * 30e-9,
                                         28.1e-9 + np.arange(3) * 30e-9]))
    expected_b = np.array([21.1, 39.1, 57.1, 75.1, 93.1]) * 1e-9
    np.testing.assert_allclose(ring_a, expected_a, rtol=0, atol=1e-15)
    np.testing.assert_allclose(ring_b, expected_b, rtol=0, atol=1e-15)
    assert list(counts.interval_counts(ring_a, clock)) == [0, 1, 0, 1, 1, 0, 1, 1, 0, 1]
    assert list(counts.interval_counts(ring_b, clock)) == [0, 0, 1, 0, 1, 1, 0, 1, 0, 1]

    # the last edge is read after the end of the run
    reads = clock[:-1] + counts.READ_DELAY
    assert list(counts.levels(time, plot.vector("v(code0)"), reads, VDD)) \
        == [0, 1, 0, 1, 0, 1, 0, 1, 0]
    assert list(counts.levels(time, plot.vector("v(valid)"), reads, VDD)) == [0] * 4 + [1] * 5
    words = counts.read_words(time, [plot.vector("v(code0)")] * 4, plot.vector("v(valid)"),
                              clock, VDD)
    assert list(words.code) == [0, -1, 0, -1, 0, -1, 0, -1, 0]


# SAMPLING EDGES

GATED = np.array([10, 20, 30, 40, 50]) * 1e-9


def test_sampling_edges_take_each_gclk_edge_bank_edge():
    even, odd = GATED[0::2] + 0.4e-9, GATED[1::2] + 0.3e-9
    found, banks = counts.sampling_edges(GATED, [even, odd], 60e-9)
    np.testing.assert_allclose(found, GATED + [0.4e-9, 0.3e-9, 0.4e-9, 0.3e-9, 0.4e-9],
                               rtol=0, atol=1e-18)
    assert list(banks) == [0, 1, 0, 1, 0]
    swapped, banks = counts.sampling_edges(GATED, [odd, even], 60e-9)
    np.testing.assert_allclose(swapped, found, rtol=0, atol=1e-18)
    assert list(banks) == [1, 0, 1, 0, 1]


def test_sampling_edges_drop_the_gclk_edge_at_the_end():
    # the run ends before the last gclk edge's bank edge could follow
    found, _ = counts.sampling_edges(GATED, [GATED[0::2][:2] + 0.4e-9, GATED[1::2] + 0.4e-9],
                                     51e-9)
    np.testing.assert_allclose(found, GATED[:4] + 0.4e-9, rtol=0, atol=1e-18)


@pytest.mark.parametrize("banks, reason", [
    ([GATED[0::2] + 0.4e-9, GATED[1::2][:1] + 0.4e-9], "followed by 0 bank clock edges"),
    ([GATED + 0.4e-9, GATED[1::2] + 0.5e-9], "followed by 2 bank clock edges"),
    ([GATED[0::2] + 0.4e-9, GATED[1::2] + 2.5e-9], "at most 2.000 ns allowed"),
    ([np.concatenate([[5e-9], GATED[0::2] + 0.4e-9]), GATED[1::2] + 0.4e-9], "before any gclk edge"),
])
def test_sampling_edges_refuse_a_bank_clock_that_does_not_follow_gclk(banks, reason):
    with pytest.raises(periods.MeasureError, match=reason):
        counts.sampling_edges(GATED, banks, 60e-9)


# SAMPLERS' DECISIONS AT AN EDGE

def near_transition(bench, guard=counts.SAMPLE_GUARD):
    """The first edge from FIRST with exactly one phase transition within guard, its ring,
    phase, time and the level after it."""
    for edge in range(FIRST, LAST):
        near = []
        for ring in "AB":
            for index, phase in enumerate(bench.phases[ring]):
                near += [(ring, index, time, 1) for time in phase.rises
                         if abs(time - bench.samples[edge]) < guard]
                near += [(ring, index, time, 0) for time in phase.falls
                         if abs(time - bench.samples[edge]) < guard]
        if len(near) == 1:
            return (edge, *near[0])
    raise AssertionError("no edge with one transition near it")


def test_samplers_place_a_transition_on_the_side_they_took(tmp_path):
    bench = steady_bench()
    edge, ring, index, time, after = near_transition(bench)
    run = counts.read_run(bench.write(tmp_path / "exact.raw"), VDD, sampled=True)
    assert run.decided(edge, counts.SAMPLE_GUARD) == 0
    assert run.decided(edge + 3, counts.SAMPLE_GUARD) == 0

    # the sampler takes the level of the other side of the transition
    before = time <= bench.samples[edge]
    bench.decisions = {((ring, index), edge): float(1 - after if before else after)}
    run = counts.read_run(bench.write(tmp_path / "other.raw"), VDD, sampled=True)
    sign = 1 if ring == "A" else -1
    assert run.decided(edge, counts.SAMPLE_GUARD) == sign * (-1 if before else 1)


def test_decisions_need_the_samplers_outputs(tmp_path):
    bench = steady_bench()
    edge = near_transition(bench)[0]
    run = counts.read_run(bench.write(tmp_path / "run.raw"), VDD)
    with pytest.raises(periods.MeasureError, match="no sampler outputs"):
        run.decided(edge, counts.SAMPLE_GUARD)
    run = counts.read_run(bench.write(tmp_path / "run.raw"), VDD, sampled=True)
    with pytest.raises(periods.MeasureError, match=r"moves \d+ times"):
        run.decided(edge, 20e-9)
    cut = bench.clock[edge + 5] + 2.5e-9
    run = counts.read_run(bench.write(tmp_path / "cut.raw", cut=cut), VDD, sampled=True)
    assert run.clock[-1] == pytest.approx(bench.samples[edge + 5], abs=1e-15)
    with pytest.raises(periods.MeasureError, match="not in the run"):
        run.decided(len(run.clock) - 1, counts.SAMPLE_GUARD)
