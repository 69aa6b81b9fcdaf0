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
EDGE = 1e-9  # 0 to 100 % in 1 ns, so 10 to 90 % takes 0.8 ns
PERIOD = 62.5e-9
HIGH = 30e-9  # at mid-level, a duty of 48 %
STEPS = np.array([0.3, 0.7, 1.9, 0.45, 1.1]) * 1e-9  # uneven filler steps, like a simulator's
FIRST_FALL = 2.0e-6
STANDBY_LOW = 12e-6
DROP_LOW = 0.3e-6
WAKE = 0.4e-6
RUN = 1.4e-6  # from a rise of en to the next fall
CLK_FALL = 2.5e-9  # clk falls slower than it rises, so a swapped edge shows


# WAVEFORM BUILDERS

def ramp(times, values, middle, start, stop, edge=EDGE):
    # a linear edge whose mid-level crossing is at middle
    times += [middle - edge / 2, middle + edge / 2]
    values += [start, stop]


def pulse_wave(pulses):
    times, values = [0.0], [0.0]
    for start, width, top in pulses:
        ramp(times, values, start, 0.0, top)
        ramp(times, values, start + width, top, 0.0, CLK_FALL)
    return np.array(times), np.array(values)


def default_events(wakes=None):
    # eight drops an eighth of a period apart after their restarts, then a glitch while clk
    # is low and one while it is high
    events = [{"low": STANDBY_LOW}]
    events += [{"low": DROP_LOW, "offset": step * PERIOD / 8} for step in range(1, 8)]
    events += [{"low": 3e-9, "offset": 40e-9}, {"low": 10e-9, "offset": 5e-9, "ignored": True}]
    for event, wake in zip(events, wakes or []):
        event["wake"] = wake
    return events


def glitch_events(glitches):
    # The eight drops, then glitches given as (width, phase after a clk rise, taken). The
    # offsets carry the phase of clk over a glitch that is not taken.
    events = default_events()[:8]
    carried = 0.0
    for width, phase, glitch_taken in glitches:
        events.append({"low": width, "offset": (phase - carried) % PERIOD, "ignored": not glitch_taken})
        carried = 0.0 if glitch_taken else (phase + width + RUN) % PERIOD
    return events


def scenario(events=None, high=HIGH, stop_after=2e-6):
    # Returns the clk pulses and the en edges. Each event may set: low (its width), offset
    # (fall after the run), wake, ignored (clk runs on), extra (pulses after the fall),
    # inserted (a pulse of (delay after the fall, width, top)), restart_pulses, first_width.
    events = default_events() if events is None else events
    pulses, edges = [], []
    grid = 0.1e-6
    fall = FIRST_FALL
    for number, event in enumerate(events):
        if number:
            fall = edges[-1][1] + RUN + event.get("offset", 0.0)
        rise = fall + event["low"]
        edges.append((fall, rise))
        if event.get("ignored"):
            continue

        # clock up to the fall, the pulse in progress completes
        starts = np.arange(grid, fall, PERIOD) if np.isfinite(grid) else np.array([])
        extra = event.get("extra", 0)
        if extra:
            starts = np.concatenate((starts, starts[-1] + PERIOD * np.arange(1, extra + 1)))
        pulses += [(start, high, SUPPLY) for start in starts]
        if "inserted" in event:
            delay, width, top = event["inserted"]
            pulses.append((fall + delay, width, top))

        # restart
        grid = rise + event.get("wake", WAKE)
        restart = event.get("restart_pulses")
        if restart is not None:
            pulses += [(grid + PERIOD * index, high, SUPPLY) for index in range(restart)]
            grid = np.inf
        elif "first_width" in event:
            pulses.append((grid, event["first_width"], SUPPLY))
            grid += PERIOD
    stop = edges[-1][1] + stop_after
    if np.isfinite(grid):
        pulses += [(start, high, SUPPLY) for start in np.arange(grid, stop - PERIOD, PERIOD)]
    pulses.sort()
    return pulses, edges, stop


