import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import post_clkgen  # noqa: E402
import stress_pairs  # noqa: E402

PERIOD = 50e-9
STEP = 0.05e-9
EDGE = 0.2e-9
VDD = 1.8
RAIL = 1.2
CYCLES = 40


# SYNTHETIC RUNS

def square(time, rises, falls, high, start_high=False):
    """Trapezoidal signal with the given half-swing crossings and EDGE-long edges."""
    points = [(time[0], high if start_high else 0.0)]
    for moment, level in sorted([(t, high) for t in rises] + [(t, 0.0) for t in falls]):
        other = high - level
        points += [(moment - EDGE / 2, other), (moment + EDGE / 2, level)]
    points.append((time[-1], points[-1][1]))
    t, v = zip(*points)
    return np.interp(time, t, v)


def run(dead=2.5e-9, lead=(0.9e-9, 0.9e-9), lag=(0.8e-9, 0.8e-9), skew=0.3e-9, overrides=None):
    """Clock generator outputs for CYCLES cycles, RUN walking across them.

    Phase 1 to 2 starts at 25 ns into each cycle and phase 2 to 1 at its end. lead is the
    time from the S rise to the first plate edge and lag from the last plate edge to the
    other S fall, for the two transitions in that order. overrides moves single edges.
    """
    time = np.arange(0.0, CYCLES * PERIOD + STEP / 2, STEP)
    edges = {name: [] for name in ("s1r", "s1f", "s2r", "s2f", "p1r", "p1f", "p2r", "p2f")}
    for k in range(1, CYCLES):
        to2 = k * PERIOD + 25e-9
        edges["s1r"].append(to2)
        edges["p1f"].append(to2 + lead[0])
        edges["p2r"].append(to2 + lead[0] + skew)
        edges["s2f"].append(to2 + lead[0] + skew + lag[0])
        to1 = (k + 1) * PERIOD
        edges["s2r"].append(to1)
        edges["p2f"].append(to1 + lead[1])
        edges["p1r"].append(to1 + lead[1] + skew)
        edges["s1f"].append(to1 + lead[1] + skew + lag[1])
    for (name, index), moment in (overrides or {}).items():
        edges[name][index] = moment
    edges["s1f"].insert(0, PERIOD / 2)
    walk = [0.3e-9 + k * (2 * PERIOD + 3.3e-9) for k in range(CYCLES // 2 - 1)]
    columns = {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(vrail)": np.full_like(time, RAIL),
        "v(run)": square(time, walk, [t + PERIOD for t in walk], VDD),
        "v(xcore.s1)": square(time, edges["s1r"], edges["s1f"], VDD, start_high=True),
        "v(xcore.s2)": square(time, edges["s2r"], edges["s2f"], VDD, start_high=True),
        "v(xcore.plate1)": square(time, edges["p1r"], edges["p1f"], RAIL, start_high=True),
        "v(xcore.plate2)": square(time, edges["p2r"], edges["p2f"], RAIL),
    }
    columns["v(xcore.p1)"] = columns["v(xcore.plate1)"] * VDD / RAIL
    columns["v(xcore.p2)"] = columns["v(xcore.plate2)"] * VDD / RAIL
    return columns


def figures(columns):
    return post_clkgen.figures(columns, settled=0.0)


# KNOWN ANSWERS

def test_sequence_figures_of_a_clean_run():
    values = figures(run(lead=(0.9e-9, 1.1e-9), lag=(0.8e-9, 0.6e-9)))
    assert values["s1_rise_to_plate_ns"] == pytest.approx(0.9, abs=0.01)
    assert values["plate_to_s2_fall_ns"] == pytest.approx(0.8, abs=0.01)
    assert values["s2_rise_to_plate_ns"] == pytest.approx(1.1, abs=0.01)
    assert values["plate_to_s1_fall_ns"] == pytest.approx(0.6, abs=0.01)
    assert values["dead_min_ns"] == pytest.approx(2.0, abs=0.01)
    assert values["dead_max_ns"] == pytest.approx(2.0, abs=0.01)
    assert values["runts"] == 0


def test_pulse_widths_of_a_clean_run():
    values = figures(run())
    # A switch is on for the half period less the dead time, a plate for the half period
    # less the skew between its rising and falling edges.
    assert values["switch_on_min_ns"] == pytest.approx(25 - 2.0, abs=0.01)
    assert values["plate_high_min_ns"] == pytest.approx(25 - 0.3, abs=0.01)


def test_plate_edge_after_the_switch_turns_on_is_negative():
    # S2 falls 0.5 ns before the second plate edge of cycle 5.
    base = run()
    moment = 5 * PERIOD + 25e-9 + 0.9e-9 + 0.3e-9 - 0.5e-9
    values = figures(run(overrides={("s2f", 4): moment}))
    assert values["plate_to_s2_fall_ns"] == pytest.approx(-0.5, abs=0.01)
    assert figures(base)["plate_to_s2_fall_ns"] == pytest.approx(0.8, abs=0.01)


def test_plate_edge_before_the_switch_turns_off_is_negative():
    # S1 rises 0.4 ns after plate1 falls in cycle 7.
    moment = 7 * PERIOD + 25e-9 + 0.9e-9 + 0.4e-9
    values = figures(run(overrides={("s1r", 6): moment}))
    assert values["s1_rise_to_plate_ns"] == pytest.approx(-0.4, abs=0.01)


@pytest.mark.parametrize("first, second", [(3, 20), (20, 3)])
def test_the_worst_cycle_sets_the_figure_in_either_order(first, second):
    lead_short = {("p1f", first): first * PERIOD + PERIOD + 25e-9 + 0.6e-9,
                  ("p1f", second): second * PERIOD + PERIOD + 25e-9 + 0.75e-9}
    values = figures(run(overrides=lead_short))
    assert values["s1_rise_to_plate_ns"] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("first, second", [(4, 25), (25, 4)])
def test_the_shortest_pulse_sets_the_figure_in_either_order(first, second):
    # Plate2 falls early in two cycles, by 10 ns and by 3 ns.
    early = {("p2f", first): (first + 2) * PERIOD - 10e-9,
             ("p2f", second): (second + 2) * PERIOD - 3e-9}
    values = figures(run(overrides=early))
    assert values["plate_high_min_ns"] == pytest.approx(50 - 10 - 26.2, abs=0.02)


def test_runt_on_a_switch_command_is_counted():
    columns = run()
    time = columns["time"]
    bump = (time > 1.035e-6) & (time < 1.036e-6)
    columns["v(xcore.s2)"] = np.where(bump & (columns["v(xcore.s2)"] < 0.1),
                                      0.5 * VDD, columns["v(xcore.s2)"])
    assert figures(columns)["runts"] == 1


def test_plate_sag_inside_the_band_makes_no_edge():
    columns = run()
    time = columns["time"]
    sag = (time > 0.4e-6 + 26.5e-9) & (time < 0.4e-6 + 30e-9)
    columns["v(xcore.plate2)"] = np.where(sag, 0.4 * RAIL, columns["v(xcore.plate2)"])
    assert figures(columns)["plate_high_min_ns"] == pytest.approx(25 - 0.3, abs=0.01)


# MISSING OR GARBLED INPUT

def test_run_without_a_walk_fails():
    columns = run()
    columns["v(run)"] = np.full_like(columns["time"], VDD)
    with pytest.raises(measure.MeasurementError, match="RUN edges"):
        figures(columns)


def test_run_that_ends_before_the_walk_fails():
    columns = run()
    with pytest.raises(measure.MeasurementError, match="ends before"):
        post_clkgen.figures(columns, settled=columns["time"][-1] - 10e-9)


def test_plates_that_never_move_fail():
    columns = run()
    columns["v(xcore.plate1)"] = np.zeros_like(columns["time"])
    columns["v(xcore.plate2)"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasurementError):
        figures(columns)


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + "  ".join(names)]
    lines += [" " + "  ".join(f"{x:.10e}" for x in row) for row in data[::4]]
    path.write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post_clkgen.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result, found


def test_post_without_its_folder_fails():
    result, found = run_post(None)
    assert result.returncode != 0 and not found


def test_post_without_a_column_fails(tmp_path):
    columns = run()
    del columns["v(xcore.plate2)"]
    write_wrdata(tmp_path / "clkgen.dat", columns)
    result, found = run_post(tmp_path)
    assert result.returncode != 0 and "v(xcore.plate2)" in result.stderr and not found


def test_post_with_a_garbled_line_fails(tmp_path):
    write_wrdata(tmp_path / "clkgen.dat", run())
    text = (tmp_path / "clkgen.dat").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "clkgen.dat").write_text("\n".join(text) + "\n")
    result, found = run_post(tmp_path)
    assert result.returncode != 0 and not found


# BENCH NET LIST

def test_bench_checks_every_clock_generator_net():
    deck = ROOT / "benches" / "clkgen.sp"
    netlist = stress_pairs.Netlist()
    netlist.read_deck(deck)
    devices, _ = stress_pairs.flatten(netlist, "xcore",
                                      stress_pairs.kit_cell_ports(os.environ.get("PDK_ROOT")))
    nets = {n for d in devices if d.path.startswith("xcore.xclk.") for n in d.nets} - {"0", "vdd"}
    text = deck.read_text()
    listed = re.search(r"^foreach node (.*?)\n  let", text, re.S | re.M).group(1)
    assert set(listed.replace("\n+", " ").split()) == nets
