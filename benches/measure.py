import argparse
import math
import sys

import numpy as np

LOW_FRACTION = 0.3  # a clock must fall below this share of the supply to re-arm
CLOCK_COLUMNS = ("clk", "divided", "supply", "idd", "iref")
BUFFER_COLUMN = "idd_buffer"  # the buffer's own supply current, where the bench gives it one
COLD_COLUMNS = ("clk", "supply", "en")
POWERUP_COLUMNS = ("clk", "supply", "byp")
REFERENCE_COLUMNS = ("clk", "supply")
ENABLE_COLUMNS = ("clk", "en", "byp", "supply", "idd")
RUNT_COLUMNS = ("clk", "en", "supply")
STEP_COLUMNS = ("clk", "supply")
STEP_SETTLED = 1e-3  # V, supply within this of its final value ends the step
STEP_LEAST = 0.1  # V, smallest supply step that counts as one
EDGE_LOW = 0.1  # rise time, stopped level and runt floor, as shares of the supply
EDGE_HIGH = 0.9
BYPASS_HOLD = 5e-6  # byp stays high this long after every rise of en
LOOK_BACK = 3  # periods timed before each fall of en
RESTART_PULSES = 10  # pulses timed after each rise of en
STANDBY_LOW = 10e-6  # least low of en for the standby current
WIDTH_SPLIT = 1.2  # a glitch this much longer than the next shorter one is another width


class MeasureError(Exception):
    pass


# READER

