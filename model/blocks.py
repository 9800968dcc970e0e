import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
from spice_run import SpiceError, read_columns, read_echoed  # noqa: E402
import netlist as core_netlist  # noqa: E402
import ragnegrail_model as model  # noqa: E402

CLOCK_PERIOD = measure.CLOCK_PERIOD
OUTPUT_LEVEL = -2.5          # the specification's output, where the switches are biased
PROBE_DROP = 0.02            # across a switch while its resistance is taken
AMPLIFIER_RAIL = 1.3         # the rail sink is off at every pass current the loop uses
AMPLIFIER_STEP = 0.05
AMPLIFIER_MARGIN = 0.1       # beyond the gates of the first pass
CORE_FREQUENCY = 1e6         # for the core's capacitances, far below the pump's own corners
NOISE_CHECK_FREQUENCY = 1e4  # below the divider's Cff corner
NOISE_BAND = (1e2, 1e7)      # up to half the clock, where the averaged pump still holds
NOISE_LOOP_TOLERANCE = 0.03

# Bench stimulus, as in the regulation bench
REFERENCE_RESISTANCE = 500.0
LOAD_CAPACITANCE = 200e-12
CLOCK_SOURCE = "pulse(0 {vdd} 10n 1n 1n 24n 50n)"

# Core transient: settled from the fourth period on, averaged over the two after it
TRANSIENT_STOP = 0.31e-6
TRANSIENT_WINDOW = (0.21e-6, 0.31e-6)
TRANSIENT_STEP = "0.4n"

# Sanity bounds that catch a swapped sign or a wrong column, not design limits
BOUNDS = {
    "swing_ratio": (0.8, 1.05),
    "flying_pf": (20.0, 200.0),
    "switch_ohm": (5.0, 5e3),
    "driver_ohm": (2.0, 5e3),
    "amplifier_gain": (10.0, 1e7),
    "amplifier_offset_mv": (-50.0, 50.0),
    "divider_ratio": (1.0, 4.0),
    "duty": (0.3, 0.5),
}


class BlockError(SpiceError):
    pass


def check_bound(name, value):
    low, high = BOUNDS[name]
    if not (math.isfinite(value) and low <= value <= high):
        raise BlockError(f"{name} = {value:.5g} lies outside {low:g} to {high:g}")
    return value


# DEVICE COPIES

def device_line(name, nodes, parameters):
    return f"x{name} {' '.join(nodes)} " + " ".join(f"{k}={v}" for k, v in parameters.items())


def copies(group, role, mapping, model_name):
    """The netlist's own devices of one group, with their nets renamed for a block run."""
    lines = []
    for number, (_, nodes, parameters) in enumerate(group):
        try:
            renamed = [mapping[node.lower()] for node in nodes]
        except KeyError as error:
            raise BlockError(f"{role}: terminal on net {error} has no bias") from None
        lines.append(device_line(f"{role}_{number}", renamed + [model_name], parameters))
    return lines


def switch_lines(found, vdd):
    """Transfer switches at their gate drive in regulation.

    MT_k conducts from its output side into its input side, which sits at
    (k - 1) / 2 of the output: ground, the middle node, VNEG. The gate is at VDD.
    """
    lines = [f"vswitch_gate switch_gate 0 {vdd}"]
    for k, role in enumerate(("mt1", "mt2", "mt3")):
        low = OUTPUT_LEVEL * k / 2
        inside, outside = core_netlist.SWITCH_NETS[role]
        lines += [f"v{role}_in {role}_in 0 {low:.6g}", f"v{role}_out {role}_out 0 {low + PROBE_DROP:.6g}"]
        gate = [node for node in {n for _, nodes, _ in found[role] for n in nodes}
                if node.lower() not in (inside.lower(), outside.lower())]
        mapping = {inside.lower(): f"{role}_in", outside.lower(): f"{role}_out"}
        mapping.update({node.lower(): "switch_gate" for node in gate})
        lines += copies(found[role], role, mapping, core_netlist.SWITCH_MODEL)
    return lines