def enable_file(path, events=None, high=HIGH, park_high=None, byp_release=1.0e-6, byp_end=None,
                idd_run=3e-6, idd_before=1e-6, idd_standby=5e-9, iref_run=1e-6, iref_low=1.6e-6,
                en_ends_low=False, reference=True):
    pulses, edges, stop = scenario(events, high)
    clock = pulse_wave(pulses)
    if park_high is not None:
        # clk goes high through the middle 80 % of that low of en
        start, end = edges[park_high]
        times, values = list(clock[0]), list(clock[1])
        ramp(times, values, start + 0.1 * (end - start), 0.0, SUPPLY)
        ramp(times, values, start + 0.9 * (end - start), SUPPLY, 0.0)
        order = np.argsort(times)
        clock = (np.array(times)[order], np.array(values)[order])

    en_times, en_values = [0.0], [SUPPLY]
    for number, (fall, rise) in enumerate(edges):
        ramp(en_times, en_values, fall, SUPPLY, 0.0)
        if not (en_ends_low and number == len(edges) - 1):
            ramp(en_times, en_values, rise, 0.0, SUPPLY)
    enable = (np.array(en_times), np.array(en_values))

    byp_times, byp_values = [0.0], [SUPPLY]
    if byp_release is not None:
        ramp(byp_times, byp_values, byp_release, SUPPLY, 0.0)
        ramp(byp_times, byp_values, edges[0][0] + 1.5 * EDGE, 0.0, SUPPLY)
    if byp_end is not None:
        ramp(byp_times, byp_values, byp_end, SUPPLY, 0.0)
    bypass = (np.array(byp_times), np.array(byp_values))

    # idd: running current, and in each low a settling current for its first 70 %
    idd_times, idd_values = [0.0], [idd_run]
    for fall, rise in edges:
        settle = fall + 0.7 * (rise - fall)
        idd_times += [fall, fall + EDGE / 4, settle, settle + EDGE / 4, rise, rise + EDGE / 4]
        idd_values += [idd_run, idd_before, idd_before, idd_standby, idd_standby, idd_run]
    current = (np.array(idd_times), np.array(idd_values))

    # iref: the reference into the pin, higher while en is low and iref is pulled down
    iref_times, iref_values = [0.0], [iref_run]
    for fall, rise in edges:
        iref_times += [fall, fall + EDGE / 4, rise, rise + EDGE / 4]
        iref_values += [iref_run, iref_low, iref_low, iref_run]
    reference_current = (np.array(iref_times), np.array(iref_values))

    columns = {"clk": clock, "en": enable, "byp": bypass, "supply": None, "idd": current}
    if reference:
        columns["iref"] = reference_current
    return write_waves(path, stop, columns)


def write_waves(path, stop, columns):
    # columns maps names to (times, values), or to None for the supply
    filler = np.cumsum(np.resize(STEPS, int(stop / STEPS.mean()) + 10))
    grid = np.concatenate([[0.0, stop], filler[filler < stop]] + [wave[0] for wave in columns.values() if wave is not None])
    time = np.unique(np.round(grid / 1e-15)) * 1e-15
    time = time[(time >= 0) & (time <= stop)]
    data = [time] + [np.full_like(time, SUPPLY) if wave is None else np.interp(time, *wave)
                     for wave in columns.values()]
    lines = [" " + "".join(f"{name:<23}" for name in ["time", *columns])]
    lines += ["".join(f" {value: .15e} " for value in row) for row in zip(*data)]
    path.write_text("\n".join(lines) + "\n")
    return path


# KNOWN ANSWERS

def test_clean_enable(tmp_path):
    result = measure.measure_enable(enable_file(tmp_path / "enable.txt"))
    assert result["min_high_ns"] == pytest.approx(30.0, abs=0.01)
    assert result["min_high_pct"] == pytest.approx(100.0, abs=0.05)
    assert result["stopped"] == 1
    assert result["restarted"] == 1
    assert result["wake_us"] == pytest.approx(0.4, abs=1e-6)
    assert result["standby_na"] == pytest.approx(5.0, rel=1e-3)
    assert result["standby_iref_na"] == pytest.approx(1600.0, rel=1e-3)
    assert result["standby_total_na"] == pytest.approx(1605.0, rel=1e-3)
    assert result["duty_pct"] == pytest.approx(48.0, abs=0.02)
    assert result["clk_rise_ns"] == pytest.approx(0.8, abs=0.005)
    assert result["clk_fall_ns"] == pytest.approx(2.0, abs=0.005)
    assert result["period_ns"] == pytest.approx(62.5, abs=0.01)
    assert (result["drops"], result["glitches"], result["glitches_taken"]) == (8, 2, 1)
    assert result["glitch_taken_ns"] == pytest.approx(3.0, abs=0.01)
    assert result["glitch_low_min"] == 0


