import argparse
import concurrent.futures
import csv
import math
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ngspice_runs  # noqa: E402
from ngspice_runs import RunError  # noqa: E402

DECK = ROOT / "benches" / "trim_point.sp"
RUNS_NAME = "trim_runs.csv"

# TRIM
BITS = 7
CODES = 1 << BITS
TARGET_HZ = 16e6
REFERENCE_CODE = 64                  # every row of the specification is judged here
TRIM_TEMP, TRIM_VDD = 27.0, 1.8      # the factory trim point
CARRIES = (31, 63, 95)               # each against the code above
IREF = 1e-6
IREF_TOLERANCE = 1e-3

# TRANSIENT
# byp is held 2 us from the operating point, as in model/point.sp, because the bias with byp
# on is still settling at 1 us: released there, code 64 ran 0.65 % fast at tt. The clock is
# then timed from 2.5 to 3.5 us. Against the same deck timed as model/point.sp (3 to 6 us),
# the schematic at 27 C and 1.8 V read -0.017, -0.018 and -0.014 % at codes 0, 64 and 127 at
# tt, -0.013 % at code 0 at ss and -0.015 % at code 127 at ff. The deck then took the step
# control of benches/clock.sp, which on the extracted macro at tt and code 64 read 15.5183
# against 15.5222 MHz (-0.025 %) in 21 s instead of 48 s.
RELEASE, START, STOP = 2e-6, 2.5e-6, 3.5e-6
NGSPICE_MINUTES = 20
JOBS = 4                             # ngspice runs at once over every corner of one signoff run


@dataclass(frozen=True)
class Run:
    code: int
    temp: float      # C
    vdd: float       # V

    def __post_init__(self):
        if not (isinstance(self.code, int) and 0 <= self.code < CODES):
            raise RunError(f"trim code {self.code!r} is not one of 0 to {CODES - 1}")
        object.__setattr__(self, "temp", round(float(self.temp), 6))
        object.__setattr__(self, "vdd", round(float(self.vdd), 6))

    @property
    def name(self):
        return f"code{self.code:03d}_{self.temp:g}c_{self.vdd:g}v".replace(".", "p").replace("-", "m")


def trim_run(code):
    return Run(code, TRIM_TEMP, TRIM_VDD)


# SEARCH

def approximate(frequency, target=TARGET_HZ, start=None):
    """Successive approximation from the top bit: a bit is kept while the frequency stays at or
    below target. frequency(code) gives Hz; start(codes), where given, is told of the runs that
    the last step will need either way."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if bit == 0 and start:
            start([neighbour for neighbour in (code - 1, trial + 1) if 0 <= neighbour < CODES])
        if frequency(trial) <= target:
            code = trial
    return code


def nearest(frequency, code, target=TARGET_HZ):
    """The code or one of its neighbours, whichever runs nearest target; the code itself on a tie."""
    candidates = [code] + [neighbour for neighbour in (code - 1, code + 1) if 0 <= neighbour < CODES]
    return min(candidates, key=lambda candidate: abs(frequency(candidate) - target))


def search(frequency, target=TARGET_HZ, start=None):
    return nearest(frequency, approximate(frequency, target, start), target)


# STEPS

def step_pct(low_hz, high_hz):
    """Frequency step from one code to the next, in % of the lower code's frequency."""
    if not (math.isfinite(low_hz) and math.isfinite(high_hz) and low_hz > 0 and high_hz > 0):
        raise RunError(f"a step needs two positive frequencies, not {low_hz!r} and {high_hz!r}")
    return 100 * (high_hz / low_hz - 1)


def steps(frequencies):
    """{code: step to code + 1 in %} for every code whose upper neighbour is there too."""
    return {code: step_pct(frequencies[code], frequencies[code + 1])
            for code in sorted(frequencies) if code + 1 in frequencies}


def largest_gap(found):
    """(code, step %) of the step of largest size, the first of equals."""
    if not found:
        raise RunError("there are no neighbouring codes to compare")
    return max(found.items(), key=lambda item: (abs(item[1]), -item[0]))


def non_monotonic(found):
    return {code: step for code, step in found.items() if step < 0}


# RUNS

def deck(run, header, netlist):
    fields = ngspice_runs.circuit_fields(header, netlist) | {
        "TEMP": f"{run.temp:g}", "VDD": f"{run.vdd:.6g}", "CODE": str(run.code),
        "RELEASE": f"{RELEASE:g}", "START": f"{START:g}", "STOP": f"{STOP:g}"}
    return ngspice_runs.fill(DECK, fields)


def measure_run(folder, run):
    """Frequency (Hz) and supply power (uW) of a finished run; raises where the run or its file is unusable."""
    log = folder / "run.log"
    text = ngspice_runs.read_log(folder, run.name)
    ngspice_runs.check_temperature(text, run.temp, run.name, log)
    ngspice_runs.check_reference(text, IREF, IREF_TOLERANCE, run.name, log)
    figures = ngspice_runs.clock_figures(folder / "point.txt", run.name)
    return {"freq_hz": figures["freq_mhz"] * 1e6, "power_uw": figures["power_uw"]}


def simulate(run, folder, header, netlist, slots, jobs):
    ngspice_runs.run_deck(folder, deck(run, header, netlist), run.name, slots, jobs, NGSPICE_MINUTES, ("point.txt",))
    return measure_run(folder, run)


