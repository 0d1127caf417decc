#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# levelgate_model.py    Behavioural model of the levelgate loop
# ---------------------------------------------------------------------------
"""Behavioural model of the levelgate modulator, one clock period a step.

Normalised to the reference (full scale is vrefp - vrefn differential):

    x1[n+1] = p1 x1[n] + a1 (u[n] - v[n]) - g x2[n]
    x2[n+1] = p2 x2[n] + b2 x1[n] - a2 v[n]
    v[n]    = +1 if x2[n] + offset >= 0, else -1

The integrators start at zero. The comparator's SR latch is preset to q = 1
and released one clock after the integrators, so the first read v0 is +1,
the first integration uses it and the first free decision is taken on
x2 = -a2. Reads start at v0, as the transistor bench reads them.

Effects, each switched on by name:

    leakage      finite OTA gain: pole p and gain error of each integrator
    settling     slewing, then linear settling, within settle_time_s
    kt_c         kT/C noise of Cs1, Cs2, Cdac2 and Cg, seeded
    ota_noise    OTA white and flicker noise (estimate), seeded
    distortion   sampler HD2 and HD3, interpolated at the tone frequency
    offset       comparator offset and OTA input offsets

Parameter file (JSON); every key is required unless only effects that do not
use it are on, and each value must be finite:

    corner                  text
    fs_hz                   sampling rate
    full_scale_v            vrefp - vrefn, differential
    temp_c                  temperature (kt_c)
    g                       resonator coefficient Cg / Ci1
    capacitors_f            cs1 ci1 cg cs2 cdac2 ci2, per side
    settle_time_s           time of each phase for settling
    stage1, stage2          gain_db, gbw_hz, slew_v_per_us (differential),
                            beta, white_v_per_rthz (differential, input
                            referred), flicker_v_band (input-referred rms
                            over the band), offset_v (input referred)
    distortion              amplitude_v (differential peak), tones_hz
                            (ascending, two or more), hd2_db, hd3_db (dB of
                            the fundamental, one per tone)
    comparator_offset_v     at x2, the output of OTA2
    sources                 text naming the runs the values came from

The OTA noise is an estimate: the white density is sampled as density times
sqrt(pi/2 beta GBW), and the flicker part is a 1/f sequence scaled to the
given in-band rms.

Command line:
    levelgate_model.py --ideal [--g G] [--dbfs -6] [--tone 1000] [--points 65536]
    levelgate_model.py --params FILE [--effects a,b] [--tones f1,f2] [--seed N]
    levelgate_model.py --params FILE --budget
    levelgate_model.py --ideal --dc 0.5 --cycles 256

It prints sndr_db (the worst tone) or mean. A missing, garbled or incomplete
parameter file exits with status 2 and prints no figure.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "analysis"))

from spectrum import sndr_db  # noqa: E402


class ParameterError(ValueError):
    """A parameter file that cannot drive the model."""


# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

A1 = 0.25
B2 = 0.5
A2 = 0.25
G_NOMINAL = 1.68e-3

FS_HZ = 2.5e6
BAND_HZ = 20e3
BOLTZMANN = 1.380649e-23

# v0, the decision used in the first integration, is the preset
FORCED_READS = 1

SEED = 1
EFFECTS = ("leakage", "settling", "kt_c", "ota_noise", "distortion", "offset")

# own stream per noise source, so that one source does not move another
STREAMS = {"cs1": 1, "cs2": 2, "cdac2": 3, "cg": 4,
           "white1": 5, "white2": 6, "flicker1": 7, "flicker2": 8}

CAPACITORS = ("cs1", "ci1", "cg", "cs2", "cdac2", "ci2")
STAGES = ("stage1", "stage2")
POSITIVE = set(CAPACITORS) | {"fs_hz", "full_scale_v", "settle_time_s", "gbw_hz",
                              "slew_v_per_us", "beta", "amplitude_v"}

BUDGET_ROWS = (
    ("quantisation (ideal)",   ()),
    ("kT/C",                   ("kt_c",)),
    ("OTA noise (estimate)",   ("ota_noise",)),
    ("distortion",             ("distortion",)),
    ("settling and leakage",   ("settling", "leakage")),
    ("offset",                 ("offset",)),
    ("all effects",            EFFECTS),
)


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def required_keys(effects):
    """Dotted names of the keys that the given effects read."""
    keys = ["corner", "fs_hz", "full_scale_v", "g", "sources"]
    capacitors = [f"capacitors_f.{name}" for name in CAPACITORS]
    stage = {"leakage": ["gain_db"],
             "settling": ["gbw_hz", "slew_v_per_us", "beta"],
             "ota_noise": ["gbw_hz", "beta", "white_v_per_rthz", "flicker_v_band"],
             "offset": ["offset_v"]}
    for effect in effects:
        if effect in ("leakage", "kt_c", "ota_noise", "offset"):
            keys += capacitors
        if effect == "kt_c":
            keys.append("temp_c")
        if effect == "settling":
            keys.append("settle_time_s")
        if effect == "offset":
            keys.append("comparator_offset_v")
        if effect == "distortion":
            keys += [f"distortion.{name}" for name in ("amplitude_v", "tones_hz", "hd2_db", "hd3_db")]
        for name in stage.get(effect, ()):
            keys += [f"{prefix}.{name}" for prefix in STAGES]
    return list(dict.fromkeys(keys))


def lookup(params, dotted):
    value = params
    for part in dotted.split("."):
        if not isinstance(value, dict) or part not in value:
            raise ParameterError(f"missing key '{dotted}'")
        value = value[part]
    return value


def check_number(dotted, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"key '{dotted}' is not a finite number: {value!r}")


def check_params(params, effects=EFFECTS):
    """Raise ParameterError naming the first key the effects miss."""
    unknown = [effect for effect in effects if effect not in EFFECTS]
    if unknown:
        raise ParameterError(f"unknown effect '{unknown[0]}' (known: {', '.join(EFFECTS)})")
    if not isinstance(params, dict):
        raise ParameterError("the parameters are not a JSON object")

    for dotted in required_keys(effects):
        value = lookup(params, dotted)
        if dotted == "corner":
            if not isinstance(value, str) or not value:
                raise ParameterError("key 'corner' is not a name")
        elif dotted == "sources":
            if not isinstance(value, (dict, str)) or not value:
                raise ParameterError("key 'sources' names no run")
        elif dotted.startswith("distortion.") and dotted != "distortion.amplitude_v":
            if not isinstance(value, list):
                raise ParameterError(f"key '{dotted}' is not a list")
            for index, item in enumerate(value):
                check_number(f"{dotted}[{index}]", item)
        else:
            check_number(dotted, value)

    required = required_keys(effects)
    for dotted in required:
        if dotted.rsplit(".", 1)[-1] in POSITIVE and lookup(params, dotted) <= 0:
            raise ParameterError(f"key '{dotted}' must be positive")
    if "distortion" in effects:
        distortion = params["distortion"]
        tones = distortion["tones_hz"]
        if len(tones) < 2 or any(tone <= 0 for tone in tones) or sorted(set(tones)) != tones:
            raise ParameterError("key 'distortion.tones_hz' needs two or more ascending positive tones")
        for name in ("hd2_db", "hd3_db"):
            if len(distortion[name]) != len(tones):
                raise ParameterError(f"key 'distortion.{name}' needs one value per tone")
    return params


def load_params(path, effects=EFFECTS):
    """Parameters of one corner from a JSON file, checked for the effects."""
    try:
        with open(path, encoding="utf-8") as handle:
            params = json.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from error
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path} is not valid JSON: {error}") from error
    try:
        return check_params(params, effects)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from error


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

def integrator_pole_and_gain(gain_db, integration, sampling):
    """Pole p and charge gain of a stray-insensitive integrator of gain A.

    The summing node sits at -vout / A. Charge conservation at that node,
    with every capacitor that dumps into it (sampling) sharing its charge,
    gives vout[n+1] = p vout[n] + gain * sum(C q) with q the sampled voltages.
    """
    a = 10 ** (gain_db / 20)
    held = integration * (1 + 1 / a)
    total = held + sampling / a
    return held / total, 1 / total


def stage_leakage(params, stage):
    """(p, gain factor) of one stage; the factor scales its ideal coefficients."""
    capacitors = params["capacitors_f"]
    gain_db = params[stage]["gain_db"]
    if stage == "stage1":
        integration, sampling = capacitors["ci1"], capacitors["cs1"] + capacitors["cg"]
    else:
        integration, sampling = capacitors["ci2"], capacitors["cs2"] + capacitors["cdac2"]
    pole, gain = integrator_pole_and_gain(gain_db, integration, sampling)
    return pole, gain * integration


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def settled_step(step, slew, tau, time):
    """Step reached after slewing at slew, then settling with tau, in time.

    slew and step share their units; the residual stays in the state.
    """
    size = abs(step)
    linear_limit = slew * tau
    if size <= linear_limit:
        error = size * math.exp(-time / tau)
    else:
        slewing = (size - linear_limit) / slew
        if slewing >= time:
            error = size - slew * time
        else:
            error = linear_limit * math.exp(-(time - slewing) / tau)
    return step - math.copysign(error, step)


def stage_settling(params, stage):
    """(slew in full scales per second, tau, time) of one stage."""
    opamp = params[stage]
    slew = opamp["slew_v_per_us"] * 1e6 / params["full_scale_v"]
    tau = 1 / (2 * math.pi * opamp["beta"] * opamp["gbw_hz"])
    return slew, tau, params["settle_time_s"]


# ---------------------------------------------------------------------------
# Noise and offsets
# ---------------------------------------------------------------------------

def summing_node_referral(params, stage):
    """Factor from an OTA input voltage to its stage's input.

    The summing node's voltage at the end of p2 is left as charge on every
    capacitor that dumps into it, and that charge is discarded in p1.
    """
    capacitors = params["capacitors_f"]
    if stage == "stage1":
        return (capacitors["cs1"] + capacitors["cg"]) / capacitors["cs1"]
    return (capacitors["cs2"] + capacitors["cdac2"]) / capacitors["cs2"]


def ktc_sigma(params, capacitor):
    """Differential rms of one capacitor per cycle, both phases and sides."""
    kelvin = params["temp_c"] + 273.15
    volts = math.sqrt(4 * BOLTZMANN * kelvin / params["capacitors_f"][capacitor])
    return volts / params["full_scale_v"]


def white_sigma(params, stage):
    """Estimate: white density times sqrt(pi/2 beta GBW), input referred."""
    opamp = params[stage]
    volts = opamp["white_v_per_rthz"] * math.sqrt(math.pi / 2 * opamp["beta"] * opamp["gbw_hz"])
    return volts / params["full_scale_v"]


def flicker_sequence(rms_in_band, length, fs, rng):
    """Estimate: seeded 1/f sequence with exactly rms_in_band in (0, BAND_HZ]."""
    spectrum = np.fft.rfft(rng.standard_normal(length))
    frequency = np.fft.rfftfreq(length, 1 / fs)
    spectrum[0] = 0
    spectrum[1:] /= np.sqrt(frequency[1:])
    in_band = (frequency > 0) & (frequency <= BAND_HZ)
    # one-sided power of bin k is 2 |X_k|^2 / N^2
    power = 2 * np.sum(np.abs(spectrum[in_band]) ** 2) / length ** 2
    if power <= 0 or rms_in_band == 0:
        return np.zeros(length)
    return np.fft.irfft(spectrum, length) * rms_in_band / math.sqrt(power)


def gaussian(seed, source, sigma, length):
    return sigma * np.random.default_rng([seed, STREAMS[source]]).standard_normal(length)


# ---------------------------------------------------------------------------
# Distortion
# ---------------------------------------------------------------------------

def distortion_coefficients(params, tone_hz):
    """(k2, k3) of u + k2 u^2 + k3 u^3 at the tone, in full scales.

    HD2 and HD3 are interpolated in dB against log frequency (log-log in
    magnitude) and held beyond the fitted tones; a DC input takes the lowest
    tone. k3 is negative (compressive); the sign of HD2 is not known and
    k2 is taken positive.
    """
    distortion = params["distortion"]
    tones = np.log10(distortion["tones_hz"])
    position = tones[0] if not tone_hz or tone_hz <= 0 else math.log10(tone_hz)
    hd2 = 10 ** (np.interp(position, tones, distortion["hd2_db"]) / 20)
    hd3 = 10 ** (np.interp(position, tones, distortion["hd3_db"]) / 20)
    amplitude = distortion["amplitude_v"] / params["full_scale_v"]
    return 2 * hd2 / amplitude, -4 * hd3 / amplitude ** 2


def distort(u, k2, k3):
    return u + k2 * u ** 2 + k3 * u ** 3


# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------

def decide(x2, offset=0.0):
    """Comparator: a tie gives +1."""
    return 1.0 if x2 + offset >= 0.0 else -1.0


def simulate(u, params=None, effects=(), g=None, tone_hz=0.0, seed=SEED,
             forced_reads=FORCED_READS):
    """Reads (+1, -1) of the loop from reset, v0 first, one per element of u.

    u is the input in full scales; cycle c integrates u[c] with the read
    v[c], which was decided on the state before it.
    g defaults to the parameters' g (G_NOMINAL without parameters).
    """
    effects = tuple(effects)
    if effects and params is None:
        raise ParameterError("effects need parameters")
    if params is not None:
        check_params(params, effects)
    if g is None:
        g = G_NOMINAL if params is None else params["g"]
    u = np.asarray(u, dtype=float)
    cycles = len(u)

    # coefficients, with leakage
    pole1 = pole2 = 1.0
    gain1 = gain2 = 1.0
    if "leakage" in effects:
        pole1, gain1 = stage_leakage(params, "stage1")
        pole2, gain2 = stage_leakage(params, "stage2")
    a1, g1 = A1 * gain1, g * gain1
    b2, a2 = B2 * gain2, A2 * gain2

    # input: sampler distortion, then noise and offsets referred to it
    source = u
    if "distortion" in effects:
        source = distort(source, *distortion_coefficients(params, tone_hz))
    stage1_input = np.zeros(cycles)
    stage2_input = np.zeros(cycles)
    dac2_noise = np.zeros(cycles)
    resonator_noise = np.zeros(cycles)
    comparator_offset = 0.0
    if "kt_c" in effects:
        stage1_input += gaussian(seed, "cs1", ktc_sigma(params, "cs1"), cycles)
        stage2_input += gaussian(seed, "cs2", ktc_sigma(params, "cs2"), cycles)
        dac2_noise += gaussian(seed, "cdac2", ktc_sigma(params, "cdac2"), cycles)
        resonator_noise += gaussian(seed, "cg", ktc_sigma(params, "cg"), cycles)
    if "ota_noise" in effects and cycles:
        fs = params["fs_hz"]
        scale = params["full_scale_v"]
        for stage, target, number in (("stage1", stage1_input, 1), ("stage2", stage2_input, 2)):
            referral = summing_node_referral(params, stage)
            white = gaussian(seed, f"white{number}", white_sigma(params, stage), cycles)
            flicker = flicker_sequence(params[stage]["flicker_v_band"] / scale, cycles, fs,
                                       np.random.default_rng([seed, STREAMS[f"flicker{number}"]]))
            target += referral * (white + flicker)
    if "offset" in effects:
        scale = params["full_scale_v"]
        stage1_input += summing_node_referral(params, "stage1") * params["stage1"]["offset_v"] / scale
        stage2_input += summing_node_referral(params, "stage2") * params["stage2"]["offset_v"] / scale
        comparator_offset = params["comparator_offset_v"] / scale

    settling = "settling" in effects
    if settling:
        slew1, tau1, time1 = stage_settling(params, "stage1")
        slew2, tau2, time2 = stage_settling(params, "stage2")

    # one clock period a step, plain floats for speed
    u_list = (source + stage1_input).tolist()
    x1_noise = stage2_input.tolist()
    dac_noise = dac2_noise.tolist()
    cg_noise = resonator_noise.tolist()
    x1 = x2 = 0.0
    reads = []
    for c in range(cycles):
        v = 1.0 if c < forced_reads else decide(x2, comparator_offset)
        x1_next = pole1 * x1 + a1 * (u_list[c] - v) - g1 * (x2 + cg_noise[c])
        x2_next = pole2 * x2 + b2 * (x1 + x1_noise[c]) - a2 * (v + dac_noise[c])
        if settling:
            x1_next = x1 + settled_step(x1_next - x1, slew1, tau1, time1)
            x2_next = x2 + settled_step(x2_next - x2, slew2, tau2, time2)
        x1, x2 = x1_next, x2_next
        reads.append(v)
    return np.array(reads)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def coherent_tone(tone_hz, points, fs=FS_HZ):
    """(bin, frequency) of the odd bin nearest to the tone."""
    exact = tone_hz * points / fs
    bin_number = int(round(exact))
    if bin_number % 2 == 0:
        bin_number += 1 if exact >= bin_number else -1
    bin_number = max(bin_number, 1)
    return bin_number, bin_number * fs / points


def sndr_of(params=None, effects=(), g=None, dbfs=-6.0, tone_hz=1000.0, points=65536,
            seed=SEED):
    """(sndr_db, tone used) of a coherent tone at dbfs through the model."""
    fs = FS_HZ if params is None else params["fs_hz"]
    bin_number, tone = coherent_tone(tone_hz, points, fs)
    amplitude = 10 ** (dbfs / 20)
    u = amplitude * np.sin(2 * np.pi * bin_number * np.arange(points) / points)
    reads = simulate(u, params, effects, g, tone, seed)
    return sndr_db(reads, fs, BAND_HZ, "hann"), tone


def worst_sndr(params=None, effects=(), g=None, dbfs=-6.0, tones=(1000.0,), points=65536,
               seed=SEED):
    """(worst sndr_db, [(tone used, sndr_db), ...]) over the tones."""
    figures = [sndr_of(params, effects, g, dbfs, tone, points, seed)[::-1] for tone in tones]
    return min(value for _, value in figures), figures


def mean_of_dc(dc, cycles=256, params=None, effects=(), g=None, seed=SEED,
               forced_reads=FORCED_READS):
    """Mean of the first cycles reads from reset at a DC input in full scales."""
    reads = simulate(np.full(cycles, float(dc)), params, effects, g, 0.0, seed, forced_reads)
    return float(reads.mean())


def mean_sndr(figures, dbfs=-6.0):
    """SNDR of the in-band noise power averaged over the tones' figures."""
    signal = 10 ** (dbfs / 10) / 2
    noise = np.mean([signal / 10 ** (value / 10) for _, value in figures])
    return 10 * math.log10(signal / noise)


