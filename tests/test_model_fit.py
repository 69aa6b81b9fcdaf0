import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))

import fit  # noqa: E402
from test_measure import clock_file  # noqa: E402

KNOWN = (16e6, 0.88, 0.3)  # F0 (Hz), A, KV (1/V); a KV of the wrong sign moves 0.1 V by 6 %
CORNER_SUPPLIES = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
icarus = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")), reason="Icarus is not on PATH")


def law(points, params=KNOWN):
    return [(point.iref, point.vdd, fit.formula_hz(params, point.iref, point.vdd)) for point in points]


def split(vdd):
    points = fit.plan(vdd)
    return [p for p in points if p.role == "fit"], [p for p in points if p.role == "check"]


# POINTS

def test_plan_keeps_supplies_within_the_rated_range():
    for corner, vdd in CORNER_SUPPLIES.items():
        fitted, checked = split(vdd)
        levels = {"tt": [1.7, 1.8, 1.9], "ss_cold": [1.62, 1.72], "ff_hot": [1.88, 1.98]}[corner]
        assert sorted({p.vdd for p in checked}) == levels
        assert sorted((p.iref, p.vdd) for p in checked) == sorted(
            (i, v) for i in (0.7e-6, 1.4e-6) for v in levels)
        assert sorted(p.iref for p in fitted if p.vdd == vdd) == [0.5e-6, 1e-6, 2e-6]
        assert sorted(p.vdd for p in fitted if p.iref == 1e-6) == levels
        assert len({p.name for p in fitted + checked}) == len(fitted + checked)


def test_plan_refuses_a_supply_outside_the_range():
    with pytest.raises(fit.ModelError):
        fit.plan(2.2)


# FIT

@pytest.mark.parametrize("vdd", CORNER_SUPPLIES.values())
def test_fit_recovers_a_known_power_law(vdd):
    fitted, _ = split(vdd)
    f0, exponent, kv = fit.fit(law(fitted), vdd)
    assert f0 == pytest.approx(KNOWN[0], rel=1e-9)
    assert exponent == pytest.approx(KNOWN[1], rel=1e-9)
    assert kv == pytest.approx(KNOWN[2], rel=1e-9)


def test_fit_recovers_a_falling_supply_law():
    fitted, _ = split(1.8)
    params = (9e6, 1.1, -0.2)
    assert fit.fit(law(fitted, params), 1.8) == pytest.approx(params, rel=1e-9)


def test_fit_tells_a_factor_of_two_and_a_sign():
    fitted, _ = split(1.8)
    doubled = [(i, v, 2 * f) for i, v, f in law(fitted)]
    assert fit.fit(doubled, 1.8)[0] == pytest.approx(2 * KNOWN[0], rel=1e-9)
    assert fit.fit(law(fitted, (KNOWN[0], KNOWN[1], -KNOWN[2])), 1.8)[2] == pytest.approx(-KNOWN[2], rel=1e-9)


def test_fit_needs_two_supplies_and_two_currents():
    fitted, _ = split(1.8)
    one_supply = [p for p in fitted if p.vdd == 1.8]
    with pytest.raises(fit.ModelError, match="two supplies"):
        fit.fit(law(one_supply), 1.8)
    one_current = [p for p in fitted if p.iref == 1e-6]
    with pytest.raises(fit.ModelError, match="two currents"):
        fit.fit(law(one_current), 1.8)
    with pytest.raises(fit.ModelError, match="positive"):
        fit.fit([(i, v, -f) for i, v, f in law(fitted)], 1.8)


# COMPARISON

def check_error(params, vdd=1.8):
    _, checked = split(vdd)
    truth = [f for _, _, f in law(checked)]
    model = [fit.formula_hz(params, p.iref, p.vdd) for p in checked]
    errors, index = fit.compare(truth, model)
    return abs(errors[index])


def test_right_parameters_pass_the_comparison():
    fitted, _ = split(1.8)
    assert check_error(fit.fit(law(fitted), 1.8)) < 1e-6


@pytest.mark.parametrize("vdd", [1.8, 1.62, 1.98])
def test_swapped_supply_points_fail_the_comparison(vdd):
    fitted, _ = split(vdd)
    results = law(fitted)
    levels = sorted({v for i, v, _ in results if i == 1e-6})
    swap = {levels[0]: levels[-1], levels[-1]: levels[0]}
    swapped = [(i, swap.get(v, v) if i == 1e-6 else v, f) for i, v, f in results]
    params = fit.fit(swapped, vdd)
    assert params[2] < 0
    assert check_error(params, vdd) > 3


def test_a_sign_error_in_kv_fails_the_comparison():
    assert check_error((KNOWN[0], KNOWN[1], -KNOWN[2])) > 3
    assert check_error((KNOWN[0], KNOWN[1], KNOWN[2])) < 1e-9


def sign_points(kv_model):
    rows = []
    for iref in (0.7e-6, 1.4e-6):
        for vdd in (1.7, 1.8, 1.9):
            truth = fit.formula_hz((16e6, 0.9, 0.02), iref, vdd)
            rows.append((iref, vdd, truth, fit.formula_hz((16e6, 0.9, kv_model), iref, vdd)))
    return rows


