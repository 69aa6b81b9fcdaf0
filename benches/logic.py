import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("model/subring_model.sv", "rtl/subring_fcheck.sv")
BENCHES = {
    "main": "rtl/tb/subring_fcheck_tb.sv",
    "reset": "rtl/tb/subring_fcheck_reset_tb.sv",
}
SECONDS = 600  # per compile or simulation, far above the few seconds that one takes

FAILURES = re.compile(r"^failures = (\S+)$")
CHECKS = re.compile(r"^(\d+) checks, (\d+) failed$")
FINISHED = "bench finished"


class LogicError(Exception):
    pass


# LOG READER

def read_log(text):
    """Return (checks, failures) from a bench log, or raise LogicError."""
    lines = [line.strip() for line in text.splitlines()]
    if any(line.startswith("FAILED watchdog") for line in lines):
        raise LogicError("the bench's watchdog fired")
    if FINISHED not in lines:
        raise LogicError("the bench did not finish")

    failures = [match.group(1) for match in map(FAILURES.match, lines) if match]
    if len(failures) != 1:
        raise LogicError(f"{len(failures)} failures lines, one expected")
    if not failures[0].isdigit():
        raise LogicError(f"failures = {failures[0]} is not a count")

    totals = [match.groups() for match in map(CHECKS.match, lines) if match]
    if len(totals) != 1:
        raise LogicError(f"{len(totals)} check totals, one expected")
    checks, failed = (int(value) for value in totals[0])
    if failed != int(failures[0]):
        raise LogicError(f"the totals give {failed} failed checks, the failures line {failures[0]}")
    if checks == 0 or failed > checks:
        raise LogicError(f"{failed} failed of {checks} checks")
    return checks, failed


# SIMULATION

def run(command, log, what):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what} took over {SECONDS} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{what} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(name, bench, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is missing")
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), *SOURCES, bench], folder / f"{name}_compile.log",
        f"iverilog on {bench}")
    output = run(["vvp", "-n", str(image)], folder / f"{name}.log", f"vvp on {bench}")
    try:
        return read_log(output)
    except LogicError as error:
        raise LogicError(f"{name} bench: {error}") from None


def main():
    parser = argparse.ArgumentParser(description="Runs the subring_fcheck benches in Icarus.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "build/logic"),
                        help="run folder (default $SIGNOFF_DIR, else build/logic)")
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    total = 0
    try:
        for name, bench in BENCHES.items():
            checks, failed = simulate(name, bench, folder)
            print(f"{name} bench: {failed} of {checks} checks failed")
            total += failed
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
