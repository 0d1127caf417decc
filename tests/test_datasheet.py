# ---------------------------------------------------------------------------
# test_datasheet.py    Readers and judging of the datasheet generator
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError, Spec  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"

THD      = Spec("thd", "switch.thd_db", None, -76, "dB", "", False, 0)
SNDR     = Spec("sndr", "model.sndr_db", 70, None, "dB", "", False, 0)
WINDOW   = Spec("resonator_g", "resonator.g_milli", 1.43, 1.93, "", "", False, 0)
STRETCH  = Spec("sndr_stretch", "model.sndr_db", 74, None, "dB", "", True, 0)


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text, encoding="utf-8")
    return path


def values_of(tmp_path, lines):
    return datasheet.read_values(write(tmp_path, HEADER + "".join(line + "\n" for line in lines)))


# ---------------------------------------------------------------------------
# Reading values.csv
# ---------------------------------------------------------------------------

def test_reads_rows_points_and_samples(tmp_path):
    values = values_of(tmp_path, [
        "thd,tt,-124.3,dB,extracted",
        "mean_error,ff dc=0.5 rst_delay=20n,0.0078,,schematic",
        "thd_mismatch,tt sample 3,-114.8,dB,schematic",
    ])
    assert [value.row for value in values] == ["thd", "mean_error", "thd_mismatch"]
    assert values[1].corner == "ff" and values[1].unit == ""
    assert values[2].corner == "tt" and values[2].sample == 3
    assert values[0].sample is None


def test_rows_of_a_command_bench_without_corners_are_read(tmp_path):
    values = values_of(tmp_path, ["flow_violations,tt,0.0,,configured"])
    assert values[0].netlist == "configured" and values[0].value == 0.0


def test_rows_of_a_drawn_block_read_as_extracted(tmp_path):
    values = values_of(tmp_path, ["thd_extracted,ss,-121.2,dB,layout"])
    assert values[0].netlist == "extracted"


def test_missing_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\nthd,tt,-124.3,dB\n",
    HEADER + "thd,tt,-124.3,dB\n",
    HEADER + "thd,tt,low,dB,extracted\n",
    HEADER + "thd,tt,nan,dB,extracted\n",
    HEADER + "thd,tt,-124.3,dB,drawing\n",
    HEADER + "thd,,-124.3,dB,extracted\n",
    HEADER + "thd,tt sample,-124.3,dB,extracted\n",
    HEADER + "thd,tt,-124.3,dB,extracted\nthd,ss,-123.2,dB\n",
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(DatasheetError):
        datasheet.read_values(write(tmp_path, text))


# ---------------------------------------------------------------------------
# Worst value and status
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_max_row_takes_the_highest(tmp_path, order):
    lines = ["thd,tt,-124.3,dB,extracted", "thd,ss,-123.2,dB,extracted", "thd,ff,-112.9,dB,extracted"]
    result = datasheet.judge(THD, values_of(tmp_path, [lines[k] for k in order]))
    assert result.worst.corner == "ff" and result.worst.value == -112.9
    assert result.met is True and result.count == 3 and result.tag == "extracted"
    assert datasheet.status_text(result) == "met"


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_min_row_takes_the_lowest(tmp_path, order):
    lines = ["sndr,tt,71.2,dB,schematic", "sndr,ss,69.4,dB,schematic", "sndr,ff,70.6,dB,schematic"]
    values = values_of(tmp_path, [lines[k] for k in order])
    result = datasheet.judge(SNDR, values)
    assert result.worst.corner == "ss" and result.worst.value == 69.4
    assert result.met is False and result.tag == "model"
    assert datasheet.status_text(result) == "missed"
    assert datasheet.worst_model_corner(values) == "ss"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_window_row_takes_the_nearer_bound(tmp_path, order):
    lines = ["resonator_g,tt,1.45,,extracted", "resonator_g,ff,1.90,,extracted"]
    result = datasheet.judge(WINDOW, values_of(tmp_path, [lines[k] for k in order]))
    assert result.worst.corner == "tt" and result.met is True


def test_window_row_misses_above(tmp_path):
    lines = ["resonator_g,tt,1.68,,extracted", "resonator_g,ss,1.95,,extracted"]
    result = datasheet.judge(WINDOW, values_of(tmp_path, lines))
    assert result.worst.corner == "ss" and result.met is False


def test_one_missed_value_misses_the_row(tmp_path):
    lines = ["thd,tt,-124.3,dB,extracted", "thd,ss,-75.9,dB,extracted"]
    assert datasheet.judge(THD, values_of(tmp_path, lines)).met is False


def test_value_on_the_limit_is_met(tmp_path):
    assert datasheet.judge(THD, values_of(tmp_path, ["thd,tt,-76,dB,extracted"])).met is True


def test_stretch_and_absent_rows(tmp_path):
    values = values_of(tmp_path, ["sndr_stretch,tt,72.0,dB,schematic"])
    assert datasheet.status_text(datasheet.judge(STRETCH, values)) == "missed (stretch)"
    absent = datasheet.judge(THD, values)
    assert absent.worst is None and datasheet.status_text(absent) == "no figure"


def test_mixed_netlists_are_both_named(tmp_path):
    lines = ["thd,tt,-124.3,dB,extracted", "thd,ss,-123.2,dB,schematic"]
    assert datasheet.judge(THD, values_of(tmp_path, lines)).tag == "extracted and schematic"


