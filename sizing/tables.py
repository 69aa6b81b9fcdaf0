#!/usr/bin/env python3
import csv
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")

# GM/ID SWEEP
SWEEP_DEVICES = {
    "nfet_01v8": "nsvt",
    "nfet_01v8_lvt": "nlvt",
    "pfet_01v8": "psvt",
    "pfet_01v8_lvt": "plvt",
}
SWEEP_LENGTHS = ("0p5", "1", "2", "4", "6", "8")
SWEEP_POINTS = 37  # 0.3 V to 1.2 V in 25 mV steps
SWEEP_WIDTH_UM = 1.0
SWEEP_GAPS = {("pfet_01v8", "ss_cold"): ("6", "8")}  # BSIM4 check fails in the kit, pclm <= 0

# UNIT DEVICES
UNITS = (
    ("nmos_unit", "nunit", "nfet_01v8", 2.8, 6.0),
    ("pmos_unit", "punit", "pfet_01v8_lvt", 6.0, 6.0),
    ("reference", "ref", "nfet_01v8", 1.0, 1.0),
)
UNIT_CURRENT = 1e-6
REFERENCE_VDS = 0.9

# FILTERS
# Pseudo-resistors are read per um of width and capacitors on 180 um2. The leakage pull
# is 1 fA at ss_cold, and the noise pull the corner at ff_hot with the drawn capacitors.
RESISTORS = (
    ("nlvt_l0p5", "nfet_01v8_lvt", 0.5),
    ("nlvt_l1", "nfet_01v8_lvt", 1.0),
    ("nsvt_l0p5", "nfet_01v8", 0.5),
    ("plvt_l0p5", "pfet_01v8_lvt", 0.5),
    ("plvt_l1", "pfet_01v8_lvt", 1.0),
    ("psvt_l0p5", "pfet_01v8", 0.5),
)
CAPACITORS = (("plvt", "pfet_01v8_lvt gate"), ("psvt", "pfet_01v8 gate"), ("mim", "cap_mim_m3_1"))
CAPACITOR_AREA_UM2 = 180.0
LEAKAGE_A = 1e-15
TARGET_OFFSET_V = 0.13e-3  # at ss_cold, as on vbn
CHOSEN = ("nlvt_l0p5", 6.0, "plvt", 2)  # vbp filter: resistor, its width, capacitor, count

# RING
STARVE_CURRENTS_UA = (1, 2, 3)
LOADS_FF = (0, 10, 20)
SETTLE_FRACTION = 0.4  # start of the run left out of every measure
MIN_PERIODS = 2
MIN_SWING = 0.1


class TableError(Exception):
    pass


