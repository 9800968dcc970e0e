import argparse
import datetime
import os
import re
import shlex
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/ragnegrail.toml"
OUTPUT = os.path.join(ROOT, "doc", "sweep-load.rst")

CORNERS = (("tt", 1.8), ("ss_1v62_m40", 1.62), ("ff_1v98_125", 1.98))
LOADS_UA = (10, 25, 50, 75, 100)

# SPECIFICATION LIMITS
VOUT_BAND = (-2.575, -2.425)
RIPPLE_MAX_MV = 40.0
EFFICIENCY_MIN_PCT = 35.0
STARTUP_MAX_US = 5.0
FULL_LOAD_UA = 100

COLUMNS = (("vout_v", "VNEG (V)", "{:.4f}"),
           ("ripple_mv", "Ripple (mV)", "{:.1f}"),
           ("efficiency_pct", "Efficiency (%)", "{:.2f}"),
           ("idd_ua", "Supply current (uA)", "{:.1f}"),
           ("startup_us", "Start-up (us)", "{:.2f}"),
           ("skip_fraction", "Skipped share", "{:.3g}"))

POINT = re.compile(r"^regulation (\S+) iload=(\d+(?:\.\d+)?)u(?: vdd=\S+)?: (.*)$")
FIGURE = re.compile(r"^([a-z_0-9]+)=([-+0-9.eE]+|nan|inf)$")


class SweepError(Exception):
    pass


def command(corner, vdd, jobs):
    loads = ",".join(f"{load}u" for load in LOADS_UA)
    return ["signoff", "sim", CONFIG, "regulation", "--corner", corner, "--at", f"iload={loads}",
            "--at", f"vdd={vdd:g}", "--samples", "0", "-j", str(jobs)]


def parse(output, corner):
    """Figures or the failure message of each load that signoff printed for one corner."""
    points = {}
    for line in output.splitlines():
        if not line.startswith(f"regulation {corner} "):
            continue
        match = POINT.match(line)
        if not match:
            raise SweepError(f"unparsed line: {line}")
        load = float(match.group(2))
        body = match.group(3)
        words = body.split(", ")
        found = [FIGURE.match(word) for word in words]
        if all(found):
            points[load] = {m.group(1): float(m.group(2)) for m in found}
        elif any(found):
            raise SweepError(f"unparsed figures: {line}")
        else:
            points[load] = body
    if not points:
        raise SweepError(f"signoff printed no regulation point for {corner}")
    return points


def verdict(load, figures):
    """What the point misses of the specification, or 'holds'."""
    if isinstance(figures, str):
        return f"no figures: {figures}"
    misses = []
    if "vout_v" not in figures:
        return "no vout_v printed"
    if not VOUT_BAND[0] <= figures["vout_v"] <= VOUT_BAND[1]:
        misses.append("output outside -2.575 to -2.425 V")
    if load == FULL_LOAD_UA:
        if figures.get("ripple_mv", float("inf")) > RIPPLE_MAX_MV:
            misses.append(f"ripple above {RIPPLE_MAX_MV:g} mV")
        if figures.get("efficiency_pct", float("-inf")) < EFFICIENCY_MIN_PCT:
            misses.append(f"efficiency below {EFFICIENCY_MIN_PCT:g} %")
        if figures.get("startup_us", float("inf")) > STARTUP_MAX_US:
            misses.append(f"start-up above {STARTUP_MAX_US:g} us")
    return "; ".join(misses) if misses else "holds"


def table_rows(results):
    rows = []
    for corner, _ in CORNERS:
        points = results[corner]
        for load in LOADS_UA:
            figures = points.get(float(load), "signoff printed no result for this load")
            cells = [corner, str(load)]
            for key, _, form in COLUMNS:
                value = figures.get(key) if isinstance(figures, dict) else None
                cells.append(form.format(value) if value is not None else "")
            cells.append(verdict(load, figures))
            rows.append(cells)
    return rows


def document(results, commands, started):
    quoted = lambda cell: '"' + cell.replace('"', '""') + '"'
    header = ", ".join(quoted(cell) for cell in ["Corner", "Load (uA)", *(title for _, title, _ in COLUMNS), "Result"])
    lines = ["Load sweep", "==========", "",
             "We run the whole regulator, with the extracted pump core, at 10, 25, 50, 75 and 100 uA at each "
             "corner of the specification and record every point, failures too. The output must stay within "
             "-2.575 to -2.425 V at every load. Ripple, efficiency and start-up are held to their limits at "
             "100 uA, where the specification states them.", "",
             f"This file is written by ``make sweep-load`` (scripts/sweep_load.py). The run started on "
             f"{started} and used these commands.", "",
             ".. code-block:: sh", ""]
    lines += ["   " + " ".join(shlex.quote(word) for word in words) for words in commands]
    lines += ["", ".. csv-table:: Regulation bench over load (extracted core)", f"   :header: {header}", ""]
    lines += ["   " + ", ".join(quoted(cell) for cell in row) for row in table_rows(results)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole regulator over load at every corner")
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(argv)
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d at %H:%M UTC")
    results, commands = {}, []
    try:
        for corner, vdd in CORNERS:
            words = command(corner, vdd, args.jobs)
            commands.append(words)
            print(" ".join(words), flush=True)
            done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
            if done.returncode not in (0, 1):
                raise SweepError(f"signoff sim exited with {done.returncode}: {done.stderr.strip()[-400:]}")
            results[corner] = parse(done.stdout, corner)
    except SweepError as error:
        print(f"sweep_load: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(document(results, commands, started))
    print(f"wrote {os.path.relpath(args.output, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
