# ---------------------------------------------------------------------------
# test_model.py    Behavioural model against pydsm and known answers
# ---------------------------------------------------------------------------

import copy
import functools
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from pydsm import delsig

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "analysis"))

import levelgate_model as model  # noqa: E402
import spectrum  # noqa: E402
from levelgate_model import ParameterError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params.json"
SCRIPT = ROOT / "model" / "levelgate_model.py"

DBFS = -6.0
AMPLITUDE = 10 ** (DBFS / 20)
OSR = model.FS_HZ / (2 * model.BAND_HZ)

# 16 tones of 2^17 points keep the chaotic scatter of the mean near 0.1 dB
WIDE_TONES = tuple(np.geomspace(400, 19000, 16))
WIDE_POINTS = 2 ** 17
SHORT_TONES = tuple(np.geomspace(500, 18000, 8))
SHORT_POINTS = 2 ** 16


def case_params():
    with open(CASE, encoding="utf-8") as handle:
        return json.load(handle)


def noise_db(sndr):
    """In-band noise of a tone at DBFS, in dB of full scale."""
    return 10 * math.log10(AMPLITUDE ** 2 / 2) - sndr


def mean_noise_db(figures):
    return 10 * math.log10(np.mean([10 ** (noise_db(value) / 10) for value in figures]))


def model_figures(params=None, effects=(), g=None, tones=SHORT_TONES, points=SHORT_POINTS):
    return [model.sndr_of(params, effects, g, DBFS, tone, points)[0] for tone in tones]


@functools.lru_cache(maxsize=None)
def ideal_figures(g, tones, points):
    return tuple(model_figures(None, (), g, tones, points))


def pydsm_ntf(g):
    """((1 - z^-1)^2 + g b2 z^-2) / (1 + g b2 z^-2) as zeros, poles, gain."""
    product = g * model.B2
    return np.roots([1, -2, 1 + product]), np.roots([1, 0, product]), 1.0


def pydsm_figures(g, tones, points):
    figures = []
    for tone in tones:
        bin_number, _ = model.coherent_tone(tone, points)
        u = AMPLITUDE * np.sin(2 * np.pi * bin_number * np.arange(points) / points)
        bits = delsig.simulateDSM(u, pydsm_ntf(g))[0]
        figures.append(spectrum.sndr_db(bits, model.FS_HZ, model.BAND_HZ))
    return figures


def with_values(params, changes):
    changed = copy.deepcopy(params)
    for dotted, value in changes.items():
        *path, key = dotted.split(".")
        target = changed
        for part in path:
            target = target[part]
        target[key] = value
    return changed


# ---------------------------------------------------------------------------
# Ideal loop
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("g", [model.G_NOMINAL, 0.0])
def test_ideal_noise_matches_pydsm_over_tones(g):
    ours = mean_noise_db(ideal_figures(g, WIDE_TONES, WIDE_POINTS))
    theirs = mean_noise_db(pydsm_figures(g, WIDE_TONES, WIDE_POINTS))
    assert ours == pytest.approx(theirs, abs=0.3)


def test_pydsm_ntf_has_the_loop_zeros():
    zeros, poles, _ = pydsm_ntf(model.G_NOMINAL)
    omega = math.sqrt(model.G_NOMINAL * model.B2)
    assert np.allclose(sorted(zeros.imag), [-omega, omega])
    assert np.allclose(zeros.real, 1)
    assert np.allclose(np.abs(poles), omega)


def test_ideal_sqnr_with_and_without_resonator():
    tones = (1000.0, 2000.0, 5000.0)
    with_resonator = ideal_figures(model.G_NOMINAL, tones, WIDE_POINTS)
    without = ideal_figures(0.0, tones, WIDE_POINTS)
    assert model.mean_sndr(list(enumerate(with_resonator))) == pytest.approx(73.0, abs=0.6)
    assert model.mean_sndr(list(enumerate(without))) == pytest.approx(69.6, abs=0.6)
    assert all(value > 72.0 for value in with_resonator)
    assert all(68.5 < value < 71.0 for value in without)


@pytest.mark.parametrize("g", [model.G_NOMINAL, 2 * model.G_NOMINAL])
def test_noise_notch_sits_at_the_ntf_zero(g):
    points = WIDE_POINTS
    bin_number, _ = model.coherent_tone(1000.0, points)
    u = AMPLITUDE * np.sin(2 * np.pi * bin_number * np.arange(points) / points)
    power = spectrum.power_spectrum(model.simulate(u, g=g), "hann")
    frequency = np.arange(len(power)) * model.FS_HZ / points

    # about 1 kHz of bins smooths the noise
    smooth = np.convolve(power, np.ones(51) / 51, "same")
    search = (frequency > 4e3) & (frequency < model.BAND_HZ)
    notch = frequency[search][np.argmin(smooth[search])]
    zero = model.FS_HZ * math.sqrt(g * model.B2) / (2 * math.pi)
    assert notch == pytest.approx(zero, abs=600)


