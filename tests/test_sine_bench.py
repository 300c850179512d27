import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import sine_bench  # noqa: E402
import test_counts as synthetic  # noqa: E402

SAMPLES = 16
FIRST_EDGE = 100          # the gclk edge at the record start


def converter(tmp_path, samples=SAMPLES, **options):
    stop = sine_bench.stop_time(samples) + 2e-9
    knots = {"A": synthetic.ring_knots(200e-9, [(33.4e6, "time", 700e-9), (36.1e6, None, None)], stop),
             "B": synthetic.ring_knots(205e-9, [(28.6e6, "time", 900e-9), (26.9e6, None, None)], stop)}
    bench = synthetic.Bench(stop, 20.05e-9, 2.05e-9, knots, **options)
    path = bench.write(tmp_path / "sine.raw")
    return bench, synthetic.counts.read_run(path, synthetic.VDD)


def test_record_takes_the_words_from_the_edge_before_the_start(tmp_path):
    bench, run = converter(tmp_path)
    assert run.clock[FIRST_EDGE] == pytest.approx(sine_bench.RECORD_START, abs=1e-12)
    codes, per_clock, tally = sine_bench.transistor_record(run, SAMPLES)
    words = bench.words()
    assert np.array_equal(codes, words[FIRST_EDGE - 1:FIRST_EDGE - 1 + SAMPLES])
    assert np.array_equal(per_clock, bench.differences()[FIRST_EDGE - 2:FIRST_EDGE - 2 + SAMPLES])
    assert np.array_equal(codes, per_clock)
    assert tally.miscount == 0 and tally.cycles == SAMPLES
    assert len(set(codes)) > 1


def test_late_words_show_as_a_count_error(tmp_path):
    _, run = converter(tmp_path, shift=1)
    codes, per_clock, tally = sine_bench.transistor_record(run, SAMPLES)
    assert not np.array_equal(codes, per_clock)
    assert tally.miscount > 0


def test_valid_too_close_to_the_record_fails(tmp_path):
    _, run = converter(tmp_path, valid_edge=FIRST_EDGE - 5)
    with pytest.raises(sine_bench.SineError, match="fewer than 20 clocks"):
        sine_bench.transistor_record(run, SAMPLES)


def test_run_too_short_for_the_record_fails(tmp_path):
    _, run = converter(tmp_path)
    with pytest.raises(sine_bench.SineError, match="words"):
        sine_bench.transistor_record(run, SAMPLES + 3)


def test_word_between_levels_fails(tmp_path):
    _, run = converter(tmp_path, mid_bits=[(FIRST_EDGE + 4, 1)])
    with pytest.raises(sine_bench.SineError, match="code1"):
        sine_bench.transistor_record(run, SAMPLES)


def test_deck_sine_is_zero_and_rising_at_the_record_start():
    deck = sine_bench.sine_deck({"header": "h.spice", "netlist": "n.spice"}, 4096, 5)
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith(("vinp ", "vinn "))}
    for name, sign in (("vinp", 1), ("vinn", -1)):
        words = lines[name].split("(")[1].rstrip(")").split()
        common, half, freq, phase = float(words[0]), float(words[1]), float(words[2]), float(words[5])
        assert common == 0.6 and freq == pytest.approx(5 * 100e6 / 4096)
        assert 2 * half == pytest.approx(0.3 * 10 ** (-1 / 20), rel=1e-6)
        angle = 2 * np.pi * freq * sine_bench.RECORD_START + np.radians(phase)
        assert sign * np.sin(angle) == pytest.approx(0, abs=1e-6)
        assert sign * np.cos(angle) == pytest.approx(1, abs=1e-6)
    assert ".tran 0.1n" in deck and " 0 0.2n" in deck
