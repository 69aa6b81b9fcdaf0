import csv
import itertools
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import trim  # noqa: E402
import trim_sweep  # noqa: E402
from test_measure import clock_file  # noqa: E402


def geometric(code):
    return 11.2e6 * (20.7 / 11.2) ** (code / 127)


def linear(code):
    return 10e6 + 50e3 * code


def recorded(law):
    calls = []

    def frequency(code):
        calls.append(code)
        return law(code)
    return frequency, calls


# SEARCH

@pytest.mark.parametrize("target", [11.0e6, 11.2e6, 13.33e6, 15.5e6, 16e6, 16.03e6, 18.9e6, 20.7e6, 21e6])
def test_search_lands_on_the_nearest_code(target):
    best = min(range(trim.CODES), key=lambda code: abs(geometric(code) - target))
    assert trim.search(geometric, target) == best


def test_search_keeps_a_bit_at_or_below_the_target():
    frequency, calls = recorded(linear)
    assert trim.approximate(frequency, 16.04e6) == 120
    assert calls == [64, 96, 112, 120, 124, 122, 121]
    assert trim.approximate(linear, linear(100)) == 100
    assert trim.approximate(linear, linear(100) - 1) == 99


def test_only_the_upper_neighbour_is_nearest():
    # 16.04 MHz lies between code 120 (16.00) and 121 (16.05)
    assert trim.approximate(linear, 16.04e6) == 120
    assert trim.search(linear, 16.04e6) == 121


def test_only_the_lower_neighbour_is_nearest():
    # a carry that falls back: code 64 runs below 63, so the search keeps bit 6 and stops at 64
    def law(code):
        return 13.08e6 if code == 64 else linear(code)
    assert trim.approximate(law, 13.14e6) == 64
    assert trim.search(law, 13.14e6) == 63


def test_search_ends_at_the_range():
    assert trim.search(geometric, 5e6) == 0
    assert trim.search(geometric, 30e6) == trim.CODES - 1


def test_search_starts_both_possible_neighbours_before_the_last_trial():
    started = []
    frequency, calls = recorded(linear)
    trim.approximate(frequency, 16.04e6, start=started.extend)
    assert started == [119, 122]
    assert calls.index(121) == len(calls) - 1


# STEPS AND GAPS

def test_step_has_its_size_and_sign():
    assert trim.step_pct(10e6, 10.05e6) == pytest.approx(0.5)
    assert trim.step_pct(10.05e6, 10e6) == pytest.approx(-0.4975124)
    with pytest.raises(trim.RunError):
        trim.step_pct(0.0, 10e6)
    with pytest.raises(trim.RunError):
        trim.step_pct(10e6, float("nan"))


def test_steps_join_neighbours_only():
    found = trim.steps({0: 10e6, 1: 10.1e6, 2: 10.15e6, 5: 11e6, 6: 10.9e6, 9: 12e6})
    assert sorted(found) == [0, 1, 5]
    assert found[0] == pytest.approx(1.0)
    assert found[1] == pytest.approx(0.4950495)
    assert trim.non_monotonic(found) == {5: pytest.approx(-0.9090909)}


def test_largest_gap_in_any_order():
    found = {10: 0.4, 11: 1.3, 12: -0.2, 13: 0.9}
    for order in itertools.permutations(found):
        assert trim.largest_gap({code: found[code] for code in order}) == (11, 1.3)
    falling = {3: 0.5, 4: -1.7, 5: 1.1}
    for order in itertools.permutations(falling):
        assert trim.largest_gap({code: falling[code] for code in order}) == (4, -1.7)
    with pytest.raises(trim.RunError):
        trim.largest_gap({})


def test_largest_gap_of_a_sweep_in_both_directions():
    freq = {code: linear(code) for code in range(20)}
    freq[7] = linear(7) + 120e3
    assert trim.largest_gap(trim.steps(freq))[0] == 6
    freq = {code: linear(code) for code in range(20)}
    freq[7] = linear(7) - 120e3
    gap = trim.largest_gap(trim.steps(freq))
    assert gap[0] == 7 and gap[1] > 0
    assert list(trim.non_monotonic(trim.steps(freq))) == [6]


def test_carry_statistics_in_any_order():
    steps = {"1": 0.42, "2": 1.31, "3": -0.08, "4": 0.77}
    for order in itertools.permutations(steps):
        stats = trim_sweep.carry_statistics({sample: steps[sample] for sample in order})
        assert stats["largest"] == ("2", 1.31)
        assert stats["least"] == ("3", -0.08)
        assert stats["over"] == 1
        assert stats["mean"] == pytest.approx(0.605)
        assert stats["sigma"] == pytest.approx(0.5852919)
    with pytest.raises(trim_sweep.RunError):
        trim_sweep.carry_statistics({"1": 0.4})


