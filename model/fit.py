"""Fit of the subring real-number model at one corner, and its frequency for make model."""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ngspice_runs  # noqa: E402
from ngspice_runs import RunError as ModelError  # noqa: E402

LIMITS = ROOT / "signoff" / "subring.limits.toml"
CONFIG = ROOT / "signoff" / "subring.toml"
DECK = ROOT / "model" / "point.sp"
MODEL = ROOT / "model" / "subring_model.sv"
MODEL_BENCH = ROOT / "model" / "subring_model_tb.sv"
PARAMS_NAME = "subring_model_params.svh"
POINTS_NAME = "model_points.csv"

# POINTS
I_UNIT, V_UNIT = 1e-6, 1.8           # the model's reference point: F0 is at 1 uA and 1.8 V
FIT_CURRENTS = (0.5e-6, 1e-6, 2e-6)  # at the corner's supply
FIT_SUPPLY_CURRENT = 1e-6            # at the corner's supply and 0.1 V either side
CHECK_CURRENTS = (0.7e-6, 1.4e-6)    # at the corner's supply and 0.1 V either side
SUPPLY_STEP = 0.1
SUPPLY_RANGE = (1.62, 1.98)          # the pins' rated supply
CURRENT_RANGE = (0.25e-6, 4e-6)      # what make model accepts

# TRANSIENT
# byp is held while the ring starts from the operating point, as in benches/clock.sp, and
# the clock is timed from START to STOP: 8 periods at 0.5 uA and ss_cold.
RELEASE, START, STOP = 2e-6, 2.5e-6, 3.5e-6
IREF_TOLERANCE = 1e-3                # the servo must reach the point's current this closely
NGSPICE_MINUTES = 20
JOBS = 6                             # ngspice runs at once over every corner of one signoff run


@dataclass(frozen=True)
class Point:
    role: str        # fit or check
    iref: float      # A
    vdd: float       # V

    @property
    def name(self):
        return f"{self.role}_{self.iref * 1e6:.2f}ua_{self.vdd:.2f}v".replace(".", "p")


def supplies(vdd):
    """The corner's supply and 0.1 V either side, within the rated range."""
    low, high = SUPPLY_RANGE
    found = [round(vdd + step, 6) for step in (-SUPPLY_STEP, 0.0, SUPPLY_STEP)]
    return [level for level in found if low - 1e-9 <= level <= high + 1e-9]


def plan(vdd):
    if not SUPPLY_RANGE[0] - 1e-9 <= vdd <= SUPPLY_RANGE[1] + 1e-9:
        raise ModelError(f"the corner's supply {vdd:g} V lies outside {SUPPLY_RANGE[0]:g} to {SUPPLY_RANGE[1]:g} V")
    points = [Point("fit", current, vdd) for current in FIT_CURRENTS]
    points += [Point("fit", FIT_SUPPLY_CURRENT, level) for level in supplies(vdd) if level != vdd]
    points += [Point("check", current, level) for current in CHECK_CURRENTS for level in supplies(vdd)]
    return points


# FIT

def fit(results, vdd):
    """F0 (Hz), A and KV (1/V) from [(iref A, vdd V, freq Hz)] of the fit points at a corner's supply vdd.

    KV comes from the points at 1 uA, by a straight line through frequency against supply.
    F0 and A come from a line through log frequency against log current at the corner's
    supply, once the supply factor is taken out.
    """
    rows = np.array([(float(i), float(v), float(f)) for i, v, f in results], dtype=float).reshape(-1, 3)
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 0] <= 0) or np.any(rows[:, 2] <= 0):
        raise ModelError("every fit point needs a positive current and frequency")
    current, supply, freq = rows.T

    at_unit = np.isclose(current, FIT_SUPPLY_CURRENT, rtol=1e-6, atol=0)
    levels = supply[at_unit]
    if len(np.unique(np.round(levels, 6))) < 2:
        raise ModelError(f"KV needs the {FIT_SUPPLY_CURRENT * 1e6:g} uA point at two supplies or more, "
                         f"and there are {len(np.unique(np.round(levels, 6)))}")
    slope, intercept = np.polyfit(levels - V_UNIT, freq[at_unit], 1)
    kv = slope / intercept

    at_corner = np.isclose(supply, vdd, rtol=0, atol=1e-6)
    if len(np.unique(current[at_corner])) < 2:
        raise ModelError(f"A needs two currents or more at the corner's supply {vdd:g} V")
    factor = 1 + kv * (vdd - V_UNIT)
    if not factor > 0:
        raise ModelError(f"KV = {kv:g} per volt leaves no positive supply factor at {vdd:g} V")
    exponent, log_f0 = np.polyfit(np.log(current[at_corner] / I_UNIT), np.log(freq[at_corner] / factor), 1)
    f0 = math.exp(log_f0)
    if not all(map(math.isfinite, (f0, exponent, kv))):
        raise ModelError("the fit gave a value that is not finite")
    return f0, float(exponent), float(kv)


