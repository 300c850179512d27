import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DC_BINS = 2           # bins 0 and 1 hold the Hann window's DC leakage
SIGNAL_HALF_WIDTH = 1  # a coherent tone under a Hann window fills its bin and one each side
HARMONICS = 5
# A coherent tone leaves nothing two bins away; leakage of a tone a tenth of a bin off is
# about -30 dB there, so -60 dB marks a record that is not coherent.
LEAKAGE_LIMIT_DB = -60.0


class SpectrumError(ValueError):
    pass


@dataclass
class Record:
    mode: str
    fs: float
    samples: int
    codes: np.ndarray
    sine_bin: int = 0
    level_dbfs: float = 0.0
    vid: float = 0.0
    extra: dict = None


# RECORD FILES

def _header_value(header, key, kind, path):
    try:
        return kind(header[key])
    except KeyError:
        raise SpectrumError(f"{path}: no '# {key}' line") from None
    except ValueError:
        raise SpectrumError(f"{path}: '# {key}' is not a {kind.__name__}: {header[key]!r}") from None


def read_record(path):
    """Codes of a model run, one signed integer a line, with '# key value' lines around them."""
    path = Path(path)
    header, codes = {}, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            parts = text[1:].split()
            if len(parts) != 2:
                raise SpectrumError(f"{path}:{number}: header line is not '# key value'")
            header[parts[0]] = parts[1]
            continue
        try:
            codes.append(int(text))
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a code: {text!r}") from None

    mode = header.get("mode")
    if mode not in ("sine", "dc"):
        raise SpectrumError(f"{path}: mode is {mode!r}, not sine or dc")
    samples = _header_value(header, "samples", int, path)
    if len(codes) != samples:
        raise SpectrumError(f"{path}: {len(codes)} codes, the header promises {samples}")
    record = Record(mode, _header_value(header, "fs_hz", float, path), samples,
                    np.array(codes, dtype=float))
    if mode == "sine":
        record.sine_bin = _header_value(header, "bin", int, path)
        record.level_dbfs = _header_value(header, "level_dbfs", float, path)
    else:
        record.vid = _header_value(header, "vid_v", float, path)
    record.extra = {key: value for key, value in header.items()
                    if key not in ("mode", "samples", "fs_hz", "bin", "level_dbfs", "vid_v")}
    return record


# SPECTRUM

@dataclass
class Analysis:
    sndr_db: float
    sfdr_db: float
    snr_db: float
    noise_floor_dbfs: float   # in-band noise without harmonics, against a full-scale sine
    band_bins: int


def _group(power, centre, width=SIGNAL_HALF_WIDTH):
    return power[centre - width:centre + width + 1].sum()


def _alias(harmonic_bin, samples):
    folded = harmonic_bin % samples
    return min(folded, samples - folded)


def hann_power(codes):
    """Power of each bin under a periodic Hann window, the mean taken out first."""
    codes = np.asarray(codes, dtype=float)
    samples = len(codes)
    window = np.hanning(samples + 1)[:samples]
    return np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2


