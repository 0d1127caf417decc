# ---------------------------------------------------------------------------
# test_spectrum.py    Spectrum code against records of known answer
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))

import spectrum  # noqa: E402
from spectrum import RecordError  # noqa: E402

FS = 2.5e6
BAND = 20e3


def tone(length, cycles, amplitude=1.0, phase=0.0):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * cycles * n / length + phase)


def db(power_ratio):
    return 10 * math.log10(power_ratio)


# ---------------------------------------------------------------------------
# THD
# ---------------------------------------------------------------------------

def test_thd_of_known_harmonics():
    record = tone(128, 1, 0.3) + tone(128, 2, 0.3e-4, 0.4) + tone(128, 3, 0.3 * 10 ** (-90 / 20), 1.1)
    expected = db(1e-8 + 1e-9)
    assert spectrum.thd_db(record) == pytest.approx(expected, abs=0.01)


def test_thd_sees_a_doubled_harmonic():
    single = tone(128, 1) + tone(128, 2, 1e-4)
    doubled = tone(128, 1) + tone(128, 2, 2e-4)
    assert spectrum.thd_db(doubled) - spectrum.thd_db(single) == pytest.approx(6.02, abs=0.01)


def test_thd_folds_harmonics_about_nyquist():
    # tone in bin 20 of 128: the 4th harmonic folds to bin 48, the 5th to 28
    record = tone(128, 20) + tone(128, 48, 1e-4) + tone(128, 28, 1e-4) + tone(128, 40, 1e-5)
    assert spectrum.thd_db(record) == pytest.approx(db(2e-8 + 1e-10), abs=0.01)


def test_thd_leaves_out_a_spur_off_the_harmonics():
    # bin 13 is no harmonic of bin 1 up to the 9th
    record = tone(128, 1) + tone(128, 2, 1e-4) + tone(128, 13, 1e-4)
    assert spectrum.thd_db(record) == pytest.approx(-80.0, abs=0.01)


@pytest.mark.parametrize("big, small, expected", [
    (1, 3, db(1e-4 + 1e-8)),  # the small tone is then the third harmonic
    (3, 1, -80.0),            # the small tone is then a spur below the tone
])
def test_thd_takes_the_larger_tone_as_fundamental(big, small, expected):
    record = tone(128, big) + tone(128, small, 0.01) + tone(128, 2 * big, 1e-4)
    assert spectrum.thd_db(record) == pytest.approx(expected, abs=0.01)


def test_thd_refuses_a_record_that_is_not_coherent():
    n = np.arange(128)
    record = np.sin(2 * np.pi * 1.1 * n / 128)
    with pytest.raises(RecordError, match="not coherent"):
        spectrum.thd_db(record)


def test_thd_refuses_a_short_record():
    with pytest.raises(RecordError):
        spectrum.thd_db(tone(8, 1))


# ---------------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------------

def test_sndr_of_a_tone_in_white_noise():
    length = 2 ** 16
    rng = np.random.default_rng(7)
    amplitude, sigma = 0.5, 1e-3
    cycles = round(1e3 / FS * length)
    record = tone(length, cycles, amplitude) + rng.normal(0, sigma, length)
    expected = db((amplitude ** 2 / 2) / (sigma ** 2 * BAND / (FS / 2)))
    # about 500 noise bins leave a spread of 0.2 dB
    assert spectrum.sndr_db(record, FS, BAND) == pytest.approx(expected, abs=0.5)
    assert spectrum.sndr_db(record, FS, BAND, "blackmanharris") == pytest.approx(expected, abs=0.5)


def test_sndr_sees_a_doubled_tone():
    length = 2 ** 14
    rng = np.random.default_rng(3)
    noise = rng.normal(0, 1e-3, length)
    cycles = round(5e3 / FS * length)
    low = spectrum.sndr_db(tone(length, cycles, 0.1) + noise, FS, BAND)
    high = spectrum.sndr_db(tone(length, cycles, 0.2) + noise, FS, BAND)
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_sndr_ignores_noise_above_the_band():
    length = 2 ** 14
    cycles = round(2e3 / FS * length)
    rng = np.random.default_rng(5)
    base = tone(length, cycles, 0.5) + rng.normal(0, 1e-4, length)
    loud = base + tone(length, round(200e3 / FS * length), 0.1)
    assert spectrum.sndr_db(loud, FS, BAND) == pytest.approx(spectrum.sndr_db(base, FS, BAND), abs=0.1)


