# ---------------------------------------------------------------------------
# test_logic.py    Controller testbenches, planted slip and d_cosim
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULT_PATCH = ROOT / "tests" / "faults" / "fault_logic.patch"
COSIM_DECK = ROOT / "tests" / "cases" / "levelgate_ctrl_cosim.sp"

# clk rises at 100 ns + k 400 ns in the d_cosim deck. en and rst leave on
# the falling edge after their rising edge (2100 ns and 8500 ns). The
# bridges, the 50 ohm and the 1 ns ramps add about 2 ns at the 0.6 V
# crossing.
BRIDGE_DELAY_NS = (1.0, 4.0)
COSIM_EDGES_NS = {
    "dout_rise":   500.0,
    "en_rise":     2300.0,
    "rst_fall":    8700.0,
    "dvalid_rise": 9300.0,
}


def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is required and not on PATH"
    return path


def run_benches(project, out):
    require("iverilog")
    require("vvp")
    env = dict(os.environ, SIGNOFF_DIR=str(out))
    result = subprocess.run(["bash", str(project / "tests" / "logic" / "run.sh")],
                            cwd=project, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        assert match, f"unexpected line in the run output: {line!r}"
        assert match[1] not in figures, f"{match[1]} printed twice"
        figures[match[1]] = int(match[2])
    assert set(figures) == {"failures", "unknown_outputs"}, result.stdout
    return figures


# ---------------------------------------------------------------------------
# Testbenches
# ---------------------------------------------------------------------------

def test_benches_pass(tmp_path):
    figures = run_benches(ROOT, tmp_path)
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0


def test_fault_logic_is_caught(tmp_path):
    header = FAULT_PATCH.read_text().splitlines()[0]
    assert header.lower().startswith("deliberate test bug")

    copy = tmp_path / "copy"
    for folder in ("rtl", "tests/logic"):
        shutil.copytree(ROOT / folder, copy / folder)
    require("patch")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT_PATCH)],
                             cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    figures = run_benches(copy, tmp_path / "out")
    assert figures["failures"] > 0


# ---------------------------------------------------------------------------
# d_cosim in ngspice
# ---------------------------------------------------------------------------

def test_cosim_edges(tmp_path):
    require("iverilog")
    require("ngspice")
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(tmp_path / "levelgate_ctrl_cosim.vvp"),
         str(ROOT / "rtl" / "levelgate_ctrl.sv"), str(ROOT / "rtl" / "levelgate_ctrl_cosim.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    shutil.copy(COSIM_DECK, tmp_path)

    result = subprocess.run(["ngspice", "-b", COSIM_DECK.name], cwd=tmp_path,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output

    measured = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", result.stdout, re.MULTILINE):
        measured[name] = float(value) * 1e9
    for name, edge in COSIM_EDGES_NS.items():
        assert name in measured, f"{name} not measured\n{output}"
        delay = measured[name] - edge
        assert BRIDGE_DELAY_NS[0] <= delay <= BRIDGE_DELAY_NS[1], \
            f"{name} at {measured[name]:.1f} ns, edge at {edge:.0f} ns"