def formula_hz(params, iref, vdd):
    """The model's law, for the tests. The bench takes the model's frequency from Icarus."""
    f0, exponent, kv = params
    return f0 * (iref / I_UNIT) ** exponent * (1 + kv * (vdd - V_UNIT))


def worst(errors):
    """Index of the largest absolute error, the first of equals."""
    if not errors:
        raise ModelError("there is no check point to compare")
    values = [abs(float(error)) for error in errors]
    if not all(map(math.isfinite, values)):
        raise ModelError("an error is not finite")
    return max(range(len(values)), key=lambda index: (values[index], -index))


def supply_signs_agree(points):
    """1 where the model's frequency moves with supply the same way as the transistors' at every
    fresh current, else 0, from [(iref A, vdd V, freq Hz, model Hz)]."""
    by_current = {}
    for iref, vdd, freq, model in points:
        by_current.setdefault(round(float(iref) * 1e12), []).append((float(vdd), float(freq), float(model)))
    slopes = 0
    for runs in by_current.values():
        if len({round(vdd, 6) for vdd, _, _ in runs}) < 2:
            continue
        low, high = min(runs), max(runs)
        transistor, model = high[1] - low[1], high[2] - low[2]
        if transistor == 0 or model == 0:
            return 0
        slopes += 1
        if (transistor > 0) != (model > 0):
            return 0
    if not slopes:
        raise ModelError("no fresh current was run at two supplies")
    return 1


def compare(freq_hz, model_hz):
    """Errors in % of the model against each fresh run, and the index of the worst."""
    errors = [100 * (model / freq - 1) for freq, model in zip(freq_hz, model_hz, strict=True)]
    return errors, worst(errors)


# PARAMETER FILE

PARAMS_LINE = re.compile(r"(?m)^\s*localparam\s+real\s+SUBRING_(F0_HZ|A|KV)\s*=\s*([^;\s]+)\s*;\s*$")
CORNER_LINE = re.compile(r"(?m)^// corner: (\S+)$")


def write_params(path, corner, params, note=""):
    f0, exponent, kv = params
    text = [f"// subring_model parameters, fitted by model/fit.py{note}",
            "// f = F0_HZ (ibias / 1 uA)^A (1 + KV (vdd - 1.8 V))",
            f"// corner: {corner}",
            f"localparam real SUBRING_F0_HZ = {f0:.9e};",
            f"localparam real SUBRING_A = {exponent:.9e};",
            f"localparam real SUBRING_KV = {kv:.9e};"]
    Path(path).write_text("\n".join(text) + "\n")


def read_params(path, corner=None):
    """(F0, A, KV) from a parameter file; a missing, garbled or other corner's file raises."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read the model parameters ({error.__class__.__name__}: "
                         f"{getattr(error, 'strerror', None) or error})") from None
    found = {}
    for name, value in PARAMS_LINE.findall(text):
        if name in found:
            raise ModelError(f"{path}: SUBRING_{name} is given twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}: SUBRING_{name} is {value!r}, not a number") from None
    missing = [name for name in ("F0_HZ", "A", "KV") if name not in found]
    if missing:
        raise ModelError(f"{path}: no line 'localparam real SUBRING_{missing[0]} = NUMBER;'")
    if not all(map(math.isfinite, found.values())) or not found["F0_HZ"] > 0:
        raise ModelError(f"{path}: the parameters must be finite and F0_HZ positive")
    named = CORNER_LINE.findall(text)
    if corner is not None and named != [corner]:
        raise ModelError(f"{path}: the file is for corner {', '.join(named) or 'none named'}, not {corner}")
    return found["F0_HZ"], found["A"], found["KV"]


# ICARUS

def run_model(params_path, points, folder):
    """The model's frequency (Hz) at each (iref A, vdd V), timed from its clk edges in Icarus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    read_params(params_path)
    if Path(params_path).resolve() != (folder / PARAMS_NAME).resolve():
        shutil.copyfile(params_path, folder / PARAMS_NAME)
    (folder / "points.txt").write_text("".join(f"{iref:.9e} {vdd:.9e}\n" for iref, vdd in points))
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ModelError(f"{tool} (Icarus Verilog) is not on PATH")
    log = folder / "icarus.log"
    with open(log, "w") as stream:
        built = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp"),
                                str(MODEL), str(MODEL_BENCH)], stdout=stream, stderr=subprocess.STDOUT, timeout=120)
        if built.returncode != 0:
            raise ModelError(f"iverilog failed on the model (exit {built.returncode}); see {log}")
        done = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+points={folder / 'points.txt'}"],
                              capture_output=True, text=True, timeout=600)
        stream.write(done.stdout + done.stderr)
    found = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"freq_hz (\d+) (\S+)", line.strip())
        if match:
            found[int(match[1])] = float(match[2])
    if done.returncode != 0 or sorted(found) != list(range(len(points))):
        raise ModelError(f"the model in Icarus gave {len(found)} of {len(points)} frequencies "
                         f"(exit {done.returncode}); see {log}")
    values = [found[index] for index in range(len(points))]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ModelError(f"the model in Icarus gave a frequency that is not positive and finite; see {log}")
    return values