def driver_lines(found):
    """Last stage of each plate driver on the rail, its input at the opposite rail."""
    lines = ["vdriver_rail driver_rail 0 1.3"]
    for plate in core_netlist.PLATES:
        up, down = f"{plate}_up", f"{plate}_down"
        lines += [f"v{up} driver_rail {up}_out {PROBE_DROP}", f"v{down} {down}_out 0 {PROBE_DROP}"]
        gate_up = {n.lower() for _, nodes, _ in found[up] for n in nodes} - {plate, "vrail"}
        gate_down = {n.lower() for _, nodes, _ in found[down] for n in nodes} - {plate, "vss"}
        mapping_up = {plate: f"{up}_out", "vrail": "driver_rail", **{node: "0" for node in gate_up}}
        mapping_down = {plate: f"{down}_out", "vss": "0", **{node: "driver_rail" for node in gate_down}}
        lines += copies(found[up], up, mapping_up, core_netlist.DRIVER_MODELS["up"])
        lines += copies(found[down], down, mapping_down, core_netlist.DRIVER_MODELS["down"])
    return lines




def grid(start, stop, step):
    """Sweep limits that end on a whole step at or below stop."""
    count = int(math.floor((stop - start) / step + 1e-6))
    return f"{start:.6g} {start + count * step:.6g} {step:g}"


def includes(env):
    return f".include {env['header']}\n.include {env['netlist']}"


CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames"""


# DIVIDER

def divider_deck(env):
    vref = env["vref"]
    return f"""ragnegrail model, divider by .dc and .noise

{includes(env)}

vvdd vdd 0 {env['vdd']}
vreference reference 0 {vref}
voutput output 0 dc {OUTPUT_LEVEL} ac 1
xdivider vdd 0 reference vdd tap trip output ragnegrail_divider

* The poly divider has a false operating point with its taps at hundreds of volts.
.nodeset v(tap)=0 v(trip)=0 v(xdivider.top)={vref}

{CONTROL}
op
let vdd_current = -i(vvdd)
echo "divider_vdd_current = $&vdd_current"

* VREF moves by a few millivolts through the bench's source resistance.
dc voutput {OUTPUT_LEVEL - 0.1:.6g} {OUTPUT_LEVEL + 0.1:.6g} 0.1 vreference {vref - 0.01:.6g} {vref + 0.01:.6g} 0.01
wrdata divider.dat v(output) v(reference) v(tap) v(trip) i(vreference)

* poly resistor noise at TAP
noise v(tap) voutput lin 1 {NOISE_CHECK_FREQUENCY:g} {NOISE_CHECK_FREQUENCY:g}
setplot noise1
let tap_noise = mean(onoise_spectrum)
echo "tap_noise = $&tap_noise"
.endc

.end
"""


def plane(x, y, z):
    """z at the first point and its slopes against x and y, by least squares."""
    matrix = np.column_stack((np.ones(len(x)), x - x[0], y - y[0]))
    if np.linalg.matrix_rank(matrix) < 3:
        raise BlockError("a divider sweep does not span both inputs")
    return np.linalg.lstsq(matrix, z, rcond=None)[0]


def read_divider(folder, log, temp):
    columns = read_columns(folder / "divider.dat", ["v(output)", "v(reference)", "v(tap)", "v(trip)", "i(vreference)"])
    output, reference = columns["v(output)"], columns["v(reference)"]
    if len(output) != 9:
        raise BlockError(f"the divider sweep has {len(output)} points, expected 9")
    tap0, tap_by_output, tap_by_reference = plane(output, reference, columns["v(tap)"])
    trip0, trip_by_output, trip_by_reference = plane(output, reference, columns["v(trip)"])
    current0, current_by_output, current_by_reference = plane(output, reference, -columns["i(vreference)"])
    echoed = read_echoed(log, ["divider_vdd_current", "tap_noise"])
    divider = model.Divider(
        output0=float(output[0]), reference0=float(reference[0]),
        tap0=tap0, tap_by_output=tap_by_output, tap_by_reference=tap_by_reference,
        trip0=trip0, trip_by_output=trip_by_output, trip_by_reference=trip_by_reference,
        current0=current0, current_by_output=current_by_output, current_by_reference=current_by_reference,
        supply=echoed["divider_vdd_current"])
    check_bound("divider_ratio", model.divider_ratio(divider))

    # TAP's noise against the thermal noise of the two strings in parallel
    expected = math.sqrt(4 * model.BOLTZMANN * (temp + 273.15) * model.divider_source_resistance(divider))
    ratio = echoed["tap_noise"] / expected
    return divider, ratio


def poly_noise_missing(ratio):
    """Whether the kit's poly resistors leave out their thermal noise, from TAP's noise ratio.

    The body of the kit's poly resistor is a behavioural element, which ngspice
    makes noiseless. Anything between silent and fully noisy is not understood.
    """
    if ratio < 0.5:
        return True
    if 0.8 <= ratio <= 1.25:
        return False
    raise BlockError(f"TAP shows {ratio:.3g} times the thermal noise of the divider, neither silent nor whole")


# AMPLIFIER

RESISTOR_PROBE = 0.1


def resistor_lines(resistors):
    """Copies of a block's poly resistors, each with a small voltage across it."""
    lines = []
    for name, _, model_name, parameters in resistors:
        lines.append(f"vprobe_{name} probe_{name} 0 {RESISTOR_PROBE}")
        lines.append(device_line(f"copy_{name}", [f"probe_{name}", "0", "0", model_name],
                                 parameters))
    return lines


