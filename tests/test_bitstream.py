# ---------------------------------------------------------------------------
# test_bitstream.py    Bitstream mean, power and dout timing on synthetic traces
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "bitstream.py"
sys.path.insert(0, str(ROOT / "analysis"))

import bitstream  # noqa: E402

VDD = 1.2
PERIOD = 400e-9
EDGE = 1e-9
FIRST_RISE = 100e-9
RST_FALL = 300e-9
STEP = 0.5e-9


def clock_level(time):
    """clk: high for the first half of each period from FIRST_RISE."""
    phase = np.mod(time - FIRST_RISE, PERIOD)
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / EDGE, 0, 1)
    return VDD * (rising - falling) * (time >= FIRST_RISE)


def write_trace(path, reads, released=1, delay=5e-9, after="fall", current=-100e-6,
                columns=("v(clk)", "v(rst)", "v(dout)", "i(vdd)"), mid_rail_read=None, extra=0):
    """A trace whose reads from v0 on are the given bits.

    clk rises at FIRST_RISE + k PERIOD and rst falls at RST_FALL, so the edge
    at 500 ns releases the integrators and reads the preset bit `released`;
    reads[j] is read at the rising edge j + 2. Each bit reaches dout `delay`
    after the clk edge named by `after` ("fall": the falling edge before its
    read, "rise": the rising edge before its read).
    """
    edges = len(reads) + 3 + extra
    time = np.arange(0, FIRST_RISE + edges * PERIOD, STEP)
    clk = clock_level(time)
    rst = np.where(time < RST_FALL, VDD, 0.0)
    dout = np.full(time.shape, VDD if released > 0 else 0.0)
    for index, bit in enumerate(reads):
        read_edge = FIRST_RISE + (index + 2) * PERIOD
        change = read_edge - (PERIOD / 2 if after == "fall" else PERIOD) + delay
        level = VDD if bit > 0 else 0.0
        if index == mid_rail_read:
            level = VDD / 2
        dout = np.where(time >= change, level, dout)
    supply = current(time) if callable(current) else np.full(time.shape, current)
    data = {"v(clk)": clk, "v(rst)": rst, "v(dout)": dout, "i(vdd)": supply}
    header = "time " + " ".join(columns)
    rows = [" ".join([f"{t:.12e}"] + [f"{data[name][i]:.9e}" for name in columns])
            for i, t in enumerate(time)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def run(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--vdd", str(VDD), *extra],
                          capture_output=True, text=True)


def figures(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


# ---------------------------------------------------------------------------
# Reads
# ---------------------------------------------------------------------------

def test_mean_and_error(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, [1, 1, 1, -1] * 4)
    result = run(path, "--dc", "0.4", "--cycles", "16")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["bitstream_mean"] == pytest.approx(0.5)
    assert values["mean_error"] == pytest.approx(0.1)


def test_error_is_taken_on_either_side(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, [-1, -1, -1, 1] * 4)
    below = figures(run(path, "--dc", "-0.4", "--cycles", "16"))
    above = figures(run(path, "--dc", "-0.6", "--cycles", "16"))
    assert below["mean_error"] == pytest.approx(0.1)
    assert above["mean_error"] == pytest.approx(0.1)


def test_reads_start_at_v0_not_at_the_release_edge(tmp_path):
    # the release edge reads -1 here; the 16 reads from v0 on are all +1
    path = tmp_path / "trace.txt"
    write_trace(path, [1] * 16, released=-1)
    assert figures(run(path, "--dc", "0", "--cycles", "16"))["bitstream_mean"] == pytest.approx(1.0)


def test_the_last_read_is_the_sixteenth_after_v0(tmp_path):
    # four bits of +1 after the sixteenth read must not count
    path = tmp_path / "trace.txt"
    write_trace(path, [1, -1] * 8 + [1] * 4)
    assert figures(run(path, "--dc", "0", "--cycles", "16"))["bitstream_mean"] == pytest.approx(0.0)
    assert figures(run(path, "--dc", "0", "--cycles", "20"))["bitstream_mean"] == pytest.approx(0.2)


def test_bits_are_read_at_the_rising_edge(tmp_path):
    # each bit arrives 5 ns after a rising edge, so the read a period later
    # sees it and a read at the falling edge would see the one before
    bits = [1, -1, -1, 1, -1, -1, -1, -1]
    path = tmp_path / "trace.txt"
    write_trace(path, bits, after="rise")
    time, columns = bitstream.read_trace(path)
    read, edges = bitstream.read_bits(time, columns, VDD, len(bits))
    assert list(read) == bits
    assert edges[0] == pytest.approx(FIRST_RISE + 2 * PERIOD + EDGE / 2, abs=1e-10)


def test_a_mid_rail_read_gives_no_figure(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, [1, -1] * 8, mid_rail_read=5)
    result = run(path, "--dc", "0", "--cycles", "16")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "mid-rail" in result.stderr


def test_too_few_reads_give_no_figure(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, [1, -1] * 5)
    result = run(path, "--dc", "0", "--cycles", "256")
    assert result.returncode == 2
    assert result.stdout == ""


# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------

def test_power_has_the_sign_of_a_drawn_current(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, [1, -1] * 8, current=-250e-6)
    assert figures(run(path, "--dc", "0", "--cycles", "16"))["power_mw"] == pytest.approx(0.3)


def test_power_counts_the_charge_of_narrow_spikes(tmp_path):
    # 100 uA plus a 1 ns triangle of 2 mA peak (1 pC) at every rising edge:
    # 100 uA + 1 pC / 400 ns = 102.5 uA
    def current(time):
        phase = np.mod(time - FIRST_RISE, PERIOD)
        spike = 2e-3 * np.clip(1 - np.abs(phase - 0.5e-9) / 0.5e-9, 0, None)
        return -(100e-6 + spike)

    path = tmp_path / "trace.txt"
    write_trace(path, [1, -1] * 8, current=current)
    power = figures(run(path, "--dc", "0", "--cycles", "16"))["power_mw"]
    assert power == pytest.approx(VDD * 102.5e-6 * 1e3, rel=2e-3)


def test_power_window_outside_the_trace_fails():
    time = np.linspace(0, 1e-6, 11)
    columns = {"i(vdd)": np.zeros(11)}
    with pytest.raises(bitstream.TraceError):
        bitstream.supply_power_mw(time, columns, VDD, 0.5e-6, 2e-6)


# ---------------------------------------------------------------------------
# dout timing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("delay, margin", [(5e-9, 195.75), (150e-9, 50.75)])
def test_margin_of_bits_after_the_falling_edge(tmp_path, delay, margin):
    path = tmp_path / "trace.txt"
    write_trace(path, [1, -1] * 8, delay=delay)
    values = figures(run(path, "--dc", "0", "--cycles", "16"))
    assert values["dout_margin_ns"] == pytest.approx(margin, abs=0.3)


def test_margin_of_bits_just_after_the_rising_edge(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, [1, -1] * 8, delay=1.3e-9, after="rise")
    values = figures(run(path, "--dc", "0", "--cycles", "16"))
    assert values["dout_margin_ns"] == pytest.approx(1.3 - EDGE / 2 * 1e9, abs=0.3)


def test_a_dout_that_never_changes_gives_no_margin(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, [1] * 16)
    result = run(path, "--dc", "1", "--cycles", "16")
    assert result.returncode == 2
    assert "never changes" in result.stderr


# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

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
