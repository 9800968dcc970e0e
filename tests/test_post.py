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

import post_loadstep  # noqa: E402
import post_powerup  # noqa: E402
import post_regulation  # noqa: E402

PERIOD = 50e-9
ENABLE = 200.5e-9


def grid(stop, step=1e-9):
    return np.linspace(0.0, stop, int(round(stop / step)) + 1)


def clock_ripple(time, amplitude):
    return np.where(np.mod(time, PERIOD) / PERIOD < 0.5, amplitude, -amplitude)


def lag(tau):
    return tau / PERIOD * (math.exp(PERIOD / tau) - 1)


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + "  ".join(names)]
    lines += [" " + "  ".join(f"{x:.10e}" for x in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def run_post(script, folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    figures = {name: float(value)
               for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result, figures


def assert_post_fails(tmp_path, script, columns, message):
    """Run the post script on the columns written as its data file, which must fail with the message."""
    write_wrdata(tmp_path / (script.removeprefix("post_").removesuffix(".py") + ".dat"), columns)
    result, figures = run_post(script, tmp_path)
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr
    assert figures == {}


# REGULATION

WINDOW_START, WINDOW_STOP = post_regulation.WINDOW


def regulation_run(stop=WINDOW_STOP + 0.5e-6, slope=4e3, tau=0.4e-6, rise=0.2e-6, fall=WINDOW_STOP):
    """Start-up from enable with a ramp from a microsecond before the window on and clock ripple."""
    time = grid(stop)
    enable = np.interp(time, [0, rise, rise + 1e-9, fall, fall + 1e-9, 1], [0, 0, 1.8, 1.8, 0, 0])
    since = np.clip(time - (rise + 0.5e-9), 0, None)
    vneg = (-2.5 * (1 - np.exp(-since / tau)) + slope * np.clip(time - (WINDOW_START - 1e-6), 0, None)
            + clock_ripple(time, 0.05))
    return {"time": time, "v(vneg)": vneg, "v(en)": enable}


def expected_startup(slope=4e3, tau=0.4e-6):
    # final is -2.5 V plus the ramp's average over the window, 1.5 us after it starts
    final = -2.5 + slope * 1.5e-6
    offset = final + 2.5
    return tau * math.log(2.5 * lag(tau) / (0.02 * abs(final) + offset))


@pytest.mark.parametrize("slope", [4e3, -4e3])
def test_regulation_figures(tmp_path, slope):
    write_wrdata(tmp_path / "regulation.dat", regulation_run(slope=slope))
    result, figures = run_post("post_regulation.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["startup_us"] == pytest.approx(expected_startup(slope) * 1e6, abs=1e-3)
    assert figures["vout_drift_mv"] == pytest.approx(2.0, abs=0.01)
    assert set(figures) == {"startup_us", "vout_drift_mv"}


def test_regulation_startup_value():
    assert expected_startup() == pytest.approx(1.546e-6, rel=1e-3)


def test_regulation_figures_called_directly(tmp_path):
    path = tmp_path / "regulation.dat"
    write_wrdata(path, regulation_run(slope=-8e3))
    values = post_regulation.figures(path)
    assert values["vout_drift_mv"] == pytest.approx(4.0, abs=0.01)
    assert values["startup_us"] == pytest.approx(expected_startup(-8e3) * 1e6, abs=1e-3)


def test_regulation_window_is_late_enough():
    # start-up is timed against the window, which must lie well after the slowest start-up
    assert WINDOW_START >= 6.5e-6 and WINDOW_STOP - WINDOW_START == pytest.approx(1e-6)


def drop_column(columns, name):
    return {key: value for key, value in columns.items() if key != name}


def with_nan(columns):
    columns = dict(columns)
    vneg = columns["v(vneg)"].copy()
    vneg[4000] = math.nan
    columns["v(vneg)"] = vneg
    return columns


@pytest.mark.parametrize("columns, message", [
    (drop_column(regulation_run(), "v(en)"), "lacks column v\\(en\\)"),
    (regulation_run(rise=WINDOW_START + 0.5e-6), "not before the window"),
    (regulation_run(fall=WINDOW_STOP - 0.5e-6), "enable falls"),
    (regulation_run(stop=WINDOW_STOP - 0.2e-6), "outside the run"),
    (with_nan(regulation_run()), "NaN"),
    (regulation_run(slope=1.2e5), "outside the band at the end"),
])
def test_regulation_bad_run_fails(tmp_path, columns, message):
    assert_post_fails(tmp_path, "post_regulation.py", columns, message)


def test_regulation_without_its_file_fails(tmp_path):
    result, figures = run_post("post_regulation.py", tmp_path)
    assert result.returncode != 0 and "cannot read" in result.stderr
    result, figures = run_post("post_regulation.py", None)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


# LOAD STEP

STEP = 3.01e-6  # 10 % point of the 100 ns ramp that starts at 3 us


def loadstep_run(stop=9.5e-6, high=100e-6, deviation=None, tau=0.2e-6, droop=0.15):
    time = grid(stop)
    load = -np.interp(time, [0, 3e-6, 3.1e-6, 1], [10e-6, 10e-6, high, high])
    since = np.clip(time - STEP, 0, None)
    if deviation is None:
        deviation = droop * np.exp(-since / tau) * (time >= STEP)
    else:
        deviation = deviation(time)
    vneg = -2.5 + deviation + clock_ripple(time, 0.05)
    return {"time": time, "v(vneg)": vneg, "i(vload)": load}


def droop_then_overshoot(time):
    since = np.clip(time - STEP, 0, None)
    deviation = 0.15 * np.exp(-since / 0.2e-6) * (time >= STEP)
    deviation[time >= 3.6e-6] = 0.0
    deviation[(time >= 3.6e-6) & (time < 3.9e-6)] = -0.05
    return deviation


def test_loadstep_droop_settles_without_overshoot(tmp_path):
    write_wrdata(tmp_path / "loadstep.dat", loadstep_run())
    result, figures = run_post("post_loadstep.py", tmp_path)
    assert result.returncode == 0, result.stderr
    expected = 0.2e-6 * math.log(0.15 * lag(0.2e-6) / 0.025)
    assert expected == pytest.approx(0.3839e-6, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(expected * 1e6, abs=1e-3)
    assert figures["overshoots"] == 0


def test_loadstep_single_overshoot(tmp_path):
    # the cycle average leaves the -50 mV step halfway through the period after 3.9 us
    write_wrdata(tmp_path / "loadstep.dat", loadstep_run(deviation=droop_then_overshoot))
    result, figures = run_post("post_loadstep.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx(3.925 - 3.01, abs=1e-3)
    assert figures["overshoots"] == 1


def ramp_before_step(slope):
    def deviation(time):
        start = STEP - 1e-6
        return slope * np.clip(time - start, 0, None) * (time < STEP)
    return deviation


@pytest.mark.parametrize("slope", [10e3, -4e3])
def test_loadstep_prestep_drift(tmp_path, slope):
    # the cycle averages of the two halves of the microsecond before the step differ by slope x 0.5 us
    write_wrdata(tmp_path / "loadstep.dat", loadstep_run(deviation=ramp_before_step(slope)))
    result, figures = run_post("post_loadstep.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["prestep_drift_mv"] == pytest.approx(abs(slope) * 0.5e-6 * 1e3, rel=0.02)


def test_loadstep_flat_before_step_has_no_drift(tmp_path):
    write_wrdata(tmp_path / "loadstep.dat", loadstep_run())
    result, figures = run_post("post_loadstep.py", tmp_path)
    assert result.returncode == 0, result.stderr
    # the 50 mV clock ripple leaves 0.15 mV, since the step is not on a clock edge
    assert figures["prestep_drift_mv"] == pytest.approx(0, abs=0.2)


def ramp_at_end(slope):
    def deviation(time):
        return slope * np.clip(time - 8.5e-6, 0, None)
    return deviation


@pytest.mark.parametrize("slope", [2e3, -0.5e3])
def test_loadstep_final_drift(tmp_path, slope):
    # a ramp over the last microsecond moves the second half's average by slope x 0.5 us
    write_wrdata(tmp_path / "loadstep.dat", loadstep_run(deviation=ramp_at_end(slope)))
    result, figures = run_post("post_loadstep.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["final_drift_mv"] == pytest.approx(abs(slope) * 0.5e-6 * 1e3, rel=0.02)


def test_loadstep_settled_end_has_no_final_drift(tmp_path):
    write_wrdata(tmp_path / "loadstep.dat", loadstep_run())
    result, figures = run_post("post_loadstep.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["final_drift_mv"] == pytest.approx(0, abs=1e-3)


def test_loadstep_final_value_is_the_settled_state(tmp_path):
    # a 1 us tail from 0.22 V crosses into the 1 % band of the settled value 2.19 us after the step
    def tail(time):
        since = np.clip(time - STEP, 0, None)
        return 0.2217 * np.exp(-since / 1e-6) * (time >= STEP)
    write_wrdata(tmp_path / "loadstep.dat", loadstep_run(deviation=tail))
    result, figures = run_post("post_loadstep.py", tmp_path)
    assert result.returncode == 0, result.stderr
    # the last microsecond still holds 0.55 mV of the tail, which moves both final and band
    residual = 0.2217 * (math.exp(-(8.5e-6 - STEP) / 1e-6) - math.exp(-(9.5e-6 - STEP) / 1e-6))
    band = 0.01 * (2.5 - residual)
    expected = 1e-6 * math.log(0.2217 * lag(1e-6) / (band + residual))
    assert expected == pytest.approx(2.186e-6, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(expected * 1e6, abs=2e-3)


def test_loadstep_figures_called_directly(tmp_path):
    path = tmp_path / "loadstep.dat"
    write_wrdata(path, loadstep_run(deviation=droop_then_overshoot))
    values = post_loadstep.figures(path)
    assert values["overshoots"] == 1
    assert values["settle_us"] == pytest.approx(0.915, abs=1e-3)


@pytest.mark.parametrize("columns, message", [
    (drop_column(loadstep_run(), "i(vload)"), "lacks column i\\(vload\\)"),
    (loadstep_run(high=70e-6), "load after the step"),
    (loadstep_run(stop=8.9e-6), "less than 6 us after the step"),
    (loadstep_run(stop=3.5e-6), "too close to an end"),
    (with_nan(loadstep_run()), "NaN"),
])
def test_loadstep_bad_run_fails(tmp_path, columns, message):
    assert_post_fails(tmp_path, "post_loadstep.py", columns, message)


def test_loadstep_with_time_running_backwards_fails(tmp_path):
    columns = loadstep_run()
    time = columns["time"].copy()
    time[[100, 101]] = time[[101, 100]]
    columns["time"] = time
    write_wrdata(tmp_path / "loadstep.dat", columns)
    result, _ = run_post("post_loadstep.py", tmp_path)
    assert result.returncode != 0 and "backwards" in result.stderr


def test_loadstep_without_its_file_fails(tmp_path):
    result, _ = run_post("post_loadstep.py", tmp_path)
    assert result.returncode != 0 and "cannot read" in result.stderr


# POWER-UP

RAMP_END = 99.9e-9  # the supply is within 0.1 % of 1.8 V 0.1 ns before its 100 ns ramp ends


def powerup_run(stop=5.1e-6, slope=4e3, tau=0.4e-6, on=0.4e-6, ramp=100e-9, final=-2.5):
    """Supply ramp, output from rest from the given time on, a ramp over the final window and clock ripple."""
    time = grid(stop)
    vdd = np.interp(time, [0, ramp, 1], [0, 1.8, 1.8])
    since = np.clip(time - on, 0, None)
    vneg = (final * (1 - np.exp(-since / tau)) + slope * np.clip(time - (stop - 0.5e-6), 0, None)
            + clock_ripple(time, 0.05) * (time >= on))
    return {"time": time, "v(vneg)": vneg, "v(vdd)": vdd}


def expected_powerup_startup(slope=4e3, tau=0.4e-6, on=0.4e-6):
    # final is -2.5 V plus the ramp's average over the last half microsecond
    final = -2.5 + slope * 0.25e-6
    offset = final + 2.5
    return on - RAMP_END + tau * math.log(2.5 * lag(tau) / (0.02 * abs(final) + offset))


def test_powerup_startup_value():
    assert expected_powerup_startup() == pytest.approx(1.8824e-6, rel=1e-3)


@pytest.mark.parametrize("slope", [4e3, -8e3])
def test_powerup_figures(tmp_path, slope):
    # a 0.3 us start leaves no tail in the final window, whose drift is the ramp's alone
    write_wrdata(tmp_path / "powerup.dat", powerup_run(slope=slope, tau=0.3e-6))
    result, figures = run_post("post_powerup.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["startup_us"] == pytest.approx(expected_powerup_startup(slope, 0.3e-6) * 1e6, abs=1e-3)
    assert figures["final_v"] == pytest.approx(-2.5 + slope * 0.25e-6, abs=1e-4)
    assert figures["final_drift_mv"] == pytest.approx(abs(slope) * 0.25e-6 * 1e3, rel=0.02)
    assert set(figures) == {"startup_us", "final_v", "final_drift_mv"}


@pytest.mark.parametrize("ramp", [100e-9, 200e-9])
def test_powerup_figures_called_directly(tmp_path, ramp):
    path = tmp_path / "powerup.dat"
    write_wrdata(path, powerup_run(ramp=ramp))
    values = post_powerup.figures(path)
    expected = expected_powerup_startup() + RAMP_END - 0.999 * ramp
    assert values["startup_us"] == pytest.approx(expected * 1e6, abs=1e-3)


@pytest.mark.parametrize("columns, message", [
    (drop_column(powerup_run(), "v(vdd)"), "lacks column v\\(vdd\\)"),
    (powerup_run(tau=3e-6), "outside the band at the end"),
    (powerup_run(stop=0.5e-6), "before the end of the supply ramp"),
    (with_nan(powerup_run()), "NaN"),
])
def test_powerup_bad_run_fails(tmp_path, columns, message):
    assert_post_fails(tmp_path, "post_powerup.py", columns, message)


def test_powerup_with_a_supply_already_up_fails(tmp_path):
    columns = powerup_run()
    columns["v(vdd)"] = np.full_like(columns["time"], 1.8)
    assert_post_fails(tmp_path, "post_powerup.py", columns, "not below half")


def test_powerup_without_its_file_fails(tmp_path):
    result, _ = run_post("post_powerup.py", tmp_path)
    assert result.returncode != 0 and "cannot read" in result.stderr
