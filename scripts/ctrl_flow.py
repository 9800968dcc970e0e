import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNER_TCL = ROOT / "flow" / "corner_timing.tcl"
WORK = ROOT / "build" / "flow"

TOOLS = ("make", "openroad", "yosys", "klayout")
FLOW_MINUTES = 20
CORNER_MINUTES = 5

# OpenSTA gives a slack of 1e30 when no path is constrained.
NO_PATH = 1e29

ROUTE_METRICS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)
FINISH_METRICS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)


class FlowError(Exception):
    pass


# REPORT READERS

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: report missing")
    return path.read_text(errors="replace")


def route_drc_count(text, name="route DRC report"):
    """Violations in the detailed router's DRC report, each a line and its indented details."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (count and line[0].isspace()):
            raise FlowError(f"{name}, line {number}: unparsed: {line!r}")
    return count


def metrics(text, keys, name):
    """Counts from one of the flow's metrics files, each a whole number."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name}: unreadable: {error}") from None
    if not isinstance(data, dict):
        raise FlowError(f"{name}: no metrics")
    counts = {}
    for key in keys:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{name}: {key} is {value!r}, expected a count")
        counts[key] = value
    return counts


CORNER_KEYS = {
    "corner": str,
    "liberty": str,
    "derate": str,
    "constraints": str,
    "setup_slack_ns": float,
    "hold_slack_ns": float,
    "underated_setup_slack_ns": float,
    "underated_hold_slack_ns": float,
}


def corner_figures(text, corner, liberty, name="corner report"):
    """Slacks of one corner from the report that flow/corner_timing.tcl writes."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        key, _, value = line.strip().partition(" ")
        value = value.strip()
        if key not in CORNER_KEYS or not value:
            raise FlowError(f"{name}, line {number}: unparsed: {line!r}")
        if key in figures:
            raise FlowError(f"{name}, line {number}: {key} given twice")
        try:
            figures[key] = CORNER_KEYS[key](value)
        except ValueError:
            raise FlowError(f"{name}, line {number}: unparsed: {line!r}") from None
    missing = [key for key in CORNER_KEYS if key not in figures]
    if missing:
        raise FlowError(f"{name}: missing {', '.join(missing)}")

    expected = {"corner": corner, "liberty": liberty, "derate": "0.95 1.05",
                "constraints": "complete"}
    for key, value in expected.items():
        if figures[key] != value:
            raise FlowError(f"{name}: {key} is {figures[key]}, expected {value}")
    for key in ("setup_slack_ns", "hold_slack_ns", "underated_setup_slack_ns",
                "underated_hold_slack_ns"):
        if not math.isfinite(figures[key]) or abs(figures[key]) >= NO_PATH:
            raise FlowError(f"{name}: {key} {figures[key]} is no path's slack")
    for check in ("setup", "hold"):
        if not figures[f"{check}_slack_ns"] < figures[f"underated_{check}_slack_ns"]:
            raise FlowError(f"{name}: the derate leaves the {check} slack "
                            f"{figures[f'{check}_slack_ns']} ns where it was")
    return figures


def collect(reports, logs, liberties):
    """Violations by kind and the slacks of each corner, from the flow's reports."""
    route = metrics(read_report(logs / "5_2_route.json"), ROUTE_METRICS, "route metrics")
    finish = metrics(read_report(logs / "6_report.json"), FINISH_METRICS, "final metrics")
    drc = route_drc_count(read_report(reports / "5_route_drc.rpt"))
    if drc != route["detailedroute__route__drc_errors"]:
        raise FlowError(f"route DRC report lists {drc} violations, the route metrics "
                        f"{route['detailedroute__route__drc_errors']}")

    kinds = {
        "route_drc": drc,
        "antenna_nets": route["detailedroute__antenna__violating__nets"],
        "antenna_pins": route["detailedroute__antenna__violating__pins"],
        "max_slew": finish["finish__timing__drv__max_slew"],
        "max_capacitance": finish["finish__timing__drv__max_cap"],
        "max_fanout": finish["finish__timing__drv__max_fanout"],
    }
    slacks = {}
    for corner, liberty in liberties.items():
        figures = corner_figures(read_report(reports / f"timing_{corner}.rpt"), corner, liberty)
        slacks[f"setup_slack_{corner}_ns"] = figures["setup_slack_ns"]
        slacks[f"hold_slack_{corner}_ns"] = figures["hold_slack_ns"]
    return kinds, slacks


