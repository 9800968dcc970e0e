"""Measurements on sampled ngspice waveforms."""

import math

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
        raise MeasurementError("time is not monotonic")
    if time[-1] <= time[0]:
        raise MeasurementError("waveform spans no time")
    return time, value


def check_window(time, start, stop, minimum=0.0):
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise MeasurementError("window limits must be finite")
    if stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} is empty")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(
            f"window {start:g} to {stop:g} lies outside the run {time[0]:g} to {time[-1]:g}")
    if stop - start < minimum * (1 - 1e-9):
        raise MeasurementError(f"window {stop - start:g} s is shorter than {minimum:g} s")


# INTEGRALS

def cumulative_integral(time, value):
    steps = np.diff(time) * (value[1:] + value[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def integral_at(time, value, cumulative, t):
    """Exact trapezoidal integral from time[0] to each t, linear between samples."""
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
        raise MeasurementError(f"window {stop - start:g} s holds no whole period of {period:g} s")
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
    """Cycle average over the last window of the run, whole periods ending at the last point."""
    time, value = check_waveform(time, value)
    stop = time[-1]
    start = stop - whole_periods(0.0, window, period) * period
    return cycle_average(time, value, start, stop, period)


def ripple(time, value, start, stop):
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

def sliding_average(time, value, start, period=CLOCK_PERIOD):
    """Average over the period ending at each sample from start + period on."""
    time, value = check_waveform(time, value)
    check_window(time, start, time[-1], period)
    cumulative = cumulative_integral(time, value)
    ends = time[time >= start + period * (1 - 1e-9)]
    if ends.size < 2:
        raise MeasurementError("too few samples after the first period")
    area = integral_at(time, value, cumulative, ends) - integral_at(time, value, cumulative, ends - period)
    return ends, area / period


def time_into_band(time, value, start, final, tolerance, period=CLOCK_PERIOD):
    """Time from start to the first instant after which the sliding cycle average stays in the band."""
    if not math.isfinite(final) or final == 0:
        raise MeasurementError("final value must be finite and non-zero")
    ends, average = sliding_average(time, value, start, period)
    band = tolerance * abs(final)
    outside = np.abs(average - final) > band
    if outside[-1]:
        raise MeasurementError("cycle average is outside the band at the end of the run")
    if not outside.any():
        return float(ends[0] - start)
    last = np.nonzero(outside)[0][-1]
    a0 = abs(average[last] - final)
    a1 = abs(average[last + 1] - final)
    fraction = (a0 - band) / (a0 - a1) if a0 != a1 else 1.0
    crossing = ends[last] + fraction * (ends[last + 1] - ends[last])
    return float(crossing - start)


def startup_time(time, value, enable_time, final=None, tolerance=0.02,
                 period=CLOCK_PERIOD, final_window=1e-6):
    if final is None:
        final = final_average(time, value, final_window, period)
    return time_into_band(time, value, enable_time, final, tolerance, period)


def settling_time(time, value, step_time, final=None, tolerance=0.01,
                  period=CLOCK_PERIOD, final_window=1e-6):
    if final is None:
        final = final_average(time, value, final_window, period)
    return time_into_band(time, value, step_time, final, tolerance, period)


def overshoot_count(time, value, step_time, final=None, tolerance=0.01,
                    period=CLOCK_PERIOD, final_window=1e-6):
    """Separate excursions of the sliding cycle average past the band on the far side of final.

    The far side is the one opposite the largest deviation after the step, which is the
    side the output approaches from.
    """
    if final is None:
        final = final_average(time, value, final_window, period)
    if not math.isfinite(final) or final == 0:
        raise MeasurementError("final value must be finite and non-zero")
    ends, average = sliding_average(time, value, step_time, period)
    deviation = average - final
    approach = np.sign(deviation[np.argmax(np.abs(deviation))])
    if approach == 0:
        return 0
    beyond = -approach * deviation > tolerance * abs(final)
    entries = np.count_nonzero(beyond[1:] & ~beyond[:-1]) + int(beyond[0])
    return int(entries)


# EDGES

def first_crossing(time, value, level, rising=True, after=None):
    time, value = check_waveform(time, value)
    start = time[0] if after is None else after
    above = value > level if rising else value < level
    candidates = np.nonzero(~above[:-1] & above[1:] & (time[1:] >= start))[0]
    if candidates.size == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    k = candidates[0]
    fraction = (level - value[k]) / (value[k + 1] - value[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def step_start(time, value, fraction=1e-3):
    """First time the signal leaves its initial value by the given fraction of its total change."""
    time, value = check_waveform(time, value)
    swing = value[-1] - value[0]
    if swing == 0:
        raise MeasurementError("step signal does not change")
    progress = (value - value[0]) / swing
    return first_crossing(time, progress, fraction, rising=True)


# FILES

def read_wrdata(path, required):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasurementError(f"{path} does not start with a header naming time")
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
    columns = {name: data[:, k] for k, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path} lacks column {', '.join(missing)}")
    check_waveform(columns["time"], columns["time"])
    return columns