def parse_columns(text, name):
    lines = text.splitlines()
    if len(lines) < 2:
        raise TableError(f"{name}: no data rows")
    header = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise TableError(f"{name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise TableError(f"{name}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{name}: non-finite entries")
    return dict(zip(header, data.T))


def parse_scalars(text, name):
    values = {}
    for line in text.splitlines():
        key, _, value = line.partition("=")
        try:
            values[key.strip()] = float(value)
        except ValueError:
            raise TableError(f"{name}: bad line '{line}'") from None
        if not np.isfinite(values[key.strip()]):
            raise TableError(f"{name}: non-finite entry '{line}'")
    return values


def read(path, parser):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(str(error)) from None
    return parser(text, path)


def pick(table, key, name):
    if key not in table:
        raise TableError(f"{name}: missing {key}")
    return table[key]


def gmid_rows(columns, device, corner, name):
    vgs = pick(columns, "v-sweep", name)
    if len(vgs) != SWEEP_POINTS:
        raise TableError(f"{name}: {len(vgs)} sweep points, expected {SWEEP_POINTS}")
    rows = []
    for length in SWEEP_LENGTHS:
        if length in SWEEP_GAPS.get((device, corner), ()):
            continue
        vector = f"@m.x{SWEEP_DEVICES[device]}_l{length}.msky130_fd_pr__{device}"
        current = np.abs(pick(columns, vector + "[id]", name))
        gm = np.abs(pick(columns, vector + "[gm]", name))
        gds = np.abs(pick(columns, vector + "[gds]", name))
        if np.any(current <= 0) or np.any(gm <= 0):
            raise TableError(f"{name}: {vector} carries no current")
        gm_id = gm / current
        for k in range(len(vgs)):
            rows.append([device, corner, float(length.replace("p", ".")), vgs[k],
                         current[k] / SWEEP_WIDTH_UM, gm_id[k], gds[k] / current[k], 2 / gm_id[k]])
    return rows


def unit_rows(values, corner, name):
    if abs(pick(values, "ref_vds", name) - REFERENCE_VDS) > 1e-3:
        raise TableError(f"{name}: reference VDS is not {REFERENCE_VDS} V")
    rows = []
    for unit, key, device, width, length in UNITS:
        current = pick(values, key + "_id", name)
        if abs(current - UNIT_CURRENT) > 1e-3 * UNIT_CURRENT:
            raise TableError(f"{name}: {unit} carries {current:.4g} A")
        gm = pick(values, key + "_gm", name)
        noise = pick(values, key + "_noise", name)
        if gm <= 0 or noise <= 0:
            raise TableError(f"{name}: {unit} has no gm or no noise")
        gm_id = gm / current
        rows.append([unit, device, width, length, corner, pick(values, key + "_vgs", name),
                     gm_id, gm, width * length, 2 / gm_id, noise])
    return rows


def ring_measure(time, node, supply):
    """Frequency, supply current and swing over whole periods after start-up."""
    keep = time >= SETTLE_FRACTION * time[-1]
    t, v, i = time[keep], node[keep], supply[keep]
    low, high = v.min(), v.max()
    if high - low < MIN_SWING:
        raise TableError(f"no oscillation, swing {high - low:.3g} V")
    middle = (low + high) / 2
    rising = np.flatnonzero((v[:-1] < middle) & (v[1:] >= middle))
    if len(rising) < MIN_PERIODS + 1:
        raise TableError(f"only {max(len(rising) - 1, 0)} periods after start-up")
    crossings = t[rising] + (middle - v[rising]) * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    periods = np.diff(crossings)
    duration = crossings[-1] - crossings[0]

    # Source current is negative while it delivers power.
    inside = (t > crossings[0]) & (t < crossings[-1])
    span = np.concatenate(([crossings[0]], t[inside], [crossings[-1]]))
    current = np.interp(span, t, -i)
    average = np.sum((current[1:] + current[:-1]) / 2 * np.diff(span)) / duration
    if average <= 0:
        raise TableError(f"supply current {average:.3g} A is not positive")
    spread = (periods.max() - periods.min()) / periods.mean()
    return len(periods) / duration, average, low, high, spread


def stage_rows(raw, corner):
    rows = []
    for starve in STARVE_CURRENTS_UA:
        for load in LOADS_FF:
            name = raw / f"stage_{corner}_is{starve}_cl{load}.txt"
            columns = read(name, parse_columns)
            try:
                freq, current, low, high, spread = ring_measure(
                    pick(columns, "time", name), pick(columns, "v(n1)", name),
                    pick(columns, "i(vring)", name))
            except TableError as error:
                raise TableError(f"{name}: {error}") from None
            # operating point, before the ring starts
            vds_n = pick(columns, "vds_n", name)[0]
            vsd_p = pick(columns, "vsd_p", name)[0]
            rows.append([corner, starve, load, freq / 1e6, 1e9 / (6 * freq), current * 1e6,
                         low, high, 100 * spread, vds_n, vsd_p])
    return rows


def filter_rows(values, corner, name):
    """Per-um resistance and per-um2 capacitance of every candidate at one corner."""
    vsg = pick(values, "diode_vsg", name)
    if not 0.3 < vsg < 1.2:
        raise TableError(f"{name}: diode VSG {vsg:.3g} V is off the PMOS unit's range")
    rows = []
    for key, device, length in RESISTORS:
        resistance = pick(values, "r_" + key, name)
        if resistance <= 0:
            raise TableError(f"{name}: {key} has no resistance")
        rows.append(["resistor", key, device, length, corner, vsg, resistance / 1e9, ""])
    for key, device in CAPACITORS:
        capacitance = pick(values, "c_" + key, name)
        if capacitance <= 0:
            raise TableError(f"{name}: {key} has no capacitance")
        rows.append(["capacitor", key, device, "", corner, vsg, "", capacitance / CAPACITOR_AREA_UM2 * 1e15])
    return rows


def filter_choice(rows):
    """Each resistor's width for the target offset at ss_cold, and its corner at ff_hot."""
    resistance = {(r[1], r[4]): r[6] * 1e9 for r in rows if r[0] == "resistor"}
    density = {(r[1], r[4]): r[7] * 1e-15 for r in rows if r[0] == "capacitor"}
    resistor, width, capacitor, count = CHOSEN
    capacitance = {corner: count * CAPACITOR_AREA_UM2 * density[(capacitor, corner)] for corner in CORNERS}
    choice = []
    for key, device, length in RESISTORS:
        needed = resistance[(key, "ss_cold")] * LEAKAGE_A / TARGET_OFFSET_V
        fast = resistance[(key, "ff_hot")] / needed
        corner_hz = 1 / (2 * np.pi * fast * capacitance["ff_hot"])
        choice.append([key, device, length, needed, fast / 1e9, corner_hz])
    drawn = []
    for corner in CORNERS:
        r = resistance[(resistor, corner)] / width
        drawn.append([corner, r / 1e9, LEAKAGE_A * r * 1e3, capacitance[corner] * 1e12,
                      1 / (2 * np.pi * r * capacitance[corner])])
    return choice, drawn


def write_filter_md(path, rows):
    choice, drawn = filter_choice(rows)
    resistor, width, capacitor, count = CHOSEN
    lines = [
        "# Filter devices",
        "",
        "Every pseudo-resistor is diode-connected with its body on the driven end and all four "
        "terminals at the PMOS unit's diode voltage, read at 1 uHz with gmin at 1e-18 S. "
        "Capacitors hold that voltage against vdd. The resistance is the device's alone, and "
        "the bypass switch, its dummy and their junctions lower it on the drawn node (leakage bench).",
        "",
        "| Row | Device | L (um) | Corner | Resistance x W (GOhm um) | Capacitance (fF/um2) |",
        "|---|---|---|---|---|---|",
    ]
    for kind, key, device, length, corner, vsg, r_gohm, c_ff in rows:
        lines.append(f"| {kind} | {device} | {length} | {corner} | "
                     f"{'' if r_gohm == '' else f'{r_gohm:.4g}'} | {'' if c_ff == '' else f'{c_ff:.3g}'} |")
    lines += [
        "",
        f"Width for {TARGET_OFFSET_V * 1e3:g} mV from {LEAKAGE_A * 1e15:g} fA at ss_cold, and the filter "
        f"corner at ff_hot on {count} x {CAPACITOR_AREA_UM2:g} um2 of {capacitor}:",
        "",
        "| Resistor | Device | L (um) | W (um) | ff_hot (GOhm) | ff_hot corner (Hz) |",
        "|---|---|---|---|---|---|",
    ]
    for key, device, length, needed, fast, corner_hz in choice:
        lines.append(f"| {key} | {device} | {length} | {needed:.3g} | {fast:.3g} | {corner_hz:.3g} |")
    lines += [
        "",
        f"Drawn vbp filter, {resistor} at W = {width:g} um with {count} x {capacitor}:",
        "",
        "| Corner | Resistance (GOhm) | Offset at 1 fA (mV) | Capacitance (pF) | Corner (Hz) |",
        "|---|---|---|---|---|",
    ]
    for corner, r_gohm, offset_mv, c_pf, corner_hz in drawn:
        lines.append(f"| {corner} | {r_gohm:.3g} | {offset_mv:.3g} | {c_pf:.3g} | {corner_hz:.3g} |")
    Path(path).write_text("\n".join(lines) + "\n")


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{x:.6g}" if isinstance(x, float) else x for x in row])


def write_units_md(path, rows):
    lines = [
        "# Unit devices",
        "",
        "Each mirror unit runs as a diode fed exactly 1 uA. The reference is the bench device "
        "at 1 uA with its drain held at 0.9 V. Noise is the drain-current density at 10 kHz "
        "from a .noise run, and for the PMOS unit the VGS column holds VSG.",
        "",
        "| Unit | Device | W x L (um) | Corner | VGS (V) | gm/ID (1/V) | gm (uS) "
        "| Area (um2) | vdsat_est (mV) | Noise (pA/rtHz) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for unit, device, width, length, corner, vgs, gm_id, gm, area, vdsat, noise in rows:
        lines.append(f"| {unit} | {device} | {width:g} x {length:g} | {corner} | {vgs:.3f} "
                     f"| {gm_id:.2f} | {gm * 1e6:.3g} | {area:.3g} | {vdsat * 1e3:.0f} "
                     f"| {noise * 1e12:.3g} |")
    Path(path).write_text("\n".join(lines) + "\n")


def build(out):
    raw = out / "raw"
    units, filters = [], []
    for corner in CORNERS:
        name = raw / f"gmid_{corner}.txt"
        columns = read(name, parse_columns)
        for device in SWEEP_DEVICES:
            write_csv(out / f"gmid_{device}_{corner}.csv",
                      ["device", "corner", "l_um", "vgs", "id_per_um", "gm_id", "gds_id", "vdsat_est"],
                      gmid_rows(columns, device, corner, name))
        name = raw / f"units_{corner}.txt"
        units += unit_rows(read(name, parse_scalars), corner, name)
        name = raw / f"filter_{corner}.txt"
        filters += filter_rows(read(name, parse_scalars), corner, name)
        write_csv(out / f"stage_{corner}.csv",
                  ["corner", "is_ua", "cload_ff", "freq_mhz", "stage_delay_ns", "idd_ua",
                   "swing_low_v", "swing_high_v", "period_spread_pct", "starve_vds_n", "starve_vsd_p"],
                  stage_rows(raw, corner))
    write_csv(out / "units.csv",
              ["unit", "device", "w_um", "l_um", "corner", "vgs", "gm_id", "gm", "area_um2",
               "vdsat_est", "noise_10k"], units)
    write_units_md(out / "units.md", units)
    write_csv(out / "filter.csv", ["kind", "key", "device", "l_um", "corner", "diode_vsg", "r_gohm_um",
                                   "c_ff_per_um2"], filters)
    write_filter_md(out / "filter.md", filters)


# SELF-TEST
def expect_failure(action, label):
    try:
        action()
    except TableError:
        return []
    return [f"{label}: accepted"]


def check():
    failures = []

    # 37.5 MHz ring at 2.5 uA, uneven steps, current ripple in phase with the node
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.05e-9, 0.3e-9, 6000))
    phase = 2 * np.pi * 37.5e6 * time
    node = 0.6 + 0.4 * np.sin(phase)
    supply = -(2.5e-6 + 2e-6 * np.sin(phase + 0.3))
    freq, current, low, high, _ = ring_measure(time, node, supply)
    if abs(freq / 37.5e6 - 1) > 1e-3:
        failures.append(f"frequency {freq:.6g} Hz, expected 37.5 MHz")
    if abs(current / 2.5e-6 - 1) > 1e-2:
        failures.append(f"supply current {current:.4g} A, expected 2.5 uA")
    if abs(low - 0.2) > 1e-3 or abs(high - 1.0) > 1e-3:
        failures.append(f"swing {low:.3g} V to {high:.3g} V, expected 0.2 V to 1.0 V")

    # Square wave at 20% duty
    duty = (phase / (2 * np.pi)) % 1 < 0.2
    freq, _, _, _, _ = ring_measure(time, np.where(duty, 1.8, 0.0), supply)
    if abs(freq / 37.5e6 - 1) > 1e-3:
        failures.append(f"lopsided wave at {freq:.6g} Hz, expected 37.5 MHz")

    # Inputs that must be refused
    failures += expect_failure(lambda: ring_measure(time, 0.9 + 0 * time, supply), "flat node")
    failures += expect_failure(lambda: ring_measure(time, node, -supply), "current of wrong sign")
    failures += expect_failure(lambda: ring_measure(time[:300], node[:300], supply[:300]), "one period")
    failures += expect_failure(lambda: parse_columns("time v(n1)\n1e-9 0.5\n2e-9 x\n", "garbled"), "garbled row")
    failures += expect_failure(lambda: parse_columns("time v(n1)\n1e-9 nan\n", "nan"), "nan entry")
    failures += expect_failure(lambda: parse_columns("time v(n1)\n", "empty"), "header alone")
    failures += expect_failure(lambda: parse_columns("time v(n1)\n1e-9\n", "short"), "short row")
    failures += expect_failure(lambda: read("/nonexistent/stage.txt", parse_columns), "missing file")
    failures += expect_failure(lambda: parse_scalars("nunit_vgs = oops\n", "scalars"), "garbled scalar")
    failures += expect_failure(
        lambda: unit_rows({"ref_vds": 0.9, "nunit_id": 2e-6}, "tt", "units"), "unit at 2 uA")

    # Filter rows: resistances one decade apart per corner, and the derived width and corner
    known = {"diode_vsg": 0.67, "c_plvt": 180e-15, "c_psvt": 90e-15, "c_mim": 360e-15}
    scale = {"tt": 1.0, "ss_cold": 10.0, "ff_hot": 0.1}
    rows = []
    for corner in CORNERS:
        values = dict(known, **{"r_" + key: 1.3e11 * scale[corner] for key, _, _ in RESISTORS})
        rows += filter_rows(values, corner, "known")
    choice, drawn = filter_choice(rows)
    if abs(choice[0][3] - 10.0) > 1e-9 or abs(choice[0][4] - 1.3) > 1e-9:
        failures.append(f"filter width {choice[0][3]:.4g} um and ff_hot {choice[0][4]:.4g} GOhm, "
                        "expected 10 um and 1.3 GOhm")
    if abs(drawn[1][1] - 1.3e3 / CHOSEN[1]) > 1e-6 or abs(drawn[1][3] - 0.36 * CHOSEN[3] / 2) > 1e-9:
        failures.append(f"drawn ss_cold {drawn[1][1]:.4g} GOhm and {drawn[1][3]:.4g} pF")
    failures += expect_failure(lambda: filter_rows(dict(values, r_plvt_l1=-1.0), "tt", "sign"),
                               "negative resistance")
    failures += expect_failure(lambda: filter_rows({"diode_vsg": 0.67}, "tt", "short"), "missing resistor")
    failures += expect_failure(lambda: filter_rows(dict(values, diode_vsg=0.0), "tt", "vsg"), "diode off")

    for failure in failures:
        print("tables check failed:", failure, file=sys.stderr)
    return not failures


def main():
    if sys.argv[1:] == ["check"]:
        return 0 if check() else 1
    if len(sys.argv) != 2:
        print("usage: tables.py check | tables.py OUTDIR", file=sys.stderr)
        return 2
    try:
        build(Path(sys.argv[1]))
    except TableError as error:
        print("tables:", error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
