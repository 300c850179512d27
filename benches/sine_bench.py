#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import counts  # noqa: E402
import model_bench as model  # noqa: E402
import periods  # noqa: E402
import spectrum  # noqa: E402
import tracking  # noqa: E402

FS = model.FS
PERIOD = 1 / FS
BAND = model.BAND
COMMON = model.COMMON
FULL_SCALE = model.FULL_SCALE
PHASES = model.PHASES

# RECORD
# Bin 5 of 4096 (122 kHz) keeps the second to fourth harmonics in the 20 band bins and leaves
# eight bins of noise beside them.
SAMPLES = 4096
SINE_BIN = 5
LEVEL_DBFS = -1.0
# The sine's phase is zero at this clk edge, and the record starts with the word that the gclk
# edge before it brings, as in the model's testbench. valid rises by 760 ns at every corner.
RECORD_START = 1002.05e-9
SETTLE_WORDS = 20
EN_RISE = 20e-9

SAVED = (["v(en)", "v(gclk)", "v(valid)", "v(inp)", "v(inn)", "v(inp_drv)", "v(inn_drv)", "v(vdd)",
          "v(xtop.xfront.vddr_a)", "v(xtop.xfront.vddr_b)", "v(xtop.xfront.sa1)", "v(xtop.xfront.sb1)"]
         + counts.BANK_CLOCKS + [f"v(code{bit})" for bit in range(4)]
         + [f"v(xtop.r{ring}{k})" for ring in "ab" for k in range(1, PHASES + 1)])


class SineError(RuntimeError):
    pass


def amplitude(level_dbfs=LEVEL_DBFS):
    return FULL_SCALE * 10 ** (level_dbfs / 20)


def sine_frequency(samples=SAMPLES, sine_bin=SINE_BIN):
    return sine_bin * FS / samples


def stop_time(samples):
    # the last word is read 3 ns after the gclk edge that follows the record
    return RECORD_START + (samples + 1) * PERIOD


# DECK

def sine_deck(env, samples=SAMPLES, sine_bin=SINE_BIN, level_dbfs=LEVEL_DBFS):
    freq = sine_frequency(samples, sine_bin)
    half = amplitude(level_dbfs) / 2
    phase = -360 * math.fmod(freq * RECORD_START, 1.0)
    stop = stop_time(samples)
    return (
        "isetta sine: whole circuit on a coherent sine, logic as XSPICE gates\n"
        f".include {env['header']}\n.include {env['netlist']}\n"
        + model.circuit_text("isetta_front", "isetta_top") + f".include {model.XSPICE_VIEW}\n"
        + model.supply_lines()
        + f"vinp inp_drv 0 SIN({COMMON} {half:.9g} {freq:.9g} 0 0 {phase:.9g})\n"
        + f"vinn inn_drv 0 SIN({COMMON} {half:.9g} {freq:.9g} 0 0 {phase + 180:.9g})\n"
        + "rinp inp_drv inp 500\nrinn inn_drv inn 500\n"
        + f"ven en_drv 0 PWL(0 0 {EN_RISE * 1e9:g}n 0 {EN_RISE * 1e9 + 0.1:g}n {{vdd}})\nren en_drv en 50\n"
        + "vclk clk_drv 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)\nrclk clk_drv clk 50\n"
        + "xtop inp inn clk en qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ob1 ob2 ob3 ob4 ob5 ob6 ob7 gclk en_fdc vdd 0 isetta_top\n"
        + "xfdc gclk en_fdc qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ob1 ob2 ob3 ob4 ob5 ob6 ob7 code0 code1 code2 code3 valid vdd 0 isetta_fdc_xspice\n"
        + "".join(f"ccode{bit} code{bit} 0 5f\n" for bit in range(4)) + "cvalid valid 0 5f\n"
        + ".save " + " ".join(SAVED) + "\n"
        # steps of 0.45 ns while a sampled phase fell flipped a sampler's slave latch
        + f".tran 0.1n {stop * 1e9:.6g}n 0 0.2n\n"
        + ".control\nset xtrtol=7\nrun\nwrite sine.raw " + " ".join(SAVED) + "\n.endc\n.end\n"
    )