def cells(tmp_path, folder, first_cell):
    path = tmp_path / "spec" / "switch" / folder
    path.mkdir(parents=True)
    (path / "cells.spice").write_text(f"* The cells of bench switch\n* {first_cell}\n.subckt x a\n.ends\n")


def test_tag_comes_from_the_cells_of_each_run(tmp_path):
    values = values_of(tmp_path, ["thd,tt,-124.3,dB,schematic", "thd_mismatch,tt sample 2,-114.8,dB,schematic"])
    cells(tmp_path, "tt", "levelgate_sampler, extracted by Magic")
    cells(tmp_path, "tt_sample_2", "levelgate_sampler")
    assert datasheet.judge(THD, values, tmp_path).tag == "extracted"
    mismatch = Spec("thd_mismatch", "switch.thd_db", None, -76, "dB", "", False, 10)
    assert datasheet.judge(mismatch, values, tmp_path).tag == "schematic"


def test_missing_cells_of_a_run_fail(tmp_path):
    values = values_of(tmp_path, ["thd,ss,-123.2,dB,schematic"])
    with pytest.raises(DatasheetError, match="cells.spice"):
        datasheet.judge(THD, values, tmp_path)


def test_point_folders():
    assert datasheet.point_folder("tt dc=0.5 rst_delay=20n") == "tt_dc_0.5_rst_delay_20n"
    assert datasheet.point_folder("tt sample 1") == "tt_sample_1"


def test_no_sndr_row_has_no_worst_corner(tmp_path):
    with pytest.raises(DatasheetError, match="sndr"):
        datasheet.worst_model_corner(values_of(tmp_path, ["thd,tt,-124.3,dB,extracted"]))


def test_limits_of_the_project_are_read():
    specs, corners = datasheet.read_config(ROOT / "signoff" / "levelgate.toml")
    names = [spec.name for spec in specs]
    assert {"thd", "thd_mismatch", "sndr", "model_agreement", "resonator_g"} <= set(names)
    assert [corner["name"] for corner in corners] == ["tt", "ss", "ff"]
    sndr = specs[names.index("sndr")]
    assert sndr.minimum == 70 and sndr.maximum is None and sndr.bench == "model"


# ---------------------------------------------------------------------------
# Mismatch points of the THD figure
# ---------------------------------------------------------------------------

def test_thd_points_order_samples_by_number(tmp_path):
    values = values_of(tmp_path, [
        "thd,tt,-124.3,dB,extracted",
        "thd_mismatch,tt sample 10,-114.8,dB,extracted",
        "thd_mismatch,tt sample 2,-123.4,dB,extracted",
    ])
    corners, samples = datasheet.thd_points(values)
    assert corners == [("tt", -124.3)]
    assert samples == [("s2", -123.4), ("s10", -114.8)]


def test_thd_points_keep_the_typical_samples(tmp_path):
    values = values_of(tmp_path, [
        "thd,tt,-124.3,dB,extracted",
        "thd_mismatch,tt sample 1,-120.0,dB,extracted",
        "thd_mismatch,ss sample 1,-90.0,dB,extracted",
    ])
    assert datasheet.thd_points(values)[1] == [("s1", -120.0)]


def test_thd_points_need_samples(tmp_path):
    with pytest.raises(DatasheetError, match="thd_mismatch"):
        datasheet.thd_points(values_of(tmp_path, ["thd,tt,-124.3,dB,extracted"]))


# ---------------------------------------------------------------------------
# switch_ron records and the pending list
# ---------------------------------------------------------------------------

def ron_text(levels=9):
    return "".join(f"{-0.3 + 0.075 * k:g} 1.7 1.7 {0.2 * (k + 1):g}\n" for k in range(levels))


def test_ron_record_is_read(tmp_path):
    table = datasheet.read_ron(write(tmp_path, ron_text(), "switch_ron.txt"))
    assert table.shape == (9, 4)
    assert table[0, 0] == pytest.approx(-0.3) and table[8, 3] == pytest.approx(1.8)


@pytest.mark.parametrize("text", [ron_text(8), ron_text() + "0.4 1.7 1.7\n",
                                  ron_text().replace("1.7 1.7", "1.7 -1.7", 1),
                                  "switch_ron: 2 levels missed\n"])
def test_garbled_ron_record_fails(tmp_path, text):
    with pytest.raises(DatasheetError):
        datasheet.read_ron(write(tmp_path, text, "switch_ron.txt"))


def test_missing_ron_record_fails(tmp_path):
    with pytest.raises(DatasheetError, match="switch_ron"):
        datasheet.read_ron(tmp_path / "switch_ron.txt")


def test_pending_lines_stand_as_written(tmp_path):
    path = write(tmp_path, "datasheet   make datasheet is not built yet\n\nflow  the flow, twice\n", "pending")
    assert datasheet.read_pending(path) == [("datasheet", "make datasheet is not built yet"),
                                            ("flow", "the flow, twice")]
    with pytest.raises(DatasheetError):
        datasheet.read_pending(write(tmp_path, "datasheet\n", "pending"))


# ---------------------------------------------------------------------------
# Whole generator
# ---------------------------------------------------------------------------

def test_generator_fails_without_values(tmp_path, capsys):
    status = datasheet.main(["--run", str(tmp_path / "none"), "--out", str(tmp_path / "doc")])
    assert status == 2
    assert "values.csv is missing" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()
