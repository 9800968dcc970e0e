import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402
from measure import MeasurementError  # noqa: E402

PERIOD = measure.CLOCK_PERIOD
STEP = 0.5e-9


def grid(stop, start=0.0, step=STEP):
    return np.linspace(start, stop, int(round((stop - start) / step)) + 1)


def clock_ripple(time, amplitude):
    """Square wave on the 50 ns clock, high for the first half of each period."""
    phase = np.mod(time, PERIOD) / PERIOD
    return np.where(phase < 0.5, amplitude, -amplitude)


def lag(tau):
    """Attenuation of exp(-t/tau) by a one-period sliding average."""
    return tau / PERIOD * (math.exp(PERIOD / tau) - 1)


# INPUT CHECKS

@pytest.mark.parametrize("time, value, message", [
    ([0, 1, 2], [0, 1], "time has 3 points"),
    ([0], [0], "fewer than two points"),
    ([0, 1, 2], [0, math.nan, 1], "NaN"),
    ([0, 2, 1], [0, 1, 2], "backwards"),
    ([1, 1], [0, 1], "spans no time"),
])
def test_garbled_waveform_fails(time, value, message):
    with pytest.raises(MeasurementError, match=message):
        measure.check_waveform(time, value)


@pytest.mark.parametrize("start, stop", [(-1e-6, 1e-6), (1e-6, 3e-6), (1e-6, 1e-6), (2e-6, 1e-6)])
def test_window_outside_the_run_fails(start, stop):
    time = grid(2e-6)
    with pytest.raises(MeasurementError):
        measure.cycle_average(time, np.zeros_like(time), start, stop)


def test_window_shorter_than_a_period_fails():
    time = grid(2e-6)
    with pytest.raises(MeasurementError, match="shorter"):
        measure.cycle_average(time, np.zeros_like(time), 1e-6, 1e-6 + 40e-9)


# WINDOW FIGURES

def test_cycle_average_of_a_ramp_is_its_midpoint():
    time = grid(3e-6)
    assert measure.cycle_average(time, time, 1e-6, 2e-6) == pytest.approx(1.5e-6, rel=1e-9)


def test_cycle_average_drops_the_partial_period():
    # 20.4 periods: the partial one is all high, so averaging it in would read 39 mV high
    time = grid(8e-6)
    value = -2.5 + clock_ripple(time, 0.1)
    average = measure.cycle_average(time, value, 6e-6, 6e-6 + 20.4 * PERIOD)
    assert average == pytest.approx(-2.5, abs=1e-9)


def test_final_average_ends_at_the_last_sample():
    time = grid(3e-6)
    assert measure.final_average(time, time) == pytest.approx(2.5e-6, rel=1e-9)


def test_final_average_of_a_short_run_fails():
    time = grid(0.8e-6)
    with pytest.raises(MeasurementError):
        measure.final_average(time, time)


@pytest.mark.parametrize("slope", [4e3, -1e3])
def test_final_window_of_a_ramp(slope):
    # the last 20 periods of a ramp average to its value 0.5 us before the end, and their
    # halves differ by slope x 0.5 us, with the sign of the slope
    time = grid(3e-6)
    value = -2.5 + slope * time + clock_ripple(time, 0.05)
    average, drift = measure.final_window(time, value)
    assert average == pytest.approx(-2.5 + slope * 2.5e-6, abs=1e-9)
    assert drift == pytest.approx(slope * 0.5e-6, rel=1e-6)


def test_final_window_of_half_a_microsecond():
    time = grid(3e-6)
    average, drift = measure.final_window(time, 2 * time, 0.5e-6)
    assert average == pytest.approx(5.5e-6, rel=1e-9)
    assert drift == pytest.approx(0.5e-6, rel=1e-9)


def test_final_window_of_a_short_or_garbled_run_fails():
    time = grid(0.8e-6)
    with pytest.raises(MeasurementError):
        measure.final_window(time, time)
    time = grid(3e-6)
    value = time.copy()
    value[10] = np.nan
    with pytest.raises(MeasurementError):
        measure.final_window(time, value)


