import argparse
import math
import sys

import numpy as np

LOW_FRACTION = 0.3  # a clock must fall below this share of the supply to re-arm
CLOCK_COLUMNS = ("clk", "divided", "supply", "idd", "iref")
COLD_COLUMNS = ("clk", "supply", "en")
REFERENCE_COLUMNS = ("clk", "supply")


class MeasureError(Exception):
    pass


# READER

def read_wrdata(path, columns):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    if not any(line.strip() for line in lines):
        raise MeasureError(f"{path}: empty file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: header must begin with time (wrdata needs wr_vecnames and wr_singlescale)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: repeated column {', '.join(repeated)}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")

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


def check_finite(figures, source):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {name} is {value}")
    return figures


# COMMANDS

def measure_clock(path):
    waves = read_wrdata(path, CLOCK_COLUMNS)
    time = waves["time"]
    level = supply_level(waves, path)

    clock = rising_crossings(time, waves["clk"], level)
    divided = rising_crossings(time, waves["divided"], level)
    clock_hz = frequency(clock, f"{path}: clk")
    divided_hz = frequency(divided, f"{path}: divided")

    power = waves["supply"] * (waves["idd"] + waves["iref"])
    power_w = time_average(time, power, clock[0], clock[-1])

    return check_finite({
        "freq_mhz": clock_hz / 1e6,
        "power_uw": power_w * 1e6,
        "divide_ratio": clock_hz / divided_hz,
        "clk_cycles": len(clock) - 1,
    }, path)


def measure_startup(cold_path, reference_path, start=10e-6, stop=12e-6):
    if not start < stop:
        raise MeasureError(f"window start {start:g} s is not before its end {stop:g} s")
    cold = read_wrdata(cold_path, COLD_COLUMNS)
    reference = read_wrdata(reference_path, REFERENCE_COLUMNS)

    cold_level = supply_level(cold, cold_path)
    enable = rising_crossings(cold["time"], cold["en"], cold_level)
    if len(enable) == 0:
        raise MeasureError(f"{cold_path}: en never rises")

    # windows from enable and from the reference start
    results = []
    for path, waves, origin in ((cold_path, cold, enable[0]),
                                (reference_path, reference, reference["time"][0])):
        crossings = rising_crossings(waves["time"], waves["clk"], supply_level(waves, path))
        inside = crossings[(crossings >= origin + start) & (crossings <= origin + stop)]
        results.append(frequency(inside, f"{path}: clk in the window"))
    cold_hz, reference_hz = results

    return check_finite({
        "freq_cold_mhz": cold_hz / 1e6,
        "freq_reference_mhz": reference_hz / 1e6,
        "error_pct": abs(cold_hz / reference_hz - 1) * 100,
    }, cold_path)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Clock and start-up figures from wrdata waveforms.")
    commands = parser.add_subparsers(dest="command", required=True)
    clock = commands.add_parser("clock", help="frequency, power and divide ratio")
    clock.add_argument("file")
    startup = commands.add_parser("startup", help="frequency after enable against a reference run")
    startup.add_argument("cold")
    startup.add_argument("reference")
    startup.add_argument("--from", dest="start", type=float, default=10e-6, help="window start after enable, s")
    startup.add_argument("--to", dest="stop", type=float, default=12e-6, help="window end after enable, s")
    args = parser.parse_args(argv)

    try:
        if args.command == "clock":
            figures = measure_clock(args.file)
        else:
            figures = measure_startup(args.cold, args.reference, args.start, args.stop)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
