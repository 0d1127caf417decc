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


def trace(bits, en_edge=3, rst_edges=16, dvalid_edges=2, flips=(), mid_rail=None):
    """Columns of an ideal run: clk rises at 100 ns + k 400 ns."""
    time = np.arange(0, 100e-9 + (en_edge + rst_edges + len(bits) + 4) * PERIOD, STEP)
    clk = np.where(((time - 100e-9) % PERIOD) < PERIOD / 2, VDD, 0.0) * (time >= 100e-9)
    edge = lambda k: 100e-9 + (k - 1) * PERIOD
    en = np.where(time > edge(en_edge) + 2e-9, VDD, 0.0)
    release = edge(en_edge + rst_edges)
    rst = np.where(time > release + 20e-9, 0.0, VDD)
    dvalid = np.where(time > release + dvalid_edges * PERIOD + 2e-9, VDD, 0.0)
    # bit k is the modulator's output at the k-th edge after the release,
    # changing 5 ns after the clk falls before it
    bit = np.full_like(time, VDD)
    dout = np.full_like(time, VDD)
    for k, value in enumerate(bits):
        start = release + (k + 1) * PERIOD - PERIOD / 2 + 5e-9
        bit[time > start] = VDD if value > 0 else 0.0
        registered = -value if k in flips else value
        dout[time > release + (k + 1) * PERIOD + 2e-9] = VDD if registered > 0 else 0.0
    if mid_rail is not None:
        dout[time > release + (mid_rail + 1) * PERIOD + 2e-9] = VDD / 2
    return time, {"v(clk)": clk, "v(en)": en, "v(rst)": rst, "v(dout)": dout,
                  "v(dvalid)": dvalid, "v(bit)": bit}


BITS = [1, -1, -1, 1, 1, 1, -1, 1] * 5


def test_known_answer():
    time, columns = trace(BITS)
    assert controller.figures(time, columns, VDD, 32) == {
        "en_cycles": 3, "rst_cycles": 16, "dvalid_cycles": 2, "register_mismatches": 0}


@pytest.mark.parametrize("rst_edges, dvalid_edges", [(15, 2), (17, 3)])
def test_counts_follow_the_edges(rst_edges, dvalid_edges):
    time, columns = trace(BITS, rst_edges=rst_edges, dvalid_edges=dvalid_edges)
    values = controller.figures(time, columns, VDD, 32)
    assert (values["rst_cycles"], values["dvalid_cycles"]) == (rst_edges, dvalid_edges)


@pytest.mark.parametrize("flips, expected", [((4,), 1), ((2, 9), 2)])
def test_register_mismatches_are_counted(flips, expected):
    time, columns = trace(BITS, flips=flips)
    assert controller.figures(time, columns, VDD, 32)["register_mismatches"] == expected


def test_a_register_one_edge_late_is_seen():
    time, columns = trace(BITS)
    late = np.interp(time - PERIOD, time, columns["v(dout)"])
    columns["v(dout)"] = late
    assert controller.figures(time, columns, VDD, 32)["register_mismatches"] > 0


def test_a_mid_rail_read_gives_no_figure():
    time, columns = trace(BITS, mid_rail=5)
    with pytest.raises(TraceError):
        controller.figures(time, columns, VDD, 32)


def test_a_short_run_gives_no_figure():
    time, columns = trace(BITS[:10])
    with pytest.raises(TraceError):
        controller.figures(time, columns, VDD, 32)


def test_cli_refuses_a_missing_column(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("time v(clk) v(rst)\n0 0 1.2\n1e-9 0 1.2\n")
    result = subprocess.run([sys.executable, str(ROOT / "analysis" / "controller.py"),
                             str(path), "--vdd", "1.2"], capture_output=True, text=True,
                            check=False)
    assert result.returncode == 2
    assert "lacks the columns" in result.stderr
