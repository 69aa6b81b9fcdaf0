import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402

STAGES = 3  # ring stages on each starving pin
OFFSET = 10e3  # offset of the printed estimate, Hz
CASES = ("filtered", "bypassed")
SPECTRA = ("p", "n", "difference")
OPERATING_COLUMNS = ("path_p_a", "path_n_a", "carrier_hz")
GRID_TOLERANCE = 1e-9  # relative, for frequencies printed with 15 digits
CORRELATION_SLACK = 1e-6
STEP_RUNS = {  # run: stepped path, then the vddr drop and the vssr rise in steps
    "p_low": ("p", 1, 0),
    "p_high": ("p", -1, 0),
    "n_low": ("n", 0, 1),
    "n_high": ("n", 0, -1),
}
STEP_COLUMNS = ("out", "path_p", "path_n", "vddr_drop", "vssr_rise")
HELD_COLUMNS = tuple(f"path_{run}_a" for run in STEP_RUNS) + ("step_v",)
STEP_TOLERANCE = 0.05  # share of the step
MIN_SWING = 0.1  # V, the ring node's least swing for a running ring
MIN_CYCLES = 10


class EstimateError(Exception):
    pass


# READERS

def read_columns(path):
    try:
        return measure.read_table(path)
    except measure.MeasureError as error:
        raise EstimateError(str(error)) from None


def read_spectrum(folder, path_name, case):
    label = f"noise_{path_name}_{case}"
    path = Path(folder) / f"{label}.txt"
    names, data = read_columns(path)

    # The column name is checked as well as the file name, so that a spectrum written
    # under the wrong case cannot pass as the other one.
    if names != ["frequency", label]:
        raise EstimateError(f"{path}: header must be 'frequency {label}', found {' '.join(names)!r}")
    if len(data) < 2:
        raise EstimateError(f"{path}: a spectrum needs at least two frequencies")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise EstimateError(f"{path}: frequencies must be positive and increasing")
    if np.any(density <= 0):
        line = int(np.argmax(density <= 0)) + 2
        raise EstimateError(f"{path}: line {line}: density {density[line - 2]:g} is not positive")
    return frequency, density


def read_positive_row(path, columns, what):
    names, data = read_columns(path)
    if len(data) != 1:
        raise EstimateError(f"{path}: expected one {what}, found {len(data)} rows")
    missing = [name for name in columns if name not in names]
    if missing:
        raise EstimateError(f"{path}: missing {', '.join(missing)}")
    values = {name: float(data[0, names.index(name)]) for name in columns}
    for name, value in values.items():
        if not value > 0:
            raise EstimateError(f"{path}: {name} is {value:g}, not positive")
    return values


def read_operating_point(folder):
    return read_positive_row(Path(folder) / "noise_op.txt", OPERATING_COLUMNS, "operating point")


def read_run(folder):
    spectra = {case: {name: read_spectrum(folder, name, case) for name in SPECTRA} for case in CASES}
    return spectra, read_operating_point(folder)


# PATH WEIGHTS

def read_held_currents(folder):
    path = Path(folder) / "weight_op.txt"
    values = read_positive_row(path, HELD_COLUMNS, "row of held currents")
    for path_name in ("p", "n"):
        if not values[f"path_{path_name}_low_a"] < values[f"path_{path_name}_high_a"]:
            raise EstimateError(f"{path}: path_{path_name}_low_a is not below path_{path_name}_high_a, "
                                "so the held currents do not follow the supply steps")
    return values


def read_step_run(folder, run, step):
    path = Path(folder) / f"weight_{run}.txt"
    try:
        waves = measure.read_wrdata(path, STEP_COLUMNS)
    except measure.MeasureError as error:
        raise EstimateError(str(error)) from None

    # The steps on the two supplies name the run, so a file written for another run fails.
    _, drop, rise = STEP_RUNS[run]
    for column, expected in (("vddr_drop", drop * step), ("vssr_rise", rise * step)):
        level = float(np.median(waves[column]))
        if abs(level - expected) > STEP_TOLERANCE * step:
            raise EstimateError(f"{path}: {column} is {level * 1e3:.4g} mV where run {run} steps it by "
                                f"{expected * 1e3:.4g} mV")
    return path, waves


def ring_cycles(path, time, node):
    low, high = float(np.min(node)), float(np.max(node))
    if high - low < MIN_SWING:
        raise EstimateError(f"{path}: out swings {high - low:.3g} V, so the ring is not running")
    crossings = measure.rising_crossings(time, node - low, high - low)
    if len(crossings) < MIN_CYCLES + 1:
        raise EstimateError(f"{path}: {max(len(crossings) - 1, 0)} whole cycles of out, "
                            f"at least {MIN_CYCLES} are needed")
    return crossings


def path_weights(folder):
    """Fractional frequency over fractional current of each starving path, from steps both ways."""
    held = read_held_currents(folder)
    step = held["step_v"]
    frequency, running = {}, {}
    for run, (path_name, _, _) in STEP_RUNS.items():
        path, waves = read_step_run(folder, run, step)
        crossings = ring_cycles(path, waves["time"], waves["out"])
        frequency[run] = measure.frequency(crossings, f"{path}: out")
        running[run] = measure.time_average(waves["time"], waves[f"path_{path_name}"], crossings[0], crossings[-1])

    def sensitivity(path_name, currents):
        ratio = currents[f"{path_name}_high"] / currents[f"{path_name}_low"]
        return math.log(frequency[f"{path_name}_high"] / frequency[f"{path_name}_low"]) / math.log(ratio)

    held_by_run = {run: held[f"path_{run}_a"] for run in STEP_RUNS}
    weights = {"p": sensitivity("p", held_by_run), "n": sensitivity("n", held_by_run)}

    # The free ring's average vddr current checks the held one. Its average vssr current
    # only returns the pull-ups' charge, so the NMOS path has no such check.
    if not running["p_low"] > 0 or not running["p_high"] > running["p_low"]:
        raise EstimateError(f"average vddr current of the free ring is {running['p_low']:g} A stepped low and "
                            f"{running['p_high']:g} A stepped high, so it does not follow the step")
    weights["p_running"] = sensitivity("p", running)
    return weights