# TRANSISTOR RECORD

def transistor_record(run, samples):
    """The transistors' words over the record, the rings' own transition counts over the same
    clocks, and the tally of one against the other."""
    enable = run.enable_rise()
    valid = run.valid_rise(enable)
    edge = int(np.argmin(np.abs(run.clock - RECORD_START)))
    if abs(run.clock[edge] - RECORD_START) > PERIOD / 2:
        raise SineError(f"no gclk edge near the record start at {counts.ns(RECORD_START)}")
    if run.clock[edge] - valid < SETTLE_WORDS * PERIOD:
        raise SineError(f"valid rises at {counts.ns(valid)}, fewer than {SETTLE_WORDS} clocks "
                        "before the record starts")

    # word k is read after gclk edge k and counts the interval that ends at edge k - 1
    first_word = edge - 1
    last_word = first_word + samples - 1
    if last_word >= len(run.words.times):
        raise SineError(f"the run holds {len(run.words.times) - first_word} of {samples} words")
    for index in range(first_word, last_word + 1):
        reason = run.words.check(index)
        if reason is not None:
            raise SineError(reason)
    codes = run.words.code[first_word:last_word + 1]

    first, last = first_word - 1 - counts.LATENCY, last_word - counts.LATENCY
    tally = run.tally(first, last)
    per_clock = (counts.interval_counts(run.transitions["A"], run.clock)
                 - counts.interval_counts(run.transitions["B"], run.clock))
    return codes, per_clock[first + 1:last + 1], tally


def write_record(path, codes, samples, sine_bin, level_dbfs):
    lines = ["# mode sine", f"# fs_hz {FS:.6e}", f"# samples {samples}", f"# bin {sine_bin}",
             f"# level_dbfs {level_dbfs:.4f}"]
    lines += [str(int(code)) for code in codes]
    Path(path).write_text("\n".join(lines) + "\n")


# RING TRACKING
# Each ring's transistor phase against the model's tuning curve at the ring's own pin voltage.

def pin_response(run, fitted, freq_in, start, stop):
    """Each pin at the input frequency against the model's static network, as a gain in dB and
    a lag in degrees."""
    inside = (run.time >= start) & (run.time <= stop)
    time = run.time[inside]
    result = {}
    for ring, pin, drive in (("a", "v(inn)", "v(inn_drv)"), ("b", "v(inp)", "v(inp_drv)")):
        rin, vopen = fitted.networks[ring]
        static = vopen + (run.vectors[drive][inside] - vopen) * rin / (rin + 500.0)
        _, measured, _ = tracking.harmonic_fit(time, run.vectors[pin][inside], freq_in, 1, False)
        _, modelled, _ = tracking.harmonic_fit(time, static, freq_in, 1, False)
        ratio = measured[1] / modelled[1]
        result[ring] = (20 * math.log10(abs(ratio)), -math.degrees(np.angle(ratio)))
    return result


def ring_tracking(run, fitted, samples, sine_bin, start, stop):
    freq_in = sine_frequency(samples, sine_bin)
    result = {}
    for ring, pin in (("a", "v(inn)"), ("b", "v(inp)")):
        order, coeff, _ = fitted.fits[ring]
        tuned = np.polyval(coeff, run.vectors[pin] - COMMON)
        rises = periods.inside(run.rises[ring.upper()][0], start, stop)
        result[ring] = tracking.phase_error(rises, run.time, tuned, freq_in)
    return result


# MODEL SPREAD
# A record this short scatters by a few dB with the rings' phases at its start, so the model
# also runs WINDOWS records' length of the same sine, and every window is analysed alone.
WINDOWS = 16


