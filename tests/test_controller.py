# ---------------------------------------------------------------------------
# test_controller.py    Controller figures on synthetic traces
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))

import controller  # noqa: E402
from bitstream import TraceError  # noqa: E402

VDD = 1.2
PERIOD = 400e-9
STEP = 1e-9
LAUNCH = 2e-9
COLUMNS = ("v(clk)", "v(en)", "v(rst)", "v(dout)", "v(dvalid)", "v(bit)")


def rising_edge(k):
    """The k-th clk rising edge, counted from 1 at 100 ns."""
    return 100e-9 + (k - 1) * PERIOD


def launch(k, edge):
    """Where an output registered at rising edge k changes."""
    return rising_edge(k) + (PERIOD / 2 if edge == "fall" else 0.0) + LAUNCH


def trace(bits, en_edge=3, rst_edges=16, dvalid_edges=2, en_launch="fall",
          rst_launch="fall", flips=(), mid_rail=None, tail=1.5):
    """Columns of an ideal run. en and rst leave on the falling edge after
    the rising edge that sets them, dout and dvalid on the rising edge."""
    release = en_edge + rst_edges
    stop = rising_edge(release + len(bits)) + tail * PERIOD
    time = np.arange(0, stop, STEP)
    clk = np.where(((time - 100e-9) % PERIOD) < PERIOD / 2, VDD, 0.0) * (time >= 100e-9)
    en = np.where(time > launch(en_edge, en_launch), VDD, 0.0)
    rst = np.where(time > launch(release, rst_launch), 0.0, VDD)
    dvalid = np.where(time > launch(release + dvalid_edges, "rise"), VDD, 0.0)

    # bit k is the modulator's output at the k-th rising edge after the
    # release, changing 5 ns after the clk falls before it
    bit = np.full_like(time, VDD)
    dout = np.full_like(time, VDD)
    for k, value in enumerate(bits):
        edge = release + 1 + k
        bit[time > rising_edge(edge) - PERIOD / 2 + 5e-9] = VDD if value > 0 else 0.0
        registered = -value if k in flips else value
        dout[time > launch(edge, "rise")] = VDD if registered > 0 else 0.0
    if mid_rail is not None:
        dout[time > launch(release + 1 + mid_rail, "rise")] = VDD / 2
    return time, dict(zip(COLUMNS, (clk, en, rst, dout, dvalid, bit)))


def write_trace(path, time, columns):
    data = np.column_stack([time] + [columns[name] for name in COLUMNS])
    header = " ".join(("time",) + COLUMNS)
    np.savetxt(path, data, header=header, comments="")


def run_cli(path, *extra):
    return subprocess.run([sys.executable, str(ROOT / "analysis" / "controller.py"),
                           str(path), "--vdd", str(VDD), *extra],
                          capture_output=True, text=True, check=False)


BITS = [1, -1, -1, 1, 1, 1, -1, 1] * 4
EXPECTED = {"en_cycles": 3, "rst_cycles": 16, "dvalid_cycles": 2, "register_mismatches": 0}


# ---------------------------------------------------------------------------
# Sequence counts
# ---------------------------------------------------------------------------

def test_known_answer():
    time, columns = trace(BITS)
    assert controller.figures(time, columns, VDD, 32) == EXPECTED


@pytest.mark.parametrize("en_edge, rst_edges, dvalid_edges",
                         [(2, 15, 1), (4, 17, 3), (3, 8, 2), (3, 32, 4), (6, 16, 2)])
def test_counts_follow_the_edges(en_edge, rst_edges, dvalid_edges):
    time, columns = trace(BITS, en_edge=en_edge, rst_edges=rst_edges,
                          dvalid_edges=dvalid_edges)
    values = controller.figures(time, columns, VDD, 32)
    assert (values["en_cycles"], values["rst_cycles"], values["dvalid_cycles"]) == \
        (en_edge, rst_edges, dvalid_edges)


def test_en_launched_on_the_rising_edge_is_seen():
    time, columns = trace(BITS, en_launch="rise")
    assert controller.figures(time, columns, VDD, 32)["en_cycles"] == 2