def amplifier_deck(env, resistors, low, high):
    """The servo walks the gate from low to high; the kit's poly models make every point a gmin search."""
    vdd = env["vdd"]
    low, high = max(low, 0.05), min(high, vdd - 0.05)
    copied = "\n".join(resistor_lines(resistors))
    printed = "\n".join(f'let current_{name} = -i(vprobe_{name})\necho "current_{name} = $&current_{name}"'
                        for name, _, _, _ in resistors)
    return f"""ragnegrail model, error amplifier by .dc

{includes(env)}

vvdd vdd 0 {vdd}
vamplifier_vdd vdd amplifier_vdd 0
vreference reference 0 {env['vref']}
vrail rail 0 {AMPLIFIER_RAIL}

* SERVO
* TAP is set so that the amplifier holds its output at the setting. TAP is
* bounded, because the Miller resistor's false operating point otherwise
* takes the servo with it to a gate far above VDD.
vsetting setting 0 {low:.6g}
bservo tap 0 v = 0.1 * tanh((v(gate) - v(setting)) / 0.1)
.nodeset v(tap)=0 v(gate)={low:.6g}

xamplifier amplifier_vdd 0 reference vdd tap gate rail 0 ragnegrail_amp

* POLY RESISTORS
* Copies of the amplifier's own, for the noise that the kit's model leaves out
{copied}

{CONTROL}
op
{printed}
dc vsetting {grid(low, high, AMPLIFIER_STEP)}
wrdata amplifier.dat v(gate) v(tap) v(setting) i(vamplifier_vdd) i(vreference)
.endc

.end
"""


def read_resistors(log, resistors):
    currents = read_echoed(log, [f"current_{name}" for name, _, _, _ in resistors])
    values = {}
    for name, nodes, _, _ in resistors:
        resistance = RESISTOR_PROBE / currents[f"current_{name}"]
        if not 1e3 < resistance < 1e8:
            raise BlockError(f"{name} reads {resistance:.4g} ohm")
        values[name] = (nodes[0], nodes[1], resistance)
    return values


def read_amplifier(folder):
    columns = read_columns(folder / "amplifier.dat", ["v(gate)", "v(tap)", "v(setting)",
                                                      "i(vamplifier_vdd)", "i(vreference)"])
    gate, tap = columns["v(gate)"], columns["v(tap)"]

    # The servo holds where the gate follows the setting step for step, away from the clamps.
    steps = np.diff(gate) / np.diff(columns["v(setting)"])
    following = np.abs(steps - 1) < 0.01
    held = np.concatenate(([following[0]], following[:-1] & following[1:], [following[-1]]))
    reached = np.concatenate(([following[0]], following[:-1] | following[1:], [following[-1]]))
    if np.count_nonzero(held) < 3:
        raise BlockError("the amplifier holds fewer than three gate settings")
    slope, offset = np.polyfit(gate[held] - gate[held].mean(), tap[held], 1)
    if slope >= 0:
        raise BlockError("the amplifier's gate rises with TAP, the loop sign is swapped")
    amplifier = model.Amplifier(
        offset=float(offset), gate0=float(gate[held].mean()), gain=float(-1 / slope),
        gate_low=float(gate[reached].min()), gate_high=float(gate[reached].max()),
        supply_gate=gate[reached], supply=columns["i(vamplifier_vdd)"][reached],
        reference_current=float(-np.mean(columns["i(vreference)"][held])))
    check_bound("amplifier_gain", amplifier.gain)
    check_bound("amplifier_offset_mv", amplifier.offset * 1e3)
    return amplifier