def model_spread(folder, parameters, samples, sine_bin, level_dbfs):
    """SNDR, HD2 and HD3 of each of WINDOWS consecutive records of the model."""
    if math.gcd(WINDOWS * sine_bin, WINDOWS * samples) != WINDOWS:
        raise SineError(f"bin {sine_bin} of {samples} is not coherent")
    record = model.run_model(folder, parameters, folder / "model_windows.txt", "+mode=sine",
                             f"+samples={WINDOWS * samples}", f"+bin={WINDOWS * sine_bin}",
                             f"+level_dbfs={level_dbfs}")
    rows = []
    for window in range(WINDOWS):
        codes = record.codes[window * samples:(window + 1) * samples]
        levels = spectrum.harmonics(codes, sine_bin, BAND, FS)
        rows.append((spectrum.analyse(codes, sine_bin, BAND, FS, level_dbfs).sndr_db,
                     levels[2], levels[3]))
    return np.array(rows)


# ANALYSIS

def analyse(codes, samples, sine_bin, level_dbfs):
    result = spectrum.analyse(codes, sine_bin, BAND, FS, level_dbfs)
    levels = spectrum.harmonics(codes, sine_bin, BAND, FS)
    profile = spectrum.error_bins(codes, sine_bin, BAND, FS)
    return result, levels, profile


def print_record(name, result, levels, profile):
    print(f"{name}: SNDR {result.sndr_db:.2f} dB, SFDR {result.sfdr_db:.2f} dB, "
          f"SNR {result.snr_db:.2f} dB, noise floor {result.noise_floor_dbfs:.2f} dBFS")
    print("  harmonics, dBc: " + ", ".join(f"H{order} {level:.1f}" for order, level in levels.items()))
    print("  bins, dBc:      " + ", ".join(f"{index}:{level:.1f}" for index, level in profile.items()))


