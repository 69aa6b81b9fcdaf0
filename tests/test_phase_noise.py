import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "phase_noise.py"
WHITE = ROOT / "tests" / "cases" / "phase_noise_white"

# the white case, as typed into its files
CARRIER = 16e6
OFFSET = 10e3
PIN_P, PIN_N = 3e-6, 6e-6
FILTERED_P, FILTERED_N = 2e-12, 4e-12  # uncorrelated
BYPASSED_P, BYPASSED_N = 20e-12, 40e-12  # fully correlated

# weight runs written beside it
WEIGHT_P, WEIGHT_N = 1.25, -0.5
STEP = 3e-3
HELD = {"p_low": 2.94e-6, "p_high": 3.06e-6, "n_low": 5.88e-6, "n_high": 6.12e-6}
RUNNING_P = {"p_low": 2.80e-6, "p_high": 3.00e-6}  # free ring's vddr average, unlike the held ratio
SUPPLY_STEPS = {"p_low": (1, 0), "p_high": (-1, 0), "n_low": (0, 1), "n_high": (0, -1)}
WEIGHT_NAMES = ("sens_p", "sens_n", "sens_p_running")


def run_frequency(run, weight_p=WEIGHT_P, weight_n=WEIGHT_N):
    path_name = run[0]
    pin, weight = (PIN_P, weight_p) if path_name == "p" else (PIN_N, weight_n)
    return CARRIER * (HELD[run] / pin) ** weight


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.split()
        assert equals == "="
        assert "estimate" in name or name in WEIGHT_NAMES
        values[name] = float(number)
    return values


def assert_failed(result, words):
    assert result.returncode == 1
    assert result.stdout == ""
    assert words in result.stderr
    assert "no estimate made" in result.stderr


def stage_fraction(density, pin):
    # a ninth of the pin's noise power against a third of its current
    return (density**2 / 9) / (pin / 3) ** 2


def dbc_hz(fractional):
    return 10 * math.log10(CARRIER**2 * fractional / (2 * OFFSET**2))


def uncorrelated(density_p, density_n, weight_p=WEIGHT_P, weight_n=WEIGHT_N):
    return dbc_hz(weight_p**2 * stage_fraction(density_p, PIN_P) + weight_n**2 * stage_fraction(density_n, PIN_N))


def correlated(density_p, density_n, weight_p=WEIGHT_P, weight_n=WEIGHT_N):
    # one shared source: amplitudes add with the weights' signs
    return dbc_hz((weight_p * math.sqrt(stage_fraction(density_p, PIN_P))
                   + weight_n * math.sqrt(stage_fraction(density_n, PIN_N))) ** 2)


def bound(density_p, density_n, weight_p=WEIGHT_P, weight_n=WEIGHT_N):
    return correlated(density_p, density_n, abs(weight_p), abs(weight_n))


# WEIGHT RUNS