def test_coherent_tone_takes_the_nearest_odd_bin():
    assert model.coherent_tone(1000.0, 65536) == (27, pytest.approx(27 * 2.5e6 / 65536))
    assert model.coherent_tone(25.8 * 2.5e6 / 65536, 65536)[0] == 25
    assert model.coherent_tone(26.2 * 2.5e6 / 65536, 65536)[0] == 27
    assert model.coherent_tone(2 * 2.5e6 / 65536 * 0.9, 65536)[0] == 1


# ---------------------------------------------------------------------------
# Reset, first bits and DC
# ---------------------------------------------------------------------------

def test_tie_gives_plus_one():
    assert model.decide(0.0) == 1.0
    assert model.decide(-1e-12) == -1.0
    assert model.decide(-1e-3, offset=1e-3) == 1.0


def test_first_read_is_the_preset_and_first_decision_sees_minus_a2():
    reads = model.simulate(np.zeros(8))
    assert model.FORCED_READS == 1
    assert reads[0] == 1.0
    # x2 = -a2 after one update from zero with v0 = +1
    assert reads[1] == -1.0
    assert len(reads) == 8


def test_preset_read_holds_against_a_negative_input():
    reads = model.simulate(np.full(16, -0.9))
    assert reads[0] == 1.0
    assert reads[1] == -1.0


def test_reads_follow_the_loop_equations_from_v0():
    # u = 0.3: x1 = a1 (u - 1) = -0.175 and x2 = -a2 after v0, then
    # v1 = -1, x1 = -0.175 + a1 1.3 - g x2 > 0, x2 = -0.25 + b2 (-0.175) + a2 < 0
    reads = model.simulate(np.full(4, 0.3), g=0.0)
    assert list(reads[:3]) == [1.0, -1.0, -1.0]


@pytest.mark.parametrize("dc", [-0.5, 0.0, 0.5])
def test_dc_mean_within_one_step(dc):
    mean = model.mean_of_dc(dc, 256)
    assert abs(mean - dc) <= 1 / 128 + 1e-12
    assert (mean * 128) == pytest.approx(round(mean * 128))


def test_dc_mean_of_the_case_corner_within_one_step():
    mean = model.mean_of_dc(0.5, 256, case_params(), model.EFFECTS)
    assert abs(mean - 0.5) <= 1 / 128 + 1e-12


# ---------------------------------------------------------------------------
# Effects
# ---------------------------------------------------------------------------

def test_ktc_of_one_picofarad_costs_the_analytic_noise():
    params = case_params()
    kelvin = params["temp_c"] + 273.15
    in_band = math.sqrt(4 * model.BOLTZMANN * kelvin / (1e-12 * OSR))
    assert in_band == pytest.approx(16.3e-6, rel=0.01)

    ideal = mean_noise_db(ideal_figures(params["g"], SHORT_TONES, SHORT_POINTS))
    expected = 10 * math.log10(10 ** (ideal / 10) + (in_band / params["full_scale_v"]) ** 2)
    measured = mean_noise_db(model_figures(params, ("kt_c",)))
    assert measured - ideal > 0.2
    assert measured == pytest.approx(expected, abs=0.5)


def test_ktc_of_ten_femtofarad_dominates_as_predicted():
    params = with_values(case_params(), {"capacitors_f.cs1": 10e-15})
    kelvin = params["temp_c"] + 273.15
    in_band = math.sqrt(4 * model.BOLTZMANN * kelvin / (10e-15 * OSR)) / params["full_scale_v"]
    ideal = mean_noise_db(ideal_figures(params["g"], SHORT_TONES, SHORT_POINTS))
    expected = 10 * math.log10(10 ** (ideal / 10) + in_band ** 2)
    assert mean_noise_db(model_figures(params, ("kt_c",))) == pytest.approx(expected, abs=0.3)


def test_white_ota_noise_per_sample():
    params = case_params()
    stage = params["stage1"]
    volts = stage["white_v_per_rthz"] * math.sqrt(math.pi / 2 * stage["beta"] * stage["gbw_hz"])
    assert model.white_sigma(params, "stage1") * params["full_scale_v"] == pytest.approx(volts)
    assert volts == pytest.approx(46.0e-6, rel=0.01)