# ESTIMATE

def fractional_frequency_noise(spectra, path_p_a, path_n_a, weight_p, weight_n):
    frequency = spectra["p"][0]
    for name in SPECTRA[1:]:
        other = spectra[name][0]
        if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=GRID_TOLERANCE, atol=0):
            raise EstimateError(f"spectra p and {name} are not on the same frequencies")
    power_p = spectra["p"][1] ** 2
    power_n = spectra["n"][1] ** 2
    power_difference = spectra["difference"][1] ** 2

    # cross spectrum of the two pin currents from the spectrum of their difference
    cross = 0.5 * (power_p + power_n - power_difference)
    correlation = cross / np.sqrt(power_p * power_n)
    if np.any(np.abs(correlation) > 1 + CORRELATION_SLACK):
        index = int(np.argmax(np.abs(correlation)))
        raise EstimateError(f"the difference spectrum gives a correlation of {correlation[index]:.6g} "
                            f"at {frequency[index]:g} Hz, so the spectra do not belong together")
    correlation = np.clip(correlation, -1, 1)

    # Each pin carries three stages, so the mean stage current is a third of the pin
    # current and its noise density a ninth of the pin's.
    stage_p = path_p_a / STAGES
    stage_n = path_n_a / STAGES
    relative_p = power_p / STAGES**2 / stage_p**2
    relative_n = power_n / STAGES**2 / stage_n**2
    relative_cross = correlation * np.sqrt(relative_p * relative_n)

    # signed weights, with the measured cross spectrum
    combined = weight_p**2 * relative_p + weight_n**2 * relative_n + 2 * weight_p * weight_n * relative_cross
    bound = (abs(weight_p) * np.sqrt(relative_p) + abs(weight_n) * np.sqrt(relative_n)) ** 2
    if np.any(combined <= 0):
        raise EstimateError("the combined fractional noise is not positive")
    return frequency, combined, bound, correlation


def phase_noise_dbc_hz(frequency, fractional, carrier_hz):
    return 10 * np.log10(carrier_hz**2 * fractional / (2 * frequency**2))


def at_offset(frequency, values, offset, logarithmic=True):
    low, high = frequency[0], frequency[-1]
    if not low <= offset * (1 + GRID_TOLERANCE) or not high >= offset * (1 - GRID_TOLERANCE):
        raise EstimateError(f"the spectrum covers {low:g} to {high:g} Hz and does not reach {offset:g} Hz")
    point = min(max(offset, low), high)
    if logarithmic:
        return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(values))))
    return float(np.interp(np.log(point), np.log(frequency), values))


def estimate(spectra, operating, weights, offset=OFFSET):
    carrier = operating["carrier_hz"]
    results = {}
    for case in CASES:
        frequency, combined, bound, correlation = fractional_frequency_noise(
            spectra[case], operating["path_p_a"], operating["path_n_a"], weights["p"], weights["n"])
        results[case] = {
            "frequency": frequency,
            "dbc_hz": phase_noise_dbc_hz(frequency, combined, carrier),
            "offset_dbc_hz": float(phase_noise_dbc_hz(offset, at_offset(frequency, combined, offset), carrier)),
            "bound_dbc_hz": float(phase_noise_dbc_hz(offset, at_offset(frequency, bound, offset), carrier)),
            "correlation": at_offset(frequency, correlation, offset, logarithmic=False),
        }

    filtered, bypassed = results["filtered"], results["bypassed"]
    if not bypassed["offset_dbc_hz"] > filtered["offset_dbc_hz"]:
        raise EstimateError(f"the bypassed estimate ({bypassed['offset_dbc_hz']:.2f} dBc/Hz) is not above the "
                            f"filtered one ({filtered['offset_dbc_hz']:.2f} dBc/Hz), so the cases look swapped")
    return results


def figures(results, operating, weights):
    filtered, bypassed = results["filtered"], results["bypassed"]
    return {
        "sens_p": weights["p"],
        "sens_n": weights["n"],
        "sens_p_running": weights["p_running"],
        "pn_estimate_filtered_dbc_hz": filtered["offset_dbc_hz"],
        "pn_estimate_bypassed_dbc_hz": bypassed["offset_dbc_hz"],
        "pn_estimate_difference_db": bypassed["offset_dbc_hz"] - filtered["offset_dbc_hz"],
        "pn_estimate_filtered_bound_dbc_hz": filtered["bound_dbc_hz"],
        "pn_estimate_bypassed_bound_dbc_hz": bypassed["bound_dbc_hz"],
        "pn_estimate_correlation_filtered": filtered["correlation"],
        "pn_estimate_correlation_bypassed": bypassed["correlation"],
        "pn_estimate_carrier_mhz": operating["carrier_hz"] / 1e6,
    }


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Estimate of bias-induced phase noise from the noise bench's starving-current spectra.")
    parser.add_argument("folder", help="run folder of the noise bench")
    parser.add_argument("--offset", type=float, default=OFFSET, help="offset frequency, Hz")
    args = parser.parse_args(argv)

    try:
        spectra, operating = read_run(args.folder)
        weights = path_weights(args.folder)
        values = figures(estimate(spectra, operating, weights, args.offset), operating, weights)
    except (EstimateError, measure.MeasureError) as error:
        print(f"phase_noise: {error}; no estimate made", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
