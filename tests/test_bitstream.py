# ---------------------------------------------------------------------------
# test_bitstream.py    Bitstream mean and power on synthetic traces
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "bitstream.py"

VDD = 1.2
PERIOD = 400e-9
EDGE = 1e-9


def square(time, start, high_first=True):
    """clk: high for the first half of each period from start."""
    phase = np.mod(time - start, PERIOD)
    level = np.where(phase < PERIOD / 2, VDD, 0.0)
    return level if high_first else VDD - level


def write_trace(path, bits_at_rise, bits_at_fall=None, cycles=20, current=-100e-6,
                columns=("v(clk)", "v(rst)", "v(dout)", "i(vdd)"), mid_rail_cycle=None):
    """A trace with clk rising at k * PERIOD + 100 ns and rst falling at 300 ns.

    dout holds bits_at_rise[k] around the k-th rising edge after rst falls and
    bits_at_fall[k] around the falling edge that follows it.
    """
    first_rise = 100e-9 + PERIOD
    times, clk, rst, dout = [], [], [], []
    for k in range(cycles + 2):
        rise = 100e-9 + k * PERIOD
        for offset, level in [(-EDGE, 0.0), (0.0, VDD), (PERIOD / 2 - EDGE, VDD), (PERIOD / 2, 0.0)]:
            t = rise + offset
            times.append(t)
            clk.append(level)
            rst.append(VDD if t < 300e-9 else 0.0)
            index = int(round((rise - first_rise) / PERIOD))
            value = VDD
            if 0 <= index < len(bits_at_rise):
                bits = bits_at_rise if offset <= 0 else (bits_at_fall or bits_at_rise)
                value = VDD if bits[index] > 0 else 0.0
                if index == mid_rail_cycle:
                    value = VDD / 2
            dout.append(value)
    data = {"v(clk)": clk, "v(rst)": rst, "v(dout)": dout, "i(vdd)": [current] * len(times)}
    header = "time " + " ".join(columns)
    rows = [" ".join([f"{t:.12e}"] + [f"{data[name][i]:.9e}" for name in columns])
            for i, t in enumerate(times)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def run(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--vdd", str(VDD), *extra],
                          capture_output=True, text=True)


def figures(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_mean_and_power(tmp_path):
    bits = [1, 1, 1, -1] * 4
    path = tmp_path / "trace.txt"
    write_trace(path, bits)
    result = run(path, "--dc", "0.4", "--cycles", "16")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["bitstream_mean"] == pytest.approx(0.5)
    assert values["mean_error"] == pytest.approx(0.1)
    assert values["power_mw"] == pytest.approx(0.12, rel=1e-6)


def test_error_is_taken_on_either_side(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, [-1, -1, -1, 1] * 4)
    below = figures(run(path, "--dc", "-0.4", "--cycles", "16"))
    above = figures(run(path, "--dc", "-0.6", "--cycles", "16"))
    assert below["mean_error"] == pytest.approx(0.1)
    assert above["mean_error"] == pytest.approx(0.1)


def test_dout_is_read_at_the_rising_edge(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, [1] * 16, bits_at_fall=[-1] * 16)
    assert figures(run(path, "--dc", "0", "--cycles", "16"))["bitstream_mean"] == pytest.approx(1.0)


def test_only_cycles_after_reset_count(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, [1, -1] * 8)
    values = figures(run(path, "--dc", "0", "--cycles", "16"))
    assert values["bitstream_mean"] == pytest.approx(0.0)


def test_power_has_the_sign_of_a_drawn_current(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, [1] * 16, current=-250e-6)
    assert figures(run(path, "--dc", "1", "--cycles", "16"))["power_mw"] == pytest.approx(0.3)


def test_a_mid_rail_read_gives_no_figure(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, [1, -1] * 8, mid_rail_cycle=5)
    result = run(path, "--dc", "0", "--cycles", "16")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "mid-rail" in result.stderr


def test_too_few_cycles_give_no_figure(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, [1, -1] * 8, cycles=10)
    result = run(path, "--dc", "0", "--cycles", "256")
    assert result.returncode == 2
    assert result.stdout == ""


def test_a_missing_column_gives_no_figure(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, [1, -1] * 8, columns=("v(clk)", "v(rst)", "v(dout)"))
    result = run(path, "--dc", "0", "--cycles", "16")
    assert result.returncode == 2
    assert "i(vdd)" in result.stderr


@pytest.mark.parametrize("content", ["", "time v(clk) v(rst) v(dout) i(vdd)\n1 2 3\n",
                                     "time v(clk) v(rst) v(dout) i(vdd)\n0 1 1 1 x\n1 1 1 1 1\n"])
def test_a_garbled_trace_gives_no_figure(tmp_path, content):
    path = tmp_path / "trace.txt"
    path.write_text(content)
    result = run(path, "--dc", "0")
    assert result.returncode == 2
    assert result.stdout == ""


def test_a_missing_trace_gives_no_figure(tmp_path):
    result = run(tmp_path / "absent.txt", "--dc", "0")
    assert result.returncode == 2
    assert result.stdout == ""