def test_ripple_is_peak_to_peak():
    time = grid(2e-6)
    value = -2.5 + 0.02 * np.sin(2 * np.pi * time / PERIOD)
    assert measure.ripple(time, value, 1e-6, 2e-6) == pytest.approx(0.04, rel=1e-3)


@pytest.mark.parametrize("slope", [4e3, -4e3])
def test_drift_is_second_half_less_first_half(slope):
    # 4 mV/us over halves 0.5 us apart is 2 mV, with the sign of the slope
    time = grid(8e-6)
    value = -2.5 + slope * time + clock_ripple(time, 0.05)
    assert measure.drift(time, value, 6e-6, 7e-6) == pytest.approx(slope * 0.5e-6, rel=1e-6)


# SLIDING AVERAGE AND BANDS

def test_startup_time_to_two_percent():
    enable, tau, final = 0.2e-6, 0.4e-6, -2.5
    time = grid(6e-6)
    since = np.clip(time - enable, 0, None)
    value = final * (1 - np.exp(-since / tau)) + clock_ripple(time, 0.1)
    expected = tau * math.log(lag(tau) / 0.02)
    measured = measure.startup_time(time, value, enable, final)
    assert measured == pytest.approx(expected, abs=0.5e-9)
    assert measured == pytest.approx(1.59e-6, rel=0.01)


def test_settling_time_to_one_percent_either_side():
    step, tau, final, droop = 2e-6, 0.3e-6, -2.5, 0.15
    time = grid(6e-6)
    since = np.clip(time - step, 0, None)
    expected = tau * math.log(droop * lag(tau) / 0.025)
    for sign in (1, -1):
        value = final + sign * droop * np.exp(-since / tau) * (time >= step)
        value = value + clock_ripple(time, 0.05)
        measured = measure.settling_time(time, value, step, final)
        assert measured == pytest.approx(expected, abs=0.5e-9)
    assert expected == pytest.approx(0.563e-6, rel=0.01)


def test_already_settled_reads_one_period():
    time = grid(3e-6)
    value = -2.5 + clock_ripple(time, 0.1)
    assert measure.settling_time(time, value, 1e-6, -2.5) == pytest.approx(PERIOD, rel=1e-6)


def test_unsettled_at_the_end_fails():
    time = grid(3e-6)
    value = -2.5 + 0.1 * (time > 2.9e-6)
    with pytest.raises(MeasurementError, match="outside the band at the end"):
        measure.settling_time(time, value, 1e-6, -2.5)


def test_zero_final_fails():
    time = grid(3e-6)
    with pytest.raises(MeasurementError, match="non-zero"):
        measure.settling_time(time, np.zeros_like(time), 1e-6, 0.0)


def piecewise(time, start, segments):
    """Deviation from final held at each level for its duration, zero after the last."""
    deviation = np.zeros_like(time)
    edge = start
    for level, duration in segments:
        deviation[(time >= edge) & (time < edge + duration)] = level
        edge += duration
    return deviation


@pytest.mark.parametrize("segments, count", [
    ([(0.2, 0.3e-6), (0.1, 0.3e-6), (0.02, 0.3e-6)], 0),
    ([(0.2, 0.3e-6), (-0.05, 0.3e-6)], 1),
    ([(-0.2, 0.3e-6), (0.05, 0.3e-6)], 1),
    ([(0.2, 0.3e-6), (-0.05, 0.3e-6), (0.04, 0.3e-6)], 2),
    ([(0.2, 0.3e-6), (-0.01, 0.3e-6), (0.04, 0.3e-6)], 1),
    ([(0.2, 0.3e-6), (-0.05, 0.3e-6), (-0.01, 0.2e-6), (-0.05, 0.3e-6)], 2),
])
def test_overshoot_count(segments, count):
    step, final = 1e-6, -2.5
    time = grid(5e-6)
    value = final + piecewise(time, step, segments) + clock_ripple(time, 0.1)
    assert measure.overshoot_count(time, value, step, final) == count


