import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import spectrum  # noqa: E402

FS = 100e6
BAND = 500e3
SAMPLES = 65536
SINE_BIN = 101
TONE_BIN = 211
# About 330 in-band bins of white noise under a Hann window scatter the noise power by about
# 0.3 dB from one seed to the next; a factor of 2 is 3 dB.
NOISE_TOLERANCE_DB = 0.75


def _record(amplitude=1.0, tone=0.0, sigma=0.0, sine_bin=SINE_BIN, samples=SAMPLES, seed=3):
    n = np.arange(samples)
    codes = amplitude * np.sin(2 * np.pi * sine_bin * n / samples + 0.3)
    codes += tone * np.sin(2 * np.pi * TONE_BIN * n / samples + 1.1)
    codes += sigma * np.random.default_rng(seed).standard_normal(samples)
    return codes


def _band_noise_db(amplitude, sigma, samples=SAMPLES):
    """SNR of a sine against white noise counted in the band's bins outside DC and the sine."""
    band_bins = math.floor(BAND * samples / FS)
    counted = band_bins + 1 - spectrum.DC_BINS - (2 * spectrum.SIGNAL_HALF_WIDTH + 1)
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * counted / (samples / 2)))


def test_known_tone_sets_sfdr():
    result = spectrum.analyse(_record(tone=0.01), SINE_BIN, BAND, FS, -1.0)
    assert result.sfdr_db == pytest.approx(40.0, abs=0.01)
    assert result.sndr_db == pytest.approx(40.0, abs=0.01)


def test_known_noise_sets_sndr():
    sigma = 0.02
    result = spectrum.analyse(_record(sigma=sigma), SINE_BIN, BAND, FS, -1.0)
    expected = _band_noise_db(1.0, sigma)
    assert result.sndr_db == pytest.approx(expected, abs=NOISE_TOLERANCE_DB)
    assert result.snr_db == pytest.approx(expected, abs=NOISE_TOLERANCE_DB)
    assert result.noise_floor_dbfs == pytest.approx(-expected - 1.0, abs=NOISE_TOLERANCE_DB)


def test_noise_and_tone_add():
    sigma, tone = 0.005, 0.003
    result = spectrum.analyse(_record(tone=tone, sigma=sigma), SINE_BIN, BAND, FS, 0.0)
    noise = 10 ** (-_band_noise_db(1.0, sigma) / 10)
    expected = -10 * math.log10(noise + tone ** 2)
    assert result.sndr_db == pytest.approx(expected, abs=NOISE_TOLERANCE_DB)
    # the noise in the tone's own bins adds to it by amplitude, about 2% here
    assert result.sfdr_db == pytest.approx(-20 * math.log10(tone), abs=0.3)


def test_harmonic_is_kept_out_of_the_noise_floor():
    n = np.arange(SAMPLES)
    codes = np.sin(2 * np.pi * SINE_BIN * n / SAMPLES) + 0.01 * np.sin(2 * np.pi * 3 * SINE_BIN * n / SAMPLES)
    codes += 1e-4 * np.random.default_rng(5).standard_normal(SAMPLES)
    result = spectrum.analyse(codes, SINE_BIN, BAND, FS, 0.0)
    assert result.sndr_db == pytest.approx(40.0, abs=0.05)
    assert result.snr_db > 70


def test_spur_above_the_sine_in_either_order():
    low = spectrum.analyse(_record(tone=0.02, sine_bin=SINE_BIN), SINE_BIN, BAND, FS, 0.0)
    n = np.arange(SAMPLES)
    codes = np.sin(2 * np.pi * TONE_BIN * n / SAMPLES) + 0.02 * np.sin(2 * np.pi * SINE_BIN * n / SAMPLES)
    high = spectrum.analyse(codes, TONE_BIN, BAND, FS, 0.0)
    assert low.sfdr_db == pytest.approx(high.sfdr_db, abs=0.05)


def test_non_coherent_record_fails():
    codes = _record(sine_bin=SINE_BIN + 0.3)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(codes, SINE_BIN, BAND, FS, -1.0)


def test_truncated_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(_record()[:-100], SINE_BIN, BAND, FS, -1.0)


def test_wrong_bin_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(_record(), SINE_BIN + 2, BAND, FS, -1.0)


def test_bin_sharing_a_factor_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(_record(sine_bin=100), 100, BAND, FS, -1.0)


