import argparse
import csv
import io
import os
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = {"ragnegrail": "signoff/ragnegrail.toml", "ragnegrail_core": "signoff/ragnegrail_core.toml"}
SPEC = os.path.join(ROOT, "build", "signoff", "{config}", "spec")
SWEEP = os.path.join(ROOT, "doc", "sweep-load.rst")
OUTPUT = os.path.join(ROOT, "doc", "datasheet.rst")
PLOTS = os.path.join(ROOT, "doc", "datasheet")

# Benches whose deck holds the drawn pump core, simulated as extracted
EXTRACTED_BENCHES = {"regulation", "loadstep", "supply", "stability", "clkgen", "core", "agreement", "powerup"}
SOURCES = {"model": "model", "ctrl": "RTL simulation", "flow": "stock flow on the control logic"}

PINS = (("VDD", "supply", "1.62 to 1.98 V", "all blocks, deep n-well"),
        ("VSS", "supply", "0 V", "substrate"),
        ("VREF", "input", "1.2 V", "at most 10 uA drawn, none while disabled"),
        ("CLK", "input", "0 to VDD, 20 MHz", "pump clock"),
        ("EN", "input", "0 to VDD",
         "asynchronous enable. Raise EN once VDD and VREF are up, since start-up is specified from "
         "that edge. With EN tied to VDD through a 0.1 us supply ramp, VNEG came within 2 % of its "
         "final value 4.37 us after the ramp at ss_1v62_m40 and 100 uA (power-up bench of the sign-off run), "
         "which no row covers"),
        ("RST_N", "input", "0 to VDD", "asynchronous reset of the control logic"),
        ("VNEG", "output", "-2.50 V", "10 to 100 uA into 200 pF, bleeds to 0 V while disabled"),
        ("READY", "output", "0 to VDD",
         "high once 100 clock cycles of run have elapsed. READY is a timer and does not show that "
         "VNEG is in its band. At 10 uA, 1.98 V and -40 C with ss devices VNEG was still outside "
         "-2.50 V +/- 75 mV after READY rose, down to -2.37 V until 7.0 us after EN (regulation "
         "bench at that point with a late window, run outside CI, extracted core)"))

CONDITIONS = (("Supply VDD", "1.62", "1.80", "1.98", "V"),
              ("Junction temperature", "-40", "27", "125", "C"),
              ("Reference VREF", "", "1.20", "", "V"),
              ("Clock CLK", "", "20", "", "MHz"),
              ("Load current", "10", "", "100", "uA"),
              ("Load capacitance", "", "200", "", "pF"))


class DatasheetError(Exception):
    pass


# INPUTS

def read_markdown_table(path):
    """Rows of signoff's spec/table.md as dictionaries keyed by the header."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip().startswith("|")]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if len(lines) < 3 or not re.match(r"^\|[-| ]+\|$", lines[1]):
        raise DatasheetError(f"{path} holds no table")
    cells = lambda line: [cell.strip() for cell in line.strip("|").split("|")]
    header = cells(lines[0])
    rows = []
    for line in lines[2:]:
        values = cells(line)
        if len(values) != len(header):
            raise DatasheetError(f"{path}: a row with {len(values)} cells under {len(header)} columns")
        rows.append(dict(zip(header, values)))
    return rows


def row_figures(config_path):
    """Figure of each row of a configuration and its includes, keyed by the row's description."""
    found = {}
    pending = [os.path.join(ROOT, config_path)]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        if "include" in data:
            pending.append(os.path.join(ROOT, data["include"]))
        for spec in data.get("spec", []):
            found[spec.get("about", spec["name"])] = (spec["name"], spec["figure"])
    return found


