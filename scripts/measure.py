import math
import os
import sys
from pathlib import Path

import numpy as np

CLOCK_PERIOD = 50e-9


class MeasurementError(ValueError):
    pass


# INPUT CHECKS

def check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise MeasurementError("waveform must be one-dimensional")
    if time.size != value.size:
        raise MeasurementError(f"time has {time.size} points, value {value.size}")
    if time.size < 2:
        raise MeasurementError("waveform has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    if time[-1] <= time[0]:
        raise MeasurementError("waveform spans no time")
    return time, value


def check_window(time, start, stop, minimum=0.0):
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise MeasurementError("window limits must be finite")
    if stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} is empty")
    span = time[-1] - time[0]
    if start < time[0] - 1e-9 * span or stop > time[-1] + 1e-9 * span:
        raise MeasurementError(
            f"window {start:g} to {stop:g} lies outside the run {time[0]:g} to {time[-1]:g}")
    if stop - start < minimum * (1 - 1e-9):
        raise MeasurementError(f"window of {stop - start:g} s is shorter than {minimum:g} s")


def check_final(final):
    if not math.isfinite(final) or final == 0:
        raise MeasurementError("final value must be finite and non-zero")


# INTEGRALS

def cumulative_integral(time, value):
    steps = np.diff(time) * (value[1:] + value[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def integral_at(time, value, cumulative, t):
    """Trapezoidal integral from time[0] to each t, with the signal linear between samples."""
    t = np.atleast_1d(np.asarray(t, dtype=float))
    index = np.clip(np.searchsorted(time, t, side="right") - 1, 0, time.size - 2)
    t0 = time[index]
    dt = time[index + 1] - t0
    safe = np.where(dt > 0, dt, 1.0)
    slope = np.where(dt > 0, (value[index + 1] - value[index]) / safe, 0.0)
    span = t - t0
    return cumulative[index] + span * (value[index] + slope * span / 2)


def whole_periods(start, stop, period):
    count = math.floor((stop - start) / period + 1e-6)
    if count < 1:
        raise MeasurementError(f"window of {stop - start:g} s holds no whole period of {period:g} s")
    return count


# WINDOW FIGURES

def cycle_average(time, value, start, stop, period=CLOCK_PERIOD):
    """Average over the whole periods that fit in the window, counted from its start."""
    time, value = check_waveform(time, value)
    check_window(time, start, stop, period)
    end = start + whole_periods(start, stop, period) * period
    cumulative = cumulative_integral(time, value)
    area = integral_at(time, value, cumulative, [start, end])
    return float((area[1] - area[0]) / (end - start))


def final_average(time, value, window=1e-6, period=CLOCK_PERIOD):
    """Cycle average over whole periods ending at the last sample."""
    time, value = check_waveform(time, value)
    stop = time[-1]
    start = stop - whole_periods(0.0, window, period) * period
    return cycle_average(time, value, start, stop, period)


def final_window(time, value, window=1e-6, period=CLOCK_PERIOD):
    """Cycle average and drift of the whole periods of the window that ends at the last sample."""
    time, value = check_waveform(time, value)
    stop = time[-1]
    start = stop - whole_periods(0.0, window, period) * period
    return cycle_average(time, value, start, stop, period), drift(time, value, start, stop, period)


def ripple(time, value, start, stop):
    """Peak to peak of the raw samples in the window, edges interpolated."""
    time, value = check_waveform(time, value)
    check_window(time, start, stop)
    inside = value[(time > start) & (time < stop)]
    edges = np.interp([start, stop], time, value)
    samples = np.concatenate((inside, edges))
    return float(samples.max() - samples.min())


def drift(time, value, start, stop, period=CLOCK_PERIOD):
    """Cycle average of the window's second half less that of its first half."""
    time, value = check_waveform(time, value)
    check_window(time, start, stop, 2 * period)
    middle = (start + stop) / 2
    return (cycle_average(time, value, middle, stop, period)
            - cycle_average(time, value, start, middle, period))


# SLIDING CYCLE AVERAGE

def sliding_average(time, value, start, stop=None, period=CLOCK_PERIOD):
    """Average over the period that ends at each sample from start + period to stop."""
    time, value = check_waveform(time, value)
    stop = time[-1] if stop is None else stop
    check_window(time, start, stop, period)
    cumulative = cumulative_integral(time, value)
    ends = time[(time >= start + period * (1 - 1e-9)) & (time <= stop)]
    if ends.size < 2:
        raise MeasurementError("too few samples after the first period")
    area = (integral_at(time, value, cumulative, ends)
            - integral_at(time, value, cumulative, ends - period))
    return ends, area / period


def time_into_band(time, value, start, final, tolerance, stop=None, period=CLOCK_PERIOD):
    """Time from start to the last entry of the sliding cycle average into the band."""
    check_final(final)
    ends, average = sliding_average(time, value, start, stop, period)
    band = tolerance * abs(final)
    outside = np.abs(average - final) > band
    if outside[-1]:
        raise MeasurementError("the cycle average is outside the band at the end")
    if not outside.any():
        return float(ends[0] - start)
    last = np.nonzero(outside)[0][-1]
    a0 = abs(average[last] - final)
    a1 = abs(average[last + 1] - final)
    fraction = (a0 - band) / (a0 - a1) if a0 != a1 else 1.0
    crossing = ends[last] + fraction * (ends[last + 1] - ends[last])
    return float(crossing - start)


def startup_time(time, value, enable_time, final, stop=None, tolerance=0.02,
                 period=CLOCK_PERIOD):
    return time_into_band(time, value, enable_time, final, tolerance, stop, period)


def settling_time(time, value, step_time, final, stop=None, tolerance=0.01,
                  period=CLOCK_PERIOD):
    return time_into_band(time, value, step_time, final, tolerance, stop, period)


def overshoot_count(time, value, step_time, final, stop=None, tolerance=0.01,
                    period=CLOCK_PERIOD):
    """Excursions of the sliding cycle average out of the band once it has passed final.

    The approach side is that of the first excursion after the step. Counting starts when
    the average first crosses final from that side, so a monotonic approach gives 0, a single
    overshoot 1, and ringing that leaves the band again on either side 2 or more.
    """
    check_final(final)
    ends, average = sliding_average(time, value, step_time, stop, period)
    deviation = average - final
    outside = np.abs(deviation) > tolerance * abs(final)
    if not outside.any():
        return 0
    first = np.nonzero(outside)[0][0]
    approach = np.sign(deviation[first])
    passed = np.nonzero(approach * deviation[first:] <= 0)[0]
    if passed.size == 0:
        return 0
    after = outside[first + passed[0]:]
    return int(after[0]) + int(np.count_nonzero(after[1:] & ~after[:-1]))


# EDGES

def crossings(time, value, level, rising=True):
    """Interpolated times at which the waveform passes level in the given direction."""
    time, value = check_waveform(time, value)
    above = value > level if rising else value < level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - value[k]) / (value[k + 1] - value[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def first_crossing(time, value, level, rising=True, after=None):
    times = crossings(time, value, level, rising)
    if after is not None:
        times = times[times >= after]
    if times.size == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    return float(times[0])


def last_crossing(time, value, level, rising=True, before=None):
    times = crossings(time, value, level, rising)
    if before is not None:
        times = times[times <= before]
    if times.size == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    return float(times[-1])


def enable_edge(time, enable):
    """First rising crossing of the enable input through the middle of its swing."""
    time, enable = check_waveform(time, enable)
    low, high = enable.min(), enable.max()
    if high - low < 0.5:
        raise MeasurementError(f"enable swings only {high - low:.3g} V")
    return first_crossing(time, enable, (low + high) / 2, rising=True)


def ramp_end(time, supply, tolerance=1e-3):
    """Last entry of a rising supply into its final value within the tolerance."""
    time, supply = check_waveform(time, supply)
    final = float(supply[-1])
    check_final(final)
    if abs(supply[0]) > abs(final) / 2:
        raise MeasurementError(f"the supply starts at {supply[0]:.4g} V, not below half of {final:.4g} V")
    band = tolerance * abs(final)
    deviation = np.abs(supply - final)
    last = np.nonzero(deviation > band)[0][-1]
    a0, a1 = deviation[last], deviation[last + 1]
    fraction = (a0 - band) / (a0 - a1)
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def load_step(time, load, low, high, tolerance=0.2, settle=0.5e-6, fraction=0.1):
    """Start of the last rising load step from about low to about high, in amperes.

    The step starts where the load magnitude last passes low plus the given fraction of the
    step before its midpoint. The levels on both sides are checked against low and high.
    """
    time, load = check_waveform(time, np.abs(np.asarray(load, dtype=float)))
    middle = last_crossing(time, load, (low + high) / 2, rising=True)
    if middle - settle - 0.1e-6 < time[0] or middle + 0.2e-6 + settle > time[-1]:
        raise MeasurementError("the load step is too close to an end of the run")
    before = (time >= middle - settle - 0.1e-6) & (time <= middle - 0.1e-6)
    after = (time >= middle + 0.2e-6) & (time <= middle + 0.2e-6 + settle)
    level_before = float(np.median(load[before]))
    level_after = float(np.median(load[after]))
    for name, level, nominal in (("before", level_before, low), ("after", level_after, high)):
        if abs(level - nominal) > tolerance * nominal:
            raise MeasurementError(
                f"load {name} the step is {level:.4g} A, expected {nominal:.4g} A")
    threshold = level_before + fraction * (level_after - level_before)
    return last_crossing(time, load, threshold, rising=True, before=middle)


# FILES

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")
    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path} repeats a column name")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path} line {number}: {error}") from error
    data = np.array(rows)
    return {name: data[:, k] for k, name in enumerate(names)}


def require_columns(path, columns, required):
    missing = [name for name in required if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path} lacks column {', '.join(missing)}")


def read_wrdata(path, required):
    """Columns of a transient wrdata file, time first, each checked as a waveform."""
    columns = read_table(path)
    if next(iter(columns)) != "time":
        raise MeasurementError(f"{path} does not start with a header naming time")
    require_columns(path, columns, required)
    check_waveform(columns["time"], columns["time"])
    for name in required:
        check_waveform(columns["time"], columns[name.lower()])
    return columns


# POST SCRIPTS

def post_main(script, data_file, figures):
    """Print the figures of the run folder's data file for signoff, or fail with the reason."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{script}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values = figures(Path(folder) / data_file)
    except MeasurementError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
