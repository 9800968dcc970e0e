import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402
from spice_run import SpiceError, environment, read_columns, read_echoed, run_ngspice  # noqa: E402

CLOCK_PERIOD = 50e-9
LOADS = (("10u", 10e-6), ("100u", 100e-6))
OUTPUT_LEVEL = -2.5
LOAD_CAPACITANCE = 200e-12

# Rail staircase of the pump run, with the output stepped inside every level.
# The first level is longer because the pump nodes start from rest, and every
# window ends on a whole clock period. Near the balance point the delivered
# charge wanders by tens of microamperes from cycle to cycle, so levels are
# 0.1 V apart and averaged over eight periods.
RAIL_LEVELS = tuple(round(1.0 + 0.1 * k, 3) for k in range(7))
OUTPUT_STEP = 0.1
FIRST_LEVEL = 0.8e-6
HALF_LEVEL = 0.55e-6
AVERAGED_PERIODS = 8
EDGE = 10e-9
RAIL_RESISTANCE = 20.0
OUTPUT_RESISTANCE = 100.0

# Sanity bounds that catch a swapped sign or a wrong column, not design limits
BOUNDS = {"a": (0.3, 1.5), "rout": (100.0, 100e3), "g0": (-2e-3, 2e-3)}


class StabilityError(SpiceError):
    pass


# TWO-PORT ARITHMETIC

