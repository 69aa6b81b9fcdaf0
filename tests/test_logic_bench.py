import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "logic.py"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def passing_log():
    return (CASES / "logic_main.log").read_text()


def rewritten(old, new):
    text = passing_log()
    assert old in text
    return text.replace(old, new)


# LOG READER

def test_passing_log():
    assert logic.read_log(passing_log()) == (92, 0)


def test_failing_log():
    assert logic.read_log((CASES / "logic_failed.log").read_text()) == (92, 3)


@pytest.mark.parametrize("old, new", [
    ("bench finished\n", ""),
    ("failures = 0\n", ""),
    ("failures = 0\n", "failures = none\n"),
    ("failures = 0\n", "failures = -1\n"),
    ("failures = 0\n", "failures = 0\nfailures = 0\n"),
    ("failures = 0\n", "failures = 2\n"),
    ("92 checks, 0 failed\n", ""),
    ("92 checks, 0 failed\n", "0 checks, 0 failed\n"),
    ("92 checks, 0 failed\n", "92 checks, 0 failed\n92 checks, 0 failed\n"),
    ("bench finished\n", "FAILED watchdog at 50000000000\nbench finished\n"),
])
def test_broken_log_fails(old, new):
    with pytest.raises(logic.LogicError):
        logic.read_log(rewritten(old, new))


def test_empty_log_fails():
    with pytest.raises(logic.LogicError):
        logic.read_log("")


# SIMULATION

@pytest.mark.parametrize("bench, reason", [
    ("logic_unfinished_tb.sv", "did not finish"),
    ("logic_fatal_tb.sv", "vvp on .* exited with 1"),
    ("logic_broken_tb.sv", "iverilog on .* exited"),
])
def test_bench_that_cannot_finish_fails(bench, reason, tmp_path):
    with pytest.raises(logic.LogicError, match=reason):
        logic.simulate("case", str(CASES / bench), tmp_path)


def test_missing_simulator_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True,
                            timeout=60, env={"PATH": str(tmp_path)})
    assert result.returncode == 1
    assert "failures" not in result.stdout
    assert "iverilog is missing" in result.stderr
