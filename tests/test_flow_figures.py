# ---------------------------------------------------------------------------
# test_flow_figures.py    Slack and violation readers of the flow
# ---------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
from figures import FigureError  # noqa: E402

ROUTE = {"detailedroute__route__wirelength": 1520,
         "detailedroute__route__drc_errors": 3,
         "detailedroute__antenna__violating__nets": 0}


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
def test_slack_known_answer():
    slack = figures.read_slack("setup 199.34820\n\nhold -0.0125\n")
    assert slack == {"setup": 199.3482, "hold": -0.0125}


@pytest.mark.parametrize("text", [
    "setup 1e+30\nhold 0.2\n",
    "setup 199.3\nhold -1e30\n",
    "setup inf\nhold 0.2\n",
    "setup nan\nhold 0.2\n",
])
def test_slack_unconstrained_fails(text):
    with pytest.raises(FigureError):
        figures.read_slack(text)


@pytest.mark.parametrize("text", [
    "",
    "setup 199.3\n",
    "setup 199.3\nhold 0.2\nhold 0.3\n",
    "setup 199.3\nhold 0.2 ns\n",
    "setup 199.3\nhold abc\n",
    "Error: no clocks\nsetup 199.3\nhold 0.2\n",
])
def test_slack_garbled_fails(text):
    with pytest.raises(FigureError):
        figures.read_slack(text)


# ---------------------------------------------------------------------------
# Violations
# ---------------------------------------------------------------------------
def test_violations_known_answer():
    assert figures.read_violations(json.dumps(ROUTE)) == 3


def test_violations_count_antenna_nets():
    route = dict(ROUTE, **{"detailedroute__antenna__violating__nets": 2})
    assert figures.read_violations(json.dumps(route)) == 5


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": 0",
    json.dumps({"detailedroute__route__wirelength": 1520}),
    json.dumps({"detailedroute__route__drc_errors": 0}),
    json.dumps({"detailedroute__route__drc_errors": 0,
                "detailedroute__antenna__violating__nets": -2}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": 2.5}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": None}),
    json.dumps([0]),
])
def test_violations_garbled_fails(text):
    with pytest.raises(FigureError):
        figures.read_violations(text)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def run(tmp_path, slow, fast, route):
    (tmp_path / "slow.txt").write_text(slow)
    (tmp_path / "fast.txt").write_text(fast)
    (tmp_path / "route.json").write_text(route)
    return subprocess.run(
        [sys.executable, str(ROOT / "flow" / "figures.py"),
         "--route", str(tmp_path / "route.json"),
         "--corner", "slow", str(tmp_path / "slow.txt"),
         "--corner", "fast", str(tmp_path / "fast.txt")],
        capture_output=True, text=True)


def test_command_prints_each_corner(tmp_path):
    result = run(tmp_path, "setup 199.34821\nhold 0.29204\n",
                 "setup 199.7385\nhold 0.1235\n", json.dumps(ROUTE))
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "slow corner",
        "setup_slack_ns = 199.3482",
        "hold_slack_ns = 0.2920",
        "fast corner",
        "setup_slack_ns = 199.7385",
        "hold_slack_ns = 0.1235",
        "violations = 3",
    ]


def test_command_fails_without_figures(tmp_path):
    result = run(tmp_path, "setup 199.3\nhold 0.2\n", "setup 1e30\nhold 1e30\n",
                 json.dumps(ROUTE))
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "no path was constrained" in result.stderr