# PASS DEVICE, SWITCHES AND DRIVERS

def devices_deck(env, found):
    vdd = env["vdd"]
    lines = "\n".join(switch_lines(found, vdd) + driver_lines(found))
    return f"""ragnegrail model, pass device, transfer switches and plate drivers by .dc

{includes(env)}

* PASS DEVICE
vvdd vdd 0 {vdd}
vpass_vdd vdd pass_vdd 0
vpass_gate pass_gate 0 0.9
vpass_rail pass_rail 0 1.3
xpass pass_vdd 0 vdd pass_gate pass_rail ragnegrail_pass

* TRANSFER SWITCHES AND PLATE DRIVERS
* Copies of the core's own devices, biased where they conduct in regulation
{lines}

{CONTROL}
dc vpass_gate {grid(0.2, vdd, 0.02)} vpass_rail {grid(0.9, vdd - 0.02, 0.1)}
wrdata pass.dat v(pass_gate) v(pass_rail) i(vpass_vdd)
dc vdriver_rail {grid(1.0, vdd, 0.05)}
wrdata driver.dat v(driver_rail) i(vplate1_up) i(vplate1_down) i(vplate2_up) i(vplate2_down)
dc vswitch_gate {grid(vdd - 0.2, vdd + 0.2, 0.05)}
wrdata switch.dat v(switch_gate) i(vmt1_out) i(vmt2_out) i(vmt3_out)
.endc

.end
"""


def read_pass(folder):
    columns = read_columns(folder / "pass.dat", ["v(pass_gate)", "v(pass_rail)", "i(vpass_vdd)"])
    rails = np.unique(np.round(columns["v(pass_rail)"], 6))
    gates = np.unique(np.round(columns["v(pass_gate)"], 6))
    if rails.size * gates.size != columns["v(pass_rail)"].size or rails.size < 2 or gates.size < 2:
        raise BlockError("the pass device sweep is not a full grid")
    current = np.empty((rails.size, gates.size))
    for rail, gate, value in zip(columns["v(pass_rail)"], columns["v(pass_gate)"], columns["i(vpass_vdd)"]):
        current[np.searchsorted(rails, round(rail, 6)), np.searchsorted(gates, round(gate, 6))] = value
    if np.any(current.max(axis=1) <= 0):
        raise BlockError("the pass device carries no current into the rail")
    return model.PassDevice(gate=gates, rail=rails, current=current)


def read_switches(folder):
    drivers = read_columns(folder / "driver.dat", ["v(driver_rail)", "i(vplate1_up)", "i(vplate1_down)",
                                                   "i(vplate2_up)", "i(vplate2_down)"])
    switches = read_columns(folder / "switch.dat", ["v(switch_gate)", "i(vmt1_out)", "i(vmt2_out)", "i(vmt3_out)"])
    resistance = {}
    for name in ("plate1_up", "plate1_down", "plate2_up", "plate2_down"):
        resistance[name] = PROBE_DROP / -drivers[f"i(v{name})"]
    for name in ("mt1", "mt2", "mt3"):
        resistance[name] = PROBE_DROP / -switches[f"i(v{name}_out)"]
    for name, values in resistance.items():
        if not np.all(np.isfinite(values) & (values > 0)):
            raise BlockError(f"{name} has no positive resistance over its sweep")
    return drivers["v(driver_rail)"], switches["v(switch_gate)"], resistance


# CORE CAPACITANCES BY .AC