# FLOW

def flow_environment():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not installed: {', '.join(missing)}")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    # A calling make's flags and overrides would reach the flow's own make.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment.update(
        OPENROAD_EXE=shutil.which("openroad"),
        YOSYS_EXE=shutil.which("yosys"),
        PYTHON_EXE=sys.executable,
    )
    return Path(flow_home), environment


def run_logged(command, environment, log, minutes, task):
    """A tool run with its output in log, failing on a time-out or a non-zero exit."""
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=WORK, env=environment, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{task} timed out after {minutes} minutes, see {log}") from None
    if done.returncode != 0:
        raise FlowError(f"{task} failed with exit {done.returncode}, see {log}")
    return log.read_text(errors="replace")


def flow_make(flow_home, environment, targets, log, cores):
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={cores}", *targets,
    ]
    return run_logged(command, environment, log, FLOW_MINUTES, "flow")


def flow_variables(flow_home, environment, names):
    text = flow_make(flow_home, environment, [f"print-{name}" for name in names],
                     WORK / "variables.log", 1)
    values = {}
    for name in names:
        found = re.findall(rf"^{name}: (.*)$", text, re.M)
        if len(found) != 1 or not found[0].strip():
            raise FlowError(f"flow variable {name} not found")
        values[name] = found[0].strip()
    return values


def corner_timing(environment, corner, liberty, results, reports):
    liberty = Path(liberty)
    if not liberty.is_file():
        raise FlowError(f"{liberty}: Liberty missing")
    report = reports / f"timing_{corner}.rpt"
    log = WORK / f"timing_{corner}.log"
    environment = dict(
        environment,
        FLOW_CORNER=corner,
        FLOW_LIBERTY=str(liberty),
        FLOW_ODB=str(results / "6_final.odb"),
        FLOW_SPEF=str(results / "6_final.spef"),
        FLOW_SDC=str(SDC),
        FLOW_REPORT=str(report),
    )
    command = [environment["OPENROAD_EXE"], "-no_init", "-no_splash", "-threads", "1",
               "-exit", str(CORNER_TCL)]
    text = run_logged(command, environment, log, CORNER_MINUTES, f"timing at {corner}")
    errors = re.findall(r"^(?:\[ERROR|Error:).*$", text, re.M)
    if errors:
        raise FlowError(f"timing at {corner}: {errors[0]}")


def run(cores):
    flow_home, environment = flow_environment()
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    variables = flow_variables(flow_home, environment,
                               ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"])
    corners = variables["CORNERS"].split()
    if corners != ["slow", "fast"]:
        raise FlowError(f"flow corners {corners}, expected slow and fast")
    libraries = flow_variables(flow_home, environment, [f"{c.upper()}_LIB_FILES" for c in corners])

    flow_make(flow_home, environment, [], WORK / "flow.log", cores)
    results = Path(variables["RESULTS_DIR"])
    reports = Path(variables["REPORTS_DIR"])
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name}: flow result missing")

    liberties = {}
    for corner in corners:
        files = libraries[f"{corner.upper()}_LIB_FILES"].split()
        if len(files) != 1:
            raise FlowError(f"corner {corner} has {len(files)} Liberty files, expected one")
        corner_timing(environment, corner, files[0], results, reports)
        liberties[corner] = Path(files[0]).name

    return collect(reports, Path(variables["LOG_DIR"]), liberties)


def main():
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow on the control logic")
    parser.add_argument("--cores", type=int, default=1, help="threads for the flow's tools")
    args = parser.parse_args()
    try:
        kinds, slacks = run(args.cores)
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1
    print("violations by kind: " + ", ".join(f"{key} {value}" for key, value in kinds.items()))
    print(f"violations = {sum(kinds.values())}")
    for key, value in slacks.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