def read_table(path):
    """(names, data) of a file with one header line of column names and numeric rows."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    if not any(line.strip() for line in lines):
        raise MeasureError(f"{path}: empty file")
    names = lines[0].split()
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: repeated column {', '.join(repeated)}")

    # rows
    rows = [line.split() for line in lines[1:]]
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header has {len(names)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, fields in enumerate(rows, start=2):
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}: line {number}: non-numeric field {field!r}") from None
        raise MeasureError(f"{path}: non-numeric field") from None
    unusable = ~np.isfinite(data).all(axis=1)
    if unusable.any():
        raise MeasureError(f"{path}: line {np.argmax(unusable) + 2}: non-finite value")
    return names, data


def read_wrdata(path, columns):
    names, data = read_table(path)
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: header must begin with time (wrdata needs wr_vecnames and wr_singlescale)")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")

    # Equal times usually mean wrdata's default of 9 digits, which merges the tiny
    # steps ngspice takes after a breakpoint. The decks set numdgt=15 to avoid it.
    time = data[:, 0]
    stalled = np.diff(time) <= 0
    if stalled.any():
        raise MeasureError(f"{path}: line {np.argmax(stalled) + 3}: time does not increase "
                           "(set numdgt=15 before wrdata)")

    return {name: data[:, names.index(name)] for name in ("time", *columns)}


def supply_level(waves, path):
    level = float(np.median(waves["supply"]))
    if not level > 0:
        raise MeasureError(f"{path}: median supply is {level:g} V, not positive")
    return level


# EDGES

def rising_crossings(time, signal, level):
    threshold = 0.5 * level
    low_count = np.cumsum(signal < LOW_FRACTION * level)
    candidates = np.flatnonzero((signal[:-1] < threshold) & (signal[1:] >= threshold)) + 1

    # A candidate counts only if a low sample lies between it and the last counted edge,
    # which rejects glitches that cross the threshold without leaving the high band.
    crossings = []
    last = None
    for index in candidates:
        lows = low_count[index - 1] - (low_count[last] if last is not None else 0)
        if lows == 0:
            continue
        before, after = time[index - 1], time[index]
        start, end = signal[index - 1], signal[index]
        crossings.append(before + (threshold - start) * (after - before) / (end - start))
        last = index
    return np.array(crossings)


def frequency(crossings, name):
    if len(crossings) < 3:
        raise MeasureError(f"{name}: {len(crossings)} rising crossings, at least 3 are needed")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def time_average(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"averaging window {start:g} to {stop:g} s lies outside the file")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate((np.interp([start], time, values), values[inside],
                              np.interp([stop], time, values)))
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return area / (stop - start)


def level_crossings(time, signal, level, rising):
    if rising:
        index = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    else:
        index = np.flatnonzero((signal[:-1] >= level) & (signal[1:] < level))
    before, after = signal[index], signal[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def high_pulses(time, signal, level):
    # Plain mid-level crossings with no hysteresis, so a dip through mid-level splits a
    # pulse in two. Pulses cut by the file's ends are dropped.
    rises = level_crossings(time, signal, 0.5 * level, True)
    falls = level_crossings(time, signal, 0.5 * level, False)
    falls = falls[falls > rises[0]] if len(rises) else falls[:0]
    count = min(len(rises), len(falls))
    return rises[:count], falls[:count]


def runt_starts(time, signal, level):
    # Runs of samples above the low band that never reach the high band. Runs cut by the
    # file's ends are left out.
    above = signal >= EDGE_LOW * level
    change = np.diff(above.astype(np.int8))
    starts = np.flatnonzero(change == 1) + 1
    stops = np.flatnonzero(change == -1) + 1
    stops = stops[stops > starts[0]] if len(starts) else stops[:0]
    count = min(len(starts), len(stops))
    starts, stops = starts[:count], stops[:count]
    if count == 0:
        return np.array([])
    peaks = np.maximum.reduceat(signal, np.ravel(np.column_stack((starts, stops))))[::2]
    return time[starts[peaks < EDGE_HIGH * level]]


def edge_times(time, signal, level, middles, rising):
    """10 to 90 % times of the edges whose mid-level crossings are middles."""
    first = level_crossings(time, signal, (EDGE_LOW if rising else EDGE_HIGH) * level, rising)
    second = level_crossings(time, signal, (EDGE_HIGH if rising else EDGE_LOW) * level, rising)
    times = []
    for middle in middles:
        before, after = first[first <= middle], second[second >= middle]
        if len(before) and len(after):
            times.append(after[0] - before[-1])
    return np.array(times)


def width_groups(widths):
    # indices of each width, split where a sorted width exceeds the one before by WIDTH_SPLIT
    order = np.argsort(widths)
    groups = []
    for position, index in enumerate(order):
        if position == 0 or widths[index] > WIDTH_SPLIT * widths[order[position - 1]]:
            groups.append([])
        groups[-1].append(index)
    return groups


def enable_events(time, enable, level, path):
    if not (enable[0] > 0.5 * level and enable[-1] > 0.5 * level):
        raise MeasureError(f"{path}: en must start and end high")
    falls = level_crossings(time, enable, 0.5 * level, False)
    rises = level_crossings(time, enable, 0.5 * level, True)
    if len(falls) == 0:
        raise MeasureError(f"{path}: en never falls")
    if len(falls) != len(rises) or np.any(rises <= falls) or np.any(falls[1:] <= rises[:-1]):
        raise MeasureError(f"{path}: en does not fall and rise in turn")
    return falls, rises


def check_bypass(time, bypass, level, falls, rises, path):
    if np.interp(falls[0], time, bypass) > EDGE_LOW * level:
        raise MeasureError(f"{path}: byp is not low at the first fall of en, so the ring is not running filtered")
    for rise in rises:
        held = (time >= rise) & (time <= rise + BYPASS_HOLD)
        if np.any(bypass[held] < EDGE_HIGH * level):
            raise MeasureError(f"{path}: byp falls within {BYPASS_HOLD * 1e6:g} us of the rise of en at {rise:.9g} s")


def clock_phases(time, signal, level, first, last, path):
    """Share of time above mid-level and the narrowest low phase, from the mid-level rise
    nearest first to the one nearest last."""
    rises = level_crossings(time, signal, 0.5 * level, True)
    falls = level_crossings(time, signal, 0.5 * level, False)
    if len(rises) < 2:
        raise MeasureError(f"{path}: clk rises through mid-level {len(rises)} times, at least 2 are needed")
    start = rises[np.argmin(np.abs(rises - first))]
    stop = rises[np.argmin(np.abs(rises - last))]
    rises = rises[(rises >= start) & (rises <= stop)]
    falls = falls[(falls > start) & (falls < stop)]

    # mid-level crossings alternate, so each rise but the last has its fall before the next rise
    if len(falls) != len(rises) - 1 or np.any(falls <= rises[:-1]) or np.any(falls >= rises[1:]):
        raise MeasureError(f"{path}: clk rises and falls through mid-level out of turn")
    high = np.sum(falls - rises[:-1])
    lows = rises[1:] - falls
    return high / (stop - start), float(np.min(lows))


def check_finite(figures, source):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {name} is {value}")
    return figures


# COMMANDS

def measure_clock(path, buffer=False):
    waves = read_wrdata(path, CLOCK_COLUMNS + ((BUFFER_COLUMN,) if buffer else ()))
    time = waves["time"]
    level = supply_level(waves, path)

    clock = rising_crossings(time, waves["clk"], level)
    divided = rising_crossings(time, waves["divided"], level)
    clock_hz = frequency(clock, f"{path}: clk")
    divided_hz = frequency(divided, f"{path}: divided")

    current = waves["idd"] + waves["iref"] + (waves[BUFFER_COLUMN] if buffer else 0)
    power_w = time_average(time, waves["supply"] * current, clock[0], clock[-1])

    duty, narrowest_low = clock_phases(time, waves["clk"], level, clock[0], clock[-1], path)

    figures = {
        "freq_mhz": clock_hz / 1e6,
        "power_uw": power_w * 1e6,
        "divide_ratio": clock_hz / divided_hz,
        "clk_cycles": len(clock) - 1,
        "duty_pct": 100 * duty,
        "low_pct": 100 * narrowest_low * clock_hz,
    }
    if buffer:
        figures["buffer_ua"] = time_average(time, waves[BUFFER_COLUMN], clock[0], clock[-1]) * 1e6
    return check_finite(figures, path)


def measure_startup(cold_path, reference_path, start=10e-6, stop=12e-6, reference_start=None, reference_stop=None):
    """Frequency from start to stop after en rises in a cold run, against the reference run
    from reference_start to reference_stop after its start (by default the same window)."""
    cold = read_wrdata(cold_path, COLD_COLUMNS)
    enable = rising_crossings(cold["time"], cold["en"], supply_level(cold, cold_path))
    if len(enable) == 0:
        raise MeasureError(f"{cold_path}: en never rises")
    return compare_windows(cold_path, cold, enable[0], reference_path, start, stop, reference_start, reference_stop)


def measure_powerup(cold_path, reference_path, start=10e-6, stop=12e-6, reference_start=None, reference_stop=None):
    """Frequency from start to stop after byp falls in a power-up run, against the reference
    run from reference_start to reference_stop after its start (by default the same window)."""
    cold = read_wrdata(cold_path, POWERUP_COLUMNS)
    level = supply_level(cold, cold_path)
    falls = level_crossings(cold["time"], cold["byp"], 0.5 * level, False)
    if len(falls) != 1:
        raise MeasureError(f"{cold_path}: byp must fall once, it falls {len(falls)} times")
    rises = level_crossings(cold["time"], cold["byp"], 0.5 * level, True)
    if cold["byp"][0] > 0.5 * level or len(rises) != 1 or not rises[0] < falls[0]:
        raise MeasureError(f"{cold_path}: byp must start low, rise with the supply and fall once")
    return compare_windows(cold_path, cold, falls[0], reference_path, start, stop, reference_start, reference_stop)


def window_frequency(path, waves, level, start, stop):
    crossings = rising_crossings(waves["time"], waves["clk"], level)
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    return frequency(inside, f"{path}: clk in the window")


def compare_windows(cold_path, cold, origin, reference_path, start, stop, reference_start=None, reference_stop=None):
    reference_start = start if reference_start is None else reference_start
    reference_stop = stop if reference_stop is None else reference_stop
    for first, last in ((start, stop), (reference_start, reference_stop)):
        if not first < last:
            raise MeasureError(f"window start {first:g} s is not before its end {last:g} s")
    reference = read_wrdata(reference_path, REFERENCE_COLUMNS)

    # windows from the cold run's origin and from the reference start
    cold_hz = window_frequency(cold_path, cold, supply_level(cold, cold_path), origin + start, origin + stop)
    zero = reference["time"][0]
    reference_hz = window_frequency(reference_path, reference, supply_level(reference, reference_path),
                                    zero + reference_start, zero + reference_stop)

    return check_finite({
        "freq_cold_mhz": cold_hz / 1e6,
        "freq_reference_mhz": reference_hz / 1e6,
        "error_pct": abs(cold_hz / reference_hz - 1) * 100,
    }, cold_path)


def measure_supply_step(stepped_path, held_path, start=2e-6, stop=4e-6):
    """Frequency in a window after the supply step of one run against a run held at the new
    supply, over the same times."""
    if not start < stop:
        raise MeasureError(f"window start {start:g} s is not before its end {stop:g} s")
    stepped = read_wrdata(stepped_path, STEP_COLUMNS)
    held = read_wrdata(held_path, STEP_COLUMNS)

    # end of the step, after which the supply stays at its final value
    supply = stepped["supply"]
    final = float(supply[-1])
    if abs(final - supply[0]) < STEP_LEAST:
        raise MeasureError(f"{stepped_path}: supply moves {final - supply[0]:+.3g} V, "
                           f"a step of at least {STEP_LEAST:g} V is needed")
    away = np.flatnonzero(np.abs(supply - final) > STEP_SETTLED)
    end = stepped["time"][away[-1] + 1]
    off = np.max(np.abs(held["supply"] - final))
    if off > STEP_SETTLED:
        raise MeasureError(f"{held_path}: supply is up to {off * 1e3:.3g} mV from the stepped run's "
                           f"final {final:g} V")

    results = []
    for path, waves in ((stepped_path, stepped), (held_path, held)):
        if waves["time"][-1] < end + stop:
            raise MeasureError(f"{path}: file ends at {waves['time'][-1]:g} s, before the window's "
                               f"end at {end + stop:g} s")
        results.append(window_frequency(path, waves, final, end + start, end + stop))
    stepped_hz, held_hz = results

    return check_finite({
        "freq_stepped_mhz": stepped_hz / 1e6,
        "freq_held_mhz": held_hz / 1e6,
        "error_pct": (stepped_hz / held_hz - 1) * 100,
        "supply_from_v": float(supply[0]),
        "supply_to_v": final,
    }, stepped_path)


def measure_enable(path, standby=True):
    """Figures of a run that drops en and ends with a long low for the standby current, or
    with standby=False, of a run that glitches en between reset drops."""
    waves = read_wrdata(path, ENABLE_COLUMNS + (("iref",) if standby else ()))
    time, clock = waves["time"], waves["clk"]
    level = supply_level(waves, path)
    falls, rises = enable_events(time, waves["en"], level, path)
    check_bypass(time, waves["byp"], level, falls, rises, path)

    # running clock before the first fall
    starts, ends = high_pulses(time, clock, level)
    running = starts < falls[0]
    if np.count_nonzero(running) < 6:
        raise MeasureError(f"{path}: {np.count_nonzero(running)} clk pulses before the first fall of en, "
                           "at least 6 are needed")
    period = float(np.median(np.diff(starts[running])))
    whole = running & (ends < falls[0])
    high = float(np.mean(ends[whole] - starts[whole]))
    rising = edge_times(time, clock, level, starts[whole], True)
    falling = edge_times(time, clock, level, ends[whole], False)
    if len(rising) == 0 or len(falling) == 0:
        raise MeasureError(f"{path}: no clk {'rising' if len(rising) == 0 else 'falling'} edge before the first "
                           "fall of en spans 10 to 90 %")

    runts = runt_starts(time, clock, level)
    narrowest = math.inf
    stopped = restarted = 1
    wakes, phases, taken = [], [], []
    glitch_lows, glitch_while_low = [], []
    glitches = 0
    for number, (fall, rise) in enumerate(zip(falls, rises)):
        following = falls[number + 1] if number + 1 < len(falls) else time[-1]
        after = starts[(starts > rise) & (starts < following)]

        # A drop must leave clk low once the pulse in progress has ended. A glitch is too
        # short for that, and counts as taken when clk misses two periods after it.
        if rise - fall >= 2 * period:
            before = starts[starts < fall]
            phases.append(((fall - before[-1]) / period) % 1)
            quiet = (time >= fall + period) & (time <= rise)
            if np.any(clock[quiet] >= EDGE_LOW * level):
                stopped = 0
                print(f"measure: clk is not stopped low from {fall + period:.9g} to {rise:.9g} s", file=sys.stderr)
        else:
            glitches += 1
            glitch_lows.append(rise - fall)
            glitch_while_low.append(bool(np.interp(fall, time, clock) < 0.5 * level))
            if len(after) == 0 or after[0] - rise > 2 * period:
                taken.append(rise - fall)

        if len(after) < RESTART_PULSES:
            restarted = 0
            print(f"measure: {len(after)} clk pulses from the rise of en at {rise:.9g} s to {following:.9g} s, "
                  f"{RESTART_PULSES} are needed", file=sys.stderr)
        if len(after):
            wakes.append(after[0] - rise)

        # window: three periods before the fall to the tenth pulse after the rise
        first = fall - LOOK_BACK * period
        last = after[RESTART_PULSES - 1] if len(after) >= RESTART_PULSES else following
        timed = (starts >= first) & (starts <= last)
        if np.any(timed):
            narrowest = min(narrowest, float(np.min(ends[timed] - starts[timed])))
        if np.any((runts >= first) & (runts <= last)):
            narrowest = 0.0
            print(f"measure: clk makes a pulse that misses the high band near the fall of en at {fall:.9g} s",
                  file=sys.stderr)
    if not math.isfinite(narrowest):
        raise MeasureError(f"{path}: no clk pulse to time around any fall of en")

    # standby current over the last quarter of the longest low
    # Once en falls the supply current decays for tens of microseconds, roughly as 1/t, so
    # the low must be long and only its end is averaged. The current into iref is the chip's
    # reference, which the power-down device sinks while en is low.
    currents = {}
    if standby:
        longest = int(np.argmax(rises - falls))
        if rises[longest] - falls[longest] < STANDBY_LOW:
            raise MeasureError(f"{path}: no low of en lasts {STANDBY_LOW * 1e6:g} us, so the standby current is not settled")
        window = (rises[longest] - 0.25 * (rises[longest] - falls[longest]), rises[longest])
        supply = time_average(time, waves["idd"], *window)
        reference = time_average(time, waves["iref"], *window)
        currents = {"standby_na": supply * 1e9, "standby_iref_na": reference * 1e9,
                    "standby_total_na": (supply + reference) * 1e9}
    elif glitches == 0:
        raise MeasureError(f"{path}: en has no glitch")

    # largest gap between the drops' phases around the clock cycle
    ordered = np.sort(phases)
    gap = float(np.max(np.diff(np.concatenate((ordered, [ordered[0] + 1]))))) if phases else 1.0

    figures = {
        "min_high_ns": narrowest * 1e9,
        "min_high_pct": 100 * narrowest / high,
        "stopped": stopped,
        "restarted": restarted,
        **currents,
        "duty_pct": 100 * high / period,
        "clk_rise_ns": float(np.mean(rising)) * 1e9,
        "clk_fall_ns": float(np.mean(falling)) * 1e9,
        "period_ns": period * 1e9,
        "drops": len(phases),
        "glitches": glitches,
        "glitches_taken": len(taken),
        "phase_gap_pct": 100 * gap,
    }

    # glitches of the width least often tried while clk is low
    if glitch_lows:
        lows = np.array(glitch_lows)
        while_low = np.array(glitch_while_low)
        figures["glitch_low_min"] = min(int(np.count_nonzero(while_low[group])) for group in width_groups(lows))
    else:
        print("measure: glitch_low_min is not printed, since en has no glitch", file=sys.stderr)

    if taken:
        figures["glitch_taken_ns"] = min(taken) * 1e9
    if len(wakes) == len(rises):
        figures["wake_us"] = max(wakes) * 1e6
    else:
        print("measure: wake_us is not printed, since en rose at least once without a restart", file=sys.stderr)
    return check_finite(figures, path)


def measure_runt(path):
    """Width of the clk pulse that is high when en falls, the run's only fall of en."""
    waves = read_wrdata(path, RUNT_COLUMNS)
    time, clock = waves["time"], waves["clk"]
    level = supply_level(waves, path)
    falls = level_crossings(time, waves["en"], 0.5 * level, False)
    rises = level_crossings(time, waves["en"], 0.5 * level, True)
    if len(falls) != 1 or len(rises) or waves["en"][0] < 0.5 * level:
        raise MeasureError(f"{path}: en must start high and fall once, it falls {len(falls)} and rises {len(rises)} times")
    fall = falls[0]

    starts, ends = high_pulses(time, clock, level)
    current = np.flatnonzero((starts < fall) & (ends > fall))
    if len(current) == 0:
        raise MeasureError(f"{path}: clk is not high when en falls at {fall:.9g} s")
    index = int(current[0])
    if index < 2:
        raise MeasureError(f"{path}: {index} whole clk pulses before the one that en cuts, at least 2 are needed")
    period = float(np.median(np.diff(starts[:index + 1])))
    width = ends[index] - starts[index]

    # clk must then stay low, and a pulse that misses the high band counts as no pulse
    low = np.flatnonzero((time > ends[index]) & (clock < EDGE_LOW * level))
    if len(low) == 0:
        raise MeasureError(f"{path}: the file ends before clk falls to the low band")
    stopped = int(np.max(clock[low[0]:]) < EDGE_LOW * level)
    if not stopped:
        print(f"measure: clk leaves the low band after its pulse ends at {ends[index]:.9g} s", file=sys.stderr)
    if np.any(runt_starts(time, clock, level) > starts[index - 1]):
        width = 0.0
        print("measure: clk makes a pulse that misses the high band", file=sys.stderr)

    return check_finite({
        "high_ns": width * 1e9,
        "drop_after_rise_ns": (fall - starts[index]) * 1e9,
        "stopped": stopped,
        "period_ns": period * 1e9,
    }, path)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Clock, start-up, power-up, enable and supply-step figures from wrdata waveforms.")
    commands = parser.add_subparsers(dest="command", required=True)
    clock = commands.add_parser("clock", help="frequency, power, divide ratio, duty and narrowest low phase")
    clock.add_argument("file")
    clock.add_argument("--buffer", action="store_true",
                       help=f"the file has the buffer's supply current as {BUFFER_COLUMN}, which power includes")
    startup = commands.add_parser("startup", help="frequency after enable against a reference run")
    startup.add_argument("cold")
    startup.add_argument("reference")
    startup.add_argument("--from", dest="start", type=float, default=10e-6, help="window start after enable, s")
    startup.add_argument("--to", dest="stop", type=float, default=12e-6, help="window end after enable, s")
    startup.add_argument("--reference-from", dest="reference_start", type=float,
                         help="window start in the reference run, s (default: --from)")
    startup.add_argument("--reference-to", dest="reference_stop", type=float,
                         help="window end in the reference run, s (default: --to)")
    powerup = commands.add_parser("powerup", help="frequency after the fall of byp in a power-up run against a reference run")
    powerup.add_argument("cold")
    powerup.add_argument("reference")
    powerup.add_argument("--from", dest="start", type=float, default=10e-6, help="window start after byp falls, s")
    powerup.add_argument("--to", dest="stop", type=float, default=12e-6, help="window end after byp falls, s")
    powerup.add_argument("--reference-from", dest="reference_start", type=float,
                         help="window start in the reference run, s (default: --from)")
    powerup.add_argument("--reference-to", dest="reference_stop", type=float,
                         help="window end in the reference run, s (default: --to)")
    enable = commands.add_parser("enable", help="clk pulses, stop and restart around each fall of en, standby current")
    enable.add_argument("file")
    glitch = commands.add_parser("glitch", help="clk pulses, stop and restart around glitches of en and reset drops")
    glitch.add_argument("file")
    runt = commands.add_parser("runt", help="the clk pulse in progress when en falls once")
    runt.add_argument("file")
    step = commands.add_parser("supply_step", help="frequency after a supply step against a run held at the new supply")
    step.add_argument("stepped")
    step.add_argument("held")
    step.add_argument("--from", dest="start", type=float, default=2e-6, help="window start after the step, s")
    step.add_argument("--to", dest="stop", type=float, default=4e-6, help="window end after the step, s")
    args = parser.parse_args(argv)

    try:
        if args.command == "clock":
            figures = measure_clock(args.file, args.buffer)
        elif args.command == "enable":
            figures = measure_enable(args.file)
        elif args.command == "glitch":
            figures = measure_enable(args.file, standby=False)
        elif args.command == "runt":
            figures = measure_runt(args.file)
        elif args.command == "supply_step":
            figures = measure_supply_step(args.stepped, args.held, args.start, args.stop)
        elif args.command == "powerup":
            figures = measure_powerup(args.cold, args.reference, args.start, args.stop,
                                      args.reference_start, args.reference_stop)
        else:
            figures = measure_startup(args.cold, args.reference, args.start, args.stop, args.reference_start, args.reference_stop)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