class Runner:
    """Each run once: start() queues it on the workers, result() waits for it or makes it in the calling thread."""

    def __init__(self, simulate, workers):
        self.simulate = simulate
        self.pool = concurrent.futures.ThreadPoolExecutor(max(1, workers))
        self.futures = {}
        self.lock = threading.Lock()

    def start(self, run):
        with self.lock:
            if run not in self.futures:
                self.futures[run] = self.pool.submit(self.simulate, run)

    def result(self, run):
        with self.lock:
            future = self.futures.get(run)
            here = future is None
            if here:
                future = self.futures[run] = concurrent.futures.Future()
        if here:
            try:
                future.set_result(self.simulate(run))
            except Exception as error:  # noqa: BLE001, kept for finish(), which reports every failure
                future.set_exception(error)
        return future.result()

    def finish(self):
        """Waits for every run, then {run: figures or the exception}."""
        self.pool.shutdown(wait=True)
        return {run: future.exception() or future.result() for run, future in self.futures.items()}


def failures(outcomes):
    found = []
    for run, outcome in outcomes.items():
        if isinstance(outcome, RunError):
            found.append(str(outcome))
        elif isinstance(outcome, Exception):
            found.append(f"{run.name}: {outcome.__class__.__name__}: {outcome}")
    return sorted(found)


def note(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


# BENCH

def number(name):
    text = ngspice_runs.environment(name, "trim")
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"${name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise RunError(f"${name} is {text!r}, not a finite number")
    return value


def inputs(bench):
    folder = Path(ngspice_runs.environment("SIGNOFF_DIR", bench))
    header = Path(ngspice_runs.environment("SIGNOFF_HEADER", bench))
    netlist = Path(ngspice_runs.environment("SIGNOFF_NETLIST", bench))
    for path in (header, netlist):
        if not path.is_file():
            raise RunError(f"{path} is missing")
    return folder, header, netlist


def write_runs(path, corner, outcomes):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle, lineterminator="\n")
        table.writerow(["corner", "code", "temp", "vdd", "freq_mhz", "power_uw", "status"])
        for run in sorted(outcomes, key=lambda run: (run.temp != TRIM_TEMP or run.vdd != TRIM_VDD, run.code)):
            outcome = outcomes[run]
            if isinstance(outcome, Exception):
                table.writerow([corner, run.code, f"{run.temp:g}", f"{run.vdd:g}", "", "", f"failed: {outcome}"])
            else:
                table.writerow([corner, run.code, f"{run.temp:g}", f"{run.vdd:g}", f"{outcome['freq_hz'] / 1e6:.6f}",
                                f"{outcome['power_uw']:.6f}", "ok"])


def bench(jobs):
    corner = ngspice_runs.environment("SIGNOFF_CORNER", "trim")
    folder, header, netlist = inputs("trim")
    temp, vdd = number("SIGNOFF_TEMP"), number("SIGNOFF_VDD")

    started = time.monotonic()
    runner = Runner(lambda run: simulate(run, folder / "runs" / run.name, header, netlist, folder.parent / ".trim_slots", jobs),
                    jobs - 1)

    # The search's first trial runs here while the workers take its two possible second
    # trials (32 and 96, both carries) and then the range and the other carries.
    for code in (32, 96, 0, CODES - 1, *CARRIES):
        runner.start(trim_run(code))
    stopped = None
    try:
        code = search(lambda code: runner.result(trim_run(code))["freq_hz"],
                      start=lambda codes: [runner.start(trim_run(code)) for code in codes])
        at_corner = runner.result(Run(code, temp, vdd))
    except Exception as error:  # noqa: BLE001, every failure is reported below once all runs have ended
        stopped = error
    outcomes = runner.finish()
    write_runs(folder / RUNS_NAME, corner, outcomes)
    broken = failures(outcomes)
    if broken:
        raise RunError(f"{len(broken)} of {len(outcomes)} transistor runs failed: " + " | ".join(broken))
    if stopped:
        raise RunError(f"the search stopped: {stopped.__class__.__name__}: {stopped}")
    note(f"code {code} at {corner}, {len(outcomes)} transistor runs in {time.monotonic() - started:.0f} s")

    def freq(code):
        return outcomes[trim_run(code)]["freq_hz"]

    trimmed = freq(code)
    error = 100 * (trimmed / TARGET_HZ - 1)
    figures = {
        "code": code,
        "freq_mhz": trimmed / 1e6,
        "error_pct": abs(error),
        "error_signed_pct": error,
        "corner_freq_mhz": at_corner["freq_hz"] / 1e6,
        "drift_pct": 100 * (at_corner["freq_hz"] / trimmed - 1),
        "ref_freq_mhz": freq(REFERENCE_CODE) / 1e6,
        "low_ratio": freq(0) / freq(REFERENCE_CODE),
        "high_ratio": freq(CODES - 1) / freq(REFERENCE_CODE),
        **{f"step_{carry}_pct": step_pct(freq(carry), freq(carry + 1)) for carry in CARRIES},
        "power_high_uw": outcomes[trim_run(CODES - 1)]["power_uw"],
        "runs": len(outcomes),
    }
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim search of subring at one corner, under signoff.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="the signoff command of bench trim, at $SIGNOFF_CORNER")
    run.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once over all corners of a run (default {JOBS})")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    return ngspice_runs.report("trim", lambda: bench(args.jobs))


if __name__ == "__main__":
    sys.exit(main())