# TRANSISTOR RUNS

def deck(point, header, netlist):
    fields = ngspice_runs.circuit_fields(header, netlist) | {
        "VDD": f"{point.vdd:.6g}", "IREF": f"{point.iref:.6g}", "RELEASE": f"{RELEASE:g}", "START": f"{START:g}", "STOP": f"{STOP:g}"}
    return ngspice_runs.fill(DECK, fields)


def measure_point(folder, point):
    """Frequency (Hz) of a finished run; raises where the run or its file is unusable."""
    log = folder / "run.log"
    text = ngspice_runs.read_log(folder, point.name)
    wanted = os.environ.get("SIGNOFF_TEMP")
    if wanted:
        ngspice_runs.check_temperature(text, wanted, point.name, log, required=False)
    ngspice_runs.check_reference(text, point.iref, IREF_TOLERANCE, point.name, log)
    return ngspice_runs.clock_figures(folder / "point.txt", point.name)["freq_mhz"] * 1e6


def simulate(point, folder, header, netlist, slots, jobs):
    ngspice_runs.run_deck(folder, deck(point, header, netlist), point.name, slots, jobs, NGSPICE_MINUTES, ("point.txt",))
    return measure_point(folder, point)


def run_points(points, folder, header, netlist, slots, jobs):
    """{point: freq Hz}. Every run is tried, and any failure raises once all have ended."""
    order = sorted(points, key=lambda point: (-point.iref, -point.vdd))  # the longest runs first
    found, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = {pool.submit(simulate, point, folder / point.name, header, netlist, slots, jobs): point for point in order}
        for future in concurrent.futures.as_completed(futures):
            point = futures[future]
            try:
                found[point] = future.result()
                note(f"{point.role} {point.iref * 1e6:g} uA {point.vdd:g} V: {found[point] / 1e6:.5f} MHz")
            except ModelError as error:
                failures.append(str(error))
            except Exception as error:  # noqa: BLE001, a crash of one run is reported with the others
                failures.append(f"{point.name}: {error.__class__.__name__}: {error}")
    if failures:
        raise ModelError(f"{len(failures)} of {len(points)} transistor runs failed: " + " | ".join(sorted(failures)))
    return found