def test_supply_sign_of_a_weak_kv():
    # 0.02 per volt moves the fresh points by 0.2 %, inside the 3 % row, so the sign is judged apart
    assert fit.supply_signs_agree(sign_points(0.02)) == 1
    assert fit.supply_signs_agree(sign_points(0.005)) == 1
    assert fit.supply_signs_agree(sign_points(-0.02)) == 0
    assert fit.supply_signs_agree(sign_points(0.0)) == 0
    errors, index = fit.compare([row[2] for row in sign_points(-0.02)], [row[3] for row in sign_points(-0.02)])
    assert 0.3 < abs(errors[index]) < 3


def test_supply_sign_whatever_the_order():
    rows = sign_points(0.02)
    rows[4] = (rows[4][0], rows[4][1], rows[4][2], rows[4][3] * 0.99)  # 1.4 uA at 1.8 V: no effect, ends only
    rows[5] = (rows[5][0], rows[5][1], rows[5][2], rows[3][3] * 0.999)  # 1.4 uA falls with supply in the model
    for order in itertools.permutations(range(len(rows))):
        assert fit.supply_signs_agree([rows[i] for i in order]) == 0
    assert fit.supply_signs_agree(sign_points(0.02)[::-1]) == 1


def test_supply_sign_needs_two_supplies():
    with pytest.raises(fit.ModelError):
        fit.supply_signs_agree([(1e-6, 1.62, 13e6, 13e6), (0.7e-6, 1.62, 9e6, 9e6)])


def test_worst_error_whatever_the_order():
    errors = [0.4, -2.7, 1.9, -0.1, 2.6]
    for order in itertools.permutations(range(len(errors))):
        shuffled = [errors[i] for i in order]
        assert shuffled[fit.worst(shuffled)] == -2.7
        truth = [10e6] * len(shuffled)
        model = [10e6 * (1 + error / 100) for error in shuffled]
        found, index = fit.compare(truth, model)
        assert found[index] == pytest.approx(-2.7)
        assert order[index] == 1


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(fit.ModelError):
        fit.worst([])
    with pytest.raises(fit.ModelError):
        fit.worst([0.1, float("nan")])


# RUN FILES

def run_folder(tmp_path, log=CASES / "model_run.log"):
    folder = tmp_path / "run"
    folder.mkdir()
    if log:
        shutil.copyfile(log, folder / "run.log")
    return folder


POINT = fit.Point("check", 1e-6, 1.8)


def test_good_run_is_measured(tmp_path):
    folder = run_folder(tmp_path)
    clock_file(folder / "point.txt", stop=3e-6)
    assert fit.measure_point(folder, POINT) == pytest.approx(16e6, rel=1e-6)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(fit.ModelError, match="cannot read"):
        fit.measure_point(run_folder(tmp_path), POINT)


def test_garbled_wave_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    shutil.copyfile(CASES / "measure_garbled.txt", folder / "point.txt")
    with pytest.raises(fit.ModelError, match="non-numeric"):
        fit.measure_point(folder, POINT)


def test_missing_log_fails(tmp_path):
    folder = run_folder(tmp_path, log=None)
    clock_file(folder / "point.txt", stop=3e-6)
    with pytest.raises(fit.ModelError, match="no ngspice log"):
        fit.measure_point(folder, POINT)


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("iref_ua = 1.000000e+00", "iref_ua = 0.43"), "not 1 uA"),
    (lambda text: text.replace("iref_ua = 1.000000e+00\n", ""), "no diode current"),
    (lambda text: text + "Error: no such vector clk\n", "ngspice"),
    (lambda text: text + "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n", "ngspice"),
])
def test_broken_log_fails(tmp_path, change, says):
    folder = run_folder(tmp_path)
    (folder / "run.log").write_text(change((CASES / "model_run.log").read_text()))
    clock_file(folder / "point.txt", stop=3e-6)
    with pytest.raises(fit.ModelError, match=says):
        fit.measure_point(folder, POINT)