def core_ac_deck(env):
    """Pump core at rest, its pump nodes held where they sit in regulation.

    Each switch has its gate tied to its output side, as MN holds it while the
    plates move. The switch and plate commands are held at rest by sources,
    because the clock generator's run latch has no defined state at a DC
    operating point. The plates are driven in opposite directions, as in operation,
    to give the share of each plate's swing that reaches its pump node. Then a
    small current into each pump node gives its whole capacitance, and the rail
    source gives the rail's.
    """
    return f"""ragnegrail model, pump core capacitances by .ac

{includes(env)}

vvdd vdd 0 {env['vdd']}
vclk clk 0 0
vrun run 0 0
vrail rail 0 dc 1.3 ac 0
voutput output 0 {OUTPUT_LEVEL}
xcore vdd 0 clk run rail output ragnegrail_core

* COMMANDS AT REST
vs1 xcore.s1 0 {env['vdd']}
vs2 xcore.s2 0 {env['vdd']}
vp1 xcore.p1 0 0
vp2 xcore.p2 0 0

* PUMP NODES AND SWITCHES
rnode1 xcore.n1 node1_bias 1g
vnode1 node1_bias 0 {OUTPUT_LEVEL / 2}
rnode2 xcore.n2 node2_bias 1g
vnode2 node2_bias 0 {OUTPUT_LEVEL + 0.05}
vgate1 xcore.xst1_gate xcore.n1 0
vgate2 xcore.xst2_gate xcore.n2 0
vgate3 xcore.xst3_gate output 0

* INJECTION
iplate1 0 xcore.plate1 dc 0 ac 1
iplate2 xcore.plate2 0 dc 0 ac 1
inode1 0 xcore.n1 dc 0 ac 0
inode2 0 xcore.n2 dc 0 ac 0

{CONTROL}
let omega = 2 * pi * {CORE_FREQUENCY:g}
ac lin 1 {CORE_FREQUENCY:g} {CORE_FREQUENCY:g}
let swing_ratio1 = real(v(xcore.n1) / v(xcore.plate1))
let swing_ratio2 = real(v(xcore.n2) / v(xcore.plate2))
let plate1_capacitance = imag(1 / v(xcore.plate1)) / omega
let plate2_capacitance = imag(-1 / v(xcore.plate2)) / omega
echo "swing_ratio1 = $&swing_ratio1"
echo "swing_ratio2 = $&swing_ratio2"
echo "plate1_capacitance = $&plate1_capacitance"
echo "plate2_capacitance = $&plate2_capacitance"

* The node currents are kept small, so the few volts they raise barely reach the rail.
alter iplate1 acmag = 0
alter iplate2 acmag = 0
alter inode1 acmag = 1m
alter inode2 acmag = 1m
alter vrail acmag = 1
ac lin 1 {CORE_FREQUENCY:g} {CORE_FREQUENCY:g}
let node1_capacitance = imag(1m / v(xcore.n1)) / omega
let node2_capacitance = imag(1m / v(xcore.n2)) / omega
let rail_capacitance = imag(-i(vrail)) / omega
echo "node1_capacitance = $&node1_capacitance"
echo "node2_capacitance = $&node2_capacitance"
echo "rail_capacitance = $&rail_capacitance"
.endc

.end
"""


CORE_AC_NAMES = ["swing_ratio1", "swing_ratio2", "plate1_capacitance", "plate2_capacitance",
                 "node1_capacitance", "node2_capacitance", "rail_capacitance"]


def read_core_ac(log):
    values = read_echoed(log, CORE_AC_NAMES)
    ratios = (values["swing_ratio1"], values["swing_ratio2"])
    for ratio in ratios:
        check_bound("swing_ratio", ratio)
    flying = tuple(ratio * values[f"node{k}_capacitance"] for k, ratio in enumerate(ratios, 1))
    for capacitance in flying:
        check_bound("flying_pf", capacitance * 1e12)

    # The plate sees its bottom plate and the flying capacitor in series with the rest of its node.
    bottom = tuple(values[f"plate{k}_capacitance"] - c * (1 - ratio)
                   for k, (c, ratio) in enumerate(zip(flying, ratios), 1))
    return {"flying": flying, "swing_ratio": ratios, "bottom_plate": bottom,
            "rail_capacitance": values["rail_capacitance"]}


