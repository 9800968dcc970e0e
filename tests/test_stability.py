import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stability  # noqa: E402



def frequencies(start=1e2, stop=1e9, points=2001):
    return np.logspace(math.log10(start), math.log10(stop), points)


# LOOP MARGIN

def test_single_pole_loop():
    f = frequencies()
    loop = 100 / (1 + 1j * f / 1e3)
    margin, crossover = stability.phase_margin(f, loop)
    assert crossover == pytest.approx(1e3 * math.sqrt(100**2 - 1), rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100**2 - 1))), abs=0.05)


def test_integrator_with_pole_at_crossover_has_45_degrees():
    f = frequencies()
    loop = math.sqrt(2) * 1e2 / ((1j * f / 1e3) * (1 + 1j * f / 1e5))
    margin, crossover = stability.phase_margin(f, loop)
    assert crossover == pytest.approx(1e5, rel=1e-3)
    assert margin == pytest.approx(45, abs=0.1)


def test_three_poles_give_negative_margin():
    f = frequencies()
    loop = 1000 / (1 + 1j * f / 1e3) ** 3
    margin, crossover = stability.phase_margin(f, loop)
    x = math.sqrt(1000 ** (2 / 3) - 1)
    assert crossover == pytest.approx(1e3 * x, rel=1e-3)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.1)
    assert margin < 0


@pytest.mark.parametrize("first, second", [(-100, -150), (-150, -100)])
def test_lowest_margin_of_two_crossings(first, second):
    f = np.array([1e3, 2e3, 3e3, 4e3, 5e3])
    magnitude = np.array([10, 0.5, 2, 0.5, 0.1])
    phase = np.radians([first, first, second, second, second])
    margin, crossover = stability.phase_margin(f, magnitude * np.exp(1j * phase))
    assert margin == pytest.approx(180 + min(first, second))
    assert 3e3 < crossover < 4e3 if second < first else 1e3 < crossover < 2e3


def test_swapped_loop_sign_fails():
    f = frequencies()
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(f, -100 / (1 + 1j * f / 1e3))


def test_loop_below_one_at_start_fails():
    f = frequencies()
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(f, 0.5 / (1 + 1j * f / 1e3))


def test_loop_above_one_at_end_fails():
    f = frequencies(stop=1e4)
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(f, 1e3 / (1 + 1j * f / 1e3))


def test_nan_in_loop_fails():
    f = frequencies()
    loop = 100 / (1 + 1j * f / 1e3)
    loop[500] = np.nan
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(f, loop)


@pytest.mark.parametrize("values, expected", [
    ({"10u": 60.0, "100u": 50.0}, ("100u", 50.0)),
    ({"10u": 50.0, "100u": 60.0}, ("10u", 50.0)),
])
def test_worst_margin_in_both_orders(values, expected):
    assert stability.worst_margin(values) == expected


# PUMP TWO-PORT

def pump_current(rail, output, a=0.95, rout=2000.0, offset=0.0):
    return offset + (2 * a * rail + output) / rout


def rail_current(rail, output, g0=20e-6, **pump):
    return 2 * pump_current(rail, output, **pump) + g0 * rail


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_two_port_fit_of_four_points(order):
    rail = np.array([1.3, 1.3, 1.4, 1.4])[order]
    output = np.array([-2.5, -2.4, -2.5, -2.4])[order]
    pump = {"a": 0.9, "rout": 3000.0, "offset": 30e-6}
    model = stability.fit_two_port(rail, output, pump_current(rail, output, **pump),
                                   rail_current(rail, output, g0=-40e-6, **pump))
    assert model["a"] == pytest.approx(0.9, rel=1e-9)
    assert model["rout"] == pytest.approx(3000.0, rel=1e-9)
    assert model["g0"] == pytest.approx(-40e-6, rel=1e-6)


def test_two_port_fit_of_three_points():
    rail = np.array([1.2, 1.3, 1.3])
    output = np.array([-2.5, -2.5, -2.4])
    model = stability.fit_two_port(rail, output, pump_current(rail, output), rail_current(rail, output))
    assert model["a"] == pytest.approx(0.95, rel=1e-9)
    assert model["rout"] == pytest.approx(2000.0, rel=1e-9)
    assert model["g0"] == pytest.approx(20e-6, rel=1e-6)


def test_two_port_fit_of_swapped_current_sign_fails():
    rail = np.array([1.3, 1.3, 1.4])
    output = np.array([-2.5, -2.4, -2.5])
    with pytest.raises(stability.StabilityError):
        stability.fit_two_port(rail, output, -pump_current(rail, output), rail_current(rail, output))


def test_two_port_fit_with_a_fixed_output_fails():
    rail = np.array([1.2, 1.3, 1.4])
    output = np.full(3, -2.5)
    with pytest.raises(stability.StabilityError):
        stability.fit_two_port(rail, output, pump_current(rail, output), rail_current(rail, output))


def test_two_port_fit_of_two_points_fails():
    rail, output = np.array([1.2, 1.3]), np.array([-2.5, -2.4])
    with pytest.raises(stability.StabilityError):
        stability.fit_two_port(rail, output, pump_current(rail, output), rail_current(rail, output))


@pytest.mark.parametrize("target, expected", [(15e-6, 0), (45e-6, 1), (80e-6, 2)])
def test_bracket(target, expected):
    assert stability.bracket((1.2, 1.25, 1.3, 1.35), (10e-6, 30e-6, 60e-6, 90e-6), target) == expected


