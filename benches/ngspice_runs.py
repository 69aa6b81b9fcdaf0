
import contextlib
import fcntl
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/subring.toml"
TOP = ROOT / "cells" / "subring.spice"
REFERENCE = ROOT / "benches" / "reference.spice"
TRIM_DRIVE = ROOT / "benches" / "trim_drive.spice"

SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                         r"Timestep too small|no such command|Unable to open input file|"
                         r"^Undefined parameter|^Too (few|many) parameters for subcircuit", re.M)
ANALYSIS_TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
TEMPERATURE_TOLERANCE = 0.01  # C


class RunError(Exception):
    pass


def environment(name, bench):
    value = os.environ.get(name, "")
    if not value:
        raise RunError(f"${name} is not set; the bench runs under signoff (signoff sim {CONFIG} {bench})")
    return value


# DECKS

def top_cell(path):
    """The subckt subring as the schematic defines it, less the includes of its blocks."""
    text = Path(path).read_text()
    match = re.search(r"(?ims)^\.subckt\s+subring\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise RunError(f"{path} defines no subckt subring")
    return match[0]


def schematic_top(netlist, top):
    """The schematic's subring where the netlist has none, since a drawn top comes in the extracted netlist."""
    try:
        drawn = re.search(r"(?im)^\.subckt\s+subring\s", Path(netlist).read_text())
    except OSError as error:
        raise RunError(f"cannot read the netlist {netlist}: {error.strerror}") from None
    return "" if drawn else top_cell(top)


def circuit_fields(header, netlist):
    """The includes of a point deck: models, cells, the bench reference, the code drive and the schematic's top where needed."""
    return {"HEADER": f'"{header}"', "NETLIST": f'"{netlist}"', "REFERENCE": f'"{REFERENCE}"', "TRIM_DRIVE": f'"{TRIM_DRIVE}"',
            "TOP": schematic_top(netlist, TOP)}


def fill(template, fields):
    text = Path(template).read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise RunError(f"{template}: the field {left[0]} is not filled")
    return text


# RUNS

@contextlib.contextmanager
def slot(folder, count):
    """One of count places, shared through lock files with every process that uses folder."""
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for number in range(count):
            handle = open(folder / f"slot{number}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                handle.close()
            return
        time.sleep(0.2)


def run_deck(folder, text, name, slots, jobs, minutes, outputs=()):
    """Writes point.sp into folder and runs it in one of the slots; its log is run.log."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (*outputs, "run.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "point.sp").write_text(text)
    with slot(slots, jobs), open(folder / "run.log", "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=minutes * 60,
                                  env=os.environ | {"OMP_NUM_THREADS": "1"})
        except subprocess.TimeoutExpired:
            raise RunError(f"{name}: ngspice ran over {minutes} minutes; see {folder / 'run.log'}") from None
    if done.returncode != 0:
        raise RunError(f"{name}: ngspice exited with {done.returncode}; see {folder / 'run.log'}")


# LOGS

def read_log(folder, name):
    """The text of a finished run's log; raises where it is missing or reports an error."""
    log = folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError:
        raise RunError(f"{name}: no ngspice log {log}") from None
    errors = [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]
    if errors:
        raise RunError(f"{name}: ngspice: {errors[0][:160]}; see {log}")
    return text


def check_temperature(text, wanted, name, log, required=True):
    """Every analysis of the log ran at wanted (C); with required, the log must name at least one."""
    found = ANALYSIS_TEMPERATURE.findall(text)
    if required and not found:
        raise RunError(f"{name}: the log names no analysis temperature; see {log}")
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise RunError(f"{name}: an analysis temperature in the log is not a number; see {log}") from None
    if any(abs(value - float(wanted)) > TEMPERATURE_TOLERANCE for value in values):
        raise RunError(f"{name}: ngspice ran at {', '.join(sorted(set(found)))} C, not {wanted} C; see {log}")


def check_reference(text, wanted, tolerance, name, log):
    """The diode current that the deck prints as iref_ua, within tolerance of wanted (A)."""
    current = re.findall(r"(?m)^iref_ua\s*=\s*(\S+)", text)
    try:
        measured = float(current[-1]) * 1e-6
    except (IndexError, ValueError):
        raise RunError(f"{name}: the log prints no diode current; see {log}") from None
    if not abs(measured / wanted - 1) <= tolerance:
        raise RunError(f"{name}: the reference gives {measured * 1e6:.5g} uA, not {wanted * 1e6:.5g} uA; see {log}")
    return measured


def clock_figures(path, name):
    try:
        return measure.measure_clock(str(path))
    except measure.MeasureError as error:
        raise RunError(f"{name}: {error}") from None


def report(name, action):
    """Exit status of action(), with a RunError printed under name."""
    try:
        action()
    except RunError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