def fit_plane(rail, output, value):
    """Value at the first point and slopes against VRAIL and VNEG of a plane.

    Three points fix the plane, more are fitted by least squares.
    """
    rail = np.asarray(rail, dtype=float)
    output = np.asarray(output, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (rail.size == output.size == value.size) or rail.size < 3:
        raise StabilityError("a plane needs three or more matching points")
    if not (np.all(np.isfinite(rail)) and np.all(np.isfinite(output)) and np.all(np.isfinite(value))):
        raise StabilityError("a two-port point is not finite")
    matrix = np.column_stack((np.ones(rail.size), rail - rail[0], output - output[0]))
    if np.linalg.matrix_rank(matrix, tol=1e-6) < 3:
        raise StabilityError("the points do not span both ports")
    solution = np.linalg.lstsq(matrix, value, rcond=None)[0]
    return tuple(float(v) for v in solution)


def fit_two_port(rail, output, output_current, rail_current):
    """Local a, Rout and g0 of i_out = (2 a VRAIL + VNEG) / Rout and rail current 2 i_out + g0 VRAIL."""
    _, by_rail, by_output = fit_plane(rail, output, output_current)
    if by_output <= 0:
        raise StabilityError(f"output conductance {by_output:.4g} S is not positive")
    rail_by_rail = fit_plane(rail, output, rail_current)[1]
    return {"a": by_rail / (2 * by_output), "rout": 1 / by_output, "g0": rail_by_rail - 2 * by_rail}


def bracket(levels, currents, target):
    """Index k of the adjacent levels whose currents enclose target.

    The lowest levels come first in the run, while the pump nodes still charge
    from rest, so only the staircase from the bracket up must rise."""
    currents = np.asarray(currents, dtype=float)
    if currents.size != len(levels) or currents.size < 2:
        raise StabilityError("one current per rail level is needed")
    if not np.all(np.isfinite(currents)):
        raise StabilityError("a level current is not finite")
    for k in range(currents.size - 2, -1, -1):
        if np.any(np.diff(currents[k:]) <= 0):
            break
        if currents[k] <= target <= currents[k + 1]:
            return k
    if np.all(np.diff(currents) > 0):
        raise StabilityError(
            f"{target * 1e6:.4g} uA lies outside the staircase, "
            f"{currents[0] * 1e6:.4g} to {currents[-1] * 1e6:.4g} uA")
    raise StabilityError("output current does not rise with the rail around the operating point")


def check_bounds(name, value):
    low, high = BOUNDS[name]
    if not (math.isfinite(value) and low <= value <= high):
        raise StabilityError(f"{name} = {value:.4g} lies outside {low:g} to {high:g}")
    return value


# LOOP ARITHMETIC

def unity_crossings(frequency, loop):
    """Frequencies where |T| falls through 1, log-interpolated, with the phase there."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.size != loop.size or frequency.size < 2:
        raise StabilityError("loop gain needs matching frequency and gain vectors")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise StabilityError("loop gain holds NaN or infinite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise StabilityError("frequencies must be positive and rising")
    if np.any(loop == 0):
        raise StabilityError("loop gain is exactly zero")
    magnitude = np.log(np.abs(loop))
    phase = np.unwrap(np.angle(loop))
    if magnitude[0] <= 0:
        raise StabilityError(f"loop gain is {np.exp(magnitude[0]):.3g} at {frequency[0]:g} Hz, below 1")
    if phase[0] > 0:
        raise StabilityError(f"loop phase is {math.degrees(phase[0]):.1f} deg at {frequency[0]:g} Hz, "
                             "so the loop is not negative feedback there or the sign is swapped")
    if magnitude[-1] >= 0:
        raise StabilityError(f"loop gain is still {np.exp(magnitude[-1]):.3g} at {frequency[-1]:g} Hz")
    crossings = []
    for k in np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]:
        fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        log_f = math.log(frequency[k]) + fraction * math.log(frequency[k + 1] / frequency[k])
        angle = phase[k] + fraction * (phase[k + 1] - phase[k])
        crossings.append((math.exp(log_f), math.degrees(angle)))
    return crossings


def phase_margin(frequency, loop):
    """Lowest margin over the unity crossings, with its crossover frequency.

    The phase is unwrapped from the first point, which must be the low-frequency
    end where a negative-feedback loop sits near 0 degrees.
    """
    crossings = unity_crossings(frequency, loop)
    margins = [(180.0 + angle, f) for f, angle in crossings]
    margin, crossover = min(margins)
    return margin, crossover


def worst_margin(results):
    """The load whose phase margin is lowest, as (name, margin)."""
    if not results:
        raise StabilityError("no loop result to compare")
    name = min(results, key=lambda key: results[key])
    return name, results[name]


# PUMP TWO-PORT

def level_windows():
    """(start, stop) of the averaging windows, two for each rail level.

    In the first window of a level the output source sits at OUTPUT_LEVEL, in
    the second OUTPUT_STEP above it.
    """
    windows = []
    stop = 0.0
    for k in range(len(RAIL_LEVELS)):
        for half in range(2):
            stop += FIRST_LEVEL if k == 0 and half == 0 else HALF_LEVEL
            windows.append((stop - AVERAGED_PERIODS * CLOCK_PERIOD, stop))
    return windows


def staircases():
    """PWL points of the rail and output sources."""
    windows = level_windows()
    rail = [f"0 {RAIL_LEVELS[0]}"]
    output = [f"0 {OUTPUT_LEVEL}"]
    for k in range(len(RAIL_LEVELS)):
        middle = windows[2 * k][1]
        output.append(f"{middle:.6g} {OUTPUT_LEVEL} {middle + EDGE:.6g} {OUTPUT_LEVEL + OUTPUT_STEP}")
        if k + 1 < len(RAIL_LEVELS):
            end = windows[2 * k + 1][1]
            rail.append(f"{end:.6g} {RAIL_LEVELS[k]} {end + EDGE:.6g} {RAIL_LEVELS[k + 1]}")
            output.append(f"{end:.6g} {OUTPUT_LEVEL + OUTPUT_STEP} {end + EDGE:.6g} {OUTPUT_LEVEL}")
    return " ".join(rail), " ".join(output)


def rail_deck(header, netlist, vdd):
    """The rail's own capacitance, with the core's commands held at rest by sources.

    At an operating point the clock generator's latches may settle with a plate
    high and its switches on, and C1 or C2 then reads as a rail capacitor. In
    operation a flying capacitor takes its charge once a period, which the
    two-port's conductances already hold, so both plates are held low and
    every switch off.
    """
    return f"""ragnegrail pump rail capacitance at rest

.include {header}
.include {netlist}

vvdd vdd 0 {vdd}
vclk clk 0 0
vrun run 0 0
vrail_source rail_source 0 dc {RAIL_LEVELS[0]} ac 1
rrail rail_source vrail {RAIL_RESISTANCE:g}
vneg_source vneg 0 {OUTPUT_LEVEL}
xcore vdd 0 clk run vrail vneg ragnegrail_core

* COMMANDS AT REST
vs1 xcore.s1 0 {vdd}
vs2 xcore.s2 0 {vdd}
vp1 xcore.p1 0 0
vp2 xcore.p2 0 0

* The pump nodes float with every switch off, so they are biased where they sit in regulation.
rnode1 xcore.n1 node1_bias 1g
vnode1 node1_bias 0 {OUTPUT_LEVEL / 2}
rnode2 xcore.n2 node2_bias 1g
vnode2 node2_bias 0 {OUTPUT_LEVEL}

.control
set num_threads=1
op
let plate_high = max(v(xcore.plate1), v(xcore.plate2))
echo "plate_high = $&plate_high"
ac lin 1 1meg 1meg
let rail_capacitance = imag(-i(vrail_source) / v(vrail)) / (2 * pi * 1e6)
echo "rail_capacitance = $&rail_capacitance"
.endc

.end
"""


def pump_deck(header, netlist, vdd):
    stop = level_windows()[-1][1]
    rail, output = staircases()
    return f"""ragnegrail pump two-port, rail and output staircases

.include {header}
.include {netlist}

* SUPPLY AND CLOCK
vvdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_source clk 500
* run is low at the operating point, so the idle rail admittance comes first.
vrun run_source 0 pwl(0 0 4n 0 5n {vdd})
rrun run_source run 500

* PORTS
* Both ports are fed through resistors. An ideal source straight on a pump
* node makes gear chatter by hundreds of microamperes, which corrupts the
* cycle averages. The fits use the port voltages, not the source settings.
vrail_source rail_source 0 pwl({rail})
rrail rail_source vrail {RAIL_RESISTANCE:g}
vneg_source neg_source 0 pwl({output})
rneg neg_source vneg {OUTPUT_RESISTANCE:g}
cload vneg 0 {LOAD_CAPACITANCE:.6g}

* DEVICE UNDER TEST
xcore vdd 0 clk run vrail vneg ragnegrail_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrail) v(vneg) i(vrail_source) i(vneg_source)
tran 0.1n {stop:.6g}
let rail_current = -i(vrail_source)
let output_current = -i(vneg_source)
let rail_voltage = v(vrail)
let output_voltage = v(vneg)
wrdata pump.dat rail_voltage output_voltage rail_current output_current
.endc

