import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


# BLOCK RESULTS
# SI units throughout. Currents into a block from its supply are positive.

@dataclass
class Pump:
    frequency: float
    flying: tuple            # C1, C2
    swing_ratio: tuple       # share of each plate's swing that reaches its pump node
    bottom_plate: tuple      # bottom-plate capacitance of C1 and C2 over their own
    switch_gate: np.ndarray  # MT gate drive (VDD) of the switch tables
    switch: tuple            # MT1, MT2, MT3 resistance against switch_gate
    driver_rail: np.ndarray  # rail of the driver tables
    driver_up: tuple         # pull-up of plate 1 and plate 2 against driver_rail
    driver_down: tuple       # pull-down of plate 1 and plate 2 against driver_rail
    duty: tuple              # share of the period in which phase 1 and phase 2 conduct
    self_rail: float         # rail current beyond the pumped charge, at self_rail_at
    self_rail_at: float
    core_supply: float       # core VDD pin: clock generator and switch gate pairs
    supply_at: float         # VDD of the core run


@dataclass
class Divider:
    """TAP, TRIP and the VREF current as planes in VNEG and VREF about a measured point."""
    output0: float
    reference0: float
    tap0: float
    tap_by_output: float
    tap_by_reference: float
    trip0: float
    trip_by_output: float
    trip_by_reference: float
    current0: float
    current_by_output: float
    current_by_reference: float
    supply: float


@dataclass
class Amplifier:
    """TAP that holds the gate at gate0, and the DC gain from TAP to the gate."""
    offset: float
    gate0: float
    gain: float
    gate_low: float          # range over which the output is not clamped
    gate_high: float
    supply_gate: np.ndarray  # VDD current against the gate
    supply: np.ndarray
    reference_current: float


@dataclass
class PassDevice:
    gate: np.ndarray
    rail: np.ndarray
    current: np.ndarray      # drain current into the rail, shape (rail, gate)


@dataclass
class Bench:
    vdd: float
    vref: float
    reference_resistance: float
    load_capacitance: float


def table(x, table_x, table_y, name):
    table_x = np.asarray(table_x, dtype=float)
    if not table_x[0] - 1e-9 <= x <= table_x[-1] + 1e-9:
        raise ModelError(f"{name} is tabulated from {table_x[0]:.4g} to {table_x[-1]:.4g}, not at {x:.4g}")
    return float(np.interp(x, table_x, table_y))


# PUMP

def open_circuit_output(pump, rail):
    """Each stage lowers its pump node by its share of the rail swing.

    The bottom plates face the drivers, so their parasitic costs rail current
    rather than swing. The share is what the pump node's own stray capacitance
    leaves of the plate's swing.
    """
    return -sum(pump.swing_ratio) * rail


def slow_switching_resistance(pump):
    """Each flying capacitor passes the output charge once a period."""
    return sum(1 / (pump.frequency * c) for c in pump.flying)


def fast_switching_resistance(pump, rail, vdd):
    """Each element passes the output charge once a period within its phase's conduction time.

    Phase 1 holds MT1, MT3, the pull-up of plate 1 and the pull-down of plate 2.
    Phase 2 holds MT2, the pull-down of plate 1 and the pull-up of plate 2.
    """
    mt1, mt2, mt3 = (table(vdd, pump.switch_gate, r, f"MT{k} resistance") for k, r in enumerate(pump.switch, 1))
    up1, up2 = (table(rail, pump.driver_rail, r, "driver pull-up") for r in pump.driver_up)
    down1, down2 = (table(rail, pump.driver_rail, r, "driver pull-down") for r in pump.driver_down)
    first, second = pump.duty
    return (mt1 + mt3 + up1 + down2) / first + (mt2 + down1 + up2) / second


def output_resistance(pump, rail, vdd):
    """The slow- and fast-switching limits, combined as the root of the sum of their squares."""
    return math.hypot(slow_switching_resistance(pump), fast_switching_resistance(pump, rail, vdd))


def output_current(pump, rail, output, vdd):
    """Current that the pump draws out of VNEG."""
    return (output - open_circuit_output(pump, rail)) / output_resistance(pump, rail, vdd)


def rail_for_current(pump, current, output, vdd, iterations=60):
    """Rail at which the pump draws current out of VNEG at output.

    Rout moves with the rail through the drivers, so the rail is bisected.
    """
    low, high = float(pump.driver_rail[0]), float(min(pump.driver_rail[-1], vdd))
    if output_current(pump, high, output, vdd) < current:
        raise ModelError(f"the pump cannot deliver {current * 1e6:.4g} uA at {output:.4g} V "
                         f"from a rail of {high:.4g} V")
    if output_current(pump, low, output, vdd) > current:
        raise ModelError(f"the pump delivers more than {current * 1e6:.4g} uA at {output:.4g} V "
                         f"from a rail of {low:.4g} V")
    for _ in range(iterations):
        middle = (low + high) / 2
        if output_current(pump, middle, output, vdd) < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def bottom_plate_current(pump, rail):
    """Each bottom plate is charged from the rail once a period."""
    return pump.frequency * rail * sum(ratio * c for ratio, c in zip(pump.bottom_plate, pump.flying))


