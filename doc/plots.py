import argparse
import csv
import io
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import phase_noise  # noqa: E402

SIZE = (6, 4)  # inches, so 600 by 400 pixels at DPI
DPI = 100
SIZE_LIMIT = 60_000  # bytes for each PNG
PALETTE = 128  # colours
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CORNER_STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
CASE_COLOURS = {"filtered": "tab:blue", "bypassed": "tab:orange"}
PATHS = {"p": "PMOS path (vddr)", "n": "NMOS path (vssr)"}
MODEL_COLUMNS = ("corner", "iref_ua", "vdd", "freq_mhz", "model_mhz", "role")
ROLES = ("fit", "check")
STARTUP_WINDOW = (10, 12)  # us after en, where the start-up row is judged
ZOOM_FROM = 3  # us after en
UNIT_BIAS = 1.0  # uA


class PlotError(Exception):
    pass


def save(figure, path):
    # Quantised to a palette, so that line plots stay well under the size limit.
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, facecolor="white")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE)
    image.save(path, format="png", optimize=True)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise PlotError(f"{path}: {size} bytes, more than {SIZE_LIMIT}")


# NOISE SPECTRA

def read_noise_run(folder):
    try:
        return {case: {name: phase_noise.read_spectrum(folder, name, case) for name in PATHS}
                for case in phase_noise.CASES}
    except phase_noise.EstimateError as error:
        raise PlotError(str(error)) from None


def plot_noise(output, folders):
    runs = [(Path(folder).name, read_noise_run(folder)) for folder in folders]
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, (name, title) in zip(axes, PATHS.items()):
        for corner, spectra in runs:
            for case in phase_noise.CASES:
                frequency, density = spectra[case][name]
                axis.loglog(frequency, density * 1e12, color=CASE_COLOURS[case],
                            linestyle=CORNER_STYLES.get(corner, "-."), linewidth=1.6 if corner == "tt" else 1.0)
        axis.axvline(phase_noise.OFFSET, color="0.6", linewidth=0.8)
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("Frequency (Hz)")
        axis.grid(True, which="major", color="0.9")
    axes[0].set_ylabel("Current noise (pA/\u221aHz)")

    cases = [Line2D([], [], color=CASE_COLOURS[case], label=case) for case in phase_noise.CASES]
    corners = [Line2D([], [], color="0.3", linestyle=CORNER_STYLES.get(corner, "-."), label=corner)
               for corner, _ in runs]
    axes[0].legend(handles=cases, fontsize=8, loc="lower left")
    axes[1].legend(handles=corners, fontsize=8, loc="lower left")
    figure.suptitle("Starving-current noise, ring held at mid-swing (.noise)", fontsize=10)
    figure.tight_layout()
    save(figure, output)


# START-UP

def startup_frequency(path):
    try:
        waves = measure.read_wrdata(path, measure.COLD_COLUMNS)
        level = measure.supply_level(waves, path)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    time = waves["time"]
    enable = measure.rising_crossings(time, waves["en"], level)
    if len(enable) != 1:
        raise PlotError(f"{path}: en rises {len(enable)} times, once is expected")
    edges = measure.rising_crossings(time, waves["clk"], level)
    edges = edges[edges > enable[0]]
    if len(edges) < 3:
        raise PlotError(f"{path}: {len(edges)} clk edges after en, at least 3 are needed")
    middles = 0.5 * (edges[1:] + edges[:-1]) - enable[0]
    return middles, 1 / np.diff(edges)


def plot_startup(output, path):
    middles, frequency = startup_frequency(path)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(middles * 1e6, frequency / 1e6, color="tab:blue", linewidth=1.2, label="clk, cold enable")
    axis.axvline(measure.BYPASS_HOLD * 1e6, color="tab:orange", linestyle="--", linewidth=1.2,
                 label="byp released")
    axis.axvspan(*STARTUP_WINDOW, color="0.9", label="start-up window")
    axis.set_xlabel("Time after en rises (\u00b5s)")
    axis.set_ylabel("Frequency, cycle by cycle (MHz)")
    axis.set_title("Start-up at tt", fontsize=10)
    axis.set_xlim(0, max(middles[-1] * 1e6, STARTUP_WINDOW[1]))
    axis.grid(True, color="0.9")
    axis.legend(fontsize=8, loc="upper left", bbox_to_anchor=(0.0, 0.75))

    # zoom on the settled part, where the release of byp shows
    settled = middles * 1e6 >= ZOOM_FROM
    if np.count_nonzero(settled) >= 2:
        zoom = axis.inset_axes([0.36, 0.1, 0.6, 0.5])
        zoom.plot(middles[settled] * 1e6, frequency[settled] / 1e6, color="tab:blue", linewidth=1.0)
        zoom.axvline(measure.BYPASS_HOLD * 1e6, color="tab:orange", linestyle="--", linewidth=1.0)
        zoom.axvspan(*STARTUP_WINDOW, color="0.9")
        zoom.ticklabel_format(axis="y", useOffset=False)
        zoom.tick_params(labelsize=7)
        zoom.grid(True, color="0.9")
    figure.tight_layout()
    save(figure, output)


# MODEL AGAINST TRANSISTORS

