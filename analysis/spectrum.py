#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spectrum.py    FFT, THD, SNDR and decimation of records
# ---------------------------------------------------------------------------
"""Spectrum measurements of sampled records and bitstreams.

Command line:
    spectrum.py thd FILE
    spectrum.py static FILE --amplitude 0.3
    spectrum.py sndr FILE --fs 2500000 --band 20000 [--window hann]

FILE holds one sample per line, or for static an input in volts and the held
sample's difference from it in microvolts, which keeps the digits that a
six-digit print would drop. A missing, empty or garbled file, or a record
that cannot carry the measurement, exits with status 2 and prints no figure.
"""

import argparse
import math
import sys

import numpy as np


class RecordError(ValueError):
    """A record that cannot be measured."""


# ---------------------------------------------------------------------------
# Windows
# ---------------------------------------------------------------------------

# Half-width of the main lobe in bins. The signal is taken as 2 * half + 1
# bins around its peak (Hann 5, Blackman-Harris 9), DC as the first half + 1.
WINDOW_HALF_WIDTH = {"hann": 2, "blackmanharris": 4}


def window(name, length):
    """Periodic window of the given length, scaled to unit mean."""
    n = np.arange(length)
    phase = 2 * np.pi * n / length
    if name == "hann":
        w = 0.5 - 0.5 * np.cos(phase)
    elif name == "blackmanharris":
        w = (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
             - 0.01168 * np.cos(3 * phase))
    else:
        raise RecordError(f"unknown window '{name}'")
    return w / w.mean()


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def read_lines(path):
    """Lines of a text record; a missing or binary file is an error."""
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise RecordError(f"{path} is not a text record") from error


def read_record(path):
    """One finite number per line; anything else is an error."""
    lines = read_lines(path)
    values = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text:
            raise RecordError(f"{path}:{number}: empty line")
        try:
            value = float(text)
        except ValueError as error:
            raise RecordError(f"{path}:{number}: not a number: {text!r}") from error
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: not finite: {text!r}")
        values.append(value)
    if not values:
        raise RecordError(f"{path} holds no samples")
    return np.array(values)


def read_pairs(path):
    """Two finite numbers per line, as input and output columns."""
    lines = read_lines(path)
    pairs = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        try:
            pair = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"{path}:{number}: not two numbers: {line!r}") from error
        if len(pair) != 2 or not all(math.isfinite(value) for value in pair):
            raise RecordError(f"{path}:{number}: not two finite numbers: {line!r}")
        pairs.append(pair)
    if not pairs:
        raise RecordError(f"{path} holds no samples")
    return np.array(pairs)


def read_static_transfer(path):
    """(inputs, outputs) of a static record: each input level and its error in uV."""
    pairs = read_pairs(path)
    return pairs[:, 0], pairs[:, 0] + 1e-6 * pairs[:, 1]


def power_spectrum(record, window_name=None):
    """One-sided power per bin, with the window's mean removed from scale."""
    record = np.asarray(record, dtype=float)
    if window_name is not None:
        record = record * window(window_name, len(record))
    spectrum = np.fft.rfft(record) / len(record)
    power = np.abs(spectrum) ** 2
    power[1:] *= 2
    return power


# ---------------------------------------------------------------------------
# Harmonic distortion of a coherent record
# ---------------------------------------------------------------------------

def harmonic_powers(record, harmonics=range(2, 10), max_residual=1e-3):
    """Tone power and the power of each harmonic of a coherent record.

    A coherent record with the tone in bin 1 leaves no room for a window (its
    main lobe would reach the second harmonic), so the record is taken as it
    is and must be coherent: the power outside DC, the tone and its harmonics
    may be at most max_residual of the tone's. Harmonics fold about Nyquist.
    """
    record = np.asarray(record, dtype=float)
    length = len(record)
    if length < 16:
        raise RecordError(f"{length} samples are too few for THD")
    power = power_spectrum(record - record.mean())
    half = length // 2

    tone = int(np.argmax(power[1:])) + 1
    fundamental = power[tone]
    if fundamental <= 0:
        raise RecordError("record holds no tone")

    harmonic_bins = {}
    for order in harmonics:
        folded = (order * tone) % length
        if folded > half:
            folded = length - folded
        if folded in (0, tone):
            raise RecordError(f"harmonic {order} falls on DC or the tone")
        harmonic_bins[order] = folded

    distortion = sum(power[k] for k in set(harmonic_bins.values()))
    residual = power[1:].sum() - fundamental - distortion
    if residual > max_residual * fundamental:
        raise RecordError(
            f"record is not coherent: {10 * math.log10(residual / fundamental):.1f} dBc "
            f"outside the tone and its harmonics")
    return fundamental, {order: power[k] for order, k in harmonic_bins.items()}


def thd_db(record, harmonics=range(2, 10), max_residual=1e-3):
    """THD of a coherent record, harmonics folded about Nyquist."""
    fundamental, harmonic = harmonic_powers(record, harmonics, max_residual)
    distortion = sum(harmonic.values())
    if distortion <= 0:
        raise RecordError("no distortion power: the record is too clean to measure")
    return 10 * math.log10(distortion / fundamental)