.end
"""


PUMP_COLUMNS = ("rail_voltage", "output_voltage", "rail_current", "output_current")


def pump_levels(path):
    """Cycle averages of the port voltages and currents in every window."""
    columns = measure.read_wrdata(path, ["time", *PUMP_COLUMNS])
    time = columns["time"]
    levels = {name: [] for name in PUMP_COLUMNS}
    for start, stop in level_windows():
        for name in PUMP_COLUMNS:
            levels[name].append(measure.cycle_average(time, columns[name], start, stop))
    return {name: np.array(values) for name, values in levels.items()}


def two_port_at(target, levels):
    """Local two-port and operating point where the pump delivers target at OUTPUT_LEVEL.

    The two rail levels whose output currents at the set output level enclose
    target give the two-port through their four windows. Where the pump's
    charge wanders too much for that pair to show a rising current, one more
    level on each side is taken, once.
    """
    at_set_level = slice(0, None, 2)
    count = len(levels["rail_voltage"]) // 2
    k = bracket(levels["rail_voltage"][at_set_level], levels["output_current"][at_set_level], target)
    for first, last in ((k, k + 1), (max(k - 1, 0), min(k + 2, count - 1))):
        pick = slice(2 * first, 2 * last + 2)
        rail = levels["rail_voltage"][pick]
        output = levels["output_voltage"][pick]
        try:
            model = fit_two_port(rail, output, levels["output_current"][pick], levels["rail_current"][pick])
            for name in ("a", "rout", "g0"):
                check_bounds(name, model[name])
            break
        except StabilityError as error:
            if last - first > 1:
                raise
            print(f"stability: levels {first} and {last} give no two-port ({error}), widening",
                  file=sys.stderr)
    model["levels"] = last - first + 1

    current, by_rail, by_output = fit_plane(rail, output, levels["output_current"][pick])
    offset = OUTPUT_LEVEL - output[0]
    model["rail0"] = float(rail[0] + (target - current - by_output * offset) / by_rail)
    rail_current, rail_by_rail, rail_by_output = fit_plane(rail, output, levels["rail_current"][pick])
    model["rail_current0"] = float(rail_current + rail_by_rail * (model["rail0"] - rail[0])
                                   + rail_by_output * offset)
    model["rail_by_output"] = rail_by_output
    model["output_current0"] = target
    return model


# LOOP GAIN

def loop_deck(header, netlist, vdd, vref, load, model, rail_capacitance):
    return f"""ragnegrail loop gain with the averaged pump, broken at the amplifier input