@pytest.mark.parametrize("first, second", [(0.5, 0.05), (0.05, 0.5)])
def test_sndr_takes_the_larger_tone_as_signal(first, second):
    length = 2 ** 14
    record = tone(length, 40, first) + tone(length, 90, second)
    larger, smaller = max(first, second), min(first, second)
    assert spectrum.sndr_db(record, FS, BAND) == pytest.approx(db(larger ** 2 / smaller ** 2), abs=0.05)


def test_sndr_of_a_pydsm_bitstream_needs_the_window():
    from pydsm import delsig
    # architecture's loop: zeros at fs sqrt(g b2) / 2 pi, g = 1.68e-3, b2 = 0.5
    omega = math.sqrt(1.68e-3 * 0.5)
    ntf = (np.array([np.exp(1j * omega), np.exp(-1j * omega)]),
           np.array([1j * omega, -1j * omega]), 1)
    length = 2 ** 17
    cycles = round(1e3 / FS * length)
    bits, _, _, _ = delsig.simulateDSM(tone(length, cycles, 0.5), ntf)

    windowed = spectrum.sndr_db(bits, FS, BAND)
    assert windowed == pytest.approx(73.0, abs=0.5)

    power = np.abs(np.fft.rfft(bits) / length) ** 2 * 2
    band_bin = int(BAND / FS * length)
    unwindowed = db(power[cycles] / (power[1: band_bin + 1].sum() - power[cycles]))
    assert unwindowed < windowed - 2


def test_sndr_refuses_a_record_too_short_for_the_band():
    with pytest.raises(RecordError, match="bins in the band"):
        spectrum.sndr_db(tone(256, 1), FS, BAND)


def test_sndr_refuses_a_band_above_nyquist():
    with pytest.raises(RecordError):
        spectrum.sndr_db(tone(4096, 10), FS, 2e6)


def test_harmonic_levels_of_known_harmonics():
    record = tone(128, 1) + 1e-3 * tone(128, 2) + 1e-4 * tone(128, 3)
    second, third = spectrum.harmonic_levels_db(record, (2, 3))
    assert second == pytest.approx(-60.0, abs=0.01)
    assert third == pytest.approx(-80.0, abs=0.01)


def test_harmonic_levels_keep_their_order():
    record = tone(128, 1) + 1e-4 * tone(128, 2) + 1e-3 * tone(128, 3)
    assert spectrum.harmonic_levels_db(record, (3, 2)) == pytest.approx([-60.0, -80.0], abs=0.01)


def test_harmonic_levels_floor_an_absent_harmonic():
    record = tone(128, 1) + 1e-3 * tone(128, 3)
    second, third = spectrum.harmonic_levels_db(record, (2, 3))
    assert second == -200.0
    assert third == pytest.approx(-60.0, abs=0.01)


def test_harmonic_levels_refuse_a_record_that_is_not_coherent():
    with pytest.raises(RecordError):
        spectrum.harmonic_levels_db(tone(128, 1.37), (2, 3))


# ---------------------------------------------------------------------------
# Static transfer
# ---------------------------------------------------------------------------

LEVELS = 0.3 * np.cos(np.pi * (np.arange(16) + 0.5) / 16)


def test_static_thd_of_a_known_cubic():
    gain, cubic, peak = 0.9, -0.2, 0.3
    third = abs(cubic) * peak ** 3 / 4 / (gain * peak + 0.75 * cubic * peak ** 3)
    outputs = gain * LEVELS + cubic * LEVELS ** 3
    assert spectrum.static_thd_db(LEVELS, outputs, peak) == pytest.approx(
        20 * math.log10(third), abs=0.01)


def test_static_thd_sees_a_doubled_square_term():
    single = spectrum.static_thd_db(LEVELS, LEVELS + 0.01 * LEVELS ** 2, 0.3)
    double = spectrum.static_thd_db(LEVELS, LEVELS + 0.02 * LEVELS ** 2, 0.3)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_static_thd_does_not_depend_on_the_order_of_levels(order):
    outputs = LEVELS - 0.05 * LEVELS ** 3
    assert spectrum.static_thd_db(LEVELS[order], outputs[order], 0.3) == pytest.approx(
        spectrum.static_thd_db(LEVELS, outputs, 0.3), abs=1e-9)