def test_rst_launched_on_the_rising_edge_is_seen():
    time, columns = trace(BITS, rst_launch="rise")
    values = controller.figures(time, columns, VDD, 32)
    assert values["rst_cycles"] == 15
    assert values["en_cycles"] == 3


def test_both_launched_on_the_rising_edge_are_seen():
    time, columns = trace(BITS, en_launch="rise", rst_launch="rise")
    assert controller.figures(time, columns, VDD, 32) != EXPECTED


def test_an_inverted_rst_gives_no_figure():
    time, columns = trace(BITS)
    columns["v(rst)"] = VDD - columns["v(rst)"]
    with pytest.raises(TraceError):
        controller.figures(time, columns, VDD, 32)


def test_dvalid_before_the_release_gives_no_figure():
    time, columns = trace(BITS, dvalid_edges=-2)
    with pytest.raises(TraceError):
        controller.figures(time, columns, VDD, 32)


# ---------------------------------------------------------------------------
# Register reads
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("flips, expected", [((0,), 1), ((31,), 1), ((2, 9), 2)])
def test_register_mismatches_are_counted(flips, expected):
    time, columns = trace(BITS, flips=flips)
    assert controller.figures(time, columns, VDD, 32)["register_mismatches"] == expected


def test_every_read_is_compared():
    time, columns = trace(BITS, flips=range(len(BITS)))
    assert controller.figures(time, columns, VDD, 32)["register_mismatches"] == 32


def test_reads_stop_at_the_cycle_count():
    time, columns = trace(BITS + [1, 1], flips=(32, 33))
    assert controller.figures(time, columns, VDD, 32)["register_mismatches"] == 0
    assert controller.figures(time, columns, VDD, 34)["register_mismatches"] == 2


def test_a_register_one_edge_late_is_seen():
    time, columns = trace(BITS)
    columns["v(dout)"] = np.interp(time - PERIOD, time, columns["v(dout)"])
    assert controller.figures(time, columns, VDD, 32)["register_mismatches"] > 0


def test_an_inverted_dout_is_seen():
    time, columns = trace(BITS)
    columns["v(dout)"] = VDD - columns["v(dout)"]
    assert controller.figures(time, columns, VDD, 32)["register_mismatches"] == 32


def test_a_mid_rail_read_gives_no_figure():
    time, columns = trace(BITS, mid_rail=5)
    with pytest.raises(TraceError):
        controller.figures(time, columns, VDD, 32)


def test_a_run_that_ends_before_the_last_read_gives_no_figure():
    time, columns = trace(BITS, tail=0.4)
    with pytest.raises(TraceError):
        controller.figures(time, columns, VDD, 32)
    time, columns = trace(BITS, tail=0.6)
    assert controller.figures(time, columns, VDD, 32) == EXPECTED


def test_a_short_run_gives_no_figure():
    time, columns = trace(BITS[:10])
    with pytest.raises(TraceError):
        controller.figures(time, columns, VDD, 32)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_cli_prints_the_figures(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, *trace(BITS))
    result = run_cli(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"{name} = {value}" for name, value in EXPECTED.items()]


def test_cli_refuses_a_missing_column(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("time v(clk) v(rst)\n0 0 1.2\n1e-9 0 1.2\n")
    result = run_cli(path)
    assert result.returncode == 2
    assert "lacks the columns" in result.stderr
    assert result.stdout == ""


def test_cli_refuses_a_missing_trace(tmp_path):
    result = run_cli(tmp_path / "absent.txt")
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_cli_refuses_a_garbled_trace(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, *trace(BITS))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_cli(path)
    assert result.returncode == 2
    assert "not numbers" in result.stderr
    assert result.stdout == ""


def test_cli_refuses_a_truncated_trace(tmp_path):
    path = tmp_path / "trace.txt"
    write_trace(path, *trace(BITS))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    result = run_cli(path)
    assert result.returncode == 2
    assert result.stdout == ""
