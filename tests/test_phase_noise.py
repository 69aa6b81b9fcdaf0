import math
import shutil
import subprocess
import sys
from pathlib import Path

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


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.split()
        assert equals == "="
        assert "estimate" in name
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


def uncorrelated(density_p, density_n):
    return dbc_hz((stage_fraction(density_p, PIN_P) + stage_fraction(density_n, PIN_N)) / 4)


def correlated(density_p, density_n):
    return dbc_hz(((math.sqrt(stage_fraction(density_p, PIN_P)) + math.sqrt(stage_fraction(density_n, PIN_N))) / 2) ** 2)


# CASE EDITING

@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(WHITE, folder)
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

def test_white_noise_gives_the_formula():
    values = figures(run(WHITE))
    filtered = uncorrelated(FILTERED_P, FILTERED_N)
    bypassed = correlated(BYPASSED_P, BYPASSED_N)
    assert values["pn_estimate_filtered_dbc_hz"] == pytest.approx(filtered, abs=0.1)
    assert values["pn_estimate_bypassed_dbc_hz"] == pytest.approx(bypassed, abs=0.1)
    assert values["pn_estimate_difference_db"] == pytest.approx(bypassed - filtered, abs=0.1)
    assert values["pn_estimate_filtered_bound_dbc_hz"] == pytest.approx(correlated(FILTERED_P, FILTERED_N), abs=0.1)
    assert values["pn_estimate_correlation_filtered"] == pytest.approx(0, abs=1e-6)
    assert values["pn_estimate_correlation_bypassed"] == pytest.approx(1, abs=1e-6)
    assert values["pn_estimate_carrier_mhz"] == pytest.approx(16)


def test_double_noise_adds_six_db(case):
    base = figures(run(WHITE))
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
    expected = dbc_hz(stage_fraction(FILTERED_N, PIN_N) / 4)
    assert values["pn_estimate_filtered_dbc_hz"] == pytest.approx(expected, abs=0.1)

    # Pin noise against the 1 uA bias reads 15.6 dB high, and pin noise against the stage
    # current 9.5 dB high. The tolerance above rejects both.
    against_bias = dbc_hz(FILTERED_N**2 / 1e-6**2 / 4)
    against_stage = dbc_hz(FILTERED_N**2 / (PIN_N / 3) ** 2 / 4)
    assert against_bias - expected == pytest.approx(20 * math.log10(6), abs=0.01)
    assert against_stage - expected == pytest.approx(20 * math.log10(3), abs=0.01)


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
])
def test_broken_input_fails(case, damage, words):
    damage(case)
    assert_failed(run(case), words)
