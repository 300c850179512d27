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
