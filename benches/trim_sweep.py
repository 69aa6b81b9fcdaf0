import argparse
import csv
import math
import os
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ngspice_runs  # noqa: E402
import trim  # noqa: E402
from ngspice_runs import RunError  # noqa: E402

RESULTS_NAME = "trim_sweep.csv"
COLUMNS = ["set", "corner", "process", "sample", "code", "freq_mhz", "power_uw", "status"]
ALL_CODES = f"0-{trim.CODES - 1}"
MAJOR_CARRIES = "15,31,47,63,79,95,111"   # each against the code above
STEP_LIMIT_PCT = 1.0
TARGET_MHZ = trim.TARGET_HZ / 1e6
PLOT_BYTES = 60_000


def codes(text):
    """Sorted codes from a list such as '0-127' or '31,32,60-68'."""
    found = set()
    for part in str(text).replace(" ", "").split(","):
        ends = part.split("-")
        try:
            if len(ends) > 2 or not all(ends):
                raise ValueError
            low, high = int(ends[0]), int(ends[-1])
        except ValueError:
            raise RunError(f"trim codes {text!r}: {part!r} is neither a code nor a range such as 0-127") from None
        if not 0 <= low <= high < trim.CODES:
            raise RunError(f"trim codes {text!r}: {part!r} is not within 0 to {trim.CODES - 1}, low end first")
        found.update(range(low, high + 1))
    return sorted(found)


def carry_codes(text):
    carries = codes(text)
    if carries[-1] == trim.CODES - 1:
        raise RunError(f"trim carries {text!r}: code {trim.CODES - 1} has no code above it")
    return sorted({code for carry in carries for code in (carry, carry + 1)})


# BENCH

def bench(jobs):
    corner = ngspice_runs.environment("SIGNOFF_CORNER", "trim_sweep")
    process = ngspice_runs.environment("SIGNOFF_PROCESS", "trim_sweep")
    seed = os.environ.get("SIGNOFF_SEED", "")
    folder, header, netlist = trim.inputs("trim_sweep")
    if seed:
        wanted = carry_codes(os.environ.get("TRIM_SWEEP_CARRIES") or MAJOR_CARRIES)
    else:
        wanted = codes(os.environ.get("TRIM_SWEEP_CODES") or ALL_CODES)

    # Every run of a sample includes the same header, so it has the same seed and the same
    # mismatch draw. On the schematic, V(iref) at the operating point (which the code does not
    # move) read the same to 11 digits at codes 63 and 64 of one seed, and differed between seeds.
    runner = trim.Runner(lambda run: trim.simulate(run, folder / "runs" / run.name, header, netlist,
                                                   folder.parent / ".sweep_slots", jobs), jobs)
    for code in wanted:
        runner.start(trim.trim_run(code))
    outcomes = runner.finish()

    found = {}
    with open(folder / RESULTS_NAME, "w", newline="") as handle:
        table = csv.writer(handle, lineterminator="\n")
        table.writerow(COLUMNS)
        for run in sorted(outcomes, key=lambda run: run.code):
            outcome = outcomes[run]
            row = ["mismatch" if seed else "process", corner, process, seed, run.code]
            if isinstance(outcome, Exception):
                table.writerow(row + ["", "", f"failed: {trim.failures({run: outcome})[0]}"])
            else:
                found[run.code] = outcome["freq_hz"]
                table.writerow(row + [f"{outcome['freq_hz'] / 1e6:.6f}", f"{outcome['power_uw']:.6f}", "ok"])

    figures = {"runs": len(outcomes), "failed": len(outcomes) - len(found)}
    if found:
        figures |= {"freq_low_mhz": min(found.values()) / 1e6, "freq_high_mhz": max(found.values()) / 1e6}
    if steps := trim.steps(found):
        figures["largest_step_pct"] = trim.largest_gap(steps)[1]
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    broken = trim.failures(outcomes)
    if broken:
        raise RunError(f"{len(broken)} of {len(outcomes)} transistor runs failed: " + " | ".join(broken))


# RESULTS

