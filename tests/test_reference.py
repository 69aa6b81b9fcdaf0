import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "reference_servo.sp"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


@pytest.fixture(scope="module")
def servo(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("reference")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    done = subprocess.run([ngspice, "-b", str(DECK)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "Transient op" not in log, log
    values = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values, log


def test_free_servo_gives_one_microamp(servo):
    values, _ = servo
    assert values["free_ua"] == pytest.approx(1.0, abs=1e-6)
    assert 0.3 < values["free_gate"] < 1.0


def test_bounded_servo_shows_the_shortfall(servo):
    values, _ = servo
    assert values["bounded_gate"] == pytest.approx(0.3, abs=1e-5)
    assert values["bounded_ua"] < 0.5


def test_source_stepping_reaches_one_microamp(servo):
    values, log = servo
    assert "Source stepping completed" in log
    assert values["stepped_ua"] == pytest.approx(1.0, abs=1e-6)
    assert values["stepped_gate"] == pytest.approx(values["free_gate"], abs=1e-4)


def test_current_parameter_sets_the_servo(tmp_path):
    folder = tmp_path / "current"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    done = subprocess.run([shutil.which("ngspice"), "-b", str(DECK.with_name("reference_current.sp"))], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {match.group(1): float(match.group(2)) for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    assert values["default_ua"] == pytest.approx(1.0, abs=1e-6)
    assert values["half_ua"] == pytest.approx(0.5, abs=1e-6)
    assert values["double_ua"] == pytest.approx(2.0, abs=1e-6)