# CORE AND COMPARATOR SUPPLY BY .TRAN

def transient_deck(env, rail, output, trip, trip_resistance):
    vdd = env["vdd"]
    clock = CLOCK_SOURCE.format(vdd=vdd)
    start, stop = TRANSIENT_WINDOW
    return f"""ragnegrail model, pump core and skip comparator over a few clock periods

{includes(env)}

* SUPPLY AND CLOCK
vvdd vdd 0 {vdd}
vcore_vdd vdd core_vdd 0
vcomparator_vdd vdd comparator_vdd 0
vclk clk_source 0 {clock}
rclk clk_source clk 500
vrun run_source 0 pwl(0 0 4n 0 5n {vdd})
rrun run_source run 500

* PORTS
* Both pump ports are fed through resistors, as in the stability bench, and
* TRIP through the divider's own source resistance.
vrail rail_source 0 {rail:.6g}
rrail rail_source rail 20
voutput output_source 0 {output:.6g}
routput output_source output 100
cload output 0 {LOAD_CAPACITANCE:.6g}
vtrip trip_source 0 {trip:.6g}
rtrip trip_source trip {trip_resistance:.6g}

* DEVICES UNDER TEST
xcore core_vdd 0 clk run rail output ragnegrail_core
xcomparator comparator_vdd 0 vdd clk trip skip ragnegrail_comp

* The pump nodes start where the plates low leave them, so four periods settle the pump.
.ic v(xcore.n1)={output / 2:.6g} v(xcore.n2)={output:.6g}

{CONTROL}
save i(vcore_vdd) i(vcomparator_vdd) i(vrail) i(voutput) v(xcore.s1) v(xcore.s2) v(rail) v(output) v(skip)
tran {TRANSIENT_STEP} {TRANSIENT_STOP:.6g}
meas tran core_current avg i(vcore_vdd) from={start:.6g} to={stop:.6g}
meas tran comparator_current avg i(vcomparator_vdd) from={start:.6g} to={stop:.6g}
meas tran rail_current avg i(vrail) from={start:.6g} to={stop:.6g}
meas tran output_current avg i(voutput) from={start:.6g} to={stop:.6g}
meas tran rail_voltage avg v(rail) from={start:.6g} to={stop:.6g}
meas tran output_voltage avg v(output) from={start:.6g} to={stop:.6g}
meas tran skip_high max v(skip) from={start:.6g} to={stop:.6g}
wrdata switches.dat v(xcore.s1) v(xcore.s2)
.endc

.end
"""


TRANSIENT_NAMES = ["core_current", "comparator_current", "rail_current", "output_current",
                   "rail_voltage", "output_voltage", "skip_high"]


def conducting_share(time, value, level, start, stop):
    """Share of the window in which a switch command is below level, that is, its switch conducts."""
    time, value = measure.check_waveform(time, value)
    measure.check_window(time, start, stop, CLOCK_PERIOD)
    below = (value < level).astype(float)
    return measure.cycle_average(time, below, start, stop)


def read_transient(folder, log, vdd):
    values = read_echoed(log, TRANSIENT_NAMES)
    if values["skip_high"] > vdd / 2:
        raise BlockError("the skip comparator fired in the supply run, so its current is not the running one")
    columns = read_columns(folder / "switches.dat", ["time", "v(xcore.s1)", "v(xcore.s2)"])
    start, stop = TRANSIENT_WINDOW
    duty = tuple(conducting_share(columns["time"], columns[name], vdd / 2, start, stop)
                 for name in ("v(xcore.s1)", "v(xcore.s2)"))
    for value in duty:
        check_bound("duty", value)
    rail_current, output_current = -values["rail_current"], -values["output_current"]
    return {
        "core_supply": values["core_current"],
        "comparator_supply": values["comparator_current"],
        "rail": values["rail_voltage"],
        "output": values["output_voltage"],
        "rail_current": rail_current,
        "output_current": output_current,
        "self_rail": rail_current - 2 * output_current,
        "duty": duty,
    }


# LOOP NOISE BY .NOISE