.include {header}
.include {netlist}

.param a={model['a']:.6g} rout={model['rout']:.6g} g0={model['g0']:.6g}
.param rail0={model['rail0']:.6g} output0={OUTPUT_LEVEL}
.param output_current0={model['output_current0']:.6g} rail_current0={model['rail_current0']:.6g}
.param rail_by_output={model['rail_by_output']:.6g}

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 500
ven en 0 {vdd}

* AMPLIFIER, PASS DEVICE AND DIVIDER
xamp vdd 0 vref en tap_amp gate vrail 0 ragnegrail_amp
xpass vdd 0 en gate pass_drain ragnegrail_pass
vpass pass_drain vrail 0
xdivider vdd 0 vref en tap trip vneg ragnegrail_divider

* LOOP BREAK
* The inductor closes the loop for the operating point and opens it for .ac,
* and the capacitor carries the injected signal onto the amplifier input.
lbreak tap tap_amp 1e6
cbreak tap_amp inject 1
vinject inject 0 dc 0 ac 1

* AVERAGED PUMP
* Linearised about the fitted operating point, because the pump's currents
* are far from proportional to the port voltages at light load. The rail
* takes its own fitted slope against VNEG, which is not 2 / Rout.
bout vneg 0 i = output_current0 + (2 * a * (v(vrail) - rail0) + v(vneg) - output0) / rout
brail vrail 0 i = rail_current0 + (4 * a / rout + g0) * (v(vrail) - rail0)
+ + rail_by_output * (v(vneg) - output0)
crail vrail 0 {rail_capacitance:.6g}

* LOAD
cload vneg 0 {LOAD_CAPACITANCE:.6g}
iload 0 vneg dc {load:.6g}