def budget(params, tones=(1000.0,), dbfs=-6.0, points=65536, g=None, seed=SEED, out=None):
    """SNDR with all effects and with each alone over tones, printed as a table.

    Single tones scatter by about 0.5 dB because the loop is chaotic, so
    the table gives the mean over the tones beside the worst. Returns a list
    of (row name, effects, worst sndr_db, mean sndr_db).
    """
    out = sys.stdout if out is None else out
    rows = []
    for name, effects in BUDGET_ROWS:
        worst, figures = worst_sndr(params, effects, g, dbfs, tones, points, seed)
        rows.append((name, effects, worst, mean_sndr(figures, dbfs)))

    tone_list = ", ".join(f"{coherent_tone(tone, points, params['fs_hz'])[1]:.1f}" for tone in tones)
    print(f"SNDR budget of corner {params['corner']} at {dbfs:g} dBFS, {points} points, "
          f"seed {seed}, tones {tone_list} Hz", file=out)
    print(f"  {'effects':<24}{'worst (dB)':>11}{'mean (dB)':>11}", file=out)
    for name, _, worst, mean in rows:
        print(f"  {name:<24}{worst:>11.2f}{mean:>11.2f}", file=out)
    for tone in tones:
        used = coherent_tone(tone, points, params["fs_hz"])[1]
        print(distortion_line(params, used), file=out)
    return rows