def main():
    parser = argparse.ArgumentParser(description="whole circuit and model on one coherent sine")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--bin", type=int, default=SINE_BIN, dest="sine_bin")
    parser.add_argument("--level", type=float, default=LEVEL_DBFS)
    parser.add_argument("--reuse", action="store_true",
                        help="read the transistor runs already in the run folder")
    args = parser.parse_args()

    env = model.environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])

    # model fitted at this corner, run without noise
    fitted = model.fit_model(env, folder, args.reuse)
    sine_args = ["+mode=sine", f"+samples={args.samples}", f"+bin={args.sine_bin}",
                 f"+level_dbfs={args.level}"]
    model_record = model.run_model(folder, fitted.quiet, folder / "model_sine.txt", *sine_args)
    spread = model_spread(folder, fitted.quiet, args.samples, args.sine_bin, args.level)

    # whole circuit
    if not args.reuse:
        model.run_ngspice(folder, "sine.sp", sine_deck(env, args.samples, args.sine_bin, args.level))
    run = counts.read_run(folder / "sine.raw", vdd, extra=("v(inp)", "v(inn)", "v(inp_drv)", "v(inn_drv)"))
    codes, per_clock, tally = transistor_record(run, args.samples)
    write_record(folder / "transistor_sine.txt", codes, args.samples, args.sine_bin, args.level)
    write_record(folder / "transistor_counts.txt", per_clock, args.samples, args.sine_bin, args.level)
    transistor = spectrum.read_record(folder / "transistor_sine.txt")
    counted = spectrum.read_record(folder / "transistor_counts.txt")

    # spectra
    records = {"transistors": transistor.codes, "transistor counts": counted.codes,
               "model": model_record.codes}
    analysed = {name: analyse(codes, args.samples, args.sine_bin, args.level)
                for name, codes in records.items()}
    for name, parts in analysed.items():
        print_record(name, *parts)
    tones = {name: spectrum.tone(codes, args.sine_bin) for name, codes in records.items()}
    gain = abs(tones["transistors"]) / abs(tones["model"])
    lag = math.degrees(np.angle(tones["transistors"] / tones["model"]))
    words = transistor.codes - model_record.codes
    print(f"fundamental, transistors over model: {20 * math.log10(gain):+.3f} dB, {lag:+.3f} degrees")
    print(f"words that differ: {np.count_nonzero(words)} of {args.samples}, "
          f"largest difference {int(np.max(np.abs(words)))}")
    print(f"running difference of the word sums: {int(np.min(np.cumsum(words)))} to "
          f"{int(np.max(np.cumsum(words)))} counts")
    print(f"count error of the transistor words: {tally.error_pct:.3f}% "
          f"({tally.miscount} counts over {tally.cycles} clocks)")

    start = run.clock[np.argmin(np.abs(run.clock - RECORD_START))]
    tracks = ring_tracking(run, fitted, args.samples, args.sine_bin, start,
                           start + args.samples * PERIOD)
    for ring, (gain_db, lag) in pin_response(run, fitted, sine_frequency(args.samples, args.sine_bin),
                                             start, start + args.samples * PERIOD).items():
        print(f"pin of ring {ring} against the model's network: {gain_db:+.4f} dB, lag {lag:+.4f} degrees")
    swing = fitted.span * 10 ** (args.level / 20) / 2
    print("ring  offset % span  gain error %  lag %  H2 % of fd swing  H3 % of fd swing  rest rms % of a cycle")
    for ring, track in tracks.items():
        print(f"{ring:>4}  {track.offset / fitted.span * 100:>13.4f}  {track.gain_error * 100:>12.4f}  "
              f"{track.quadrature * 100:>5.3f}  {track.amplitudes[2] / swing * 100:>16.4f}  "
              f"{track.amplitudes[3] / swing * 100:>16.4f}  {track.rest_rms * 100:>21.3f}")
    for ring, other in (("a", "b"), ("b", "a")):
        pulled, share = tracking.coupling(tracks[ring].rises, tracks[ring].residual, tracks[other].rises)
        largest = max(pulled, key=pulled.get)
        print(f"ring {ring} phase error with the other ring's phase: {share * 100:.1f}% of its variance, "
              f"largest at harmonic {largest}, {pulled[largest] * 100:.3f}% of a cycle")
    # ring B's frequency enters fd with a minus sign
    fd_error = {order: tracks["a"].errors[order] - tracks["b"].errors[order] for order in tracks["a"].errors}
    fd_dbc = {order: 20 * math.log10(max(abs(error), 1e-30) / swing) for order, error in fd_error.items()}
    print("fd error against the model, dB of the fd swing: "
          + ", ".join(f"H{order} {level:.1f}" for order, level in fd_dbc.items()))
    print(f"model over {WINDOWS} records: SNDR {spread[:, 0].min():.2f} to {spread[:, 0].max():.2f} dB, "
          f"median {np.median(spread[:, 0]):.2f} dB; median HD2 {np.median(spread[:, 1]):.1f} dBc, "
          f"median HD3 {np.median(spread[:, 2]):.1f} dBc")
    print()

    model_result, model_levels, _ = analysed["model"]
    tran_result, tran_levels, _ = analysed["transistors"]
    count_result = analysed["transistor counts"][0]
    figures = {
        "sndr_transistor_db": tran_result.sndr_db,
        "sndr_model_db": model_result.sndr_db,
        "sndr_difference_db": tran_result.sndr_db - model_result.sndr_db,
        "sndr_counts_db": count_result.sndr_db,
        "sfdr_transistor_db": tran_result.sfdr_db,
        "sfdr_model_db": model_result.sfdr_db,
        "snr_transistor_db": tran_result.snr_db,
        "snr_model_db": model_result.snr_db,
        "hd2_transistor_dbc": tran_levels[2],
        "hd2_model_dbc": model_levels[2],
        "hd3_transistor_dbc": tran_levels[3],
        "hd3_model_dbc": model_levels[3],
        "sndr_model_median_db": float(np.median(spread[:, 0])),
        "sndr_model_least_db": float(spread[:, 0].min()),
        "fd_h2_error_dbc": fd_dbc[2],
        "fd_h3_error_dbc": fd_dbc[3],
        "gain_difference_db": 20 * math.log10(gain),
        "count_error_pct": tally.error_pct,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SineError, model.BenchError, periods.MeasureError, spectrum.SpectrumError,
            tracking.TrackingError, OSError) as err:
        print(f"sine_bench: {err}", file=sys.stderr)
        sys.exit(1)