AMPLIFIER_INSTANCE = {"VDD": "vdd", "VSS": "0", "VREF": "vref", "EN": "vdd", "TAP": "tap",
                      "OUT": "gate", "RAIL": "rail", "SKIP": "0"}


def shadow_lines(name, first, second, resistance):
    """Thermal noise of a resistance between two nets, with no signal through it.

    The shadow resistor hangs from the first net onto a copy of that net's own
    voltage, so it carries only its noise current, which a controlled source
    returns into the second net.
    """
    lines = [f"eshadow_{name} shadow_{name}_held 0 {first} 0 1",
             f"vshadow_{name} shadow_{name}_held shadow_{name} 0",
             f"rshadow_{name} {first} shadow_{name} {resistance:.6g}"]
    if second != "0":
        lines.append(f"fshadow_{name} 0 {second} vshadow_{name} -1")
    return lines


def amplifier_net(node, ports):
    """Top-level name of a net of the amplifier instance in the noise deck."""
    for port in ports:
        if port.lower() == node.lower():
            return AMPLIFIER_INSTANCE[port.upper()]
    return f"xamp.{node.lower()}"


def noise_deck(env, point, slopes, rail_capacitance, shadows):
    """Continuous-time loop around the model's operating point, the pump as its linearised two-port.

    The averaged pump is noiseless, so the divider, the amplifier and the pass
    device make all the noise that reaches VNEG. Shadows stand in for the poly
    resistors when the kit's model leaves their noise out.
    """
    vdd = env["vdd"]
    shadowed = "\n".join(line for shadow in shadows for line in shadow_lines(*shadow)) or "* none"
    start, stop = NOISE_BAND
    return f"""ragnegrail model, output noise of the continuous-time loop

{includes(env)}

.param rail0={point['rail']:.8g} output0={point['output']:.8g}
.param pumped0={point['pumped']:.8g} rail_current0={point['rail_current']:.8g}
.param output_by_rail={slopes['output_by_rail']:.8g} output_by_output={slopes['output_by_output']:.8g}
.param rail_by_rail={slopes['rail_by_rail']:.8g} rail_by_output={slopes['rail_by_output']:.8g}

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvref vref_source 0 dc {env['vref']} ac 1
rvref vref_source vref {REFERENCE_RESISTANCE:g}

* AMPLIFIER, PASS DEVICE AND DIVIDER
xamp vdd 0 vref vdd tap gate rail 0 ragnegrail_amp
xpass vdd 0 vdd gate rail ragnegrail_pass
xdivider vdd 0 vref vdd tap trip vneg ragnegrail_divider

* AVERAGED PUMP
bout vneg 0 i = pumped0 + output_by_rail * (v(rail) - rail0) + output_by_output * (v(vneg) - output0)
brail rail 0 i = rail_current0 + rail_by_rail * (v(rail) - rail0) + rail_by_output * (v(vneg) - output0)
crail rail 0 {rail_capacitance:.6g}

* LOAD
cload vneg 0 {LOAD_CAPACITANCE:.6g}
iload 0 vneg dc {point['load']:.6g}

* POLY RESISTOR NOISE
{shadowed}

.nodeset v(vneg)={point['output']:.6g} v(tap)=0 v(trip)={point['trip']:.6g} v(rail)={point['rail']:.6g}
+ v(gate)={point['gate']:.6g} v(xdivider.top)={point['reference']:.6g}

{CONTROL}
op
let output_op = v(vneg)
echo "output_op = $&output_op"
noise v(vneg) vvref dec 20 {start:g} {stop:g}
setplot noise1
wrdata noise.dat onoise_spectrum
.endc

.end
"""


def read_noise(folder, log, point):
    operating = read_echoed(log, ["output_op"])["output_op"]
    # The deck's instances draw mismatch of their own, which moves its output from the model's by
    # up to about 11 mV over the sign-off's samples. A loop that does not regulate lies far outside.
    if abs(operating - point["output"]) > NOISE_LOOP_TOLERANCE:
        raise BlockError(f"the noise loop settles at {operating:.5g} V, not at the model's {point['output']:.5g} V")
    columns = read_columns(folder / "noise.dat", ["frequency", "onoise_spectrum"])
    return columns["frequency"], columns["onoise_spectrum"]