def _write(path, codes, samples=None, extra=()):
    lines = ["# mode sine", "# fs_hz 1.000000e+08", f"# samples {samples or len(codes)}",
             f"# bin {SINE_BIN}", "# level_dbfs -1.0000", *extra]
    lines += [str(int(code)) for code in codes]
    path.write_text("\n".join(lines) + "\n")


def test_record_file_round_trip(tmp_path):
    codes = np.round(3 * _record(samples=4096, sine_bin=31))
    path = tmp_path / "sine.txt"
    _write(path, codes, extra=["# transitions_a 123"])
    record = spectrum.read_record(path)
    assert record.samples == 4096 and record.sine_bin == SINE_BIN
    assert record.level_dbfs == -1.0 and record.extra == {"transitions_a": "123"}
    assert np.array_equal(record.codes, codes)


def test_record_file_with_missing_codes_fails(tmp_path):
    path = tmp_path / "sine.txt"
    _write(path, np.zeros(4000), samples=4096)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_record(path)


def test_garbled_record_file_fails(tmp_path):
    path = tmp_path / "sine.txt"
    _write(path, np.zeros(16))
    path.write_text(path.read_text().replace("\n0\n", "\n0.5x\n", 1))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_record(path)


def test_record_without_header_fails(tmp_path):
    path = tmp_path / "sine.txt"
    path.write_text("1\n2\n")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_record(path)


def test_short_record_with_no_noise_bin_left_fails():
    # 2048 samples leave bins 2 to 10 in the band, and a sine in bin 3 with its second and
    # third harmonics covers all of them
    codes = _record(sigma=0.01, sine_bin=3, samples=2048)
    with pytest.raises(spectrum.SpectrumError, match="no in-band bin is left for noise"):
        spectrum.analyse(codes, 3, BAND, FS, -1.0)
    assert spectrum.analyse(_record(sigma=0.01, sine_bin=3, samples=4096), 3, BAND, FS, -1.0)


# HARMONICS, ERROR BINS AND TONES

def _short(samples=4096, sine_bin=5, parts=((1, 1.0, 0.3),)):
    n = np.arange(samples)
    return sum(amplitude * np.sin(2 * np.pi * order * sine_bin * n / samples + phase)
               for order, amplitude, phase in parts)


def test_harmonics_read_their_levels():
    codes = _short(parts=((1, 1.0, 0.3), (2, 0.01, 1.0), (3, 0.002, -0.4)))
    levels = spectrum.harmonics(codes, 5, BAND, FS)
    assert levels[2] == pytest.approx(-40.0, abs=0.01)
    assert levels[3] == pytest.approx(-53.98, abs=0.01)
    assert levels[4] < -200
    # the fifth harmonic, bin 25, lies above the 20 band bins
    assert sorted(levels) == [2, 3, 4]


def test_harmonic_at_half_level_reads_6_db_lower():
    full = spectrum.harmonics(_short(parts=((1, 1.0, 0), (3, 0.004, 0))), 5, BAND, FS)
    half = spectrum.harmonics(_short(parts=((1, 1.0, 0), (3, 0.002, 0))), 5, BAND, FS)
    assert full[3] - half[3] == pytest.approx(6.02, abs=0.01)


def test_error_bins_place_a_tone_and_leave_out_the_sine():
    codes = _short(parts=((1, 1.0, 0.3),)) + 0.001 * np.sin(2 * np.pi * 13 * np.arange(4096) / 4096)
    levels = spectrum.error_bins(codes, 5, BAND, FS)
    assert set(levels) == set(range(21)) - {4, 5, 6}
    # a Hann window puts a quarter of the tone's power in its centre bin, as with the sine
    assert levels[13] == pytest.approx(-60.0 - 10 * np.log10(1.5), abs=0.01)
    assert max(value for index, value in levels.items() if abs(index - 13) > 1) < -200


def test_tone_gives_amplitude_and_phase():
    n = np.arange(4096)
    codes = 0.5 * np.cos(2 * np.pi * 5 * n / 4096 + 0.7) + 2.0
    value = spectrum.tone(codes, 5)
    assert abs(value) == pytest.approx(0.5, rel=1e-9)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-9)
    assert np.angle(spectrum.tone(-codes, 5)) == pytest.approx(0.7 - np.pi, abs=1e-9)


def test_harmonics_of_an_empty_bin_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.harmonics(np.zeros(4096), 5, BAND, FS)
