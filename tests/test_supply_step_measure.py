import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure_cli import assert_failed, figures, run  # noqa: E402

EDGE = 1e-9
STEP_START = 2.5e-6
STEP_END = 3.5e-6  # the bench's 1 us ramp
STOP = 7.6e-6
HELD_HZ = 16e6
STEPS = np.array([0.3, 0.7, 1.9, 0.45, 1.1]) * 1e-9  # uneven filler steps, like a simulator's


# WAVEFORM BUILDERS

def clock_wave(segments, stop, top):
    # segments are (start, frequency); each pulse is high for half its period
    times, values = [0.0], [0.0]
    for number, (start, hertz) in enumerate(segments):
        end = segments[number + 1][0] if number + 1 < len(segments) else stop
        edge = start
        while edge + 1 / hertz < end:
            times += [edge, edge + EDGE, edge + 0.5 / hertz, edge + 0.5 / hertz + EDGE]
            values += [0.0, top, top, 0.0]
            edge += 1 / hertz
    return np.array(times), np.array(values)


def supply_wave(start, target, stop):
    return np.array([0.0, STEP_START, STEP_END, stop]), np.array([start, start, target, target])


def write_run(path, clock, supply, stop=STOP):
    filler = np.cumsum(np.resize(STEPS, int(stop / STEPS.mean()) + 10))
    grid = np.unique(np.round(np.concatenate(([0.0, stop], filler, clock[0], supply[0])) / 1e-15)) * 1e-15
    grid = grid[grid <= stop]
    columns = {"clk": np.interp(grid, *clock), "supply": np.interp(grid, *supply)}
    lines = [" " + "".join(f"{name:<23}" for name in ["time", *columns])]
    for row in zip(grid, *columns.values()):
        lines.append("".join(f" {value: .15e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def stepped_run(path, start, target, after_hz, switch=STEP_END + 1.5e-6, stop=STOP):
    # 16 MHz up to switch, after_hz from there on
    clock = clock_wave([(20e-9, HELD_HZ), (switch, after_hz)], stop, target)
    return write_run(path, clock, supply_wave(start, target, stop), stop)


def held_run(path, level, hertz=HELD_HZ, stop=STOP):
    clock = clock_wave([(23e-9, hertz)], stop, level)
    return write_run(path, clock, supply_wave(level, level, stop), stop)


# KNOWN ANSWERS

@pytest.mark.parametrize("start, target, after_hz, expected", [
    (1.8, 1.98, 16.32e6, 2.0),
    (1.98, 1.62, 15.84e6, -1.0),
    (1.62, 1.98, 16.08e6, 0.5),
])
def test_error_is_signed(tmp_path, start, target, after_hz, expected):
    result = measure.measure_supply_step(stepped_run(tmp_path / "stepped.txt", start, target, after_hz),
                                         held_run(tmp_path / "held.txt", target))
    assert result["freq_stepped_mhz"] == pytest.approx(after_hz / 1e6, rel=1e-6)
    assert result["freq_held_mhz"] == pytest.approx(16.0, rel=1e-6)
    assert result["error_pct"] == pytest.approx(expected, abs=1e-4)
    assert result["supply_from_v"] == pytest.approx(start, abs=1e-12)
    assert result["supply_to_v"] == pytest.approx(target, abs=1e-12)


def test_held_run_faster(tmp_path):
    result = measure.measure_supply_step(stepped_run(tmp_path / "stepped.txt", 1.8, 1.98, HELD_HZ),
                                         held_run(tmp_path / "held.txt", 1.98, hertz=16.4e6))
    assert result["error_pct"] == pytest.approx(100 * (16 / 16.4 - 1), rel=1e-5)


def test_window_follows_the_end_of_the_step(tmp_path):
    # The stepped clock changes 1.5 us after the step ends, so a window timed from the
    # step's start would take in both frequencies.
    stepped = stepped_run(tmp_path / "stepped.txt", 1.8, 1.98, 16.32e6)
    held = held_run(tmp_path / "held.txt", 1.98)
    values = figures(run("supply_step", stepped, held))
    assert list(values) == ["freq_stepped_mhz", "freq_held_mhz", "error_pct", "supply_from_v", "supply_to_v"]
    assert values["error_pct"] == pytest.approx(2.0, abs=1e-4)
    early = figures(run("supply_step", stepped, held, "--from", "0.2e-6", "--to", "1.4e-6"))
    assert early["error_pct"] == pytest.approx(0.0, abs=1e-4)


# FAILURES

def test_missing_file_fails(tmp_path):
    held = held_run(tmp_path / "held.txt", 1.98)
    assert_failed(run("supply_step", tmp_path / "absent.txt", held))
    with pytest.raises(measure.MeasureError):
        measure.measure_supply_step(tmp_path / "absent.txt", held)


def test_garbled_file_fails(tmp_path):
    stepped = stepped_run(tmp_path / "stepped.txt", 1.8, 1.98, 16.32e6)
    garbled = CASES / "supply_step_garbled.txt"
    assert_failed(run("supply_step", stepped, garbled))
    assert_failed(run("supply_step", garbled, stepped))


def test_missing_supply_column_fails(tmp_path):
    lines = held_run(tmp_path / "full.txt", 1.98).read_text().splitlines()
    path = tmp_path / "held.txt"
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    assert_failed(run("supply_step", stepped_run(tmp_path / "stepped.txt", 1.8, 1.98, 16.32e6), path))


def test_no_step_fails(tmp_path):
    stepped = stepped_run(tmp_path / "stepped.txt", 1.98, 1.98, 16.32e6)
    assert_failed(run("supply_step", stepped, held_run(tmp_path / "held.txt", 1.98)))


def test_held_at_another_supply_fails(tmp_path):
    stepped = stepped_run(tmp_path / "stepped.txt", 1.8, 1.98, 16.32e6)
    assert_failed(run("supply_step", stepped, held_run(tmp_path / "held.txt", 1.8)))


def test_run_ending_inside_the_window_fails(tmp_path):
    stepped = stepped_run(tmp_path / "stepped.txt", 1.8, 1.98, 16.32e6, stop=6.5e-6)
    assert_failed(run("supply_step", stepped, held_run(tmp_path / "held.txt", 1.98)))


def test_clock_stopped_after_the_step_fails(tmp_path):
    clock = clock_wave([(20e-9, HELD_HZ)], STEP_END + 1e-6, 1.98)
    stepped = write_run(tmp_path / "stepped.txt", clock, supply_wave(1.8, 1.98, STOP))
    assert_failed(run("supply_step", stepped, held_run(tmp_path / "held.txt", 1.98)))


def test_empty_window_fails(tmp_path):
    stepped = stepped_run(tmp_path / "stepped.txt", 1.8, 1.98, 16.32e6)
    assert_failed(run("supply_step", stepped, held_run(tmp_path / "held.txt", 1.98), "--from", "3e-6", "--to", "2e-6"))