def source(figure):
    bench = figure.split(".", 1)[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if bench in EXTRACTED_BENCHES:
        return "extracted core, other blocks schematic"
    if bench.startswith("ragnegrail"):
        return "drawn layout"
    return "schematic"


def read_sweep(path=SWEEP):
    """The load sweep's table of figures, as written by scripts/sweep_load.py."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}; run make sweep-load first") from None
    match = re.search(r"^\.\. csv-table::.*\n   :header: (.*)\n\n((?:   .*\n)+)", text, re.MULTILINE)
    if not match:
        raise DatasheetError(f"{path} holds no csv-table")
    header = next(csv.reader(io.StringIO(match.group(1)), skipinitialspace=True))
    body = "".join(line[3:] + "\n" for line in match.group(2).splitlines())
    rows = [dict(zip(header, row)) for row in csv.reader(io.StringIO(body), skipinitialspace=True)]
    if any(len(row) != len(header) for row in rows):
        raise DatasheetError(f"{path}: a sweep row does not fill the header")
    return rows


def sweep_series(rows, corner, column):
    """Loads and figures of one column at one corner, points without that figure left out."""
    points = []
    for row in rows:
        if row["Corner"] == corner and row[column]:
            points.append((float(row["Load (uA)"]), float(row[column])))
    return points


def printed_figures(path):
    """Every 'name = number' line of a run's log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


# PLOTS

def plotting():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "figure.dpi": 110})
    return pyplot


def save(pyplot, figure, name):
    os.makedirs(PLOTS, exist_ok=True)
    figure.tight_layout()
    path = os.path.join(PLOTS, name)
    figure.savefig(path)
    pyplot.close(figure)
    return os.path.relpath(path, os.path.dirname(OUTPUT))


def plot_load(pyplot, sweep, model):
    figure, (output, efficiency) = pyplot.subplots(1, 2, figsize=(7, 2.8))
    for corner, colour in zip(("tt", "ss_1v62_m40", "ff_1v98_125"), ("C0", "C1", "C3")):
        for axis, column, key in ((output, "VNEG (V)", "vout_v"), (efficiency, "Efficiency (%)", "efficiency_pct")):
            points = sweep_series(sweep, corner, column)
            if points:
                axis.plot(*zip(*points), "o", color=colour, label=f"{corner}, transistors")
            if model.get(corner, {}).get(key):
                axis.plot(*zip(*model[corner][key]), "-", color=colour, label=f"{corner}, model")
    output.axhspan(-2.575, -2.425, color="0.9", zorder=0)
    output.set(xlabel="Load (uA)", ylabel="VNEG (V)", ylim=(-2.6, -2.4))
    efficiency.axhline(35, color="0.5", linestyle=":")
    efficiency.set(xlabel="Load (uA)", ylabel="Efficiency (%)")
    efficiency.legend(fontsize=6)
    return save(pyplot, figure, "load.png")


def plot_startup(pyplot, path):
    columns = measure.read_wrdata(path, ["time", "v(vneg)", "v(xdut.vrail)"])
    figure, axis = pyplot.subplots(figsize=(7, 2.6))
    time = columns["time"] * 1e6
    axis.plot(time, columns["v(vneg)"], label="VNEG")
    axis.plot(time, columns["v(xdut.vrail)"], label="VRAIL")
    axis.set(xlabel="Time (us)", ylabel="Voltage (V)")
    axis.legend()
    return save(pyplot, figure, "startup.png")


def plot_loadstep(pyplot, path):
    columns = measure.read_wrdata(path, ["time", "v(vneg)", "i(vload)"])
    figure, (voltage, current) = pyplot.subplots(2, 1, figsize=(7, 3.2), sharex=True)
    time = columns["time"] * 1e6
    window = time >= 5.0
    voltage.plot(time[window], columns["v(vneg)"][window])
    voltage.set(ylabel="VNEG (V)")
    current.plot(time[window], abs(columns["i(vload)"][window]) * 1e6)
    current.set(xlabel="Time (us)", ylabel="Load (uA)")
    return save(pyplot, figure, "loadstep.png")


def plot_loop(pyplot, paths):
    import numpy
    figure, (magnitude, phase) = pyplot.subplots(2, 1, figsize=(7, 3.6), sharex=True)
    for label, path in paths:
        columns = measure.read_table(path)
        measure.require_columns(path, columns, ["frequency", "loop_re", "loop_im"])
        loop = columns["loop_re"] + 1j * columns["loop_im"]
        magnitude.semilogx(columns["frequency"], 20 * numpy.log10(abs(loop)), label=label)
        phase.semilogx(columns["frequency"], numpy.degrees(numpy.unwrap(numpy.angle(loop))), label=label)
    magnitude.axhline(0, color="0.5", linestyle=":")
    magnitude.set(ylabel="Loop gain (dB)")
    magnitude.legend()
    phase.set(xlabel="Frequency (Hz)", ylabel="Phase (deg)")
    return save(pyplot, figure, "loop.png")