def read_results(path, where):
    """Rows of one run folder's results; a missing file gives one failed row, a garbled one raises."""
    if not path.is_file():
        return [{"set": where[0], "corner": where[1], "process": "", "sample": where[2], "code": None, "freq_hz": None,
                 "power_uw": None, "status": f"failed: no {RESULTS_NAME} (see {path.parent / 'command.log'})"}]
    with open(path, newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0] != COLUMNS:
        raise RunError(f"{path}: the header is not {','.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise RunError(f"{path}: line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        try:
            row["code"] = int(row["code"])
            ok = row["status"] == "ok"
            row["freq_hz"] = float(row.pop("freq_mhz")) * 1e6 if ok else None
            row["power_uw"] = float(row["power_uw"]) if ok else None
        except ValueError:
            raise RunError(f"{path}: line {number} holds a value that is not a number") from None
        if ok and not (math.isfinite(row["freq_hz"]) and row["freq_hz"] > 0):
            raise RunError(f"{path}: line {number}: the frequency is not positive and finite")
        if not ok and not row["status"].startswith("failed"):
            raise RunError(f"{path}: line {number}: status {row['status']!r} is neither ok nor failed")
        row.pop("freq_mhz", None)
        rows.append(row)
    if not rows:
        raise RunError(f"{path}: no runs")
    return rows


def failure(row):
    where = row["corner"] + (f" sample {row['sample']}" if row["sample"] else "")
    if row["code"] is not None:
        where += f", code {row['code']}"
    return f"{where}: {row['status']}"


def frequencies(rows):
    return {row["code"]: row["freq_hz"] for row in rows if row["freq_hz"] is not None}


def carry_statistics(by_sample, limit=STEP_LIMIT_PCT):
    """Mean, sigma, largest and least step (each with its sample) and the count over limit, from {sample: step %}."""
    if len(by_sample) < 2:
        raise RunError(f"a carry needs two samples or more, and has {len(by_sample)}")
    values = list(by_sample.values())
    if not all(map(math.isfinite, values)):
        raise RunError("a carry step is not finite")
    items = list(by_sample.items())
    return {
        "mean": statistics.fmean(values),
        "sigma": statistics.stdev(values),
        "largest": max(items, key=lambda item: item[1]),
        "least": min(items, key=lambda item: item[1]),
        "over": sum(value > limit for value in values),
        "samples": len(values),
    }


def process_summary(rows):
    freq = frequencies(rows)
    found = trim.steps(freq)
    return {"runs": len(rows), "failed": sum(row["freq_hz"] is None for row in rows), "freq": freq, "steps": found,
            "largest": trim.largest_gap(found) if found else None, "non_monotonic": trim.non_monotonic(found)}


def mismatch_summary(rows, carries):
    by_sample = {}
    for row in rows:
        if row["freq_hz"] is not None:
            by_sample.setdefault(row["sample"], {})[row["code"]] = row["freq_hz"]
    result = {}
    for carry in carries:
        steps = {sample: trim.step_pct(freq[carry], freq[carry + 1])
                 for sample, freq in by_sample.items() if carry in freq and carry + 1 in freq}
        result[carry] = carry_statistics(steps) if len(steps) >= 2 else None
    return result


# DOCUMENT

def write_doc(path, picture, corners, process, mismatch, carries, samples, view, runs, failed):
    lines = [f"Generated by `make trim-sweep` (benches/trim_sweep.py) from {runs['process']} runs at the processes of "
             f"{', '.join(corners)} and {runs['mismatch']} runs of {samples} mismatch samples at tt, on the {view}; "
             "edit the generator, not this file.",
             "",
             "# Trim sweep",
             "",
             f"Each code was run from its operating point at {trim.TRIM_TEMP:g} C and {trim.TRIM_VDD:g} V with the 1 uA "
             f"reference, `byp` held for {trim.RELEASE * 1e6:g} us and the clock timed from {trim.START * 1e6:g} to "
             f"{trim.STOP * 1e6:g} us (`benches/trim.py`). Each corner gives its process models, passives included. "
             "A step is the frequency of a code over that of the code below, less 1, so a negative step is a "
             f"non-monotonic one. The trim needs every step within 0 to {STEP_LIMIT_PCT:g} %.",
             "",
             "## Range and steps at each process",
             "",
             "| Corner | Codes run | Failed | f(0) (MHz) | f(64) (MHz) | f(127) (MHz) | f(0)/f(64) | f(127)/f(64) "
             "| Largest step (%) | Between codes |",
             "|---" * 10 + "|"]
    for corner in corners:
        summary = process[corner]
        freq = summary["freq"]
        ends = [freq.get(code) for code in (0, trim.REFERENCE_CODE, trim.CODES - 1)]
        ratios = [ends[0] / ends[1] if None not in ends[:2] else None, ends[2] / ends[1] if None not in ends[1:] else None]
        largest = summary["largest"]
        lines.append(f"| {corner} | {summary['runs']} | {summary['failed']} | "
                     + " | ".join("" if value is None else f"{value / 1e6:.3f}" for value in ends) + " | "
                     + " | ".join("" if value is None else f"{value:.4f}" for value in ratios) + " | "
                     + (f"{largest[1]:+.3f} | {largest[0]} to {largest[0] + 1} |" if largest else " | |"))
    lines.append("")
    reversals = [(corner, code, step) for corner in corners for code, step in sorted(process[corner]["non_monotonic"].items())]
    if reversals:
        lines += ["Non-monotonic steps:", ""]
        lines += [f"- {corner}: code {code} to {code + 1}, {step:+.3f} %" for corner, code, step in reversals]
    else:
        lines.append("No step is non-monotonic at any process.")
    lines += ["",
              "## Carries under mismatch",
              "",
              f"Each sample is one fixed seed at tt, and every code of a sample has the same draw. The major carries "
              f"were run, each code with the one above ({', '.join(f'{carry}/{carry + 1}' for carry in carries)}).",
              "",
              "| Carry | Samples | Mean step (%) | Sigma (%) | Largest step (%) | In sample | Least step (%) | In sample "
              f"| Samples over {STEP_LIMIT_PCT:g} % |",
              "|---" * 9 + "|"]
    for carry in carries:
        stats = mismatch[carry]
        if stats is None:
            lines.append(f"| {carry}/{carry + 1} | fewer than 2 | | | | | | | |")
            continue
        lines.append(f"| {carry}/{carry + 1} | {stats['samples']} | {stats['mean']:+.3f} | {stats['sigma']:.3f} | "
                     f"{stats['largest'][1]:+.3f} | {stats['largest'][0]} | {stats['least'][1]:+.3f} | {stats['least'][0]} | "
                     f"{stats['over']} |")
    lines += ["", "## Failed runs", ""]
    lines += [f"- {text}" for text in failed] if failed else ["None."]
    lines += ["", f"![Frequency against trim code at each process]({picture})", ""]
    path.write_text("\n".join(lines))


def draw(path, corners, process):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in corners:
        freq = process[corner]["freq"]
        if freq:
            codes_run = sorted(freq)
            axes.plot(codes_run, [freq[code] / 1e6 for code in codes_run], marker=".", markersize=3, linewidth=1, label=corner)
    axes.axhline(TARGET_MHZ, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlim(0, trim.CODES - 1)
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"subring at {trim.TRIM_TEMP:g} C and {trim.TRIM_VDD:g} V", fontsize=10)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = path.stat().st_size
    if size > PLOT_BYTES:
        raise RunError(f"{path} is {size} bytes, more than {PLOT_BYTES}")


def summary(args):
    corners = [name for name in args.corners.split(",") if name]
    carries = codes(args.carries)
    if not corners:
        raise RunError("--corners names no corner")
    if args.samples < 2:
        raise RunError(f"--samples is {args.samples}; mismatch needs 2 or more")

    process_rows = {corner: read_results(Path(args.process) / "spec" / "trim_sweep" / corner / RESULTS_NAME,
                                         ("process", corner, "")) for corner in corners}
    mismatch_rows = []
    for sample in range(1, args.samples + 1):
        mismatch_rows += read_results(Path(args.mismatch) / "spec" / "trim_sweep" / f"tt_sample_{sample}" / RESULTS_NAME,
                                      ("mismatch", "tt", str(sample)))

    every = [row for rows in process_rows.values() for row in rows] + mismatch_rows
    out = Path(args.csv)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        table = csv.writer(handle, lineterminator="\n")
        table.writerow(COLUMNS)
        for row in every:
            table.writerow([row["set"], row["corner"], row["process"], row["sample"], "" if row["code"] is None else row["code"],
                            "" if row["freq_hz"] is None else f"{row['freq_hz'] / 1e6:.6f}",
                            "" if row["power_uw"] is None else f"{row['power_uw']:.6f}", row["status"]])

    process = {corner: process_summary(rows) for corner, rows in process_rows.items()}
    mismatch = mismatch_summary(mismatch_rows, carries)
    runs = {"process": len(every) - len(mismatch_rows), "mismatch": len(mismatch_rows)}
    failed = [failure(row) for row in every if row["freq_hz"] is None]
    doc, picture = Path(args.doc), Path(args.png)
    doc.parent.mkdir(parents=True, exist_ok=True)
    draw(picture, corners, process)
    write_doc(doc, os.path.relpath(picture, doc.parent), corners, process, mismatch, carries, args.samples, args.view,
              runs, failed)
    print(f"trim_sweep: {len(every)} runs, {len(failed)} failed; {out}, {doc}, {picture}")
    if failed:
        raise RunError(f"{len(failed)} runs failed; see {doc}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Frequency of every trim code, and of the major carries under mismatch.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="the signoff command of bench trim_sweep, at $SIGNOFF_CORNER or one sample")
    run.add_argument("--jobs", type=int, default=int(os.environ.get("TRIM_SWEEP_JOBS") or trim.JOBS),
                     help=f"ngspice runs at once over all corners (default $TRIM_SWEEP_JOBS or {trim.JOBS})")
    report = commands.add_parser("summary", help="the merged table, the summary document and its plot")
    report.add_argument("--process", required=True, help="--out folder of the signoff sim at the processes")
    report.add_argument("--mismatch", required=True, help="--out folder of the signoff sim of the samples")
    report.add_argument("--corners", default="tt,ss_cold,ff_hot")
    report.add_argument("--carries", default=MAJOR_CARRIES)
    report.add_argument("--samples", type=int, default=30)
    report.add_argument("--view", default="extracted macro")
    report.add_argument("--csv", required=True)
    report.add_argument("--doc", required=True)
    report.add_argument("--png", required=True)
    args = parser.parse_args(argv)
    if args.command == "bench" and args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    return ngspice_runs.report("trim_sweep", (lambda: bench(args.jobs)) if args.command == "bench" else (lambda: summary(args)))


if __name__ == "__main__":
    sys.exit(main())