def test_point_deck_is_filled(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt subring_core iref en byp out n1 n2 vbn vbp vddr vssr vdd vss\n.ends\n")
    text = fit.deck(POINT, "/h/header.spice", netlist)
    assert not re.search(r"@[A-Z_]+@", text)
    assert '.include "/h/header.spice"' in text and f'.include "{netlist}"' in text
    assert re.search(r"(?m)^\.subckt subring iref en byp trim\[6\] trim\[5\] trim\[4\] trim\[3\] trim\[2\] "
                     r"trim\[1\] trim\[0\] clk vdd vss$", text)
    assert re.search(r"(?m)^\.include \S*trim_drive\.spice", text) and "code={trim_code}" in text
    assert ".param iref_point=1e-06" in text and ".param vdd_point=1.8" in text
    assert "bench_reference current={iref_point}" in text


def test_point_deck_takes_the_drawn_top(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* subring, extracted by Magic\n.subckt subring iref en byp clk vdd vss\n.ends\n")
    text = fit.deck(POINT, "/h/header.spice", netlist)
    assert not re.search(r"(?m)^\.subckt subring", text)
    with pytest.raises(fit.ModelError, match="cannot read the netlist"):
        fit.deck(POINT, "/h/header.spice", tmp_path / "absent.spice")


# PARAMETER FILES

def test_parameters_round_trip(tmp_path):
    path = tmp_path / fit.PARAMS_NAME
    fit.write_params(path, "ss_cold", (12.5e6, 0.91, -0.04))
    assert fit.read_params(path, "ss_cold") == pytest.approx((12.5e6, 0.91, -0.04), rel=1e-9)
    with pytest.raises(fit.ModelError, match="not tt"):
        fit.read_params(path, "tt")


@pytest.mark.parametrize("name, says", [("model_params_garbled.svh", "not a number"),
                                        ("model_params_no_kv.svh", "SUBRING_KV"),
                                        ("absent.svh", "cannot read")])
def test_bad_parameter_file_fails(name, says):
    with pytest.raises(fit.ModelError, match=says):
        fit.read_params(CASES / name)


# THE MODEL IN ICARUS

@icarus
def test_model_in_icarus_gives_the_law(tmp_path):
    points = [(0.5e-6, 1.8), (1e-6, 1.8), (1.4e-6, 1.7), (2e-6, 1.9), (3.7e-6, 1.62)]
    found = fit.run_model(CASES / "model_params_known.svh", points, tmp_path)
    for (iref, vdd), value in zip(points, found):
        assert value == pytest.approx(fit.formula_hz(KNOWN, iref, vdd), rel=1e-4)


@icarus
def test_model_in_icarus_with_kv_of_the_wrong_sign_fails_the_comparison(tmp_path):
    _, checked = split(1.8)
    truth = [f for _, _, f in law(checked)]
    path = tmp_path / fit.PARAMS_NAME
    for kv, fails in ((KNOWN[2], False), (-KNOWN[2], True)):
        fit.write_params(path, "tt", (KNOWN[0], KNOWN[1], kv))
        model = fit.run_model(path, [(p.iref, p.vdd) for p in checked], tmp_path / f"kv{kv:+g}")
        errors, index = fit.compare(truth, model)
        assert (abs(errors[index]) > 3) == fails


@icarus
def test_model_without_bias_holds_still(tmp_path):
    with pytest.raises(fit.ModelError, match="0 of 1"):
        fit.run_model(CASES / "model_params_known.svh", [(0.0, 1.8)], tmp_path)


# MAKE MODEL

def make_model(*settings):
    return subprocess.run(["make", "-s", "--no-print-directory", "model", *settings], cwd=ROOT,
                          capture_output=True, text=True, timeout=300, env=os.environ | {"MAKEFLAGS": ""})


@icarus
def test_make_model_prints_the_frequency():
    done = make_model("CORNER=tt", "IREF=1.2e-6", "VDD=1.7", f"MODEL_PARAMS={CASES / 'model_params_known.svh'}")
    assert done.returncode == 0, done.stderr
    (value,) = re.findall(r"(?m)^freq_mhz = (\S+)$", done.stdout)
    assert float(value) == pytest.approx(fit.formula_hz(KNOWN, 1.2e-6, 1.7) / 1e6, rel=1e-4)


@pytest.mark.parametrize("settings, says", [
    (["CORNER=fast", "IREF=1e-6", "VDD=1.8"], "CORNER"),
    (["IREF=1e-6", "VDD=1.8"], "CORNER is not given"),
    (["CORNER=tt", "IREF=5e-6", "VDD=1.8"], "IREF"),
    (["CORNER=tt", "IREF=0.1e-6", "VDD=1.8"], "IREF"),
    (["CORNER=tt", "IREF=1.2", "VDD=1.8"], "IREF"),
    (["CORNER=tt", "IREF=1.2u", "VDD=1.8"], "not a number"),
    (["CORNER=tt", "IREF=1e-6", "VDD=2.1"], "VDD"),
    (["CORNER=tt", "IREF=1e-6", "VDD=1.5"], "VDD"),
    (["CORNER=tt", "IREF=1e-6", "VDD=nan"], "VDD"),
    (["CORNER=tt", "IREF=1e-6", "VDD=1.8", f"MODEL_PARAMS={CASES / 'absent.svh'}"], "cannot read"),
    (["CORNER=tt", "IREF=1e-6", "VDD=1.8", f"MODEL_PARAMS={CASES / 'model_params_garbled.svh'}"], "not a number"),
    (["CORNER=ss_cold", "IREF=1e-6", "VDD=1.8", f"MODEL_PARAMS={CASES / 'model_params_known.svh'}"], "not ss_cold"),
])
def test_make_model_refuses_bad_input(settings, says):
    done = make_model(*settings)
    assert done.returncode != 0
    assert says in done.stderr
    assert "freq_mhz" not in done.stdout