def distortion_line(params, tone_hz):
    distortion = params["distortion"]
    tones = np.log10(distortion["tones_hz"])
    position = math.log10(tone_hz)
    hd2 = np.interp(position, tones, distortion["hd2_db"])
    hd3 = np.interp(position, tones, distortion["hd3_db"])
    return (f"sampler distortion at {tone_hz:.1f} Hz: HD2 {hd2:.1f} dB, HD3 {hd3:.1f} dB "
            f"(interpolated from the parameters)")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def parse_list(text, convert, name):
    try:
        return [convert(item) for item in text.split(",") if item.strip()]
    except ValueError as error:
        raise ParameterError(f"--{name}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--ideal", action="store_true", help="every effect off, no parameters")
    source.add_argument("--params", help="JSON parameters of one corner")
    parser.add_argument("--effects", help="comma-separated effects to turn on (default all)")
    parser.add_argument("--g", type=float, help="resonator coefficient (overrides the parameters)")
    parser.add_argument("--no-resonator", action="store_true", help="g = 0")
    parser.add_argument("--dbfs", type=float, default=-6.0)
    parser.add_argument("--tone", type=float, default=1000.0, help="Hz")
    parser.add_argument("--tones", help="comma-separated tones in Hz, the worst is printed")
    parser.add_argument("--points", type=int, default=65536)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--dc", type=float, help="DC input in full scales, prints the mean")
    parser.add_argument("--cycles", type=int, default=256)
    parser.add_argument("--budget", action="store_true")
    arguments = parser.parse_args(argv)

    try:
        params = None
        effects = ()
        if arguments.params:
            effects = EFFECTS
            if arguments.effects is not None:
                effects = tuple(parse_list(arguments.effects, str.strip, "effects"))
            params = load_params(arguments.params, effects if not arguments.budget else EFFECTS)
        elif arguments.effects or arguments.budget:
            raise ParameterError("--effects and --budget need --params")
        g = arguments.g
        if arguments.no_resonator:
            g = 0.0
        if g is not None and not math.isfinite(g):
            raise ParameterError("--g is not finite")
        tones = [arguments.tone]
        if arguments.tones:
            tones = parse_list(arguments.tones, float, "tones")
        if not tones or any(not math.isfinite(tone) or tone <= 0 for tone in tones):
            raise ParameterError("tones must be positive")
        if arguments.points < 1024 or arguments.cycles < FORCED_READS:
            raise ParameterError("--points or --cycles is too small")

        if "ota_noise" in effects or arguments.budget:
            print("OTA noise is an estimate: white density x sqrt(pi/2 beta GBW) per sample, "
                  "flicker as a 1/f sequence of the given in-band rms")

        if arguments.dc is not None:
            mean = mean_of_dc(arguments.dc, arguments.cycles, params, effects, g, arguments.seed)
            print(f"mean = {mean:.6f}")
            return 0

        if arguments.budget:
            rows = budget(params, tones, arguments.dbfs, arguments.points, g, arguments.seed)
            print(f"sndr_db = {rows[-1][2]:.2f}")
            return 0

        worst, figures = worst_sndr(params, effects, g, arguments.dbfs, tones, arguments.points,
                                    arguments.seed)
        for (tone, value), asked in zip(figures, tones):
            print(f"tone {tone:.2f} Hz (asked {asked:g} Hz): {value:.2f} dB")
        if "distortion" in effects:
            for tone, _ in figures:
                print(distortion_line(params, tone))
        print(f"sndr_db = {worst:.2f}")
    except ParameterError as error:
        print(f"levelgate_model.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
