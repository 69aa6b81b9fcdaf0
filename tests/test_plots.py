import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "plots.py"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

SUPPLY = 1.8
EDGE = 1e-9
ENABLE = 0.5e-6
SLOW_HZ, FAST_HZ = 8e6, 16e6
SWITCH = 2e-6  # after en


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=120)


def assert_failed(result, words, output):
    assert result.returncode == 1
    assert result.stderr.startswith("plots: ")
    assert words in result.stderr
    assert not Path(output).exists()


def assert_png(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
    assert (width, height) == (600, 400)
    assert path.stat().st_size < 60_000


# COLD ENABLE WAVEFORM

def cold_file(path):
    # clk runs slow from the rise of en and fast after SWITCH; en crosses mid-level at ENABLE
    starts = list(ENABLE + 0.3e-6 + np.arange(0, SWITCH - 0.3e-6, 1 / SLOW_HZ))
    starts += list(starts[-1] + 1 / SLOW_HZ + np.arange(0, 4e-6, 1 / FAST_HZ))
    times, clock = [0.0], [0.0]
    for start in starts:
        width = 0.5 / (SLOW_HZ if start < ENABLE + SWITCH else FAST_HZ)
        times += [start - EDGE / 2, start + EDGE / 2, start + width - EDGE / 2, start + width + EDGE / 2]
        clock += [0.0, SUPPLY, SUPPLY, 0.0]
    stop = times[-1] + 20e-9
    points = np.concatenate((times, [ENABLE - EDGE / 2, ENABLE + EDGE / 2, stop], np.arange(0, stop, 3.7e-9)))
    grid = np.unique(np.round(points / 1e-14)) * 1e-14
    enable = np.interp(grid, [0, ENABLE - EDGE / 2, ENABLE + EDGE / 2, stop], [0, 0, SUPPLY, SUPPLY])
    lines = [" time  clk  supply  en"]
    for row in zip(grid, np.interp(grid, times, clock), np.full_like(grid, SUPPLY), enable):
        lines.append("".join(f" {value: .15e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_startup_frequency_follows_clk_edges(tmp_path):
    middles, frequency = plots.startup_frequency(cold_file(tmp_path / "cold.txt"))
    slow = middles < SWITCH
    assert frequency[slow] == pytest.approx(SLOW_HZ, rel=1e-6)
    assert frequency[middles > SWITCH + 1 / SLOW_HZ] == pytest.approx(FAST_HZ, rel=1e-6)
    assert middles[0] == pytest.approx(0.3e-6 + 0.5 / SLOW_HZ, abs=1e-12)


def test_startup_plot(tmp_path):
    output = tmp_path / "startup.png"
    result = run("startup", output, cold_file(tmp_path / "cold.txt"))
    assert result.returncode == 0, result.stderr
    assert_png(output)


def test_startup_garbled_fails(tmp_path):
    path = cold_file(tmp_path / "cold.txt")
    lines = path.read_text().splitlines()
    lines[7] = " 1e-9  high  1.8  0"
    path.write_text("\n".join(lines) + "\n")
    output = tmp_path / "startup.png"
    assert_failed(run("startup", output, path), "line 8: non-numeric field", output)


def test_startup_missing_fails(tmp_path):
    output = tmp_path / "startup.png"
    assert_failed(run("startup", output, tmp_path / "cold.txt"), "cannot read", output)


def test_startup_without_enable_fails(tmp_path):
    path = cold_file(tmp_path / "cold.txt")
    lines = path.read_text().splitlines()
    lines[1:] = [" ".join(line.split()[:3] + ["0"]) for line in lines[1:]]
    path.write_text("\n".join(lines) + "\n")
    output = tmp_path / "startup.png"
    assert_failed(run("startup", output, path), "en rises 0 times", output)


# NOISE SPECTRA

def test_noise_plot(tmp_path):
    output = tmp_path / "noise.png"
    result = run("noise", output, CASES / "phase_noise_white")
    assert result.returncode == 0, result.stderr
    assert_png(output)


def test_noise_garbled_fails(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(CASES / "phase_noise_white", folder)
    path = folder / "noise_n_filtered.txt"
    lines = path.read_text().splitlines()
    lines[3] = " 1e3"
    path.write_text("\n".join(lines) + "\n")
    output = tmp_path / "noise.png"
    assert_failed(run("noise", output, folder), "line 4 has 1 fields", output)


def test_noise_missing_fails(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(CASES / "phase_noise_white", folder)
    (folder / "noise_p_bypassed.txt").unlink()
    output = tmp_path / "noise.png"
    assert_failed(run("noise", output, folder), "noise_p_bypassed.txt: cannot read", output)


# MODEL AGAINST TRANSISTORS

def test_model_sweeps_split_by_supply_and_bias():
    points = plots.read_model_points([CASES / "model_points.csv"])
    supply, bias, supply_sweep = plots.sweeps(points, "ss_cold")
    assert supply == pytest.approx(1.62)
    assert [point["iref_ua"] for point in bias] == [0.5, 0.7, 1, 1.4, 2]
    assert [point["vdd"] for point in supply_sweep] == [1.62, 1.72]
    supply, bias, supply_sweep = plots.sweeps(points, "tt")
    assert [point["vdd"] for point in supply_sweep] == [1.7, 1.8, 1.9]


def test_model_plot(tmp_path):
    output = tmp_path / "model.png"
    result = run("model", output, CASES / "model_points.csv")
    assert result.returncode == 0, result.stderr
    assert_png(output)


def rewrite_csv(tmp_path, change):
    lines = (CASES / "model_points.csv").read_text().splitlines()
    path = tmp_path / "model_points.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, words", [
    (lambda lines: [lines[0].replace("model_mhz", "fit_mhz")] + lines[1:], "columns must be"),
    (lambda lines: lines[:3] + [lines[3].replace("fit", "guess")] + lines[4:], "line 4: role 'guess'"),
    (lambda lines: lines[:2] + [lines[2].replace("16.195", "fast")] + lines[3:], "line 3: freq_mhz 'fast'"),
    (lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0]] + lines[3:], "line 3 has the wrong number"),
    (lambda lines: lines[:2] + [lines[2].replace("16.195", "-16.195")] + lines[3:], "not positive"),
    (lambda lines: [line for line in lines if not line.startswith("ff_hot")], "no model points at ff_hot"),
    (lambda lines: lines[:1], "no points"),
])
def test_model_garbled_fails(tmp_path, change, words):
    output = tmp_path / "model.png"
    assert_failed(run("model", output, rewrite_csv(tmp_path, change)), words, output)


def test_model_missing_fails(tmp_path):
    output = tmp_path / "model.png"
    assert_failed(run("model", output, tmp_path / "model_points.csv"), "cannot read", output)