@pytest.mark.parametrize("target", [5e-6, 95e-6])
def test_bracket_outside_staircase_fails(target):
    with pytest.raises(stability.StabilityError):
        stability.bracket((1.2, 1.25, 1.3, 1.35), (10e-6, 30e-6, 60e-6, 90e-6), target)


def test_bracket_of_falling_currents_fails():
    with pytest.raises(stability.StabilityError):
        stability.bracket((1.2, 1.25, 1.3), (60e-6, 30e-6, 10e-6), 20e-6)


def staircase_levels(pump, g0):
    rail = np.repeat(np.array(stability.RAIL_LEVELS) - 0.004, 2)
    output = np.tile([-2.503, -2.41], len(stability.RAIL_LEVELS))
    output_current = pump_current(rail, output, **pump)
    return {"rail_voltage": rail, "output_voltage": output, "output_current": output_current,
            "rail_current": 2 * output_current + g0 * rail}


def test_two_port_at_uses_the_enclosing_levels():
    pump = {"a": 0.95, "rout": 2000.0}
    levels = staircase_levels(pump, 15e-6)
    levels["output_current"][:6] = np.linspace(-50e-6, -45e-6, 6)
    target = 0.5 * (levels["output_current"][6] + levels["output_current"][8])
    model = stability.two_port_at(target, levels)
    assert model["a"] == pytest.approx(0.95, rel=1e-9)
    assert model["rout"] == pytest.approx(2000.0, rel=1e-9)
    assert model["g0"] == pytest.approx(15e-6, rel=1e-6)
    assert model["output_current0"] == target
    assert pump_current(model["rail0"], stability.OUTPUT_LEVEL, **pump) == pytest.approx(target, rel=1e-9)
    expected_rail = rail_current(model["rail0"], stability.OUTPUT_LEVEL, g0=15e-6, **pump)
    assert model["rail_current0"] == pytest.approx(expected_rail, rel=1e-9)
    assert model["rail_by_output"] == pytest.approx(2 / 2000.0, rel=1e-6)
    assert model["levels"] == 2


def test_two_port_at_widens_once_where_the_pair_does_not_rise():
    pump = {"a": 0.95, "rout": 2000.0}
    levels = staircase_levels(pump, 15e-6)
    target = 0.5 * (levels["output_current"][6] + levels["output_current"][8])
    levels["output_current"][7] = levels["output_current"][6] - 1e-6
    model = stability.two_port_at(target, levels)
    assert model["levels"] == 4


def test_two_port_at_fails_where_the_wider_fit_is_still_unphysical():
    pump = {"a": 0.95, "rout": 2000.0}
    levels = staircase_levels(pump, 15e-6)
    target = 0.5 * (levels["output_current"][6] + levels["output_current"][8])
    levels["output_current"][1::2] = levels["output_current"][0::2] - 1e-6
    with pytest.raises(stability.StabilityError):
        stability.two_port_at(target, levels)


@pytest.mark.parametrize("rail_current, fails", [(-70e-6, True), (0.0, True), (150e-6, False)])
def test_pass_current_must_be_sourced(rail_current, fails):
    model = {"rail_current0": rail_current, "rail0": 1.18}
    if fails:
        with pytest.raises(stability.StabilityError):
            stability.check_pass_current("10u", model)
    else:
        stability.check_pass_current("100u", model)


def test_level_windows_hold_whole_periods():
    windows = stability.level_windows()
    assert len(windows) == 2 * len(stability.RAIL_LEVELS)
    stops = [stop for _, stop in windows]
    assert stops[0] == pytest.approx(stability.FIRST_LEVEL)
    assert np.diff(stops) == pytest.approx(stability.HALF_LEVEL)
    for start, stop in windows:
        periods = (stop - start) / stability.CLOCK_PERIOD
        assert periods == pytest.approx(stability.AVERAGED_PERIODS)


def test_staircases_hold_still_in_every_window():
    rail, output = stability.staircases()
    windows = stability.level_windows()
    for points in (rail, output):
        values = [float(v) for v in points.split()]
        for time in values[0::2]:
            assert not any(start + 1e-12 < time < stop - 1e-12 for start, stop in windows)
    assert len(rail.split()) == 2 + 4 * (len(stability.RAIL_LEVELS) - 1)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF"):
        monkeypatch.delenv(name, raising=False)
    assert stability.main() == 1
    assert "not set" in capsys.readouterr().err


# OPERATING POINT BRACKET

def test_bracket_ignores_disorder_below_the_operating_point():
    # the first levels run while the pump charges from rest
    currents = (-56e-6, -97e-6, -45e-6, 21e-6, 99e-6, 183e-6, 271e-6)
    levels = tuple(1.0 + 0.1 * k for k in range(7))
    assert stability.bracket(levels, currents, 100e-6) == 4
    assert stability.bracket(levels, currents, 10e-6) == 2


def test_bracket_with_a_dip_above_the_operating_point_fails():
    currents = (10e-6, 30e-6, 60e-6, 50e-6, 90e-6)
    with pytest.raises(stability.StabilityError, match="does not rise"):
        stability.bracket(tuple(range(5)), currents, 20e-6)


# RAIL CAPACITANCE

def test_rail_deck_holds_the_commands_at_rest():
    deck = stability.rail_deck("header.spice", "netlist.spice", 1.8)
    for line in ("vs1 xcore.s1 0 1.8", "vs2 xcore.s2 0 1.8", "vp1 xcore.p1 0 0", "vp2 xcore.p2 0 0"):
        assert line in deck
    assert "ac 1\n" in deck
    assert "ac 1" not in stability.pump_deck("header.spice", "netlist.spice", 1.8)