def test_code_lists():
    assert trim_sweep.codes("0-3,7, 5") == [0, 1, 2, 3, 5, 7]
    assert trim_sweep.codes(trim_sweep.ALL_CODES) == list(range(128))
    assert trim_sweep.carry_codes("31,63") == [31, 32, 63, 64]
    for text in ("", "3-1", "0-128", "a", "1--2", "-1", "127-"):
        with pytest.raises(trim_sweep.RunError):
            trim_sweep.codes(text)
    with pytest.raises(trim_sweep.RunError):
        trim_sweep.carry_codes("127")


# RUN FILES

RUN = trim.Run(31, 27, 1.8)


def run_folder(tmp_path, log=None):
    folder = tmp_path / "run"
    folder.mkdir(parents=True)
    text = (CASES / "model_run.log").read_text() if log is None else log
    (folder / "run.log").write_text(text)
    clock_file(folder / "point.txt", stop=3e-6)
    return folder


def test_good_run_is_measured(tmp_path):
    figures = trim.measure_run(run_folder(tmp_path), RUN)
    assert figures["freq_hz"] == pytest.approx(16e6, rel=1e-6)
    assert figures["power_uw"] == pytest.approx(1.8 * 6, rel=1e-3)


def test_run_at_the_wrong_temperature_fails(tmp_path):
    folder = run_folder(tmp_path)
    with pytest.raises(trim.RunError, match="not 70"):
        trim.measure_run(folder, trim.Run(31, 70, 1.98))
    hot = (CASES / "model_run.log").read_text().replace("TEMP = 27.000000", "TEMP = 70.000000", 1)
    with pytest.raises(trim.RunError, match="not 27"):
        trim.measure_run(run_folder(tmp_path / "hot", hot), RUN)


@pytest.mark.parametrize("change, says", [
    (lambda text: re.sub(r"(?m)^Doing analysis at TEMP.*\n", "", text), "no analysis temperature"),
    (lambda text: text.replace("TEMP = 27.000000", "TEMP = warm", 1), "not a number"),
    (lambda text: text.replace("iref_ua = 1.000000e+00", "iref_ua = 1.0O"), "no diode current"),
    (lambda text: text.replace("iref_ua = 1.000000e+00", "iref_ua = 0.5"), "not 1 uA"),
    (lambda text: text + "Error: no such vector clk\n", "ngspice"),
])
def test_broken_log_fails(tmp_path, change, says):
    folder = run_folder(tmp_path, change((CASES / "model_run.log").read_text()))
    with pytest.raises(trim.RunError, match=says):
        trim.measure_run(folder, RUN)


@pytest.mark.parametrize("damage, says", [
    (lambda folder: (folder / "point.txt").unlink(), "cannot read"),
    (lambda folder: (folder / "run.log").unlink(), "no ngspice log"),
    (lambda folder: shutil.copyfile(CASES / "measure_garbled.txt", folder / "point.txt"), "non-numeric"),
])
def test_missing_or_garbled_files_fail(tmp_path, damage, says):
    folder = run_folder(tmp_path)
    damage(folder)
    with pytest.raises(trim.RunError, match=says):
        trim.measure_run(folder, RUN)


