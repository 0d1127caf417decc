# ---------------------------------------------------------------------------
# test_crossings_table.py    Crossings table from signoff sim logs
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossings"))

import table  # noqa: E402

LOG = """switch ss_hot_low: ron_kohm=1.6109, thd_db=-121.36
switch ff_cold_high: ron_kohm=1.9, thd_db=-98.5
switch ss_hot_low mismatch: ron_kohm=1.49..2.0(sigma 0.17)
row thd, met on the schematic: -121.36 dB (at most -76) at ss_hot_low
modulator ff_cold_high dc=0: ngspice: doAnalyses: TRAN:  Timestep too small, trouble with node "vcm"
Not a sign-off. Schematic of levelgate_sampler; runs in build/crossings
"""


def test_figures_land_under_their_crossing():
    header, rows, failures = table.table(table.read_runs(LOG), ["ss_hot_low", "ff_cold_high"])
    assert header == ["Bench", "Figure", "ss_hot_low", "ff_cold_high"]
    assert ["switch", "thd_db", "-121.36", "-98.5"] in rows
    assert ["switch", "ron_kohm", "1.6109", "1.9"] in rows


def test_a_run_without_figures_is_listed_as_a_failure():
    header, rows, failures = table.table(table.read_runs(LOG), ["ss_hot_low", "ff_cold_high"])
    assert ["modulator dc=0", "run", "", "no figure"] in rows
    assert len(failures) == 1 and "Timestep too small" in failures[0]


def test_row_and_mismatch_lines_are_not_runs():
    runs = table.read_runs(LOG)
    assert [(bench, corner) for bench, corner, *_ in runs] == [
        ("switch", "ss_hot_low"), ("switch", "ff_cold_high"), ("modulator", "ff_cold_high")]


def test_a_log_without_runs_fails(tmp_path):
    log = tmp_path / "empty.log"
    log.write_text("Not a sign-off.\n")
    result = subprocess.run([sys.executable, str(ROOT / "crossings" / "table.py"),
                             "--out", str(tmp_path / "out.rst"), "--command", "x",
                             "--corners", "tt", str(log)], capture_output=True, text=True)
    assert result.returncode == 2
    assert "holds no run" in result.stderr
    assert not (tmp_path / "out.rst").exists()


def test_a_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "crossings" / "table.py"),
                             "--out", str(tmp_path / "out.rst"), "--command", "x",
                             "--corners", "tt", str(tmp_path / "absent.log")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