def test_command_line(tmp_path):
    values = figures(run("enable", enable_file(tmp_path / "enable.txt")))
    assert list(values) == ["min_high_ns", "min_high_pct", "stopped", "restarted", "standby_na", "standby_iref_na",
                            "standby_total_na", "duty_pct",
                            "clk_rise_ns", "clk_fall_ns", "period_ns", "drops", "glitches", "glitches_taken", "phase_gap_pct",
                            "glitch_low_min", "glitch_taken_ns", "wake_us"]
    assert values["min_high_ns"] == pytest.approx(30.0, abs=0.01)
    assert values["wake_us"] == pytest.approx(0.4, abs=1e-6)


def test_phase_gap(tmp_path):
    # Drop 1 falls at a phase of 0.4 and drops 2 to 8 at 1/8 to 7/8, so the largest gap is
    # from 7/8 round to 1/8.
    result = measure.measure_enable(enable_file(tmp_path / "enable.txt"))
    assert result["phase_gap_pct"] == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("high", [20e-9, 40e-9])
def test_duty_and_width_follow_high_time(tmp_path, high):
    result = measure.measure_enable(enable_file(tmp_path / "enable.txt", high=high))
    assert result["duty_pct"] == pytest.approx(100 * high / PERIOD, abs=0.02)
    assert result["min_high_ns"] == pytest.approx(high * 1e9, abs=0.01)


def test_standby_averages_last_quarter_of_longest_low(tmp_path):
    # Averaging the whole low would read 706 nA, and its second half 412 nA.
    result = measure.measure_enable(enable_file(tmp_path / "enable.txt", idd_before=1e-6, idd_standby=20e-9))
    assert result["standby_na"] == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("iref_low", [0.0, 2.5e-6])
def test_standby_reference_current(tmp_path, iref_low):
    # the reference's running 1 uA must not leak into the standby figure
    result = measure.measure_enable(enable_file(tmp_path / "enable.txt", iref_low=iref_low))
    assert result["standby_iref_na"] == pytest.approx(iref_low * 1e9, abs=1e-3)
    assert result["standby_total_na"] == pytest.approx(iref_low * 1e9 + 5.0, abs=1e-2)


# GLITCH RUNS

def glitch_run_events():
    # reset drops, each followed by a glitch while clk is low
    events = []
    for step in range(4):
        events += [{"low": DROP_LOW, "offset": step * PERIOD / 8}, {"low": 3e-9, "offset": 40e-9}]
    return events


def test_glitch_run(tmp_path):
    path = enable_file(tmp_path / "enable.txt", events=glitch_run_events(), reference=False)
    result = measure.measure_enable(path, standby=False)
    assert (result["drops"], result["glitches"], result["glitches_taken"]) == (4, 4, 4)
    assert result["glitch_low_min"] == 4
    assert result["min_high_ns"] == pytest.approx(30.0, abs=0.01)
    assert "standby_na" not in result
    values = figures(run("glitch", path))
    assert values["glitch_low_min"] == 4
    assert "standby_total_na" not in values


def test_glitch_run_without_glitch_fails(tmp_path):
    path = enable_file(tmp_path / "enable.txt", events=glitch_run_events()[::2], reference=False)
    with pytest.raises(measure.MeasureError):
        measure.measure_enable(path, standby=False)
    assert_failed(run("glitch", path))


# WORST CASES

