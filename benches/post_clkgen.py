import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import numpy as np  # noqa: E402
import measure  # noqa: E402

COLUMNS = ["time", "v(vdd)", "v(vrail)", "v(run)", "v(xcore.s1)", "v(xcore.s2)",
           "v(xcore.p1)", "v(xcore.p2)", "v(xcore.plate1)", "v(xcore.plate2)"]
HALF_PERIOD = measure.CLOCK_PERIOD / 2

# The pump runs from its operating point until RUN first falls at 0.5 us. Its first
# cycles drag the plates far from the rails, so the figures start just before the walk.
SETTLED = 0.45e-6

# The RUN walk must reach every part of the clock cycle.
RUN_EDGES_MIN = 12
RUN_PHASE_GAP_MAX = 5e-9


# EDGES

def edges(time, value, reference, rising, low=0.25, high=0.75):
    """Half-swing crossings of whole transitions, from below low to above high or back.

    The reference may move with the rail. A dip that stays inside the band, such as a
    plate sagging under its capacitor's charge, makes no edge.
    """
    ratio = value / reference
    state = np.where(ratio > high, 1, np.where(ratio < low, -1, 0))
    known = np.nonzero(state)[0]
    if known.size < 2:
        return np.array([])
    changes = known[1:][state[known[1:]] != state[known[:-1]]]
    middle = measure.crossings(time, value - 0.5 * reference, 0.0, rising)
    moments = []
    previous = time[0]
    for index in changes:
        if (state[index] == 1) == rising:
            before = middle[(middle > previous) & (middle <= time[index])]
            if before.size:
                moments.append(before[-1])
        previous = time[index]
    return np.array(moments)


def margin_before(time, switch, reference, moment, rises):
    """Time from the switch command's rise to the moment; negative if it rises later."""
    high = np.interp(moment, time, switch) > 0.5 * np.interp(moment, time, reference)
    if high:
        earlier = rises[rises <= moment]
        return moment - earlier[-1] if earlier.size else math.inf
    later = rises[rises > moment]
    return moment - later[0] if later.size else -math.inf


def margin_after(time, switch, reference, moment, falls):
    """Time from the moment to the switch command's fall; negative if it fell earlier."""
    high = np.interp(moment, time, switch) > 0.5 * np.interp(moment, time, reference)
    if high:
        later = falls[falls >= moment]
        return later[0] - moment if later.size else math.inf
    earlier = falls[falls < moment]
    return earlier[-1] - moment if earlier.size else -math.inf


def pulses(starts, ends):
    """Width from each start to the next end."""
    widths = []
    for start in starts:
        following = ends[ends > start]
        if following.size:
            widths.append(following[0] - start)
    return np.array(widths)


def runts(value, reference, low=0.1, high=0.9):
    """Excursions that leave one rail and return to it without reaching the other."""
    level = np.where(value < low * reference, 0, np.where(value > high * reference, 2, 1))
    keep = np.concatenate(([True], level[1:] != level[:-1]))
    path = level[keep]
    count = 0
    for k in range(1, path.size - 1):
        if path[k] == 1 and path[k - 1] == path[k + 1]:
            count += 1
    return count


def run_edge_coverage(time, run, supply):
    """Number of RUN edges of the rarer kind and the widest gap of their clock phases."""
    counts, gaps = [], []
    for rising in (True, False):
        moments = edges(time, run, supply, rising)
        counts.append(moments.size)
        if moments.size == 0:
            gaps.append(measure.CLOCK_PERIOD)
            continue
        phase = np.sort(np.mod(moments, measure.CLOCK_PERIOD))
        steps = np.diff(np.concatenate((phase, [phase[0] + measure.CLOCK_PERIOD])))
        gaps.append(steps.max())
    return min(counts), max(gaps)


# FIGURES

def figures(columns, settled=SETTLED):
    if columns["time"][-1] <= settled + measure.CLOCK_PERIOD:
        raise measure.MeasurementError("the run ends before the RUN walk")
    keep = columns["time"] >= settled
    columns = {name: value[keep] for name, value in columns.items()}
    time = columns["time"]
    supply, rail = columns["v(vdd)"], columns["v(vrail)"]
    switch = {1: columns["v(xcore.s1)"], 2: columns["v(xcore.s2)"]}
    command = {1: columns["v(xcore.p1)"], 2: columns["v(xcore.p2)"]}
    plate = {1: columns["v(xcore.plate1)"], 2: columns["v(xcore.plate2)"]}

    count, gap = run_edge_coverage(time, columns["v(run)"], supply)
    if count < RUN_EDGES_MIN:
        raise measure.MeasurementError(f"only {count} RUN edges of one kind, {RUN_EDGES_MIN} needed")
    if gap > RUN_PHASE_GAP_MAX:
        raise measure.MeasurementError(f"RUN edges leave {gap * 1e9:.3g} ns of the cycle unvisited")

    rises = {k: edges(time, switch[k], supply, True) for k in (1, 2)}
    falls = {k: edges(time, switch[k], supply, False) for k in (1, 2)}
    plate_rises = {k: edges(time, plate[k], rail, True) for k in (1, 2)}
    plate_falls = {k: edges(time, plate[k], rail, False) for k in (1, 2)}

    # Phase 1 to 2 moves plate1 down and plate2 up, phase 2 to 1 the reverse.
    to_phase2 = np.sort(np.concatenate((plate_falls[1], plate_rises[2])))
    to_phase1 = np.sort(np.concatenate((plate_rises[1], plate_falls[2])))
    if to_phase2.size == 0 or to_phase1.size == 0:
        raise measure.MeasurementError("the plates never move in one of the two directions")

    hazards = {
        "s1_rise_to_plate_ns": [margin_before(time, switch[1], supply, t, rises[1]) for t in to_phase2],
        "plate_to_s2_fall_ns": [margin_after(time, switch[2], supply, t, falls[2]) for t in to_phase2],
        "s2_rise_to_plate_ns": [margin_before(time, switch[2], supply, t, rises[2]) for t in to_phase1],
        "plate_to_s1_fall_ns": [margin_after(time, switch[1], supply, t, falls[1]) for t in to_phase1],
    }
    values = {}
    for name, margins in hazards.items():
        worst = min(margins)
        if not math.isfinite(worst):
            raise measure.MeasurementError(f"{name}: a plate edge has no switch edge on one side")
        values[name] = worst * 1e9

    dead = []
    for first, second in ((1, 2), (2, 1)):
        for moment in rises[first]:
            following = falls[second][(falls[second] > moment) & (falls[second] < moment + HALF_PERIOD)]
            if following.size:
                dead.append(following[0] - moment)
    if not dead:
        raise measure.MeasurementError("no switch command falls after the other one rises")
    values["dead_min_ns"] = min(dead) * 1e9
    values["dead_max_ns"] = max(dead) * 1e9

    plate_high = np.concatenate([pulses(plate_rises[k], plate_falls[k]) for k in (1, 2)])
    switch_on = np.concatenate([pulses(falls[k], rises[k]) for k in (1, 2)])
    if plate_high.size == 0 or switch_on.size == 0:
        raise measure.MeasurementError("no whole plate or switch pulse in the run")
    values["plate_high_min_ns"] = plate_high.min() * 1e9
    values["switch_on_min_ns"] = switch_on.min() * 1e9
    values["runts"] = sum(runts(switch[k], supply) + runts(command[k], supply) for k in (1, 2))
    values["run_edges"] = count
    return values


def main():
    return measure.post_main("post_clkgen", "clkgen.dat", lambda path: figures(measure.read_wrdata(path, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main())