def test_overshoot_reached_within_one_time_step():
    # ngspice's steps can be long, so the cycle average may land beyond the band on the far side
    time = np.arange(9) * 0.5e-6
    deviation = np.array([0, 0, 0, 0.2, -0.05, 0, 0, 0, 0])
    assert measure.overshoot_count(time, -2.5 + deviation, 1e-6, -2.5) == 1


# EDGES

def test_first_and_last_crossings_pick_opposite_ends():
    time = grid(4e-6, step=10e-9)
    value = np.sin(2 * np.pi * time / 2e-6)
    # rising through 0.5 at 1/12 and 13/12 of the 2 us period, falling at 5/12 and 17/12
    assert measure.first_crossing(time, value, 0.5) == pytest.approx(2e-6 / 12, abs=0.2e-9)
    assert measure.last_crossing(time, value, 0.5) == pytest.approx(26e-6 / 12, abs=0.2e-9)
    assert measure.first_crossing(time, value, 0.5, rising=False) == pytest.approx(10e-6 / 12, abs=0.2e-9)
    assert measure.last_crossing(time, value, 0.5, rising=False) == pytest.approx(34e-6 / 12, abs=0.2e-9)


def test_crossing_limits_apply_to_the_crossing_not_the_sample():
    # samples 1 us apart, crossings at 1.5 us and 5.5 us
    time = np.arange(8) * 1e-6
    value = np.array([0, 0, 1, 1, 1, 0, 1, 1], dtype=float)
    assert measure.first_crossing(time, value, 0.5, after=1.7e-6) == pytest.approx(5.5e-6)
    assert measure.last_crossing(time, value, 0.5, before=5.2e-6) == pytest.approx(1.5e-6)


def test_missing_crossing_fails():
    time = grid(1e-6)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        measure.first_crossing(time, np.zeros_like(time), 0.5)


def enable_wave(time, rise=0.2e-6, fall=7.0e-6, high=1.8):
    return np.interp(time, [0, rise, rise + 1e-9, fall, fall + 1e-9, 1],
                     [0, 0, high, high, 0, 0])


def supply_wave(time, end=100e-9, final=1.8, start=0.0):
    return np.interp(time, [0, end, 1], [start, final, final])


@pytest.mark.parametrize("end, final", [(100e-9, 1.8), (200e-9, 1.62)])
def test_ramp_end_is_where_the_supply_reaches_its_final_value(end, final):
    # the 0.1 % band is entered 0.1 % of the ramp before its end
    time = grid(1e-6)
    assert measure.ramp_end(time, supply_wave(time, end, final)) == pytest.approx(0.999 * end, abs=1e-12)


def test_ramp_end_takes_the_last_entry_after_a_dip():
    time = grid(1e-6)
    supply = supply_wave(time) - np.interp(time, [0, 300e-9, 310e-9, 320e-9, 1], [0, 0, 0.9, 0, 0])
    # the supply climbs back from 0.9 V over 10 ns and is within 1.8 mV of 1.8 V 0.02 ns before 320 ns
    assert measure.ramp_end(time, supply) == pytest.approx(319.98e-9, abs=1e-12)


@pytest.mark.parametrize("supply, message", [
    (lambda time: supply_wave(time, start=1.0), "not below half"),
    (lambda time: np.full_like(time, 1.8), "not below half"),
    (lambda time: supply_wave(time, final=0.0), "non-zero"),
])
def test_supply_without_a_ramp_fails(supply, message):
    time = grid(1e-6)
    with pytest.raises(MeasurementError, match=message):
        measure.ramp_end(time, supply(time))


def test_enable_edge_is_the_rising_midpoint():
    time = grid(7.5e-6)
    assert measure.enable_edge(time, enable_wave(time)) == pytest.approx(200.5e-9, abs=1e-12)


def test_enable_that_never_rises_fails():
    time = grid(7.5e-6)
    with pytest.raises(MeasurementError):
        measure.enable_edge(time, np.where(time < 3e-6, 1.8, 0.0))
    with pytest.raises(MeasurementError, match="swings only"):
        measure.enable_edge(time, 0.2 * enable_wave(time))