@pytest.mark.parametrize("wakes, worst", [([0.3e-6, 0.7e-6], 0.7), ([0.7e-6, 0.3e-6], 0.7)])
def test_wake_is_the_worst(tmp_path, wakes, worst):
    result = measure.measure_enable(enable_file(tmp_path / "enable.txt", events=default_events(wakes)))
    assert result["wake_us"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("widths, narrowest", [((6e-9, 9e-9), 6.0), ((9e-9, 6e-9), 6.0)])
def test_runt_after_fall_in_both_orders(tmp_path, widths, narrowest):
    events = default_events()
    events[2]["inserted"] = (40e-9, widths[0], SUPPLY)
    events[5]["inserted"] = (40e-9, widths[1], SUPPLY)
    result = measure.measure_enable(enable_file(tmp_path / "enable.txt", events=events))
    assert result["min_high_ns"] == pytest.approx(narrowest, abs=0.01)


def test_narrow_first_pulse_after_restart(tmp_path):
    events = default_events()
    events[4]["first_width"] = 12e-9
    result = measure.measure_enable(enable_file(tmp_path / "enable.txt", events=events))
    assert result["min_high_ns"] == pytest.approx(12.0, abs=0.01)
    assert result["restarted"] == 1


def test_partial_pulse_counts_as_zero(tmp_path):
    events = default_events()
    events[3]["inserted"] = (40e-9, 20e-9, 0.4 * SUPPLY)
    result = measure.measure_enable(enable_file(tmp_path / "enable.txt", events=events))
    assert result["min_high_ns"] == 0.0
    assert result["stopped"] == 1


def test_pulse_outside_windows_is_not_timed(tmp_path):
    # a narrow pulse in a low of clk after the tenth pulse and before the next look-back
    events = default_events()
    events[6]["inserted"] = (DROP_LOW + WAKE + 12 * PERIOD + 40e-9, 2e-9, SUPPLY)
    result = measure.measure_enable(enable_file(tmp_path / "enable.txt", events=events))
    assert result["min_high_ns"] == pytest.approx(30.0, abs=0.01)


# STOP AND RESTART

def test_clock_running_on_after_a_drop(tmp_path):
    events = default_events()
    events[3]["extra"] = 2
    result = measure.measure_enable(enable_file(tmp_path / "enable.txt", events=events))
    assert result["stopped"] == 0
    assert result["restarted"] == 1


def test_clock_parked_high(tmp_path):
    result = measure.measure_enable(enable_file(tmp_path / "enable.txt", park_high=4))
    assert result["stopped"] == 0


def test_no_restart(tmp_path):
    events = default_events()
    events[5]["restart_pulses"] = 0
    events = events[:6] + [{"low": DROP_LOW}]
    path = enable_file(tmp_path / "enable.txt", events=events)
    result = measure.measure_enable(path)
    assert result["restarted"] == 0
    assert "wake_us" not in result
    values = figures(run("enable", path))
    assert values["restarted"] == 0
    assert "wake_us" not in values


def test_too_few_pulses_before_next_drop(tmp_path):
    events = default_events()
    events[2]["restart_pulses"] = 9
    events = events[:3] + [{"low": DROP_LOW}]
    result = measure.measure_enable(enable_file(tmp_path / "enable.txt", events=events))
    assert result["restarted"] == 0


def test_glitch_while_high_is_not_taken(tmp_path):
    events = default_events()
    events[8]["ignored"] = True
    result = measure.measure_enable(enable_file(tmp_path / "enable.txt", events=events))
    assert result["glitches_taken"] == 0
    assert "glitch_taken_ns" not in result
    assert result["stopped"] == 1


@pytest.mark.parametrize("order", [(3e-9, 10e-9), (10e-9, 3e-9)])
def test_narrowest_glitch_taken(tmp_path, order):
    events = default_events()
    events[8]["low"], events[9]["low"] = order
    events[9].pop("ignored")
    events[9]["offset"] = 40e-9
    result = measure.measure_enable(enable_file(tmp_path / "enable.txt", events=events))
    assert result["glitches_taken"] == 2
    assert result["glitch_taken_ns"] == pytest.approx(3.0, abs=0.01)


# GLITCHES WHILE CLK IS LOW

LOW_PHASE = 40e-9  # 10 ns after clk falls
HIGH_PHASE = 5e-9


@pytest.mark.parametrize("ten_ns_low, expected", [(1, 1), (0, 0)])
def test_glitch_low_known_answer(tmp_path, ten_ns_low, expected):
    glitches = [(3e-9, LOW_PHASE, True), (3e-9, LOW_PHASE, True)]
    glitches += [(10e-9, HIGH_PHASE, False), (10e-9, HIGH_PHASE, False)]
    if ten_ns_low:
        glitches.insert(3, (10e-9, LOW_PHASE, True))
    result = measure.measure_enable(enable_file(tmp_path / "enable.txt", events=glitch_events(glitches)))
    assert result["glitches"] == len(glitches)
    assert result["glitch_low_min"] == expected


@pytest.mark.parametrize("counts", [(2, 3), (3, 2)])
def test_glitch_low_takes_the_least_tried_width(tmp_path, counts):
    glitches = []
    for width, count in zip((3e-9, 10e-9), counts):
        glitches += [(width, LOW_PHASE, True)] * count + [(width, HIGH_PHASE, False)]
    result = measure.measure_enable(enable_file(tmp_path / "enable.txt", events=glitch_events(glitches)))
    assert result["glitch_low_min"] == 2


def test_glitch_low_reads_clk_at_the_fall(tmp_path):
    # Two 10 ns glitches fall 2.5 ns before clk rises, and one 5 ns before clk falls, so
    # clk at the rises of en would give 1.
    glitches = [(10e-9, PERIOD - 2.5e-9, False), (10e-9, PERIOD - 2.5e-9, False), (10e-9, HIGH - 5e-9, False)]
    result = measure.measure_enable(enable_file(tmp_path / "enable.txt", events=glitch_events(glitches)))
    assert result["glitch_low_min"] == 2


def test_glitch_low_needs_a_glitch(tmp_path):
    path = enable_file(tmp_path / "enable.txt", events=default_events()[:8])
    result = measure.measure_enable(path)
    assert result["glitches"] == 0
    assert "glitch_low_min" not in result
    assert "glitch_low_min" not in figures(run("enable", path))


# FAILURES


def missing_file(tmp_path):
    return tmp_path / "absent.txt"


def garbled_field(tmp_path):
    return CASES / "enable_garbled.txt"


def missing_byp(tmp_path):
    lines = enable_file(tmp_path / "full.txt").read_text().splitlines()
    path = tmp_path / "enable.txt"
    path.write_text("\n".join(" ".join(line.split()[:3] + line.split()[4:]) for line in lines) + "\n")
    return path


def glitch_row_cut_short(tmp_path):
    # a row during the first glitch loses its clk field
    glitches = [(3e-9, LOW_PHASE, True), (10e-9, LOW_PHASE, True)]
    lines = enable_file(tmp_path / "full.txt", events=glitch_events(glitches)).read_text().splitlines()
    fall = scenario(glitch_events(glitches))[1][8][0]
    row = next(number for number, line in enumerate(lines[1:], start=1) if float(line.split()[0]) > fall)
    fields = lines[row].split()
    lines[row] = " ".join(fields[:1] + fields[2:])
    path = tmp_path / "enable.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def rewrite_rows(path, change):
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        change(row)
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    return path


def en_never_falls(tmp_path):
    def hold_high(row):
        row[2] = f"{SUPPLY:.15e}"
    return rewrite_rows(enable_file(tmp_path / "full.txt"), hold_high)


def en_ends_low(tmp_path):
    return enable_file(tmp_path / "enable.txt", en_ends_low=True)


def clock_starts_late(tmp_path):
    def silence_early(row):
        if float(row[0]) < FIRST_FALL - 4 * PERIOD:
            row[1] = f"{0.0:.15e}"
    return rewrite_rows(enable_file(tmp_path / "full.txt"), silence_early)


def byp_high_at_first_drop(tmp_path):
    return enable_file(tmp_path / "enable.txt", byp_release=None)


def byp_released_early(tmp_path):
    return enable_file(tmp_path / "enable.txt", byp_end=FIRST_FALL + STANDBY_LOW + 2e-6)


def short_lows_only(tmp_path):
    events = default_events()
    events[0]["low"] = DROP_LOW
    return enable_file(tmp_path / "enable.txt", events=events)


def missing_iref(tmp_path):
    return enable_file(tmp_path / "enable.txt", reference=False)


BROKEN = [missing_file, garbled_field, missing_byp, en_never_falls, en_ends_low, clock_starts_late,
          byp_high_at_first_drop, byp_released_early, short_lows_only, glitch_row_cut_short, missing_iref]


@pytest.mark.parametrize("broken", BROKEN, ids=lambda case: case.__name__)
def test_broken_input_fails(tmp_path, broken):
    path = broken(tmp_path)
    with pytest.raises(measure.MeasureError):
        measure.measure_enable(path)
    assert_failed(run("enable", path))


# NGSPICE

def test_ngspice_enable(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    simulation = subprocess.run([ngspice, "-b", str(CASES / "measure_enable_pulses.sp")], cwd=tmp_path,
                                capture_output=True, text=True, timeout=300)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    result = measure.measure_enable(tmp_path / "measure_enable_pulses.txt")

    # see the deck: 25 ns high in 62.5 ns, 2 ns edges, a 7 ns pulse after the second fall,
    # restarts 0.5 and 0.3 us after the rises, 40 nA standby and 1.5 uA into iref
    assert result["min_high_ns"] == pytest.approx(7.0, abs=0.01)
    assert result["duty_pct"] == pytest.approx(40.0, abs=0.02)
    assert result["clk_rise_ns"] == pytest.approx(1.6, abs=0.005)
    assert result["clk_fall_ns"] == pytest.approx(1.6, abs=0.005)
    assert result["wake_us"] == pytest.approx(0.5, abs=1e-6)
    assert result["standby_na"] == pytest.approx(40.0, rel=1e-3)
    assert result["standby_iref_na"] == pytest.approx(1500.0, rel=1e-3)
    assert (result["stopped"], result["restarted"]) == (1, 1)


# ONE DROP WHILE CLK IS HIGH

RUNT_RISES = 0.2e-6 + PERIOD * np.arange(8)  # mid-level rises of clk up to the drop


def runt_file(path, drop_after=5e-9, cut_after=None, runs_on=False, partial=False, en_rises=False):
    # en falls drop_after past the last rise. The pulse ends at its full width, or cut_after
    # past the fall of en. runs_on keeps clk going, partial adds a pulse that stays below
    # the high band.
    fall = RUNT_RISES[-1] + drop_after
    pulses = [(start, HIGH, SUPPLY) for start in RUNT_RISES[:-1]]
    pulses.append((RUNT_RISES[-1], HIGH if cut_after is None else drop_after + cut_after, SUPPLY))
    if runs_on:
        pulses += [(RUNT_RISES[-1] + PERIOD * k, HIGH, SUPPLY) for k in range(1, 4)]
    if partial:
        pulses.append((RUNT_RISES[-1] + PERIOD, 10e-9, 0.5 * SUPPLY))
    clock = pulse_wave(pulses)
    en_times, en_values = [0.0], [SUPPLY]
    ramp(en_times, en_values, fall, SUPPLY, 0.0)
    if en_rises:
        ramp(en_times, en_values, fall + 0.2e-6, 0.0, SUPPLY)
    stop = fall + 0.5e-6

    enable = (np.array(en_times), np.array(en_values))
    return write_waves(path, stop, {"clk": clock, "en": enable, "supply": None})


def test_runt_whole_pulse(tmp_path):
    result = measure.measure_runt(runt_file(tmp_path / "runt.txt"))
    assert result["high_ns"] == pytest.approx(30.0, abs=0.01)
    assert result["drop_after_rise_ns"] == pytest.approx(5.0, abs=0.01)
    assert result["period_ns"] == pytest.approx(62.5, abs=0.01)
    assert result["stopped"] == 1


@pytest.mark.parametrize("drop_after, cut_after", [(5e-9, 2e-9), (12e-9, 2e-9)])
def test_runt_cut_pulse(tmp_path, drop_after, cut_after):
    path = runt_file(tmp_path / "runt.txt", drop_after=drop_after, cut_after=cut_after)
    result = measure.measure_runt(path)
    assert result["high_ns"] == pytest.approx((drop_after + cut_after) * 1e9, abs=0.01)
    assert figures(run("runt", path))["high_ns"] == pytest.approx((drop_after + cut_after) * 1e9, abs=0.01)


def test_runt_clock_runs_on(tmp_path):
    result = measure.measure_runt(runt_file(tmp_path / "runt.txt", runs_on=True))
    assert result["stopped"] == 0
    assert result["high_ns"] == pytest.approx(30.0, abs=0.01)


def test_runt_partial_pulse_counts_as_zero(tmp_path):
    result = measure.measure_runt(runt_file(tmp_path / "runt.txt", partial=True))
    assert result["high_ns"] == 0.0
    assert result["stopped"] == 0


def runt_while_low(tmp_path):
    return runt_file(tmp_path / "runt.txt", drop_after=40e-9)


def runt_en_rises(tmp_path):
    return runt_file(tmp_path / "runt.txt", en_rises=True)


def runt_no_column(tmp_path):
    lines = runt_file(tmp_path / "full.txt").read_text().splitlines()
    path = tmp_path / "runt.txt"
    path.write_text("\n".join(" ".join(line.split()[:2] + line.split()[3:]) for line in lines) + "\n")
    return path


@pytest.mark.parametrize("broken", [missing_file, garbled_field, runt_while_low, runt_en_rises, runt_no_column],
                         ids=lambda case: case.__name__)
def test_runt_broken_input_fails(tmp_path, broken):
    path = broken(tmp_path)
    with pytest.raises(measure.MeasureError):
        measure.measure_runt(path)
    assert_failed(run("runt", path))
