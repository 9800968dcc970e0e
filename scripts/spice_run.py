import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

import measure


class SpiceError(RuntimeError):
    pass


# CORNER

def environment():
    """The corner of a command bench, as signoff sets it."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"{', '.join(missing)} not set")
    try:
        return {
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except ValueError as error:
        raise SpiceError(f"a corner setting is not a number: {error}") from None


# NGSPICE

ERROR_PATTERN = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|doAnalyses|singular matrix"
                           r"|timestep too small|no such vector|failed|can't find|unknown subckt", re.IGNORECASE)
OPERATING_POINT_SEARCH = re.compile(r"^Warning: (dynamic gmin stepping failed|singular matrix)", re.IGNORECASE)


def log_error(log):
    """The first error in an ngspice log, or None.

    A failed gmin step, its singular-matrix warning and an overflow in a
    behavioural element that ends such a step are part of the operating point
    search. They count only when a stepping completes after them.
    """
    lines = log.splitlines()
    completed = [index for index, line in enumerate(lines) if "stepping completed" in line.lower()]
    last_completed = completed[-1] if completed else -1

    def in_search(index):
        for ahead in range(index, min(index + 4, len(lines))):
            if OPERATING_POINT_SEARCH.search(lines[ahead]):
                return ahead < last_completed
        return False

    for index, line in enumerate(lines):
        found = ERROR_PATTERN.search(line)
        if found and not in_search(index):
            return found.group(0).strip()
    return None


def run_ngspice(deck, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", "-o", log_path.name, deck_path.name],
                          cwd=folder, capture_output=True, text=True)
    log = log_path.read_text() if log_path.exists() else ""
    if done.returncode != 0:
        raise SpiceError(f"ngspice failed on {deck_path.name} (exit {done.returncode}), see {log_path}")
    found = log_error(log)
    if found:
        raise SpiceError(f"ngspice reported '{found}' in {log_path}")
    return log


# RESULTS

def read_echoed(log, names):
    """Values that a run printed once each, by echo or by meas."""
    values = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)(?:\s+(?:from|at)=.*)?\s*$", log, re.MULTILINE)
        if len(matches) != 1:
            raise SpiceError(f"{name} is printed {len(matches)} times, expected once")
        try:
            values[name] = float(matches[0])
        except ValueError:
            raise SpiceError(f"{name} is not a number: {matches[0]}") from None
        if not math.isfinite(values[name]):
            raise SpiceError(f"{name} is not finite")
    return values


def read_columns(path, names):
    """Columns of a wrdata file, every one of them finite."""
    try:
        table = measure.read_table(path)
        measure.require_columns(path, table, names)
    except measure.MeasurementError as error:
        raise SpiceError(str(error)) from None
    if not all(np.all(np.isfinite(column)) for column in table.values()):
        raise SpiceError(f"{path} holds NaN or infinite values")
    return {name: table[name.lower()] for name in names}
