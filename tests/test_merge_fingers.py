# ---------------------------------------------------------------------------
# test_merge_fingers.py    Finger merging of an extracted netlist
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

HEAD = [".subckt cell a b g vss\n"]
TAIL = ["C0 a vss 1.5f\n", ".ends cell\n"]


def finger(name, drain, source, gate="g", width="0.3u"):
    return (f"{name} {drain} {gate} {source} vss sg13_lv_nmos ad=57f pd=0.68u as=57f "
            f"ps=0.68u w={width} l=0.3u pre_layout=0\n")


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_fingers_with_swapped_channel_nets_become_one_device():
    lines = HEAD + [finger("X0", "a", "b"), finger("X1", "b", "a"), finger("X2", "a", "b")] + TAIL
    merged, before, after = merge_fingers.merge(lines)
    assert (before, after) == (3, 1)
    words = devices(merged)[0].split()
    assert words[:6] == ["X0", "a", "g", "b", "vss", "sg13_lv_nmos"]
    assert "w=9e-07" in words and "ng=3" in words
    assert "ad=1.71e-13" in words and "ps=2.04e-06" in words


def test_other_gates_and_widths_stay_apart():
    lines = HEAD + [finger("X0", "a", "b"), finger("X1", "a", "b", gate="a"),
                    finger("X2", "a", "b", width="0.6u")] + TAIL
    merged, before, after = merge_fingers.merge(lines)
    assert (before, after) == (3, 3)
    assert not any("ng=" in line for line in merged)


def test_capacitors_and_other_lines_are_kept_in_place():
    lines = HEAD + [finger("X0", "a", "b"), finger("X1", "b", "a")] + TAIL
    merged, _, _ = merge_fingers.merge(lines)
    assert merged[0] == HEAD[0]
    assert merged[-2:] == TAIL


def test_a_device_without_width_is_refused():
    line = "X0 a g b vss sg13_lv_nmos l=0.3u\n"
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + [line] + TAIL)


def test_a_garbled_value_is_refused():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + [finger("X0", "a", "b", width="wide")] + TAIL)


def test_cli_refuses_a_netlist_without_devices(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text("".join(HEAD + TAIL))
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                             str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert "no MOS device" in result.stderr