.nodeset v(vneg)={OUTPUT_LEVEL} v(tap)=0 v(tap_amp)=0 v(vrail)={model['rail0']:.4f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vneg_op = v(vneg)
let vrail_op = v(vrail)
let gate_op = v(gate)
let pass_current_op = i(vpass)
echo "vneg_op = $&vneg_op"
echo "vrail_op = $&vrail_op"
echo "gate_op = $&gate_op"
echo "pass_current_op = $&pass_current_op"
ac dec 50 1k 100meg
let loop = -v(tap) / v(tap_amp)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.dat loop_re loop_im
.endc

.end
"""


def check_pass_current(name, model):
    """The pass device can only source current into the rail."""
    if model["rail_current0"] <= 0:
        raise StabilityError(
            f"at {name} the pump returns {-model['rail_current0'] * 1e6:.3g} uA into the rail at "
            f"VRAIL = {model['rail0']:.3f} V, so the pass device is cut off and the loop is open")


def load_total(load, vref):
    """Load plus the nominal divider current, the pump's output at regulation."""
    return load + (vref - OUTPUT_LEVEL) / 1.23e6


def loop_result(folder, log):
    operating = read_echoed(log, ["vneg_op", "vrail_op", "gate_op", "pass_current_op"])
    if abs(operating["vneg_op"] - OUTPUT_LEVEL) > 0.1:
        raise StabilityError(f"the loop's operating point sits at VNEG = {operating['vneg_op']:.4g} V")
    columns = read_columns(folder / "loop.dat", ["frequency", "loop_re", "loop_im"])
    loop = columns["loop_re"] + 1j * columns["loop_im"]
    margin, crossover = phase_margin(columns["frequency"], loop)
    return margin, crossover, operating


# MAIN

def loop_at(env, name, load, levels):
    model = two_port_at(load_total(load, env["vref"]), levels)
    check_pass_current(name, model)
    folder = env["folder"] / f"loop_{name}"
    folder.mkdir(exist_ok=True)
    deck = loop_deck(env["header"], env["netlist"], env["vdd"], env["vref"], load, model,
                     env["rail_capacitance"])
    margin, crossover, operating = loop_result(folder, run_ngspice(deck, folder, "loop"))
    return {
        f"pm_{name}_deg": margin,
        f"crossover_{name}_khz": crossover / 1e3,
        f"a_{name}": model["a"],
        f"rout_{name}_kohm": model["rout"] / 1e3,
        f"g0_{name}_us": model["g0"] * 1e6,
        f"rail_by_output_{name}_us": model["rail_by_output"] * 1e6,
        f"fit_levels_{name}": model["levels"],
        f"vrail_{name}_v": operating["vrail_op"],
        f"pass_current_{name}_ua": operating["pass_current_op"] * 1e6,
    }


def main():
    try:
        env = environment()
        log = run_ngspice(rail_deck(env["header"], env["netlist"], env["vdd"]), env["folder"], "rail")
        rest = read_echoed(log, ["plate_high", "rail_capacitance"])
        if rest["plate_high"] > 0.1:
            raise StabilityError(f"a plate sits at {rest['plate_high']:.3g} V with its command held low")
        env["rail_capacitance"] = rest["rail_capacitance"]
        if not 1e-12 < env["rail_capacitance"] < 1e-9:
            raise StabilityError(f"rail capacitance {env['rail_capacitance']:.4g} F is implausible")
        run_ngspice(pump_deck(env["header"], env["netlist"], env["vdd"]), env["folder"], "pump")
        levels = pump_levels(env["folder"] / "pump.dat")
    except (SpiceError, measure.MeasurementError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for k in range(len(levels["rail_voltage"])):
        print(f"stability: VRAIL {levels['rail_voltage'][k]:.4f} V {levels['rail_current'][k] * 1e6:.2f} uA, "
              f"VNEG {levels['output_voltage'][k]:.4f} V {levels['output_current'][k] * 1e6:.2f} uA",
              file=sys.stderr)

    # Every load is tried, so that one open loop does not hide the other's figures.
    figures = {"rail_capacitance_pf": env["rail_capacitance"] * 1e12}
    failed = False
    for name, load in LOADS:
        try:
            figures.update(loop_at(env, name, load, levels))
        except (SpiceError, measure.MeasurementError) as error:
            print(f"stability: {error}", file=sys.stderr)
            failed = True
    if not failed:
        figures["pm_worst_deg"] = worst_margin({name: figures[f"pm_{name}_deg"] for name, _ in LOADS})[1]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