def harmonic_levels_db(record, orders=(2, 3), max_residual=1e-3, floor_db=-200.0):
    """Each harmonic of a coherent record in dB of the tone, at least floor_db."""
    fundamental, harmonic = harmonic_powers(record, range(2, 10), max_residual)
    return [max(floor_db, 10 * math.log10(max(harmonic[order], 1e-300) / fundamental))
            for order in orders]


# ---------------------------------------------------------------------------
# Static transfer
# ---------------------------------------------------------------------------

def static_thd_db(inputs, outputs, amplitude, order=5, points=1024):
    """THD of a slow tone of the given peak through a fitted static transfer.

    The held samples are fitted by a polynomial of the input, and a coherent
    tone of the given peak is passed through it and measured as thd_db does.
    """
    return thd_db(static_tone(inputs, outputs, amplitude, order, points), max_residual=1e-6)


def static_tone(inputs, outputs, amplitude, order=5, points=1024):
    """A coherent tone of the given peak through the fitted static transfer."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) != len(outputs) or len(inputs) < 2 * order:
        raise RecordError(f"{len(inputs)} levels are too few for a fit of order {order}")
    if amplitude <= 0:
        raise RecordError("the amplitude must be positive")
    span = np.abs(inputs).max()
    if span < 0.9 * amplitude:
        raise RecordError(f"levels reach {span:.3g}, short of the peak {amplitude:.3g}")
    coefficients = np.polyfit(inputs / span, outputs, order)
    tone = amplitude / span * np.sin(2 * np.pi * np.arange(points) / points)
    return np.polyval(coefficients, tone)


# ---------------------------------------------------------------------------
# In-band SNDR
# ---------------------------------------------------------------------------

def sndr_db(record, fs, band, window_name="hann"):
    """SNDR in [0, band] of a record or bitstream, windowed.

    The signal is the peak bin and the main lobe around it, DC is bin 0 and
    its lobe; everything else up to the band edge is noise and distortion.
    """
    record = np.asarray(record, dtype=float)
    length = len(record)
    half_width = WINDOW_HALF_WIDTH.get(window_name)
    if half_width is None:
        raise RecordError(f"unknown window '{window_name}'")
    if fs <= 0 or band <= 0 or band >= fs / 2:
        raise RecordError(f"band {band} Hz does not fit fs {fs} Hz")

    band_bin = int(math.floor(band / fs * length))
    dc_bins = half_width + 1
    if band_bin < dc_bins + 2 * half_width + 1 + 4:
        raise RecordError(f"{length} samples give only {band_bin} bins in the band")

    power = power_spectrum(record, window_name)[: band_bin + 1]
    search = power.copy()
    search[:dc_bins] = 0
    peak = int(np.argmax(search))
    if search[peak] <= 0:
        raise RecordError("record holds no tone in the band")
    low = max(peak - half_width, dc_bins)
    high = min(peak + half_width, band_bin)

    signal = power[low: high + 1].sum()
    noise = power[dc_bins:].sum() - signal
    if noise <= 0:
        raise RecordError("no in-band noise: the record is too short or ideal")
    return 10 * math.log10(signal / noise)


# ---------------------------------------------------------------------------
# Decimation
# ---------------------------------------------------------------------------

def decimate(bits, factor, order=3):
    """Sinc^order (CIC) decimation by factor, unit gain at DC.

    The first order * factor input samples fill the filter and are dropped.
    """
    bits = np.asarray(bits, dtype=float)
    if factor < 1 or order < 1:
        raise RecordError("factor and order must be at least 1")
    if len(bits) < (order + 1) * factor:
        raise RecordError(f"{len(bits)} samples are too few to decimate by {factor}")
    kernel = np.ones(factor) / factor
    filtered = bits
    for _ in range(order):
        filtered = np.convolve(filtered, kernel)[: len(bits)]
    return filtered[order * factor:: factor]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    thd_parser = commands.add_parser("thd", help="THD of a coherent record")
    thd_parser.add_argument("file")
    static_parser = commands.add_parser("static", help="THD of a slow tone, static transfer")
    static_parser.add_argument("file")
    static_parser.add_argument("--amplitude", type=float, required=True)
    sndr_parser = commands.add_parser("sndr", help="in-band SNDR")
    sndr_parser.add_argument("file")
    sndr_parser.add_argument("--fs", type=float, required=True)
    sndr_parser.add_argument("--band", type=float, required=True)
    sndr_parser.add_argument("--window", default="hann", choices=sorted(WINDOW_HALF_WIDTH))
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "static":
            inputs, outputs = read_static_transfer(arguments.file)
            value = static_thd_db(inputs, outputs, arguments.amplitude)
            print(f"thd_static_db = {value:.2f}")
            return 0
        record = read_record(arguments.file)
        if arguments.command == "thd":
            print(f"thd_db = {thd_db(record):.2f}")
        else:
            value = sndr_db(record, arguments.fs, arguments.band, arguments.window)
            print(f"sndr_db = {value:.2f}")
    except RecordError as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