def rail_current(pump, current, rail):
    """Each flying capacitor takes the output charge from the rail once a period, each bottom plate its own.

    The rest (driver chains, wiring, returned gate charge) is charge swung by
    the rail, so it is scaled with the rail from its measured point.
    """
    rest = pump.self_rail - bottom_plate_current(pump, pump.self_rail_at)
    if rest < 0:
        raise ModelError(f"the rail current beyond the pumped charge, {pump.self_rail * 1e6:.4g} uA, "
                         f"is less than the bottom plates take")
    return 2 * current + bottom_plate_current(pump, rail) + rest * rail / pump.self_rail_at


def core_supply(pump, vdd):
    """Clock generator and gate pairs swing their charge between VDD and VSS."""
    return pump.core_supply * vdd / pump.supply_at


# RIPPLE

def ripple(pump, current, rail, vdd, load_capacitance, points=2001):
    """Peak-to-peak output over one period of the settled pump.

    In phase 1 MT3 joins C2 to the load capacitor through its own resistance and
    the pull-down of plate 2. The load draws its current throughout. The charge
    handed over in phase 1 equals one period of current, which sets the voltage
    across MT3 when it closes.
    """
    period = 1 / pump.frequency
    on_time = pump.duty[0] * period
    resistance = (table(vdd, pump.switch_gate, pump.switch[2], "MT3 resistance")
                  + table(rail, pump.driver_rail, pump.driver_down[1], "driver pull-down"))
    time = np.linspace(0.0, period, points)
    output = handover(current, period, on_time, resistance, pump.flying[1], load_capacitance, time)
    return float(output.max() - output.min())


def handover(current, period, on_time, resistance, flying, load_capacitance, time):
    """Output against time from the closing of MT3, relative to its value then.

    The voltage across MT3 decays toward current x tau / CL, with tau the
    resistance times C2 and CL in series.
    """
    series = flying * load_capacitance / (flying + load_capacitance)
    tau = resistance * series
    settled = current * tau / load_capacitance
    start = settled + (current * period * resistance - settled * on_time) / (tau * -math.expm1(-on_time / tau))
    inside = np.minimum(time, on_time)
    handed = (settled * inside + (start - settled) * tau * -np.expm1(-inside / tau)) / resistance
    return (current * time - handed) / load_capacitance


# REGULATION

def divider_tap(divider, output, reference):
    return (divider.tap0 + divider.tap_by_output * (output - divider.output0)
            + divider.tap_by_reference * (reference - divider.reference0))


def divider_trip(divider, output, reference):
    return (divider.trip0 + divider.trip_by_output * (output - divider.output0)
            + divider.trip_by_reference * (reference - divider.reference0))


def divider_current(divider, output, reference):
    """Current from VREF through both strings into VNEG."""
    return (divider.current0 + divider.current_by_output * (output - divider.output0)
            + divider.current_by_reference * (reference - divider.reference0))


def divider_output(divider, reference):
    """VNEG that puts TAP at ground."""
    return divider.output0 - divider_tap(divider, divider.output0, reference) / divider.tap_by_output


def divider_ratio(divider):
    """Rbot over Rtop as the divider sets it at the measured VREF, voltage coefficients included."""
    return -divider_output(divider, divider.reference0) / divider.reference0


def divider_source_resistance(divider):
    """The two strings in parallel as TAP sees them."""
    total = 1 / divider.current_by_reference
    return divider.tap_by_output * divider.tap_by_reference * total


def divider_strings(divider):
    """Rtop and Rbot, each string with its share of the switch and heads."""
    total = 1 / divider.current_by_reference
    return divider.tap_by_output * total, divider.tap_by_reference * total


def amplifier_tap(amplifier, gate):
    """TAP at which the amplifier holds the gate; the gate rises as TAP falls."""
    if not amplifier.gate_low <= gate <= amplifier.gate_high:
        raise ModelError(f"the amplifier holds its output from {amplifier.gate_low:.3g} to "
                         f"{amplifier.gate_high:.3g} V, not at {gate:.4g} V")
    return amplifier.offset - (gate - amplifier.gate0) / amplifier.gain


def amplifier_supply(amplifier, gate):
    return table(gate, amplifier.supply_gate, amplifier.supply, "amplifier supply")