def test_deck_sets_its_own_temperature_after_the_header(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt subring iref en byp clk vdd vss\n.ends\n")
    text = trim.deck(trim.Run(95, 0, 1.62), "/h/header.spice", netlist)
    assert not re.search(r"@[A-Z_]+@", text)
    assert text.index('.include "/h/header.spice"') < text.index(".temp 0\n")
    assert ".param vdd_point=1.62" in text and ".param code_point=95" in text
    assert "code={code_point}" in text and not re.search(r"(?m)^\.subckt subring", text)


def test_run_refuses_a_code_outside_the_range():
    for code in (-1, 128, 3.0):
        with pytest.raises(trim.RunError):
            trim.Run(code, 27, 1.8)
    assert trim.Run(5, 27.0, 1.80000001) == trim.Run(5, 27, 1.8)


# BENCH

def bench_environment(tmp_path, monkeypatch, corner="ss_cold", temp="0", vdd="1.62"):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("*\n")
    folder = tmp_path / "spec" / "trim" / corner
    folder.mkdir(parents=True)
    for name, value in {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": corner[:2], "SIGNOFF_DIR": folder,
                        "SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                        "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": vdd}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    return folder


def synthetic(fail=()):
    made = []

    def simulate(run, folder, header, netlist, slots, jobs):
        made.append(run)
        if run.code in fail:
            raise trim.RunError(f"{run.name}: ngspice exited with 1")
        hot = 1 - 0.0005 * (run.temp - 27)  # falls 0.05 % a degree
        return {"freq_hz": geometric(run.code) * 1.02 * hot, "power_uw": 10 + run.code / 20}
    return simulate, made


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_bench_prints_the_trim_figures(tmp_path, monkeypatch, capsys):
    folder = bench_environment(tmp_path, monkeypatch)
    simulate, made = synthetic()
    monkeypatch.setattr(trim, "simulate", simulate)
    assert trim.main(["bench"]) == 0
    figures = printed(capsys.readouterr().out)

    def law(code):
        return geometric(code) * 1.02
    best = min(range(128), key=lambda code: abs(law(code) - 16e6))
    assert figures["code"] == best
    assert figures["freq_mhz"] == pytest.approx(law(best) / 1e6, rel=1e-5)
    assert figures["error_signed_pct"] == pytest.approx(100 * (law(best) / 16e6 - 1), abs=1e-4)
    assert figures["error_pct"] == pytest.approx(abs(figures["error_signed_pct"]))
    assert figures["drift_pct"] == pytest.approx(100 * 27 * 0.0005, rel=1e-4)
    assert figures["corner_freq_mhz"] == pytest.approx(figures["freq_mhz"] * (1 + 27 * 0.0005), rel=1e-5)
    assert figures["low_ratio"] == pytest.approx(law(0) / law(64), rel=1e-5)
    assert figures["high_ratio"] == pytest.approx(law(127) / law(64), rel=1e-5)
    for carry in (31, 63, 95):
        assert figures[f"step_{carry}_pct"] == pytest.approx(100 * ((20.7 / 11.2) ** (1 / 127) - 1), rel=1e-4)
    assert figures["power_high_uw"] == pytest.approx(10 + 127 / 20, rel=1e-5)
    assert figures["runs"] == len(set(made)) == len(made)
    assert len({run for run in made if run.temp == 0}) == 1
    with open(folder / trim.RUNS_NAME) as handle:
        assert len(list(csv.DictReader(handle))) == figures["runs"]


def test_bench_reuses_the_trim_run_at_tt(tmp_path, monkeypatch, capsys):
    bench_environment(tmp_path, monkeypatch, corner="tt", temp="27", vdd="1.8")
    simulate, made = synthetic()
    monkeypatch.setattr(trim, "simulate", simulate)
    assert trim.main(["bench"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["drift_pct"] == 0
    assert all(run.temp == 27 for run in made)


def test_bench_fails_on_any_failed_run(tmp_path, monkeypatch, capsys):
    folder = bench_environment(tmp_path, monkeypatch)
    simulate, _ = synthetic(fail=(95,))
    monkeypatch.setattr(trim, "simulate", simulate)
    assert trim.main(["bench"]) == 1
    captured = capsys.readouterr()
    assert "code = " not in captured.out
    assert "code095_27c_1p8v: ngspice exited with 1" in captured.err
    assert "failed: code095" in (folder / trim.RUNS_NAME).read_text()


def test_bench_fails_when_the_search_loses_a_run(tmp_path, monkeypatch, capsys):
    bench_environment(tmp_path, monkeypatch)
    simulate, _ = synthetic(fail=(64,))
    monkeypatch.setattr(trim, "simulate", simulate)
    assert trim.main(["bench"]) == 1
    assert "code064_27c_1p8v" in capsys.readouterr().err


@pytest.mark.parametrize("name, value, says", [("SIGNOFF_TEMP", "hot", "not a number"),
                                               ("SIGNOFF_VDD", "", "SIGNOFF_VDD is not set")])
def test_bench_refuses_garbled_settings(tmp_path, monkeypatch, capsys, name, value, says):
    bench_environment(tmp_path, monkeypatch)
    monkeypatch.setenv(name, value)
    assert trim.main(["bench"]) == 1
    assert says in capsys.readouterr().err


def test_bench_needs_its_netlist(tmp_path, monkeypatch, capsys):
    bench_environment(tmp_path, monkeypatch)
    (tmp_path / "cells.spice").unlink()
    assert trim.main(["bench"]) == 1
    assert "cells.spice is missing" in capsys.readouterr().err


# SWEEP

def sweep_results(folder, rows, header=trim_sweep.COLUMNS):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / trim_sweep.RESULTS_NAME, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(header)
        table.writerows(rows)


SCALES = {"tt": 1.0, "ss_cold": 0.8, "ff_hot": 1.2}


def sweep_folders(tmp_path, samples=3, break_code=None, skip_sample=None):
    process = tmp_path / "process"
    for corner, scale in SCALES.items():
        rows = []
        for code in range(128):
            freq = scale * geometric(62 if corner == "ss_cold" and code == 64 else code)
            status = "failed: code 5 ran over" if (corner == "ff_hot" and code == break_code) else "ok"
            rows.append(["process", corner, corner[:2], "", code, f"{freq / 1e6:.6f}" if status == "ok" else "", "10.0"
                         if status == "ok" else "", status])
        sweep_results(process / "spec" / "trim_sweep" / corner, rows)
    mismatch = tmp_path / "mismatch"
    for sample in range(1, samples + 1):
        if sample == skip_sample:
            continue
        rows = [["mismatch", "tt", "tt", sample, code, f"{geometric(code) * (1 + 0.004 * sample * (code == 64)) / 1e6:.6f}",
                 "10.0", "ok"] for carry in (31, 63) for code in (carry, carry + 1)]
        sweep_results(mismatch / "spec" / "trim_sweep" / f"tt_sample_{sample}", rows)
    return process, mismatch


def summarise(tmp_path, process, mismatch, samples=3):
    return trim_sweep.main(["summary", "--process", str(process), "--mismatch", str(mismatch), "--carries", "31,63",
                            "--samples", str(samples), "--view", "schematic", "--csv", str(tmp_path / "out" / "all.csv"),
                            "--doc", str(tmp_path / "doc" / "trim_sweep.md"), "--png", str(tmp_path / "doc" / "trim_sweep.png")])


def test_summary_reports_range_gaps_and_carries(tmp_path):
    process, mismatch = sweep_folders(tmp_path)
    assert summarise(tmp_path, process, mismatch) == 0
    text = (tmp_path / "doc" / "trim_sweep.md").read_text()
    assert text.splitlines()[0].startswith("Generated by `make trim-sweep` (benches/trim_sweep.py) from 384 runs")
    assert "12 runs of 3 mismatch samples" in text
    # ss_cold's code 64 runs as its code 62, and each sample raises code 64 by 0.4 % more
    assert "- ss_cold: code 63 to 64, -0.482 %" in text
    assert "| ss_cold | 128 | 0 | 8.960 | 12.093 | 16.560 | 0.7409 | 1.3694 | +1.461 | 64 to 65 |" in text
    assert "| ff_hot | 128 | 0 | 13.440 | 18.316 | 24.840 | 0.7338 | 1.3562 |" in text
    assert "| 63/64 | 3 | +1.289 | 0.402 | +1.691 | 3 | +0.887 | 1 | 2 |" in text
    assert "| 31/32 | 3 | +0.485 | 0.000 |" in text
    assert "None." in text
    assert (tmp_path / "doc" / "trim_sweep.png").stat().st_size < trim_sweep.PLOT_BYTES
    with open(tmp_path / "out" / "all.csv") as handle:
        assert len(list(csv.DictReader(handle))) == 384 + 12


def test_summary_records_failures_and_fails(tmp_path, capsys):
    process, mismatch = sweep_folders(tmp_path, break_code=5, skip_sample=2)
    assert summarise(tmp_path, process, mismatch) == 1
    text = (tmp_path / "doc" / "trim_sweep.md").read_text()
    assert "- ff_hot, code 5: failed: code 5 ran over" in text
    assert re.search(r"- tt sample 2: failed: no trim_sweep\.csv", text)
    assert "2 runs failed" in capsys.readouterr().err
    assert "failed" in (tmp_path / "out" / "all.csv").read_text()


@pytest.mark.parametrize("damage, says", [
    (lambda rows: rows[:3] + [["process", "tt", "tt", "", "3", "fast", "10.0", "ok"]], "not a number"),
    (lambda rows: rows[:3] + [["process", "tt", "tt", "", "3", "16.0"]], "fields"),
    (lambda rows: rows[:3] + [["process", "tt", "tt", "", "3", "16.0", "10.0", "maybe"]], "neither ok nor failed"),
    (lambda rows: rows[:3] + [["process", "tt", "tt", "", "3", "-16.0", "10.0", "ok"]], "positive"),
])
def test_summary_refuses_garbled_results(tmp_path, capsys, damage, says):
    process, mismatch = sweep_folders(tmp_path)
    path = process / "spec" / "trim_sweep" / "tt" / trim_sweep.RESULTS_NAME
    with open(path) as handle:
        rows = list(csv.reader(handle))
    sweep_results(path.parent, damage(rows[1:]))
    assert summarise(tmp_path, process, mismatch) == 1
    assert says in capsys.readouterr().err