def test_flicker_sequence_has_the_in_band_rms_and_falls_as_one_over_f():
    length = 2 ** 16
    sequence = model.flicker_sequence(16e-6, length, model.FS_HZ, np.random.default_rng(4))
    power = spectrum.power_spectrum(sequence)
    frequency = np.arange(len(power)) * model.FS_HZ / length
    in_band = (frequency > 0) & (frequency <= model.BAND_HZ)
    assert math.sqrt(power[in_band].sum()) == pytest.approx(16e-6, rel=1e-9)

    low = power[(frequency > 1e3) & (frequency <= 2e3)].sum()
    high = power[(frequency > 100e3) & (frequency <= 200e3)].sum()
    # equal power per octave
    assert low / high == pytest.approx(1.0, abs=0.3)


def test_ota_noise_costs_snr():
    params = with_values(case_params(), {"stage1.white_v_per_rthz": 200e-9})
    ideal = mean_noise_db(ideal_figures(params["g"], SHORT_TONES, SHORT_POINTS))
    sigma = model.white_sigma(params, "stage1") * model.summing_node_referral(params, "stage1")
    flicker = 16e-6 / params["full_scale_v"]
    expected = 10 * math.log10(10 ** (ideal / 10) + sigma ** 2 / OSR + flicker ** 2)
    measured = mean_noise_db(model_figures(params, ("ota_noise",)))
    # stage 2 adds a shaped part only
    assert measured == pytest.approx(expected, abs=0.5)


def test_leakage_formula_limits():
    pole, gain = model.integrator_pole_and_gain(200, 4e-12, 1.0067e-12)
    assert pole == pytest.approx(1.0, abs=1e-9)
    assert gain * 4e-12 == pytest.approx(1.0, abs=1e-9)

    pole, gain = model.integrator_pole_and_gain(40, 4e-12, 1e-12)
    assert 1 - pole == pytest.approx(1e-12 / (4e-12 * 1.01 + 1e-12 / 100) / 100)
    assert gain * 4e-12 < 0.99


def test_low_gain_raises_in_band_noise():
    params = case_params()
    ideal = mean_noise_db(ideal_figures(params["g"], SHORT_TONES, SHORT_POINTS))
    low = with_values(params, {"stage1.gain_db": 30, "stage2.gain_db": 30})
    rise = mean_noise_db(model_figures(low, ("leakage",))) - ideal
    # the linear NTF with quantiser gain 2 / a2 predicts 3.7 dB
    assert 1.5 < rise < 4.5


def test_forty_db_gain_raises_in_band_noise():
    params = case_params()
    ideal = mean_noise_db(ideal_figures(params["g"], WIDE_TONES, WIDE_POINTS))
    forty = with_values(params, {"stage1.gain_db": 40, "stage2.gain_db": 40})
    rise = mean_noise_db(model_figures(forty, ("leakage",), tones=WIDE_TONES,
                                       points=WIDE_POINTS)) - ideal
    # the linear NTF predicts 0.5 dB
    assert 0.05 < rise < 1.0


def test_settled_step_in_each_regime():
    tau, time = 10e-9, 100e-9
    assert model.settled_step(0.1, 1e9, tau, time) == pytest.approx(0.1 * (1 - math.exp(-10)))
    slewing = (1.0 - 1e7 * tau) / 1e7
    error = 1e7 * tau * math.exp(-(time - slewing) / tau)
    assert model.settled_step(-1.0, 1e7, tau, time) == pytest.approx(-(1.0 - error))
    assert model.settled_step(1.0, 1e6, tau, time) == pytest.approx(1e6 * time)


def test_slow_ota_costs_snr_and_nominal_one_does_not():
    params = case_params()
    nominal = model.simulate(np.full(512, 0.3), params, ("settling",))
    ideal = model.simulate(np.full(512, 0.3), params, ())
    assert np.array_equal(nominal, ideal)

    slow = with_values(params, {"stage1.gbw_hz": 1e6, "stage1.slew_v_per_us": 1.0})
    ideal_sndr = model.mean_sndr(list(enumerate(ideal_figures(params["g"], SHORT_TONES[:4],
                                                              SHORT_POINTS))))
    figures = model_figures(slow, ("settling",), tones=SHORT_TONES[:4])
    assert model.mean_sndr(list(enumerate(figures))) < ideal_sndr - 3


def test_large_comparator_offset_barely_changes_sndr():
    params = with_values(case_params(), {"comparator_offset_v": 0.1})
    ideal = mean_noise_db(ideal_figures(params["g"], SHORT_TONES, SHORT_POINTS))
    assert mean_noise_db(model_figures(params, ("offset",))) == pytest.approx(ideal, abs=0.5)


def test_ota1_offset_shifts_the_dc_mean():
    params = with_values(case_params(), {"stage1.offset_v": 0.03, "comparator_offset_v": 0.0})
    shift = 0.03 / params["full_scale_v"] * model.summing_node_referral(params, "stage1")
    mean = model.mean_of_dc(0.0, 4096, params, ("offset",))
    assert mean == pytest.approx(shift, abs=2 / 4096 + 1e-3)