def test_static_tone_carries_a_known_square_term():
    outputs = LEVELS + 0.02 * LEVELS ** 2
    second, third = spectrum.harmonic_levels_db(
        spectrum.static_tone(LEVELS, outputs, 0.3), (2, 3))
    # a^2 / 2 k2 over a, for a = 0.3 and k2 = 0.02
    assert second == pytest.approx(20 * math.log10(0.02 * 0.3 / 2), abs=0.05)
    assert third < -150


def test_static_thd_refuses_levels_short_of_the_peak():
    with pytest.raises(RecordError):
        spectrum.static_thd_db(LEVELS / 2, LEVELS / 2, 0.3)


def test_static_thd_refuses_too_few_levels():
    with pytest.raises(RecordError):
        spectrum.static_thd_db(LEVELS[:6], LEVELS[:6], 0.3)


# ---------------------------------------------------------------------------
# Decimation
# ---------------------------------------------------------------------------

def test_decimate_keeps_dc_and_rate():
    bits = np.tile([1, 1, 1, -1], 256)
    out = spectrum.decimate(bits, 64)
    assert len(out) == len(bits) // 64 - 3
    assert np.allclose(out, 0.5)


def test_decimate_passes_a_slow_tone():
    length = 64 * 512
    record = tone(length, 4)
    out = spectrum.decimate(record, 64)
    assert np.max(np.abs(out)) == pytest.approx(1.0, abs=0.01)


def test_decimate_refuses_a_short_record():
    with pytest.raises(RecordError):
        spectrum.decimate(np.ones(100), 64)


# ---------------------------------------------------------------------------
# Files and command line
# ---------------------------------------------------------------------------

def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "analysis" / "spectrum.py"), *args],
                          capture_output=True, text=True)


def test_cli_prints_thd(tmp_path):
    record = tone(128, 1, 0.3) + tone(128, 3, 0.3e-4)
    path = tmp_path / "record.txt"
    path.write_text("\n".join(f"{x:.12e}" for x in record) + "\n")
    result = run_cli("thd", str(path))
    assert result.returncode == 0
    assert result.stdout.strip() == "thd_db = -80.00"


@pytest.mark.parametrize("content, message", [
    ("", "no samples"),
    ("0.1\n0.2\nabc\n", "not a number"),
    ("0.1\n\n0.2\n", "empty line"),
    ("0.1\nnan\n", "not finite"),
    ("0.1 0.2\n", "not a number"),
])
def test_cli_refuses_garbled_records(tmp_path, content, message):
    path = tmp_path / "record.txt"
    path.write_text(content)
    result = run_cli("thd", str(path))
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


def test_cli_prints_static_thd(tmp_path):
    deviations = 1e6 * 0.01 * LEVELS ** 3
    path = tmp_path / "static.txt"
    path.write_text("".join(f"{x:.9e} {d:.6f}\n" for x, d in zip(LEVELS, deviations)))
    result = run_cli("static", str(path), "--amplitude", "0.3")
    expected = spectrum.static_thd_db(LEVELS, LEVELS + 0.01 * LEVELS ** 3, 0.3)
    assert result.returncode == 0
    assert result.stdout.strip() == f"thd_static_db = {expected:.2f}"


@pytest.mark.parametrize("content, message", [
    ("", "no samples"),
    ("0.1 0.2\n0.3\n", "not two finite numbers"),
    ("0.1 0.2\nswitch_static: 2 samples missed\n", "not two numbers"),
])
def test_cli_refuses_garbled_static_records(tmp_path, content, message):
    path = tmp_path / "static.txt"
    path.write_text(content)
    result = run_cli("static", str(path), "--amplitude", "0.3")
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


def test_cli_refuses_a_missing_file(tmp_path):
    result = run_cli("sndr", str(tmp_path / "absent.txt"), "--fs", "2.5e6", "--band", "2e4")
    assert result.returncode == 2
    assert result.stdout == ""
