# HD3 of the hd3 bench

import math
import os
import sys
from pathlib import Path

import numpy

TONE_HZ = 1e6
SWING_MVPP = 400
SWING_TOLERANCE = 0.02
MIN_PERIODS = 4
MIN_SAMPLES_PER_PERIOD = 16
LEAKAGE_SHARE = 0.1

# map each figure to its output pair and its swing figure, for each bench
# The hd3 bench writes the 20 dB step as outp and outn and every other gain step with a step
# suffix; the hd3_open bench writes the open-loop core alone.
BENCHES = {
    "closed": {
        "wave_file": "hd3_wave.txt",
        "pairs": {
            "step8_hd3_dbc": ("outp_step8", "outn_step8", "step8_out_mvpp"),
            "step14_hd3_dbc": ("outp_step14", "outn_step14", "step14_out_mvpp"),
            "hd3_dbc": ("outp", "outn", "out_mvpp"),
            "step26_hd3_dbc": ("outp_step26", "outn_step26", "step26_out_mvpp"),
        },
    },
    "open": {
        "wave_file": "hd3_open_wave.txt",
        "pairs": {"hd3_open_dbc": ("outp_open", "outn_open", "out_open_mvpp")},
    },
}


class Unusable(Exception):
    pass


def say(text):
    print(f"hd3_fft: {text}", flush=True)


def parse_arguments(arguments):
    """The bench (--open for the open-loop bench) and the wave file, by default in SIGNOFF_DIR."""
    bench = "closed"
    if arguments and arguments[0] == "--open":
        bench = "open"
        arguments = arguments[1:]
    if len(arguments) > 1:
        raise Unusable("give at most one wave file")
    if arguments:
        return bench, Path(arguments[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise Unusable("no wave file given and SIGNOFF_DIR is not set")
    return bench, Path(folder) / BENCHES[bench]["wave_file"]


def read_waves(path, pairs):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise Unusable(f"can't read {path}: {error.strerror}") from None
    if not lines:
        raise Unusable(f"{path} is empty")

    # check the header
    names = lines[0].split()
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise Unusable(f"{path}: line 1 is not a header of distinct names starting with time")
    wanted = [name for positive, negative, _ in pairs.values() for name in (positive, negative)]
    if missing := [name for name in wanted if name not in names]:
        raise Unusable(f"{path} has no column {', '.join(missing)}")

    # parse every row
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise Unusable(f"{path}: line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise Unusable(f"{path}: line {number} is not all numbers") from None
        if not all(math.isfinite(value) for value in rows[-1]):
            raise Unusable(f"{path}: line {number} holds a value that is not finite")
    if len(rows) < 2:
        raise Unusable(f"{path} holds fewer than two samples")

    table = numpy.array(rows)
    waves = {name: table[:, column] for column, name in enumerate(names)}
    if numpy.any(numpy.diff(waves["time"]) <= 0):
        raise Unusable(f"{path}: time does not rise from row to row")
    return waves


def last_periods(waves):
    """Resample the last whole periods onto a uniform grid that starts on a period boundary from the end."""
    time = waves["time"]
    period = 1 / TONE_HZ
    periods = math.floor((time[-1] - time[0]) / period + 1e-6)
    if periods < MIN_PERIODS:
        raise Unusable(f"the waves span {periods} whole periods of the tone, fewer than {MIN_PERIODS}")
    per_period = round(period / numpy.median(numpy.diff(time)))
    if per_period < MIN_SAMPLES_PER_PERIOD:
        raise Unusable(f"{per_period} samples a period are too few, at least {MIN_SAMPLES_PER_PERIOD} are needed")
    start = time[-1] - periods * period
    grid = start + numpy.arange(periods * per_period) * (period / per_period)
    resampled = {name: numpy.interp(grid, time, wave) for name, wave in waves.items() if name != "time"}
    return periods, per_period, start, resampled


def third_harmonic(signal, periods, name):
    """HD3 in dBc and the fundamental's peak-to-peak amplitude, from a window of exactly `periods` tone periods."""
    spectrum = 2 * numpy.abs(numpy.fft.rfft(signal)) / len(signal)
    strongest = 1 + int(numpy.argmax(spectrum[1:]))
    if strongest != periods:
        raise Unusable(f"{name}: the strongest line is at {strongest * TONE_HZ / periods / 1e6:.4g} MHz, not at the tone")
    fundamental, third = spectrum[periods], spectrum[3 * periods]
    if third == 0:
        raise Unusable(f"{name}: the third harmonic is exactly zero, so its level is unknown")

    # refuse a wave that is still settling
    # A drift D across the window leaks about D / (pi k) into bin k, so it is estimated from the
    # means of the first and last period, which no harmonic of the tone reaches.
    means = signal.reshape(periods, -1).mean(axis=1)
    drift = abs(means[-1] - means[0]) * periods / (periods - 1)
    if drift / (math.pi * 3 * periods) > LEAKAGE_SHARE * third:
        raise Unusable(f"{name}: drifts by {drift * 1e3:.3g} mV over the window, which hides the third harmonic")
    return 20 * math.log10(third / fundamental), 2 * fundamental


def main(arguments):
    bench, path = parse_arguments(arguments)
    pairs = BENCHES[bench]["pairs"]
    waves = read_waves(path, pairs)
    say(f"read {len(waves['time'])} samples of {len(waves) - 1} waves from {path}")

    periods, per_period, start, resampled = last_periods(waves)
    say(f"analysing {periods} periods of {TONE_HZ / 1e6:g} MHz from {start * 1e6:.4g} us, {per_period} samples a period")

    figures = {}
    for figure, (positive, negative, swing_figure) in pairs.items():
        name = f"{positive} - {negative}"
        figures[figure], swing = third_harmonic(resampled[positive] - resampled[negative], periods, name)
        figures[swing_figure] = 1e3 * swing

        # hold the swing that the row is stated at
        if abs(1e3 * swing / SWING_MVPP - 1) > SWING_TOLERANCE:
            raise Unusable(f"{name}: swings {1e3 * swing:.4g} mVpp, not {SWING_MVPP} mVpp")

    # print figures only once all of them are known
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Unusable as error:
        print(f"hd3_fft: no figure: {error}", file=sys.stderr)
        sys.exit(1)
