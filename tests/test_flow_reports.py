import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "run_flow.py"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow as flow  # noqa: E402


# SLACK

def test_worst_slack():
    assert flow.read_worst_slack((CASES / "flow_worst.rpt").read_text()) == {"max": 11.9275, "min": 0.1948}


def test_worst_slack_goes_by_its_name_not_its_line():
    text = "worst slack min -0.0312\nworst slack max 3.5\n"
    assert flow.read_worst_slack(text) == {"max": 3.5, "min": -0.0312}


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 11.9275\n",
    "worst slack min 0.1948\n",
    "worst slack max 11.9275\nworst slack min 0.1948\nworst slack min 0.2\n",
    "worst slack max INF\nworst slack min 0.1948\n",
    "worst slack max 1e+30\nworst slack min 0.1948\n",
    "worst slack max 11.92.75\nworst slack min 0.1948\n",
    "worst slack max 11.9275 ns\nworst slack min 0.1948\n",
])
def test_broken_slack_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_worst_slack(text)


def test_sta_warning_fails():
    flow.read_sta_log("OpenROAD 26Q2\n[INFO ODB-0227] LEF file\n", "")
    with pytest.raises(flow.FlowError, match="STA warns"):
        flow.read_sta_log("[WARNING STA-0366] port 'tck' not found.\n", "")
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.read_sta_log("", "Warning: There are 2 unconstrained endpoints.\n")


# ROUTING DRC

def test_route_log_gives_the_last_count():
    assert flow.read_route_log((CASES / "flow_route.log").read_text()) == 3


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.read_route_log("[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_drc_report():
    assert flow.read_drc_report((CASES / "flow_drc.rpt").read_text()) == 3
    assert flow.read_drc_report("") == 0


@pytest.mark.parametrize("text", [
    "\tsrcs: net:_005_ net:_006_\n",
    "violation type: Short\nbbox = (1.0, 2.0) - (3.0, 4.0) on Layer met1\n",
    "Short at (1.0, 2.0)\n",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_drc_report(text)


# ANTENNAS

def test_antennas():
    assert flow.read_antennas((CASES / "flow_antenna.log").read_text()) == 2
    clean = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    assert flow.read_antennas(clean) == 0


@pytest.mark.parametrize("text", [
    "",
    "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO ANT-0001] Found 0 pin violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n",
    "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 1 pin violations.\n"
    "[INFO ANT-0002] Found 0 net violations.\n",
])
def test_broken_antenna_log_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_antennas(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="slack report"):
        flow.read(tmp_path / "worst.rpt", "slack report")


# SCRIPT

def test_missing_kit_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True,
                            timeout=60, env=env)
    assert result.returncode == 1
    assert "=" not in result.stdout
    assert "PDK_ROOT" in result.stderr


def test_missing_tool_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True,
                            timeout=60, env=env)
    assert result.returncode == 1
    assert "is missing" in result.stderr