# TABLES

def rst_table(header, rows, title=""):
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append("   * - " + (row[0] or " "))
        lines += ["     - " + (cell or " ") for cell in row[1:]]
    return "\n".join(lines) + "\n"


def limit_text(limit, unit):
    return f"{limit} {unit}".strip()


def specification_rows(spec_dirs):
    """Every row of both configurations with its limit, worst figure, corner and source."""
    rows = []
    for config, spec_dir in spec_dirs.items():
        figures = row_figures(CONFIGS[config])
        for row in read_markdown_table(os.path.join(spec_dir, "table.md")):
            about = row["Row"]
            if about not in figures:
                raise DatasheetError(f"no row of {CONFIGS[config]} is described as '{about}'")
            name, figure = figures[about]
            worst = f"{row['Worst']} {row['Unit']}".strip() if row["Worst"] else ""
            rows.append([name, about, limit_text(row["Limit"], row["Unit"]), worst, row["Where"],
                         source(figure) if row["Worst"] else "", row["Status"]])
    return rows


def status(text):
    return text.replace(" on the schematic", "")


def model_points(spec_dir, corners, loads):
    """The model's output and efficiency over load at each corner, from the model bench's log."""
    found = {}
    for corner in corners:
        figures = printed_figures(os.path.join(spec_dir, "model", corner, "command.log"))
        found[corner] = {}
        for key, unit in (("vout", "v"), ("efficiency", "pct")):
            points = []
            for load in loads:
                name = f"{key}_{unit}" if load == 100 else f"{key}_{load}u_{unit}"
                if name in figures:
                    points.append((float(load), figures[name]))
            found[corner][f"{key}_{unit}"] = points
    return found


def model_beside(spec_dir, corners, values):
    """Model figures at 100 uA beside the transistor figures of the same sign-off run."""
    rows = []
    for corner in corners:
        model = printed_figures(os.path.join(spec_dir, "model", corner, "command.log"))
        agreement = printed_figures(os.path.join(spec_dir, "agreement", corner, "command.log"))
        def transistor(row, digits):
            value = values.get((row, f"{corner} iload=100u"))
            if value is None:
                raise DatasheetError(f"the sign-off run has no {row} at {corner} and 100 uA")
            return f"{float(value):.{digits}f}"

        rows.append([corner,
                     f"{model['vout_v']:.4f}", transistor("vout", 4),
                     f"{model['ripple_mv']:.1f}", transistor("ripple", 1),
                     f"{model['efficiency_pct']:.1f}", transistor("efficiency", 1),
                     f"{agreement['vout_error_mv']:.1f}",
                     f"{model['noise_estimate_uv_rms']:.0f}"])
    return rows


def read_values(spec_dir):
    try:
        with open(os.path.join(spec_dir, "values.csv")) as handle:
            return {(row["row"], row["where"]): row["value"] for row in csv.DictReader(handle)}
    except (OSError, KeyError) as error:
        raise DatasheetError(f"cannot read the values of {spec_dir}: {error}") from None


# DOCUMENT