def read_model_points(paths):
    points = []
    for path in paths:
        try:
            with open(path, newline="", encoding="ascii") as handle:
                reader = csv.DictReader(handle)
                if reader.fieldnames is None or sorted(reader.fieldnames) != sorted(MODEL_COLUMNS):
                    raise PlotError(f"{path}: columns must be {','.join(MODEL_COLUMNS)}")
                rows = list(reader)
        except (OSError, UnicodeDecodeError) as error:
            raise PlotError(f"{path}: cannot read ({error})") from None
        if not rows:
            raise PlotError(f"{path}: no points")
        for number, row in enumerate(rows, start=2):
            if None in row or None in row.values():
                raise PlotError(f"{path}: line {number} has the wrong number of fields")
            if row["role"] not in ROLES:
                raise PlotError(f"{path}: line {number}: role {row['role']!r} is not fit or check")
            point = {"corner": row["corner"], "role": row["role"]}
            for name in ("iref_ua", "vdd", "freq_mhz", "model_mhz"):
                try:
                    point[name] = float(row[name])
                except ValueError:
                    raise PlotError(f"{path}: line {number}: {name} {row[name]!r} is not a number") from None
                if not (math.isfinite(point[name]) and point[name] > 0):
                    raise PlotError(f"{path}: line {number}: {name} is {row[name]}, not positive")
            points.append(point)

    missing = [corner for corner in CORNERS if not any(point["corner"] == corner for point in points)]
    if missing:
        raise PlotError(f"no model points at {', '.join(missing)}")
    return points


def sweeps(points, corner):
    # The bias sweep is taken at the corner's own supply, the one that most points share,
    # and the supply sweep at the unit bias.
    own = [point for point in points if point["corner"] == corner]
    supplies = [round(point["vdd"], 6) for point in own]
    supply = max(sorted(set(supplies)), key=supplies.count)
    bias = [point for point in own if round(point["vdd"], 6) == supply]
    supply_sweep = [point for point in own if abs(point["iref_ua"] - UNIT_BIAS) < 1e-6]
    for name, sweep, axis in (("bias", bias, "iref_ua"), ("supply", supply_sweep, "vdd")):
        if len({point[axis] for point in sweep}) < 2:
            raise PlotError(f"{corner}: the {name} sweep has fewer than two points")
    return supply, sorted(bias, key=lambda point: point["iref_ua"]), sorted(supply_sweep, key=lambda point: point["vdd"])


def column(points, name, reference=None):
    values = np.array([point[name] for point in points])
    return values if reference is None else 100 * (values / reference - 1)


def plot_model(output, paths):
    points = read_model_points(paths)
    figure, (bias_axis, supply_axis) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        colour = CORNER_COLOURS[corner]
        supply, bias, supply_sweep = sweeps(points, corner)

        # The supply sweep moves frequency by a few tenths of a percent, so it is drawn as
        # the change from the transistors at the unit bias and the corner's own supply.
        centre = [point["freq_mhz"] for point in supply_sweep if round(point["vdd"], 6) == supply]
        if not centre:
            raise PlotError(f"{corner}: no point at {UNIT_BIAS:g} uA and {supply:g} V")
        for axis, sweep, name, reference in ((bias_axis, bias, "iref_ua", None),
                                             (supply_axis, supply_sweep, "vdd", centre[0])):
            axis.plot([point[name] for point in sweep], column(sweep, "model_mhz", reference),
                      color=colour, linewidth=1.0)
            for role, marker in (("fit", "o"), ("check", "s")):
                chosen = [point for point in sweep if point["role"] == role]
                axis.plot([point[name] for point in chosen], column(chosen, "freq_mhz", reference),
                          linestyle="none", marker=marker, markersize=5, color=colour,
                          markerfacecolor=colour if role == "fit" else "white")
        bias_axis.plot([], [], color=colour, label=f"{corner}, {supply:g} V")

    bias_axis.set_xlabel("Bias current (\u00b5A)")
    bias_axis.set_ylabel("Frequency (MHz)")
    bias_axis.set_title("Against bias, own supply", fontsize=10)
    supply_axis.set_xlabel("Supply (V)")
    supply_axis.set_ylabel("Frequency change (%)")
    supply_axis.set_title(f"Against supply, {UNIT_BIAS:g} \u00b5A", fontsize=10)
    for axis in (bias_axis, supply_axis):
        axis.grid(True, color="0.9")
    bias_axis.legend(fontsize=8, loc="upper left")
    supply_axis.legend(handles=[
        Line2D([], [], color="0.3", label="model"),
        Line2D([], [], color="0.3", linestyle="none", marker="o", label="transistors, fit"),
        Line2D([], [], color="0.3", linestyle="none", marker="s", markerfacecolor="white",
               label="transistors, check"),
    ], fontsize=8, loc="lower right")
    figure.tight_layout()
    save(figure, output)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from bench run folders.")
    commands = parser.add_subparsers(dest="command", required=True)
    noise = commands.add_parser("noise", help="starving-current noise spectra, one folder for each corner")
    noise.add_argument("output")
    noise.add_argument("folders", nargs="+")
    startup = commands.add_parser("startup", help="frequency after a cold enable")
    startup.add_argument("output")
    startup.add_argument("cold")
    model = commands.add_parser("model", help="model against transistors at the three corners")
    model.add_argument("output")
    model.add_argument("points", nargs="+")
    args = parser.parse_args(argv)

    try:
        if args.command == "noise":
            plot_noise(args.output, args.folders)
        elif args.command == "startup":
            plot_startup(args.output, args.cold)
        else:
            plot_model(args.output, args.points)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
