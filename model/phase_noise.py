import argparse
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


def read_operating_point(folder):
    path = Path(folder) / "noise_op.txt"
    names, data = read_columns(path)
    if len(data) != 1:
        raise EstimateError(f"{path}: expected one operating point, found {len(data)} rows")
    missing = [name for name in OPERATING_COLUMNS if name not in names]
    if missing:
        raise EstimateError(f"{path}: missing {', '.join(missing)}")
    values = {name: float(data[0, names.index(name)]) for name in OPERATING_COLUMNS}
    for name, value in values.items():
        if not value > 0:
            raise EstimateError(f"{path}: {name} is {value:g}, not positive")
    return values


def read_run(folder):
    spectra = {case: {name: read_spectrum(folder, name, case) for name in SPECTRA} for case in CASES}
    return spectra, read_operating_point(folder)


# ESTIMATE

def fractional_frequency_noise(spectra, path_p_a, path_n_a):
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

    # f follows the mean of the two paths' stage currents
    combined = 0.25 * (relative_p + relative_n + 2 * relative_cross)
    bound = 0.25 * (np.sqrt(relative_p) + np.sqrt(relative_n)) ** 2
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


def estimate(spectra, operating, offset=OFFSET):
    carrier = operating["carrier_hz"]
    results = {}
    for case in CASES:
        frequency, combined, bound, correlation = fractional_frequency_noise(
            spectra[case], operating["path_p_a"], operating["path_n_a"])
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


def figures(results, operating):
    filtered, bypassed = results["filtered"], results["bypassed"]
    return {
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
        values = figures(estimate(spectra, operating, args.offset), operating)
    except EstimateError as error:
        print(f"phase_noise: {error}; no estimate made", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