def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" " + "  ".join(f"{name:<21}" for name in names)]
    lines += [" " + "  ".join(f"{value:.15e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")


def triangle(frequency, cycles=12, low=0.1, high=1.1):
    # vertices only, so that linear interpolation finds every crossing exactly
    time = np.arange(2 * cycles + 1) / (2 * frequency)
    node = np.where(np.arange(len(time)) % 2 == 0, low, high)
    return time, node


def write_step_run(folder, run, frequency=None, running=None, steps=None, waveform=triangle):
    time, node = waveform(run_frequency(run) if frequency is None else frequency)
    if running is None:
        running = RUNNING_P.get(run, PIN_P)
    drop, rise = SUPPLY_STEPS[run] if steps is None else steps

    # current ripple in step with out, whose average over whole cycles is the running value
    middle, span = (node.max() + node.min()) / 2, node.max() - node.min()
    ripple = 0.2 * (node - middle) / span if span > 0 else 0 * node
    current = running * (1 + ripple)
    ones = np.ones_like(time)
    write_table(folder / f"weight_{run}.txt", ("time", "out", "path_p", "path_n", "vddr_drop", "vssr_rise"),
                (time, node, current, current, drop * STEP * ones, rise * STEP * ones))


def write_held(folder, held=None, step=STEP):
    held = dict(HELD, **(held or {}))
    names = ["vdd"] + [f"path_{name}_a" for name in HELD] + ["step_v"]
    write_table(folder / "weight_op.txt", names, [[1.8]] + [[held[name]] for name in HELD] + [[step]])


def write_weights(folder):
    write_held(folder)
    for name in HELD:
        write_step_run(folder, name)


# CASE EDITING

@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(WHITE, folder)
    write_weights(folder)
    return folder


def edit_lines(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def scale_densities(folder, factor):
    for path in folder.glob("noise_*_*.txt"):
        edit_lines(path, lambda lines: lines[:1] + [
            f" {line.split()[0]}  {float(line.split()[1]) * factor:.15e} " for line in lines[1:]])


def set_density(path, density):
    edit_lines(path, lambda lines: lines[:1] + [f" {line.split()[0]}  {density:.15e} " for line in lines[1:]])


# KNOWN ANSWERS

def test_white_noise_gives_the_formula(case):
    values = figures(run(case))
    filtered = uncorrelated(FILTERED_P, FILTERED_N)
    bypassed = correlated(BYPASSED_P, BYPASSED_N)
    assert values["pn_estimate_filtered_dbc_hz"] == pytest.approx(filtered, abs=0.1)
    assert values["pn_estimate_bypassed_dbc_hz"] == pytest.approx(bypassed, abs=0.1)
    assert values["pn_estimate_difference_db"] == pytest.approx(bypassed - filtered, abs=0.1)
    assert values["pn_estimate_filtered_bound_dbc_hz"] == pytest.approx(bound(FILTERED_P, FILTERED_N), abs=0.1)
    assert values["pn_estimate_bypassed_bound_dbc_hz"] == pytest.approx(bound(BYPASSED_P, BYPASSED_N), abs=0.1)
    assert values["pn_estimate_correlation_filtered"] == pytest.approx(0, abs=1e-6)
    assert values["pn_estimate_correlation_bypassed"] == pytest.approx(1, abs=1e-6)
    assert values["pn_estimate_carrier_mhz"] == pytest.approx(16)

    # The former equal weights of +0.5 read 8 dB lower here, far outside the tolerance.
    assert abs(uncorrelated(FILTERED_P, FILTERED_N, 0.5, 0.5) - filtered) > 5


def test_negative_weight_cancels_shared_noise(case):
    # With the paths fully correlated the NMOS path's negative weight takes away part of
    # the PMOS path's noise, and the bound adds the two.
    values = figures(run(case))
    shared_p = math.sqrt(stage_fraction(BYPASSED_P, PIN_P))
    shared_n = math.sqrt(stage_fraction(BYPASSED_N, PIN_N))
    cancelled = dbc_hz((WEIGHT_P * shared_p - abs(WEIGHT_N) * shared_n) ** 2)
    added = dbc_hz((WEIGHT_P * shared_p + abs(WEIGHT_N) * shared_n) ** 2)
    assert values["pn_estimate_bypassed_dbc_hz"] == pytest.approx(cancelled, abs=0.05)
    assert values["pn_estimate_bypassed_bound_dbc_hz"] == pytest.approx(added, abs=0.05)
    assert added - cancelled == pytest.approx(20 * math.log10(1.75 / 0.75), abs=0.01)


def test_swapped_weights_are_caught(case):
    # Unequal fractional noise in the two paths, so that a weight on the wrong path shows.
    quiet_n = 1e-12
    set_density(case / "noise_n_filtered.txt", quiet_n)
    set_density(case / "noise_difference_filtered.txt", math.hypot(FILTERED_P, quiet_n))
    values = figures(run(case))
    right = uncorrelated(FILTERED_P, quiet_n)
    swapped = uncorrelated(FILTERED_P, quiet_n, WEIGHT_N, WEIGHT_P)
    assert values["pn_estimate_filtered_dbc_hz"] == pytest.approx(right, abs=0.05)
    assert abs(swapped - right) > 1


def test_double_noise_adds_six_db(case):
    base = figures(run(case))
    scale_densities(case, 2)
    doubled = figures(run(case))
    for name in ("pn_estimate_filtered_dbc_hz", "pn_estimate_bypassed_dbc_hz"):
        assert doubled[name] - base[name] == pytest.approx(20 * math.log10(2), abs=0.1)
    assert doubled["pn_estimate_difference_db"] == pytest.approx(base["pn_estimate_difference_db"], abs=0.1)


def test_each_path_is_referred_to_its_stage_current(case):
    # NMOS path alone: the PMOS path is made negligible and the difference equals the
    # NMOS density, so the paths stay uncorrelated.
    for case_name in ("filtered", "bypassed"):
        set_density(case / f"noise_p_{case_name}.txt", 1e-18)
        set_density(case / f"noise_difference_{case_name}.txt", {"filtered": FILTERED_N, "bypassed": BYPASSED_N}[case_name])
    values = figures(run(case))
    expected = dbc_hz(WEIGHT_N**2 * stage_fraction(FILTERED_N, PIN_N))
    assert values["pn_estimate_filtered_dbc_hz"] == pytest.approx(expected, abs=0.1)

    # Pin noise against the 1 uA bias reads 15.6 dB high, and pin noise against the stage
    # current 9.5 dB high. The tolerance above rejects both.
    against_bias = dbc_hz(WEIGHT_N**2 * FILTERED_N**2 / 1e-6**2)
    against_stage = dbc_hz(WEIGHT_N**2 * FILTERED_N**2 / (PIN_N / 3) ** 2)
    assert against_bias - expected == pytest.approx(20 * math.log10(6), abs=0.01)
    assert against_stage - expected == pytest.approx(20 * math.log10(3), abs=0.01)


# PATH WEIGHTS

def assert_weights(values, weight_p=WEIGHT_P, weight_n=WEIGHT_N, rel=1e-5):
    assert values["sens_p"] == pytest.approx(weight_p, rel=rel)
    assert values["sens_n"] == pytest.approx(weight_n, rel=rel)
    frequency_ratio = run_frequency("p_high", weight_p, weight_n) / run_frequency("p_low", weight_p, weight_n)
    running = math.log(frequency_ratio) / math.log(RUNNING_P["p_high"] / RUNNING_P["p_low"])
    assert values["sens_p_running"] == pytest.approx(running, rel=rel)


def test_weights_known_answer(case):
    assert_weights(figures(run(case)))


@pytest.mark.parametrize("weight_p, weight_n", [(-WEIGHT_P, WEIGHT_N), (WEIGHT_P, -WEIGHT_N),
                                                (2 * WEIGHT_P, WEIGHT_N), (WEIGHT_P, WEIGHT_N / 2)])
def test_weights_follow_the_frequencies(case, weight_p, weight_n):
    # a flipped sign or a factor of 2 in the frequency shift shows in the printed weight
    for name in HELD:
        write_step_run(case, name, run_frequency(name, weight_p, weight_n))
    assert_weights(figures(run(case)), weight_p, weight_n)


def ring_like(frequency, cycles=24, start=0.37):
    # slow rise and fast fall of a ring node on an uneven time grid, from mid-cycle
    rng = np.random.default_rng(5)
    steps = rng.uniform(0.5e-10, 1.5e-10, int(cycles / frequency / 1e-10))
    time = 1.5e-6 + np.concatenate(([0], np.cumsum(steps)))
    phase = (time * frequency + start) % 1
    node = np.where(phase < 0.7, 0.1 + phase / 0.7, 1.1 - (phase - 0.7) / 0.3)
    return time, node


def test_weights_from_sampled_waveforms(case):
    for name in HELD:
        write_step_run(case, name, waveform=ring_like)
    assert_weights(figures(run(case)), rel=1e-3)


# BROKEN WEIGHT RUNS

def swapped_runs(folder):
    low_p, low_n = folder / "weight_p_low.txt", folder / "weight_n_low.txt"
    text_p, text_n = low_p.read_text(), low_n.read_text()
    low_p.write_text(text_n)
    low_n.write_text(text_p)


def stepped_other_way(folder):
    write_step_run(folder, "p_low", steps=(-1, 0))


def no_held_currents(folder):
    (folder / "weight_op.txt").unlink()


def held_not_ordered(folder):
    write_held(folder, {"n_low": HELD["n_high"], "n_high": HELD["n_low"]})


def zero_step(folder):
    write_held(folder, step=0)


def no_step_column(folder):
    edit_lines(folder / "weight_op.txt", lambda lines: [" ".join(line.split()[:-1]) for line in lines])


def missing_run(folder):
    (folder / "weight_n_high.txt").unlink()


def garbled_run(folder):
    edit_lines(folder / "weight_p_high.txt", lambda lines: lines[:5] + [" 1e-6  x  1  1  0  0"] + lines[6:])


def no_out_column(folder):
    edit_lines(folder / "weight_p_high.txt", lambda lines: [" ".join(line.split()[:1] + line.split()[2:])
                                                            for line in lines])


def stopped_ring(folder):
    write_step_run(folder, "n_low", waveform=lambda frequency: (np.linspace(0, 1e-6, 50), np.full(50, 0.6)))


def few_cycles(folder):
    write_step_run(folder, "n_high", waveform=lambda frequency: triangle(frequency, cycles=5))


def running_current_flat(folder):
    write_step_run(folder, "p_high", running=0.99 * RUNNING_P["p_low"])


# SWAPPED CASES

def test_swapped_cases_fail(case):
    for name in ("p", "n", "difference"):
        filtered = case / f"noise_{name}_filtered.txt"
        bypassed = case / f"noise_{name}_bypassed.txt"
        old_filtered, old_bypassed = filtered.read_text(), bypassed.read_text()
        filtered.write_text(old_bypassed.replace("_bypassed", "_filtered"))
        bypassed.write_text(old_filtered.replace("_filtered", "_bypassed"))
    assert_failed(run(case), "look swapped")


def test_spectrum_under_the_other_name_fails(case):
    shutil.copy(case / "noise_p_filtered.txt", case / "noise_p_bypassed.txt")
    assert_failed(run(case), "header must be 'frequency noise_p_bypassed'")


# BROKEN INPUTS

def drop_file(folder):
    (folder / "noise_n_bypassed.txt").unlink()


def non_numeric(folder):
    edit_lines(folder / "noise_p_filtered.txt", lambda lines: lines[:3] + [" 1e3  abc "] + lines[4:])


def short_row(folder):
    edit_lines(folder / "noise_n_filtered.txt", lambda lines: lines[:4] + [lines[4].split()[0]] + lines[5:])


def empty_file(folder):
    (folder / "noise_difference_bypassed.txt").write_text("")


def header_only(folder):
    edit_lines(folder / "noise_p_bypassed.txt", lambda lines: lines[:1])


def below_offset(folder):
    for name in ("p", "n", "difference"):
        edit_lines(folder / f"noise_{name}_filtered.txt", lambda lines: lines[:4])


def other_grid(folder):
    edit_lines(folder / "noise_n_filtered.txt", lambda lines: lines[:4] + [f" 2e4  {FILTERED_N:.15e} "] + lines[5:])


def zero_density(folder):
    edit_lines(folder / "noise_n_bypassed.txt", lambda lines: lines[:2] + [" 1e2  0 "] + lines[3:])


def negative_density(folder):
    set_density(folder / "noise_p_filtered.txt", -FILTERED_P)


def non_finite(folder):
    edit_lines(folder / "noise_p_bypassed.txt", lambda lines: lines[:2] + [" 1e2  nan "] + lines[3:])


def falling_frequency(folder):
    edit_lines(folder / "noise_p_filtered.txt", lambda lines: [lines[0], lines[2], lines[1]] + lines[3:])


def no_current_column(folder):
    (folder / "noise_op.txt").write_text(" vdd  path_p_a  carrier_hz\n 1.8  3e-6  16e6\n")


def zero_current(folder):
    (folder / "noise_op.txt").write_text(" vdd  path_p_a  path_n_a  carrier_hz\n 1.8  3e-6  0  16e6\n")


def two_operating_points(folder):
    edit_lines(folder / "noise_op.txt", lambda lines: lines + lines[1:])


def no_operating_point(folder):
    (folder / "noise_op.txt").unlink()


def inconsistent_difference(folder):
    set_density(folder / "noise_difference_filtered.txt", 10 * FILTERED_N)


@pytest.mark.parametrize("damage, words", [
    (drop_file, "noise_n_bypassed.txt: cannot read"),
    (non_numeric, "line 4: non-numeric field"),
    (short_row, "line 5 has 1 fields"),
    (empty_file, "empty file"),
    (header_only, "no data rows"),
    (below_offset, "does not reach 10000 Hz"),
    (other_grid, "not on the same frequencies"),
    (zero_density, "line 3: density 0 is not positive"),
    (negative_density, "is not positive"),
    (non_finite, "non-finite value"),
    (falling_frequency, "positive and increasing"),
    (no_current_column, "missing path_n_a"),
    (zero_current, "path_n_a is 0, not positive"),
    (two_operating_points, "one operating point"),
    (no_operating_point, "noise_op.txt: cannot read"),
    (inconsistent_difference, "do not belong together"),
    (swapped_runs, "weight_p_low.txt: vddr_drop is 0 mV where run p_low steps it by 3 mV"),
    (stepped_other_way, "vddr_drop is -3 mV where run p_low steps it by 3 mV"),
    (no_held_currents, "weight_op.txt: cannot read"),
    (held_not_ordered, "path_n_low_a is not below path_n_high_a"),
    (zero_step, "step_v is 0, not positive"),
    (no_step_column, "missing step_v"),
    (missing_run, "weight_n_high.txt: cannot read"),
    (garbled_run, "non-numeric field"),
    (no_out_column, "missing column out"),
    (stopped_ring, "the ring is not running"),
    (few_cycles, "4 whole cycles of out"),
    (running_current_flat, "does not follow the step"),
])
def test_broken_input_fails(case, damage, words):
    damage(case)
    assert_failed(run(case), words)