def note(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# BENCH

def environment(name):
    return ngspice_runs.environment(name, "model")


def bench(jobs):
    corner = environment("SIGNOFF_CORNER")
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise ModelError(f"$SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
    for path in (header, netlist):
        if not path.is_file():
            raise ModelError(f"{path} is missing")

    points = plan(vdd)
    started = time.monotonic()
    freq = run_points(points, folder / "runs", header, netlist, folder.parent / ".model_slots", jobs)
    note(f"{len(points)} transistor runs in {time.monotonic() - started:.0f} s")

    fitted = [point for point in points if point.role == "fit"]
    params = fit([(point.iref, point.vdd, freq[point]) for point in fitted], vdd)
    params_path = folder / PARAMS_NAME
    write_params(params_path, corner, params, f" at {corner} ({os.environ.get('SIGNOFF_PROCESS', '?')}, "
                                              f"{vdd:g} V, {os.environ.get('SIGNOFF_TEMP', '?')} C)")
    model = dict(zip(points, run_model(params_path, [(point.iref, point.vdd) for point in points], folder / "icarus"),
                     strict=True))

    checked = [point for point in points if point.role == "check"]
    errors, index = compare([freq[point] for point in checked], [model[point] for point in checked])
    worst_point = checked[index]
    residuals = [100 * (model[point] / freq[point] - 1) for point in fitted]

    with open(folder / POINTS_NAME, "w", newline="") as handle:
        table = csv.writer(handle, lineterminator="\n")
        table.writerow(["corner", "iref_ua", "vdd", "freq_mhz", "model_mhz", "role"])
        for point in points:
            table.writerow([corner, f"{point.iref * 1e6:g}", f"{point.vdd:g}", f"{freq[point] / 1e6:.6f}",
                            f"{model[point] / 1e6:.6f}", point.role])

    figures = {
        "error_pct": abs(errors[index]),
        "f0_mhz": params[0] / 1e6,
        "exponent": params[1],
        "kv_per_v": params[2],
        "worst_error_pct": errors[index],
        "worst_iref_ua": worst_point.iref * 1e6,
        "worst_vdd": worst_point.vdd,
        "worst_freq_mhz": freq[worst_point] / 1e6,
        "worst_model_mhz": model[worst_point] / 1e6,
        "fit_error_pct": max(map(abs, residuals)),
        "supply_sign_agrees": supply_signs_agree([(point.iref, point.vdd, freq[point], model[point]) for point in checked]),
        "check_points": len(checked),
    }
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


# MAKE MODEL

def corners():
    try:
        with open(LIMITS, "rb") as handle:
            return {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ModelError(f"{LIMITS}: cannot read the corners ({error})") from None


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ModelError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{what} is {text!r}, not a finite number")
    return value


def checked_inputs(corner, iref, vdd):
    known = corners()
    for name, value in (("CORNER", corner), ("IREF", iref), ("VDD", vdd)):
        if not str(value).strip():
            raise ModelError(f"{name} is not given: make model CORNER={'|'.join(known)} IREF=1.2e-6 VDD=1.7")
    if corner not in known:
        raise ModelError(f"CORNER is {corner!r}, not one of the corners {', '.join(known)}")
    current = number(iref, "IREF (A)")
    if not CURRENT_RANGE[0] * (1 - 1e-9) <= current <= CURRENT_RANGE[1] * (1 + 1e-9):
        raise ModelError(f"IREF is {iref} A, outside {CURRENT_RANGE[0] * 1e6:g} to {CURRENT_RANGE[1] * 1e6:g} uA "
                         "(IREF is in amperes, such as 1.2e-6)")
    supply = number(vdd, "VDD (V)")
    if not SUPPLY_RANGE[0] - 1e-9 <= supply <= SUPPLY_RANGE[1] + 1e-9:
        raise ModelError(f"VDD is {vdd} V, outside {SUPPLY_RANGE[0]:g} to {SUPPLY_RANGE[1]:g} V")
    return corner, current, supply


def fitted_params(corner, out):
    """The corner's parameter file under out, fitted first where it is missing or older than its sources."""
    path = out / corner / "spec" / "model" / corner / PARAMS_NAME
    sources = [ROOT / "layout" / "core.py", DECK, ngspice_runs.REFERENCE, ngspice_runs.TRIM_DRIVE, Path(__file__),
               ROOT / "benches" / "measure.py",
               ROOT / "benches" / "ngspice_runs.py", ROOT / "benches" / "subring.benches.toml",
               *sorted((ROOT / "cells").glob("*.spice"))]
    if path.is_file() and path.stat().st_mtime >= max(source.stat().st_mtime for source in sources if source.exists()):
        return path
    log = out / f"{corner}.log"
    note(f"fitting the model at {corner} (a few minutes); log {log}")
    out.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        for command in (["make", "--no-print-directory", "layout"],
                        ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "model", "--corner", corner,
                         "--out", str(out / corner)]):
            stream.write(f"$ {' '.join(command)}\n")
            stream.flush()
            try:
                done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            except OSError as error:
                raise ModelError(f"{command[0]} did not start ({error})") from None
            if done.returncode != 0:
                raise ModelError(f"'{' '.join(command)}' failed (exit {done.returncode}); see {log}")
    if not path.is_file():
        raise ModelError(f"the fit wrote no {path}; see {log}")
    return path


def predict(corner, iref, vdd, params, out):
    corner, current, supply = checked_inputs(corner, iref, vdd)
    out = Path(out) if Path(out).is_absolute() else ROOT / out
    path = Path(params) if params else fitted_params(corner, out)
    read_params(path, corner)
    (value,) = run_model(path, [(current, supply)], out / "predict" / corner)
    note(f"{corner} at {current * 1e6:g} uA and {supply:g} V, parameters {path}")
    print(f"freq_mhz = {value / 1e6:.6f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="the signoff command of bench model, at $SIGNOFF_CORNER")
    run.add_argument("--jobs", type=int, default=int(os.environ.get("MODEL_JOBS", JOBS)),
                     help=f"ngspice runs at once over all corners of a run (default $MODEL_JOBS or {JOBS})")
    guess = commands.add_parser("predict", help="the model's frequency in MHz")
    guess.add_argument("--corner", default="")
    guess.add_argument("--iref", default="", help="A")
    guess.add_argument("--vdd", default="", help="V")
    guess.add_argument("--params", default="", help="a parameter file, in place of the corner's fit")
    guess.add_argument("--out", default="build/model", help="where the fits go")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            bench(args.jobs)
        else:
            predict(args.corner, args.iref, args.vdd, args.params, args.out)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
