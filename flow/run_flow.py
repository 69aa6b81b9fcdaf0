import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "subring_fcheck.sdc"
DESIGN = "subring_fcheck"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
THREADS = 2
FLOW_SECONDS = 1800  # the whole flow takes under two minutes here
STA_SECONDS = 300

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
STA_WARNING = re.compile(r"\[(WARNING|ERROR) [A-Z]+-\d+\]")
ANTENNA = re.compile(r"\[INFO ANT-000[12]\] Found (\d+) (net|pin) violations\.\s*$")


class FlowError(Exception):
    pass


# REPORT READERS

def read_worst_slack(text):
    """Return {"max": ns, "min": ns} from report_worst_slack -max and -min."""
    found = {}
    for line in text.splitlines():
        match = WORST_SLACK.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"worst slack {kind} given twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"worst slack {kind} {value!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise FlowError(f"worst slack {kind} {value} is no timed path")
        found[kind] = slack
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise FlowError(f"no worst slack {' or '.join(missing)}")
    return found


def read_sta_log(text, setup_report):
    """Raise FlowError on any warning of the STA session or any line of check_setup."""
    warnings = [line.strip() for line in text.splitlines() if STA_WARNING.search(line)]
    if warnings:
        raise FlowError(f"STA warns: {warnings[0]}")
    problems = [line.strip() for line in setup_report.splitlines() if line.strip()]
    if problems:
        raise FlowError(f"check_setup: {problems[0]}")


def read_route_log(text):
    """Return the violation count of the last detailed routing in a flow log."""
    counts = [int(match.group(1)) for match in map(ROUTE_VIOLATIONS.search, text.splitlines()) if match]
    if not counts:
        raise FlowError("the routing log gives no violation count")
    return counts[-1]


def read_drc_report(text):
    """Return the number of violations in a detailed router's DRC report."""
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and (count == 0 or not line[0].isspace()):
            raise FlowError(f"DRC report line {number} is not part of a violation: {line.strip()!r}")
    return count


def read_antennas(text):
    """Return the number of nets that break the antenna rules, from check_antennas."""
    found = {}
    for line in text.splitlines():
        match = ANTENNA.search(line)
        if match:
            value, kind = match.groups()
            if kind in found:
                raise FlowError(f"antenna {kind} violations given twice")
            found[kind] = int(value)
    missing = [kind for kind in ("net", "pin") if kind not in found]
    if missing:
        raise FlowError(f"check_antennas gives no {' or '.join(missing)} count")
    if (found["net"] == 0) != (found["pin"] == 0):
        raise FlowError(f"{found['net']} antenna nets against {found['pin']} pins")
    return found["net"]


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{what} {path}: {error.strerror}") from None


# TOOLS

def run(command, log, what, seconds, cwd=None, env=None):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=seconds)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{what} took over {seconds} s") from None
    if result.returncode != 0:
        raise FlowError(f"{what} exited with {result.returncode}, see {log}")


def sta_script(odb, spef, liberty, reports):
    return "\n".join([
        f"read_db {odb}",
        f"read_liberty {liberty}",
        f"read_sdc {SDC}",
        f"read_spef {spef}",
        "set_propagated_clock [all_clocks]",
        "set_cmd_units -time ns",
        f"check_setup -verbose > {reports}/check_setup.rpt",
        f"report_worst_slack -max -digits 4 > {reports}/worst.rpt",
        f"report_worst_slack -min -digits 4 >> {reports}/worst.rpt",
        f"report_checks -path_delay max -group_path_count 3 -digits 4 > {reports}/setup.rpt",
        f"report_checks -path_delay min -group_path_count 3 -digits 4 > {reports}/hold.rpt",
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description="Runs subring_fcheck through the stock sky130hd flow.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "build/flow"),
                        help="run folder (default $SIGNOFF_DIR, else build/flow)")
    folder = Path(parser.parse_args().folder).resolve()

    try:
        for name in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(name):
                raise FlowError(f"${name} is not set")
        for tool in ("make", "openroad", "yosys"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is missing")
        flow_home = Path(os.environ["FLOW_HOME"])
        libraries = Path(os.environ["PDK_ROOT"]) / LIBRARY

        # stock flow from a clean work folder
        work = folder / "orfs"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        env = dict(os.environ, NUM_CORES=str(THREADS))
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"],
            folder / "flow.log", "the flow", FLOW_SECONDS, env=env)
        results = work / "results" / "sky130hd" / DESIGN / "base"
        reports = work / "reports" / "sky130hd" / DESIGN / "base"
        logs = work / "logs" / "sky130hd" / DESIGN / "base"
        odb, spef = results / "6_final.odb", results / "6_final.spef"
        for path in (odb, spef):
            if not path.is_file():
                raise FlowError(f"the flow left no {path}")

        # slack, one corner a session
        figures = {}
        for corner, liberty in CORNERS.items():
            corner_folder = folder / corner
            corner_folder.mkdir(exist_ok=True)
            script = corner_folder / "sta.tcl"
            script.write_text(sta_script(odb, spef, libraries / liberty, corner_folder))
            run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                corner_folder / "sta.log", f"STA at {corner}", STA_SECONDS)
            read_sta_log(read(corner_folder / "sta.log", "STA log"),
                         read(corner_folder / "check_setup.rpt", "check_setup report"))
            slack = read_worst_slack(read(corner_folder / "worst.rpt", "slack report"))
            figures[f"setup_slack_{corner}_ns"] = slack["max"]
            figures[f"hold_slack_{corner}_ns"] = slack["min"]

        # routing DRC and antennas after detailed routing
        routed = read_route_log(read(logs / "5_2_route.log", "routing log"))
        reported = read_drc_report(read(reports / "5_route_drc.rpt", "DRC report"))
        if routed != reported:
            raise FlowError(f"the routing log gives {routed} violations, its DRC report {reported}")
        script = folder / "antenna.tcl"
        script.write_text(f"read_db {odb}\ncheck_antennas\n")
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
            folder / "antenna.log", "check_antennas", STA_SECONDS)
        antennas = read_antennas(read(folder / "antenna.log", "antenna log"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"routing DRC violations {reported}, antenna violations {antennas}")
    print(f"violations = {reported + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