def test_hd3_of_minus_sixty_db_shows_in_sndr():
    params = with_values(case_params(), {"distortion.hd3_db": [-60, -60],
                                         "distortion.amplitude_v": AMPLITUDE * 0.6})
    ideal = ideal_figures(params["g"], (1000.0,), SHORT_POINTS)[0]
    expected = -10 * math.log10(1e-6 + 10 ** (-ideal / 10))
    assert model.sndr_of(params, ("distortion",), tone_hz=1000.0)[0] == pytest.approx(
        expected, abs=0.5)


def test_distortion_is_interpolated_in_frequency():
    params = case_params()
    low = model.distortion_coefficients(params, 976.5625)
    high = model.distortion_coefficients(params, 19531.25)
    middle = model.distortion_coefficients(params, math.sqrt(976.5625 * 19531.25))
    dc = model.distortion_coefficients(params, 0.0)
    assert dc == low
    assert abs(middle[1]) == pytest.approx(math.sqrt(abs(low[1] * high[1])))
    assert 20 * math.log10(high[1] / low[1]) == pytest.approx(13.0)

    # HD3 of the polynomial at the fit amplitude
    amplitude = params["distortion"]["amplitude_v"] / params["full_scale_v"]
    assert 20 * math.log10(abs(low[1]) * amplitude ** 2 / 4) == pytest.approx(-125.0)


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def test_case_parameters_load():
    params = model.load_params(CASE)
    assert params["corner"] == "tt"


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="cannot read"):
        model.load_params(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt", "fs_hz": ')
    with pytest.raises(ParameterError, match="not valid JSON"):
        model.load_params(path)


@pytest.mark.parametrize("dotted", ["g", "capacitors_f.cg", "stage2.beta", "distortion.hd3_db",
                                    "comparator_offset_v", "settle_time_s", "temp_c"])
def test_missing_key_is_named(tmp_path, dotted):
    params = case_params()
    *path, key = dotted.split(".")
    target = params
    for part in path:
        target = target[part]
    del target[key]
    file = tmp_path / "params.json"
    file.write_text(json.dumps(params))
    with pytest.raises(ParameterError, match=f"missing key '{dotted}'"):
        model.load_params(file)


def test_non_finite_value_is_named(tmp_path):
    file = tmp_path / "params.json"
    file.write_text(CASE.read_text().replace('"gain_db": 55', '"gain_db": NaN', 1))
    with pytest.raises(ParameterError, match="'stage1.gain_db' is not a finite number"):
        model.load_params(file)


def test_key_of_an_effect_that_is_off_may_be_missing(tmp_path):
    params = case_params()
    del params["distortion"]
    file = tmp_path / "params.json"
    file.write_text(json.dumps(params))
    with pytest.raises(ParameterError, match="distortion.amplitude_v"):
        model.load_params(file)
    effects = [effect for effect in model.EFFECTS if effect != "distortion"]
    assert model.load_params(file, effects)["corner"] == "tt"


def test_command_line_refuses_a_missing_key_without_a_figure(tmp_path):
    params = case_params()
    del params["stage1"]["white_v_per_rthz"]
    file = tmp_path / "params.json"
    file.write_text(json.dumps(params))
    run = subprocess.run([sys.executable, str(SCRIPT), "--params", str(file), "--points", "4096"],
                         capture_output=True, text=True)
    assert run.returncode == 2
    assert "stage1.white_v_per_rthz" in run.stderr
    assert "sndr_db" not in run.stdout


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def figure_lines(text):
    return [line for line in text.splitlines() if " = " in line]


def test_command_line_ideal_figure():
    run = subprocess.run([sys.executable, str(SCRIPT), "--ideal", "--g", "1.68e-3", "--dbfs", "-6",
                          "--tone", "1000", "--points", "65536"],
                         capture_output=True, text=True, check=True)
    lines = figure_lines(run.stdout)
    assert len(lines) == 1 and lines[0].startswith("sndr_db = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(
        model.sndr_of(None, (), 1.68e-3, -6, 1000, 65536)[0], abs=0.005)
    assert "1029.97 Hz" in run.stdout


def test_command_line_dc_mean():
    run = subprocess.run([sys.executable, str(SCRIPT), "--ideal", "--dc", "0.5", "--cycles", "256"],
                         capture_output=True, text=True, check=True)
    assert figure_lines(run.stdout) == ["mean = 0.500000"]


def test_command_line_budget_prints_one_figure_and_the_table():
    run = subprocess.run([sys.executable, str(SCRIPT), "--params", str(CASE), "--budget",
                          "--points", "16384"], capture_output=True, text=True, check=True)
    assert [line.split(" = ")[0] for line in figure_lines(run.stdout)] == ["sndr_db"]
    for name, _ in model.BUDGET_ROWS:
        assert name in run.stdout
    assert "estimate" in run.stdout