def analyse(codes, sine_bin, band_hz, fs, level_dbfs):
    """SNDR, SFDR and noise of a coherent sine record in the band from DC to band_hz."""
    codes = np.asarray(codes, dtype=float)
    samples = len(codes)
    if samples < 64 or samples & (samples - 1):
        raise SpectrumError(f"{samples} samples: the record must be a power of two of 64 or more")
    band_bins = int(math.floor(band_hz * samples / fs))
    if band_bins >= samples // 2:
        raise SpectrumError("the band reaches the Nyquist frequency")
    if not DC_BINS + SIGNAL_HALF_WIDTH <= sine_bin <= band_bins - SIGNAL_HALF_WIDTH:
        raise SpectrumError(f"sine bin {sine_bin} is not inside the band's bins "
                            f"{DC_BINS + SIGNAL_HALF_WIDTH} to {band_bins - SIGNAL_HALF_WIDTH}")
    if math.gcd(sine_bin, samples) != 1:
        raise SpectrumError(f"sine bin {sine_bin} shares a factor with {samples} samples, so the "
                            "record repeats within itself")

    power = hann_power(codes)

    peak = DC_BINS + int(np.argmax(power[DC_BINS:band_bins + 1]))
    if peak != sine_bin:
        raise SpectrumError(f"the largest in-band bin is {peak}, the sine was put at {sine_bin}")
    signal = _group(power, sine_bin)
    for side in (sine_bin - 2, sine_bin + 2):
        leak = 10 * math.log10(max(power[side], 1e-300) / signal)
        if leak > LEAKAGE_LIMIT_DB:
            raise SpectrumError(f"bin {side} holds {leak:.1f} dB of the sine: the record is not "
                                "coherent or not whole")

    in_band = np.zeros(len(power), dtype=bool)
    in_band[DC_BINS:band_bins + 1] = True
    in_band[sine_bin - SIGNAL_HALF_WIDTH:sine_bin + SIGNAL_HALF_WIDTH + 1] = False
    noise_distortion = power[in_band].sum()

    # largest spur: the three-bin group around the largest remaining bin
    spur_bin = int(np.flatnonzero(in_band)[np.argmax(power[in_band])])
    spur_bin = min(max(spur_bin, DC_BINS + SIGNAL_HALF_WIDTH), band_bins - SIGNAL_HALF_WIDTH)
    spur = _group(power, spur_bin)

    # harmonics taken out of the noise
    noise_only = in_band.copy()
    for harmonic in range(2, HARMONICS + 1):
        centre = _alias(harmonic * sine_bin, samples)
        low, high = centre - SIGNAL_HALF_WIDTH, centre + SIGNAL_HALF_WIDTH + 1
        noise_only[max(low, 0):high] = False
    if not noise_only.any():
        raise SpectrumError(f"no in-band bin is left for noise beside the sine in bin {sine_bin} "
                            f"and its harmonics: {band_bins} band bins are too few")
    noise = power[noise_only].sum() * in_band.sum() / noise_only.sum()
    if noise <= 0 or noise_distortion <= 0:
        raise SpectrumError("the band holds no noise at all, so the record is not a converter's")

    return Analysis(
        sndr_db=10 * math.log10(signal / noise_distortion),
        sfdr_db=10 * math.log10(signal / spur),
        snr_db=10 * math.log10(signal / noise),
        noise_floor_dbfs=10 * math.log10(noise / signal) + level_dbfs,
        band_bins=band_bins,
    )


# HARMONICS AND ERROR BINS

def _band_bins(samples, band_hz, fs):
    return int(math.floor(band_hz * samples / fs))


def harmonics(codes, sine_bin, band_hz, fs, orders=HARMONICS):
    """Level in dBc of each harmonic from the second to orders whose bin, folded, lies in the band."""
    power = hann_power(codes)
    samples = len(codes)
    band_bins = _band_bins(samples, band_hz, fs)
    signal = _group(power, sine_bin)
    if signal <= 0:
        raise SpectrumError(f"bin {sine_bin} holds no sine")
    levels = {}
    for order in range(2, orders + 1):
        centre = _alias(order * sine_bin, samples)
        if DC_BINS + SIGNAL_HALF_WIDTH <= centre <= band_bins:
            levels[order] = 10 * math.log10(max(_group(power, centre), 1e-300) / signal)
    return levels


def error_bins(codes, sine_bin, band_hz, fs):
    """Power in dBc of every in-band bin outside the sine's own three, bins 0 and 1 included."""
    power = hann_power(codes)
    band_bins = _band_bins(len(codes), band_hz, fs)
    signal = _group(power, sine_bin)
    if signal <= 0:
        raise SpectrumError(f"bin {sine_bin} holds no sine")
    return {index: 10 * math.log10(max(power[index], 1e-300) / signal)
            for index in range(band_bins + 1) if abs(index - sine_bin) > SIGNAL_HALF_WIDTH}


def tone(codes, sine_bin):
    """Complex amplitude of a coherent sine, so that codes hold |a| cos(2 pi k n / N + angle(a))."""
    codes = np.asarray(codes, dtype=float)
    samples = len(codes)
    if samples == 0:
        raise SpectrumError("the record is empty")
    return 2 * np.fft.rfft(codes)[sine_bin] / samples
