import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "buffer.sp"
CASES = ROOT / "tests" / "cases"

MODELS = [
    ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
    ".temp 27",
    ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
]
NAMES = ["idd_ua", "duty_pct", "divide_ratio", "clk_rise_ns", "min_high_ns", "stopped", "restarted"]

# KNOWN ANSWERS
# None stands for a figure that the deck must print as failed.
RUNNING = {"duty_pct": 40.0, "divide_ratio": 2.0, "clk_rise_ns": 0.8}
EXPECTED = {
    "clean": {"idd_ua": 0.5, **RUNNING, "min_high_ns": 25.0, "stopped": 1, "restarted": 1},
    "runt_first": {"idd_ua": 0.5, **RUNNING, "min_high_ns": 6.0, "stopped": 1, "restarted": 1},
    "runt_last": {"idd_ua": 0.5, **RUNNING, "min_high_ns": 8.0, "stopped": 0, "restarted": 1},
    "never_stops": {"idd_ua": 2.0, "duty_pct": 30.0, "divide_ratio": 2.0, "clk_rise_ns": 1.6,
                    "min_high_ns": 18.75, "stopped": 0, "restarted": 1},
    "parks_high": {"idd_ua": 0.5, **RUNNING, "min_high_ns": 25.0, "stopped": 0, "restarted": 0},
    "no_restart": {"idd_ua": 0.5, **RUNNING, "min_high_ns": 25.0, "stopped": 1, "restarted": 0},
    "dead": {"idd_ua": 0.0, "duty_pct": None, "divide_ratio": None, "clk_rise_ns": None,
             "min_high_ns": None, "stopped": None, "restarted": 0},
}
TOLERANCE = {
    "idd_ua": {"rel": 0.01, "abs": 0.005},
    "duty_pct": {"abs": 0.5},
    "divide_ratio": {"abs": 0.01},
    "clk_rise_ns": {"rel": 0.03},
    "min_high_ns": {"rel": 0.03},
    "stopped": {"abs": 0},
    "restarted": {"abs": 0},
}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
# A measure that finds no crossing reports "out of interval", and the deck prints that
# figure as failed. Every other error line voids the run.
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"could not find|unable to open|cannot open|no such|undefined parameter|missing \.endc", re.I)
MEASURE_MISS = re.compile(r"^\s*error: measure\s+\w+\s+.*out of interval", re.I)


class BenchFailed(Exception):
    pass


# RUNNING THE DECK

def run_bench(folder, standin, deck=DECK):
    if not deck.is_file():
        raise BenchFailed(f"no deck at {deck}")
    lines = deck.read_text().splitlines()
    path = folder / "buffer.sp"
    path.write_text("\n".join([lines[0], *MODELS, f'.include "{standin}"', *lines[1:]]) + "\n")

    # A user start-up file could change the run, so the folder gets its own.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    return subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)


def figures(done):
    if done.returncode != 0:
        raise BenchFailed(f"ngspice exit code {done.returncode}")
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if ERROR.search(line) and not MEASURE_MISS.match(line)]
    if errors:
        raise BenchFailed("; ".join(errors[:3]))

    values = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in NAMES:
            if match[1] in values:
                raise BenchFailed(f"{match[1]} printed twice")
            values[match[1]] = None if match[2] == "failed" else float(match[2])
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise BenchFailed(f"not printed: {', '.join(missing)}")
    return values


def cut_deck(folder):
    lines = DECK.read_text().splitlines(keepends=True)
    path = folder / "cut.sp"
    path.write_text("".join(lines[:len(lines) // 2]))
    return path


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    jobs = {case: (CASES / f"buffer_standin_{case}.spice", DECK) for case in EXPECTED}
    jobs["cut"] = (CASES / "buffer_standin_clean.spice", cut_deck(tmp_path_factory.mktemp("source")))

    # Two ngspice runs at a time, each on one thread
    with ThreadPoolExecutor(max_workers=2) as pool:
        started = {name: pool.submit(run_bench, tmp_path_factory.mktemp(name), standin, deck)
                   for name, (standin, deck) in jobs.items()}
        return {name: future.result() for name, future in started.items()}


# KNOWN ANSWERS

@pytest.mark.parametrize("case, figure", [(case, name) for case in EXPECTED for name in NAMES])
def test_known_answer(runs, case, figure):
    value = figures(runs[case])[figure]
    expected = EXPECTED[case][figure]
    if expected is None:
        assert value is None, f"{figure} reads {value}, not failed"
    else:
        assert value is not None, f"{figure} failed"
        assert value == pytest.approx(expected, **TOLERANCE[figure])


# BROKEN INPUTS

def test_cut_deck_fails(runs):
    with pytest.raises(BenchFailed):
        figures(runs["cut"])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(BenchFailed):
        run_bench(tmp_path, CASES / "buffer_standin_clean.spice", tmp_path / "absent.sp")


def test_error_line_voids_printed_figures():
    printed = "".join(f"{name} = 1.000000e+00\n" for name in NAMES)
    done = subprocess.CompletedProcess([], 0, printed, "Error: no such vector v(clk)\n")
    with pytest.raises(BenchFailed):
        figures(done)