def load_wave(time, steps, low=10e-6, high=100e-6, sign=-1.0):
    """Load current of the sense source, stepping up then down at the given times."""
    points, levels = [0.0], [low]
    for up, down in steps:
        points += [up, up + 100e-9, down, down + 100e-9]
        levels += [low, high, high, low]
    points.append(1.0)
    levels.append(levels[-1])
    return sign * np.interp(time, points, levels)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_load_step_starts_at_ten_percent(sign):
    # the 100 ns ramp passes 10 % of the step 10 ns after it starts
    time = grid(6e-6)
    load = load_wave(time, [(3e-6, 10.0)], sign=sign)
    assert measure.load_step(time, load, 10e-6, 100e-6) == pytest.approx(3.01e-6, abs=0.05e-9)


def test_load_step_takes_the_last_rising_step():
    time = grid(8e-6)
    load = load_wave(time, [(1e-6, 2e-6), (4e-6, 10.0)])
    assert measure.load_step(time, load, 10e-6, 100e-6) == pytest.approx(4.01e-6, abs=0.05e-9)


@pytest.mark.parametrize("load, message", [
    (lambda t: load_wave(t, [(3e-6, 10.0)], low=20e-6), "load before the step"),
    (lambda t: load_wave(t, [(3e-6, 10.0)], high=60e-6), "no rising crossing|load after"),
    (lambda t: load_wave(t, [(5.8e-6, 10.0)]), "too close to an end"),
    (lambda t: load_wave(t, [(0.1e-6, 10.0)]), "too close to an end"),
    (lambda t: -1e-6 * load_wave(t, [(3e-6, 10.0)]), "no rising crossing|load before"),
])
def test_wrong_load_step_fails(load, message):
    time = grid(6e-6)
    with pytest.raises(MeasurementError, match=message):
        measure.load_step(time, load(time), 10e-6, 100e-6)


def test_falling_load_step_is_not_a_step_up():
    time = grid(6e-6)
    load = np.interp(time, [0, 3e-6, 3.1e-6, 1], [100e-6, 100e-6, 10e-6, 10e-6])
    with pytest.raises(MeasurementError):
        measure.load_step(time, load, 10e-6, 100e-6)


# FILES

def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_columns(tmp_path):
    path = write(tmp_path / "run.dat", " time  v(vneg)  i(vload)\n"
                 " 0.0  -1.0  1e-5\n 1e-9  -2.0  2e-5\n 2e-9  -3.0  3e-5\n")
    columns = measure.read_wrdata(path, ["time", "v(vneg)", "i(vload)"])
    assert list(columns["v(vneg)"]) == [-1.0, -2.0, -3.0]
    assert list(columns["i(vload)"]) == [1e-5, 2e-5, 3e-5]
    assert list(columns["time"]) == [0.0, 1e-9, 2e-9]


@pytest.mark.parametrize("text, message", [
    (" time v(vneg)\n 0 -1\n 1e-9 -2\n", "lacks column v\\(en\\)"),
    (" time v(vneg) v(en)\n 0 -1 0\n", "holds no data"),
    (" time v(vneg) v(en)\n 0 -1 0\n 1e-9 nan 0\n 2e-9 -1 0\n", "NaN"),
    (" time v(vneg) v(en)\n 0 -1 0\n 2e-9 -1 0\n 1e-9 -1 0\n", "backwards"),
    (" time v(vneg) v(en)\n 0 -1 0\n 1e-9 -1\n 2e-9 -1 0\n", "line 3"),
    (" time v(vneg) v(en)\n 0 -1 0\n 1e-9 -1 x\n 2e-9 -1 0\n", "line 3"),
    (" v(vneg) v(en)\n -1 0\n -1 0\n -1 0\n", "naming time"),
    (" time v(vneg) v(vneg)\n 0 -1 0\n 1e-9 -1 0\n 2e-9 -1 0\n", "repeats"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = write(tmp_path / "run.dat", text)
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(path, ["time", "v(vneg)", "v(en)"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        measure.read_wrdata(tmp_path / "none.dat", ["time"])
