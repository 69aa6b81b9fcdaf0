import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure_cli import assert_failed, figures, run  # noqa: E402

SUPPLY = 1.8
PERIOD = 1 / 16e6
EDGE = 1e-9
STEPS = np.array([0.3, 0.7, 1.9, 0.45, 1.1]) * 1e-9  # uneven filler steps, like a simulator's


# WAVEFORM BUILDERS

def pulse_starts(first, stop, period):
    count = int((stop - first) // period)
    return first + period * np.arange(count)


def pulses(starts, widths, low=0.0, high=SUPPLY, dip=None):
    # Widths are taken at mid-level. A dip is a 4 ns notch down to that level in the
    # middle of every high phase.
    times, values = [], []
    for start, width in zip(starts, np.broadcast_to(widths, len(starts))):
        times += [start, start + EDGE]
        values += [low, high]
        if dip is not None:
            middle = start + EDGE / 2 + width / 2
            times += [middle - 2e-9, middle, middle + 2e-9]
            values += [high, dip, high]
        times += [start + width, start + width + EDGE]
        values += [high, low]
    return np.array(times), np.array(values)


def time_grid(first, stop, *waves):
    filler = first + np.cumsum(np.resize(STEPS, int((stop - first) / STEPS.mean()) + 10))
    points = [[first, stop], filler[filler < stop]] + [wave[0] for wave in waves]
    grid = np.unique(np.round(np.concatenate(points) / 1e-15)) * 1e-15
    return grid[(grid >= first) & (grid <= stop)]


def sample(grid, wave):
    return np.interp(grid, *wave)


def write_wrdata(path, time, **columns):
    names = ["time", *columns]
    lines = [" " + "".join(f"{name:<23}" for name in names)]
    for row in zip(time, *columns.values()):
        lines.append("".join(f" {value: .15e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def clock_file(path, stop=10e-6, clock=None, divided=None, idd=5e-6, iref=1e-6, idd_buffer=None):
    if clock is None:
        clock = pulses(pulse_starts(20e-9, stop, PERIOD), PERIOD / 2)
    if divided is None:
        divided = pulses(pulse_starts(23e-9, stop, 2 * PERIOD), PERIOD)
    waves = [clock, divided] + [wave for wave in (idd, iref, idd_buffer) if isinstance(wave, tuple)]
    time = time_grid(0.0, stop, *waves)

    def column(value):
        return sample(time, value) if isinstance(value, tuple) else np.full_like(time, value)

    columns = {"idd": column(idd)}
    if idd_buffer is not None:
        columns["idd_buffer"] = column(idd_buffer)
    return write_wrdata(path, time, clk=sample(time, clock), divided=sample(time, divided),
                        supply=np.full_like(time, SUPPLY), **columns, iref=column(iref))


def clock_with_switch(first, switch, stop, slow_hz, fast_hz):
    starts = list(pulse_starts(first, switch, 1 / slow_hz))
    starts += list(pulse_starts(starts[-1] + 1 / slow_hz, stop, 1 / fast_hz))
    widths = [0.5 / slow_hz if start < switch else 0.5 / fast_hz for start in starts]
    return pulses(np.array(starts), np.array(widths))


ENABLE_START = 1.3e-6
ENABLE = ENABLE_START + EDGE / 2  # mid-level crossing of en
REFERENCE_START = 0.5e-6


def cold_file(path, cold_hz, stop=14.5e-6):
    clock = clock_with_switch(0.2e-6, ENABLE + 9e-6, stop, 10e6, cold_hz)
    enable = pulses(np.array([ENABLE_START]), 1.0)
    time = time_grid(0.0, stop, clock, enable)
    return write_wrdata(path, time, clk=sample(time, clock), supply=np.full_like(time, SUPPLY),
                        en=sample(time, enable))


def reference_file(path, stop=13.5e-6):
    clock = clock_with_switch(REFERENCE_START + 10e-9, REFERENCE_START + 9.8e-6, stop, 12e6, 16e6)
    time = time_grid(REFERENCE_START, stop, clock)
    return write_wrdata(path, time, clk=sample(time, clock), supply=np.full_like(time, SUPPLY))


# CROSSINGS AND FREQUENCY

def test_crossings_fall_on_rising_edges():
    starts = pulse_starts(20e-9, 2e-6, PERIOD)
    clock = pulses(starts, PERIOD / 4)
    time = time_grid(0.0, 2e-6, clock)
    crossings = measure.rising_crossings(time, sample(time, clock), SUPPLY)
    assert crossings == pytest.approx(starts + EDGE / 2, rel=0, abs=1e-15)


def test_clock_frequency(tmp_path):
    result = measure.measure_clock(clock_file(tmp_path / "clock.txt"))
    assert result["freq_mhz"] == pytest.approx(16.0, rel=1e-6)
    assert result["clk_cycles"] == len(pulse_starts(20e-9, 10e-6, PERIOD)) - 1


def test_clock_command_line(tmp_path):
    result = run("clock", clock_file(tmp_path / "clock.txt"))
    assert result.stderr == ""
    values = figures(result)
    assert list(values) == ["freq_mhz", "power_uw", "divide_ratio", "clk_cycles", "duty_pct", "low_pct"]
    assert values["freq_mhz"] == pytest.approx(16.0, rel=1e-6)
    assert values["power_uw"] == pytest.approx(10.8, rel=1e-6)
    assert values["divide_ratio"] == pytest.approx(2.0, rel=1e-6)
    assert values["clk_cycles"] == len(pulse_starts(20e-9, 10e-6, PERIOD)) - 1


def test_glitch_inside_high_band_is_ignored(tmp_path):
    clock = pulses(pulse_starts(20e-9, 10e-6, PERIOD), PERIOD / 2, dip=0.4 * SUPPLY)
    result = measure.measure_clock(clock_file(tmp_path / "clock.txt", clock=clock))
    assert result["freq_mhz"] == pytest.approx(16.0, rel=1e-6)
    assert result["clk_cycles"] == len(pulse_starts(20e-9, 10e-6, PERIOD)) - 1


def test_glitch_below_low_band_counts(tmp_path):
    clock = pulses(pulse_starts(20e-9, 10e-6, PERIOD), PERIOD / 2, dip=0.25 * SUPPLY)
    result = measure.measure_clock(clock_file(tmp_path / "clock.txt", clock=clock))
    assert result["clk_cycles"] == 2 * len(pulse_starts(20e-9, 10e-6, PERIOD)) - 1


# DUTY AND LOW PHASE

@pytest.mark.parametrize("share", [0.3, 0.7])
def test_duty_and_low_phase(tmp_path, share):
    clock = pulses(pulse_starts(20e-9, 10e-6, PERIOD), share * PERIOD)
    values = figures(run("clock", clock_file(tmp_path / "clock.txt", clock=clock)))
    assert values["duty_pct"] == pytest.approx(100 * share, abs=1e-4)
    assert values["low_pct"] == pytest.approx(100 * (1 - share), abs=1e-4)


@pytest.mark.parametrize("widths", [(20e-9, 40e-9), (40e-9, 20e-9)])
def test_narrowest_low_phase_in_either_order(tmp_path, widths):
    # Pulses of two widths in turn leave low phases of 42.5 and 22.5 ns in turn.
    starts = pulse_starts(20e-9, 10e-6, PERIOD)
    clock = pulses(starts, np.resize(widths, len(starts)))
    result = measure.measure_clock(clock_file(tmp_path / "clock.txt", clock=clock))
    cycles = result["clk_cycles"]
    high = np.resize(widths, cycles).sum()
    assert result["duty_pct"] == pytest.approx(100 * high / (cycles * PERIOD), rel=1e-6)
    assert result["low_pct"] == pytest.approx(100 * (PERIOD - 40e-9) / PERIOD, abs=1e-4)


def test_duty_counts_whole_cycles(tmp_path):
    # The file opens in a high phase and ends in one, and neither may count.
    stop = 10e-6 + PERIOD / 8
    clock = pulses(pulse_starts(-10e-9, stop, PERIOD), PERIOD / 4)
    result = measure.measure_clock(clock_file(tmp_path / "clock.txt", stop=stop, clock=clock))
    assert result["duty_pct"] == pytest.approx(25.0, abs=1e-4)
    assert result["low_pct"] == pytest.approx(75.0, abs=1e-4)


def test_dip_through_mid_level_is_a_low_phase(tmp_path):
    clock = pulses(pulse_starts(20e-9, 10e-6, PERIOD), PERIOD / 2, dip=0.4 * SUPPLY)
    result = measure.measure_clock(clock_file(tmp_path / "clock.txt", clock=clock))
    assert result["low_pct"] < 100 * 4e-9 / PERIOD
    assert result["duty_pct"] < 50


# POWER

def test_average_interpolates_window_ends():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    values = np.array([0.0, 0.0, 10.0, 10.0])
    assert measure.time_average(time, values, 1.5, 3.0) == pytest.approx(13.75 / 1.5, rel=1e-12)


def test_power_constant_currents(tmp_path):
    result = measure.measure_clock(clock_file(tmp_path / "clock.txt", idd=5e-6, iref=1e-6))
    assert result["power_uw"] == pytest.approx(1.8 * 6.0, rel=1e-9)


def test_power_square_current_over_whole_cycles(tmp_path):
    # Current pulses sit only inside the measured clock cycles, so averaging over the
    # whole file instead of whole cycles would read low.
    starts = pulse_starts(20e-9, 10e-6, PERIOD)
    idd = pulses(starts[:-1] + 7e-9, PERIOD / 4, low=2e-6, high=10e-6)
    result = measure.measure_clock(clock_file(tmp_path / "clock.txt", idd=idd, iref=1e-6))
    assert result["power_uw"] == pytest.approx(1.8 * (2.0 + 8.0 / 4 + 1.0), rel=1e-9)


@pytest.mark.parametrize("core, buffer", [(5e-6, 0.6e-6), (0.6e-6, 5e-6)])
def test_buffer_current(tmp_path, core, buffer):
    path = clock_file(tmp_path / "clock.txt", idd=core, iref=1e-6, idd_buffer=buffer)
    result = measure.measure_clock(path, buffer=True)
    assert result["buffer_ua"] == pytest.approx(buffer * 1e6, rel=1e-9)
    assert result["power_uw"] == pytest.approx(1.8 * (core + buffer + 1e-6) * 1e6, rel=1e-9)
    values = figures(run("clock", "--buffer", path))
    assert values["buffer_ua"] == pytest.approx(buffer * 1e6, rel=1e-9)


def test_buffer_current_over_whole_cycles(tmp_path):
    starts = pulse_starts(20e-9, 10e-6, PERIOD)
    buffer = pulses(starts[:-1] + 7e-9, PERIOD / 4, low=0.2e-6, high=4.2e-6)
    result = measure.measure_clock(clock_file(tmp_path / "clock.txt", idd_buffer=buffer), buffer=True)
    assert result["buffer_ua"] == pytest.approx(0.2 + 4.0 / 4, rel=1e-9)


def test_buffer_column_missing_fails(tmp_path):
    path = clock_file(tmp_path / "clock.txt")
    with pytest.raises(measure.MeasureError):
        measure.measure_clock(path, buffer=True)
    assert_failed(run("clock", "--buffer", path))


# DIVIDE RATIO

@pytest.mark.parametrize("ratio", [2, 3])
def test_divide_ratio(tmp_path, ratio):
    divided = pulses(pulse_starts(23e-9, 10e-6, ratio * PERIOD), ratio * PERIOD / 2)
    result = measure.measure_clock(clock_file(tmp_path / "clock.txt", divided=divided))
    assert result["divide_ratio"] == pytest.approx(ratio, rel=1e-9)


# START-UP

@pytest.mark.parametrize("cold_hz", [16e6 * 1.01, 16e6 * 0.99])
def test_startup_error(tmp_path, cold_hz):
    result = measure.measure_startup(cold_file(tmp_path / "cold.txt", cold_hz),
                                     reference_file(tmp_path / "reference.txt"))
    assert result["freq_cold_mhz"] == pytest.approx(cold_hz / 1e6, rel=1e-6)
    assert result["freq_reference_mhz"] == pytest.approx(16.0, rel=1e-6)
    assert result["error_pct"] == pytest.approx(1.0, abs=1e-5)


def test_startup_window_options(tmp_path):
    # Both files run their slow clock from 2 to 8 us after their origins.
    result = run("startup", cold_file(tmp_path / "cold.txt", 16e6), reference_file(tmp_path / "reference.txt"),
                 "--from", "2e-6", "--to", "8e-6")
    values = figures(result)
    assert list(values) == ["freq_cold_mhz", "freq_reference_mhz", "error_pct"]
    assert values["freq_cold_mhz"] == pytest.approx(10.0, rel=1e-6)
    assert values["freq_reference_mhz"] == pytest.approx(12.0, rel=1e-6)
    assert values["error_pct"] == pytest.approx(100 * (1 - 10 / 12), rel=1e-6)


def test_startup_reference_window(tmp_path):
    # The reference runs its 12 MHz clock up to 9.8 us after its start and 16 MHz after it.
    result = run("startup", cold_file(tmp_path / "cold.txt", 16e6), reference_file(tmp_path / "reference.txt"),
                 "--reference-from", "2e-6", "--reference-to", "8e-6")
    values = figures(result)
    assert values["freq_cold_mhz"] == pytest.approx(16.0, rel=1e-6)
    assert values["freq_reference_mhz"] == pytest.approx(12.0, rel=1e-6)
    assert values["error_pct"] == pytest.approx(100 * (16 / 12 - 1), rel=1e-6)


def test_startup_reversed_reference_window_fails(tmp_path):
    assert_failed(run("startup", cold_file(tmp_path / "cold.txt", 16e6), reference_file(tmp_path / "reference.txt"),
                      "--reference-from", "8e-6", "--reference-to", "2e-6"))


def test_startup_without_enable_fails(tmp_path):
    time = np.linspace(0.0, 14e-6, 2001)
    path = write_wrdata(tmp_path / "cold.txt", time, clk=np.zeros_like(time),
                        supply=np.full_like(time, SUPPLY), en=np.zeros_like(time))
    assert_failed(run("startup", path, reference_file(tmp_path / "reference.txt")))


def test_startup_short_window_fails(tmp_path):
    result = run("startup", cold_file(tmp_path / "cold.txt", 16e6), reference_file(tmp_path / "reference.txt"),
                 "--from", "10e-6", "--to", "10.1e-6")
    assert_failed(result)


# POWER-UP

RAMP = 10e-6
RELEASE = 14e-6  # byp falls here, 5 us after the supply passes 1.62 V of 1.8 V


def powerup_file(path, cold_hz, release=RELEASE, stop=26.5e-6, byp=None):
    # The clock runs at 10 MHz until 9 us after the release, and at cold_hz from there.
    clock = clock_with_switch(0.2e-6, release + 9e-6, stop, 10e6, cold_hz)
    supply = (np.array([0.0, RAMP, stop]), np.array([0.0, SUPPLY, SUPPLY]))
    if byp is None:
        byp = (np.array([0.0, RAMP, release, release + EDGE, stop]), np.array([0.0, SUPPLY, SUPPLY, 0.0, 0.0]))
    time = time_grid(0.0, stop, clock, supply, byp)
    return write_wrdata(path, time, clk=sample(time, clock), supply=sample(time, supply), byp=sample(time, byp))


@pytest.mark.parametrize("cold_hz", [16e6 * 1.01, 16e6 * 0.99])
def test_powerup_error(tmp_path, cold_hz):
    # Timed from the rise of byp (5 us) the window would hold the 10 MHz clock.
    result = measure.measure_powerup(powerup_file(tmp_path / "cold.txt", cold_hz),
                                     reference_file(tmp_path / "reference.txt"))
    assert result["freq_cold_mhz"] == pytest.approx(cold_hz / 1e6, rel=1e-6)
    assert result["freq_reference_mhz"] == pytest.approx(16.0, rel=1e-6)
    assert result["error_pct"] == pytest.approx(1.0, abs=1e-5)


def test_powerup_reference_window(tmp_path):
    # The reference runs its 12 MHz clock from 0 to 9.8 us after its start.
    result = run("powerup", powerup_file(tmp_path / "cold.txt", 16e6), reference_file(tmp_path / "reference.txt"),
                 "--reference-from", "2e-6", "--reference-to", "8e-6")
    values = figures(result)
    assert list(values) == ["freq_cold_mhz", "freq_reference_mhz", "error_pct"]
    assert values["freq_cold_mhz"] == pytest.approx(16.0, rel=1e-6)
    assert values["freq_reference_mhz"] == pytest.approx(12.0, rel=1e-6)
    assert values["error_pct"] == pytest.approx(100 * (16 / 12 - 1), rel=1e-6)


def byp_held(tmp_path):
    byp = (np.array([0.0, RAMP, 26.5e-6]), np.array([0.0, SUPPLY, SUPPLY]))
    return powerup_file(tmp_path / "cold.txt", 16e6, byp=byp)


def byp_falls_twice(tmp_path):
    byp = (np.array([0.0, RAMP, 12e-6, 12e-6 + EDGE, 13e-6, 13e-6 + EDGE, RELEASE, RELEASE + EDGE, 26.5e-6]),
           np.array([0.0, SUPPLY, SUPPLY, 0.0, 0.0, SUPPLY, SUPPLY, 0.0, 0.0]))
    return powerup_file(tmp_path / "cold.txt", 16e6, byp=byp)


def byp_high_from_start(tmp_path):
    byp = (np.array([0.0, RELEASE, RELEASE + EDGE, 26.5e-6]), np.array([SUPPLY, SUPPLY, 0.0, 0.0]))
    return powerup_file(tmp_path / "cold.txt", 16e6, byp=byp)


def byp_missing(tmp_path):
    return cold_file(tmp_path / "cold.txt", 16e6)


def byp_garbled(tmp_path):
    path = powerup_file(tmp_path / "cold.txt", 16e6)
    lines = path.read_text().splitlines()
    fields = lines[300].split()
    fields[3] = fields[3].replace("e", "x")
    lines[300] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("broken", [byp_held, byp_falls_twice, byp_high_from_start, byp_missing, byp_garbled],
                         ids=lambda case: case.__name__)
def test_powerup_broken_input_fails(tmp_path, broken):
    path = broken(tmp_path)
    with pytest.raises(measure.MeasureError):
        measure.measure_powerup(path, reference_file(tmp_path / "reference.txt"))
    assert_failed(run("powerup", path, reference_file(tmp_path / "reference.txt")))


def test_powerup_reversed_reference_window_fails(tmp_path):
    result = run("powerup", powerup_file(tmp_path / "cold.txt", 16e6), reference_file(tmp_path / "reference.txt"),
                 "--reference-from", "8e-6", "--reference-to", "2e-6")
    assert_failed(result)


# FAILURES

def missing_file(tmp_path):
    return tmp_path / "absent.txt"


def empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    return path


def garbled_field(tmp_path):
    return CASES / "measure_garbled.txt"


def short_row(tmp_path):
    return CASES / "measure_short_row.txt"


def missing_column(tmp_path):
    source = clock_file(tmp_path / "full.txt").read_text().splitlines()
    kept = [" ".join(line.split()[:-1]) for line in source]  # drops iref
    path = tmp_path / "clock.txt"
    path.write_text("\n".join(kept) + "\n")
    return path


def repeated_time(tmp_path):
    lines = clock_file(tmp_path / "full.txt").read_text().splitlines()
    lines[200] = lines[199]
    path = tmp_path / "clock.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def two_clock_edges(tmp_path):
    clock = pulses(pulse_starts(20e-9, 20e-9 + 2.5 * PERIOD, PERIOD), PERIOD / 2)
    return clock_file(tmp_path / "clock.txt", clock=clock)


def two_divided_edges(tmp_path):
    divided = pulses(pulse_starts(23e-9, 23e-9 + 5 * PERIOD, 2 * PERIOD), PERIOD)
    return clock_file(tmp_path / "clock.txt", divided=divided)


BROKEN = [missing_file, empty_file, garbled_field, short_row, missing_column,
          repeated_time, two_clock_edges, two_divided_edges]


@pytest.mark.parametrize("broken", BROKEN, ids=lambda case: case.__name__)
def test_broken_input_fails_on_command_line(tmp_path, broken):
    assert_failed(run("clock", broken(tmp_path)))


@pytest.mark.parametrize("broken", BROKEN, ids=lambda case: case.__name__)
def test_broken_input_raises(tmp_path, broken):
    with pytest.raises(measure.MeasureError):
        measure.measure_clock(broken(tmp_path))


@pytest.mark.parametrize("name, repair", [
    ("measure_garbled.txt", lambda text: text.replace("1.8OOOOOOOe+00", "1.80000000e+00")),
    ("measure_short_row.txt", lambda text: "".join(text.splitlines(keepends=True)[:-1])),
])
def test_repaired_cases_measure(tmp_path, name, repair):
    path = tmp_path / name
    path.write_text(repair((CASES / name).read_text()))
    result = measure.measure_clock(path)
    assert result["freq_mhz"] == pytest.approx(16.0, rel=1e-6)
    assert result["divide_ratio"] == pytest.approx(2.0, rel=1e-6)


# NGSPICE

def test_ngspice_pulses(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = CASES / "measure_pulses.sp"
    simulation = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                             timeout=300)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    output = tmp_path / "measure_pulses.txt"

    # 23 whole cycles of a 62.5 ns clock, idd of 2 uA plus 8 uA for 21 ns in 62.5 ns, iref of 1 uA
    # clk is high from 11 to 42.25 ns of each period at mid-level
    expected = {"freq_mhz": 16.0, "power_uw": 1.8 * (2.0 + 8.0 * 21 / 62.5 + 1.0),
                "divide_ratio": 2.0, "clk_cycles": 23, "duty_pct": 50.0, "low_pct": 50.0}
    assert measure.measure_clock(output) == pytest.approx(expected, rel=1e-6)
    assert figures(run("clock", output)) == pytest.approx(expected, rel=1e-6)