def document(commit, spec_rows, beside, sweep, plots):
    lines = ["ragnegrail datasheet", "====================", "",
             "ragnegrail is a regulated -2.50 V rail for the SKY130 microcontroller. It delivers 10 to 100 uA "
             "into a 200 pF load from a 1.62 to 1.98 V supply over -40 to 125 C. A two-stage Dickson negative "
             "pump on cap_mim_m3_1, with its three nfet_g5v0d10v5 transfer switches in isolated p-wells, runs "
             "from a rail that a PMOS pass device sets. A PMOS-input Miller amplifier holds the tap of a "
             "res_xhigh_po divider from the 1.2 V reference at ground, and a clocked comparator skips pump "
             "cycles below -2.63 V.", "",
             "This file is written by ``make datasheet`` (scripts/datasheet.py) from the ``signoff run`` of both "
             f"configurations at commit {commit}, the load sweep (doc/sweep-load.rst) and the model bench of "
             "that run. Figures marked "
             "extracted come from the drawn pump core as extracted, inside a regulator whose other blocks are "
             "schematics with estimated wire loads.", "",
             "Pins", "----", "",
             rst_table(["Pin", "Direction", "Level", "Notes"], [list(pin) for pin in PINS]),
             "Operating conditions", "--------------------", "",
             rst_table(["Condition", "Minimum", "Typical", "Maximum", "Unit"], [list(c) for c in CONDITIONS]),
             "Characteristics", "---------------", "",
             "Every row of the sign-off, with its limit and its worst figure over the corners "
             "(tt at 1.8 V and 27 C, ss_1v62_m40, ff_1v98_125) and the mismatch samples where the row asks "
             "for them. Rows marked missed are listed in signoff/pending with their reasons.", "",
             rst_table(["Row", "Description", "Limit", "Worst", "Where", "Source", "Status"],
                       [row[:6] + [status(row[6])] for row in spec_rows]),
             "Model beside the transistors", "----------------------------", "",
             "The model (model/ragnegrail_model.py) takes its parameters from block runs at each corner. "
             "Its figures at 100 uA stand beside the whole regulator's from the same sign-off run. The noise "
             "is an estimate from .noise of the continuous-time loop, not a figure of the switched pump.", "",
             rst_table(["Corner", "Model VNEG (V)", "Transistors VNEG (V)", "Model ripple (mV)",
                        "Transistors ripple (mV)", "Model efficiency (%)", "Transistors efficiency (%)",
                        "Agreement (mV)", "Noise estimate (uV rms)"], beside),
             "Load sweep", "----------", "",
             "From doc/sweep-load.rst, which holds the commands and the date of the run.", "",
             rst_table(["Corner", "Load (uA)", "VNEG (V)", "Ripple (mV)", "Efficiency (%)", "Result"],
                       [[row["Corner"], row["Load (uA)"], row["VNEG (V)"], row["Ripple (mV)"],
                         row["Efficiency (%)"], row["Result"]] for row in sweep]),
             "Plots", "-----", ""]
    for caption, path in plots:
        lines += [f".. figure:: {path}", "", f"   {caption}", ""]
    return "\n".join(lines) + "\n"


def checkout_commit():
    done = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise DatasheetError("cannot tell the checkout's commit; give --commit")
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet from the last sign-off run and the load sweep")
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--commit", help="commit of the sign-off run, by default the checkout's")
    args = parser.parse_args(argv)
    corners = ("tt", "ss_1v62_m40", "ff_1v98_125")
    spec_dirs = {config: SPEC.format(config=config) for config in CONFIGS}
    spec_dir = spec_dirs["ragnegrail"]
    try:
        commit = args.commit or checkout_commit()
        spec_rows = specification_rows(spec_dirs)
        values = read_values(spec_dir)
        beside = model_beside(spec_dir, corners, values)
        sweep = read_sweep()
        pyplot = plotting()
        plots = [
            ("Output and efficiency against load: points from the transistors (load sweep), lines from the model.",
             plot_load(pyplot, sweep, model_points(spec_dir, corners, (10, 25, 50, 75, 100)))),
            ("Start-up at tt and 100 uA, enable at 0.2 us and disable at 7 us (regulation bench, extracted core).",
             plot_startup(pyplot, os.path.join(spec_dir, "regulation", "tt_iload_100u", "regulation.dat"))),
            ("Load step from 10 to 100 uA at tt (load-step bench, extracted core).",
             plot_loadstep(pyplot, os.path.join(spec_dir, "loadstep", "tt", "loadstep.dat"))),
            ("Loop gain at tt, 10 and 100 uA, with the pump as its averaged two-port (stability bench).",
             plot_loop(pyplot, [(f"{load} uA", os.path.join(spec_dir, "stability", "tt", f"loop_{load}u", "loop.dat"))
                                for load in (10, 100)])),
            ("Drawn pump core (make layout-picture).", os.path.relpath(
                os.path.join(ROOT, "doc", "ragnegrail_core_layout.png"), os.path.dirname(OUTPUT))),
        ]
    except (DatasheetError, measure.MeasurementError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(document(commit, spec_rows, beside, sweep, plots))
    print(f"wrote {os.path.relpath(args.output, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