def pass_gate(device, current, rail):
    """Gate at which the pass device carries current into the rail, between the two nearest rails."""
    if not device.rail[0] <= rail <= device.rail[-1]:
        raise ModelError(f"the pass device is tabulated for rails of {device.rail[0]:.3g} to "
                         f"{device.rail[-1]:.3g} V, not {rail:.4g} V")
    upper = min(max(int(np.searchsorted(device.rail, rail)), 1), device.rail.size - 1)
    gates = []
    for row in device.current[upper - 1:upper + 1]:
        if not row.min() <= current <= row.max():
            raise ModelError(f"the pass device cannot carry {current * 1e6:.4g} uA into a rail near {rail:.3g} V")
        order = np.argsort(row)
        gates.append(np.interp(current, row[order], device.gate[order]))
    return float(np.interp(rail, device.rail[upper - 1:upper + 1], gates))


# OPERATING POINT

@dataclass
class Regulator:
    pump: Pump
    divider: Divider
    amplifier: Amplifier
    pass_device: PassDevice
    comparator_supply: float
    bench: Bench


def operating_point(regulator, load, vdd=None, iterations=50, tolerance=1e-9):
    """Regulated output, rail and currents at one load and supply.

    TAP must sit where the amplifier holds the pass gate that feeds the rail
    current, and the output follows from TAP through the divider. VREF sags by
    the divider's and the amplifier's current through the bench's source.
    """
    pump, divider, amplifier, bench = regulator.pump, regulator.divider, regulator.amplifier, regulator.bench
    vdd = bench.vdd if vdd is None else vdd
    output, reference = -bench.vref * divider_ratio(divider), bench.vref
    for _ in range(iterations):
        reference = bench.vref - bench.reference_resistance * (
            divider_current(divider, output, reference) + amplifier.reference_current)
        pumped = load + divider_current(divider, output, reference)
        rail = rail_for_current(pump, pumped, output, vdd)
        supplied = rail_current(pump, pumped, rail)
        gate = pass_gate(regulator.pass_device, supplied, rail)
        tap = amplifier_tap(amplifier, gate)
        updated = divider.output0 + (tap - divider_tap(divider, divider.output0, reference)) / divider.tap_by_output
        done = abs(updated - output) < tolerance
        output = updated
        if done:
            break
    else:
        raise ModelError("the regulation loop of the model does not converge")
    return {
        "load": load,
        "vdd": vdd,
        "output": output,
        "reference": reference,
        "tap": tap,
        "trip": divider_trip(divider, output, reference),
        "divider_current": pumped - load,
        "pumped": pumped,
        "rail": rail,
        "rail_current": supplied,
        "gate": gate,
        "rout": output_resistance(pump, rail, vdd),
        "slow_switching": slow_switching_resistance(pump),
        "fast_switching": fast_switching_resistance(pump, rail, vdd),
        "open_circuit": open_circuit_output(pump, rail),
    }


def output_error(regulator, point):
    """Shares of the output: the divider at the source's VREF, the sag of VREF, and TAP off ground."""
    divider, vref = regulator.divider, regulator.bench.vref
    ideal = divider_output(divider, vref)
    sag = divider_output(divider, point["reference"]) - ideal
    return {"divider": ideal, "reference": sag, "amplifier": point["tap"] / divider.tap_by_output}


# EFFICIENCY

def supply_currents(regulator, point):
    """VDD current of each block at the operating point."""
    vdd = point["vdd"]
    return {
        "rail": point["rail_current"],
        "core": core_supply(regulator.pump, vdd),
        "amplifier": amplifier_supply(regulator.amplifier, point["gate"]),
        "comparator": regulator.comparator_supply * vdd / regulator.pump.supply_at,
        "divider": regulator.divider.supply,
    }


def efficiency(regulator, point):
    """Load power over the power from VDD and from the VREF source."""
    delivered = -point["output"] * point["load"]
    from_vdd = point["vdd"] * sum(supply_currents(regulator, point).values())
    from_reference = regulator.bench.vref * (point["divider_current"] + regulator.amplifier.reference_current)
    return delivered / (from_vdd + from_reference)


# NOISE

def integrated_noise(frequency, density):
    """RMS of an output noise density over the band it is given on, trapezoidal in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size != density.size or frequency.size < 2:
        raise ModelError("noise needs matching frequency and density vectors")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ModelError("the noise density holds NaN or infinite values")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("noise frequencies must be positive and rising")
    if np.any(density < 0):
        raise ModelError("a noise density is negative")
    power = density ** 2
    return math.sqrt(float(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2)))


def two_port(regulator, point, step=1e-4):
    """Slopes of the pump's output and rail currents against both ports at the operating point."""
    pump, vdd = regulator.pump, point["vdd"]
    rail, output = point["rail"], point["output"]

    def currents(r, o):
        delivered = output_current(pump, r, o, vdd)
        return delivered, rail_current(pump, delivered, r)

    up, down = currents(rail + step, output), currents(rail - step, output)
    high, low = currents(rail, output + step), currents(rail, output - step)
    return {
        "output_by_rail": (up[0] - down[0]) / (2 * step),
        "output_by_output": (high[0] - low[0]) / (2 * step),
        "rail_by_rail": (up[1] - down[1]) / (2 * step),
        "rail_by_output": (high[1] - low[1]) / (2 * step),
    }
