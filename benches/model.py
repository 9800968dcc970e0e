import dataclasses
import math
import os
import sys
from pathlib import Path

# One thread a run, numpy's BLAS included
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import numpy as np  # noqa: E402

import blocks  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import spice_run  # noqa: E402
import ragnegrail_model as model  # noqa: E402

LOADS = (("100u", 100e-6), ("75u", 75e-6), ("50u", 50e-6), ("25u", 25e-6), ("10u", 10e-6))
NOISE_NOTE = ("model: noise_estimate_uv_rms and noise_estimate_10k_nv_rthz are estimates from .noise of the "
              "continuous-time loop (divider, amplifier and pass device as transistors, the pump as its "
              "averaged two-port), {:g} Hz to {:g} MHz, not a noise figure of the switched pump")


# BLOCK RUNS

def pump_from(core, switches, transient, vdd):
    """Pump parameters.

    Without a transient, the phases are taken as half a period each, and the
    rail current beyond the pumped charge as the bottom plates' alone.
    """
    rails, gates, resistance = switches
    pump = model.Pump(
        frequency=1 / blocks.CLOCK_PERIOD,
        flying=core["flying"],
        swing_ratio=core["swing_ratio"],
        bottom_plate=tuple(b / c for b, c in zip(core["bottom_plate"], core["flying"])),
        switch_gate=gates,
        switch=tuple(resistance[name] for name in ("mt1", "mt2", "mt3")),
        driver_rail=rails,
        driver_up=(resistance["plate1_up"], resistance["plate2_up"]),
        driver_down=(resistance["plate1_down"], resistance["plate2_down"]),
        duty=transient["duty"] if transient else (0.5, 0.5),
        self_rail=transient["self_rail"] if transient else 0.0,
        self_rail_at=transient["rail"] if transient else 1.0,
        core_supply=transient["core_supply"] if transient else 0.0,
        supply_at=vdd,
    )
    if transient:
        return pump
    return dataclasses.replace(pump, self_rail=model.bottom_plate_current(pump, pump.self_rail_at))


def ideal_amplifier(vdd):
    """An amplifier that holds TAP at ground at any gate, for the model's first pass."""
    return model.Amplifier(offset=0.0, gate0=0.0, gain=math.inf, gate_low=0.0, gate_high=vdd,
                           supply_gate=np.array([0.0, vdd]), supply=np.zeros(2), reference_current=0.0)


def build(env):
    """Every block run of the model, then the regulator they describe.

    A first pass of the model, with an ideal amplifier and phases of half a
    period each, sets the rail and output at which the core transient runs.
    The measured conduction times and own rail current then give the gates at
    which the amplifier is swept.
    """
    folder = env["folder"]
    text = Path(env["netlist"]).read_text()
    found = netlist.pump_devices(text)
    amplifier_resistors = netlist.poly_resistors(text, "ragnegrail_amp")
    amplifier_ports = netlist.ports(text, "ragnegrail_amp")
    bench = model.Bench(vdd=env["vdd"], vref=env["vref"], reference_resistance=blocks.REFERENCE_RESISTANCE,
                        load_capacitance=blocks.LOAD_CAPACITANCE)

    # divider, pass device, switches and capacitances
    divider, noise_ratio = blocks.read_divider(
        folder, spice_run.run_ngspice(blocks.divider_deck(env), folder, "divider"), env["temp"])
    spice_run.run_ngspice(blocks.devices_deck(env, found), folder, "devices")
    pass_device = blocks.read_pass(folder)
    switches = blocks.read_switches(folder)
    core = blocks.read_core_ac(spice_run.run_ngspice(blocks.core_ac_deck(env), folder, "core_ac"))

    # core and comparator at the first pass's operating point
    ideal = ideal_amplifier(env["vdd"])
    first = model.Regulator(pump_from(core, switches, None, env["vdd"]), divider, ideal, pass_device, 0.0, bench)
    point = model.operating_point(first, LOADS[0][1])
    deck = blocks.transient_deck(env, point["rail"], point["output"], point["trip"],
                                 model.divider_source_resistance(divider))
    transient = blocks.read_transient(folder, spice_run.run_ngspice(deck, folder, "transient"), env["vdd"])
    pump = pump_from(core, switches, transient, env["vdd"])

    # amplifier about the gates that the loads need
    second = model.Regulator(pump, divider, ideal, pass_device, transient["comparator_supply"], bench)
    gates = [model.operating_point(second, load)["gate"] for _, load in LOADS]
    deck = blocks.amplifier_deck(env, amplifier_resistors, min(gates) - blocks.AMPLIFIER_MARGIN,
                                 max(gates) + blocks.AMPLIFIER_MARGIN)
    log = spice_run.run_ngspice(deck, folder, "amplifier")
    amplifier = blocks.read_amplifier(folder)
    resistors = blocks.read_resistors(log, amplifier_resistors)

    regulator = model.Regulator(pump, divider, amplifier, pass_device, transient["comparator_supply"], bench)
    shadows = []
    if blocks.poly_noise_missing(noise_ratio):
        top, bottom = model.divider_strings(divider)
        shadows = [("divider_top", "xdivider.top", "tap", top), ("divider_bottom", "tap", "vneg", bottom)]
        shadows += [(name, blocks.amplifier_net(net_a, amplifier_ports), blocks.amplifier_net(net_b, amplifier_ports),
                     resistance) for name, (net_a, net_b, resistance) in resistors.items()]
    return regulator, {"core": core, "transient": transient, "tap_noise_ratio": noise_ratio, "shadows": shadows}


def loop_noise(env, regulator, point, rail_capacitance, shadows):
    folder = env["folder"] / "noise"
    slopes = model.two_port(regulator, point)
    log = spice_run.run_ngspice(blocks.noise_deck(env, point, slopes, rail_capacitance, shadows), folder, "noise")
    frequency, density = blocks.read_noise(folder, log, point)
    at_10k = float(math.exp(model.table(math.log(1e4), np.log(frequency), np.log(density), "noise density")))
    return model.integrated_noise(frequency, density), at_10k


# FIGURES

def figures(env):
    regulator, extra = build(env)
    pump, transient, core = regulator.pump, extra["transient"], extra["core"]
    values = {}
    for name, load in LOADS:
        point = model.operating_point(regulator, load)
        suffix = "" if name == "100u" else f"_{name}"
        values[f"vout{suffix}_v"] = point["output"]
        values[f"vrail{suffix}_v"] = point["rail"]
        values[f"rout{suffix}_ohm"] = point["rout"]
        values[f"ripple{suffix}_mv"] = 1e3 * model.ripple(pump, point["pumped"], point["rail"], point["vdd"],
                                                           regulator.bench.load_capacitance)
        values[f"efficiency{suffix}_pct"] = 100 * model.efficiency(regulator, point)
        values[f"gate{suffix}_v"] = point["gate"]
        if name == "100u":
            main = point

    # breakdown at 100 uA
    error = model.output_error(regulator, main)
    values["vout_divider_v"] = error["divider"]
    values["vout_reference_mv"] = 1e3 * error["reference"]
    values["vout_amplifier_mv"] = 1e3 * error["amplifier"]
    values["voc_v"] = main["open_circuit"]
    values["rout_slow_ohm"] = main["slow_switching"]
    values["rout_fast_ohm"] = main["fast_switching"]
    for name, current in model.supply_currents(regulator, main).items():
        values[f"idd_{name}_ua"] = 1e6 * current
    values["iref_ua"] = 1e6 * (main["divider_current"] + regulator.amplifier.reference_current)

    # block results
    values["divider_ratio"] = model.divider_ratio(regulator.divider)
    values["amp_offset_mv"] = 1e3 * model.amplifier_tap(regulator.amplifier, main["gate"])
    values["amp_gain_db"] = 20 * math.log10(regulator.amplifier.gain)
    for k in (1, 2):
        values[f"c{k}_pf"] = 1e12 * core["flying"][k - 1]
        values[f"swing_ratio{k}"] = core["swing_ratio"][k - 1]
        values[f"bottom_plate_ratio{k}"] = pump.bottom_plate[k - 1]
        values[f"duty{k}"] = pump.duty[k - 1]
    values["rail_capacitance_pf"] = 1e12 * core["rail_capacitance"]
    for k, resistance in enumerate(pump.switch, 1):
        values[f"mt{k}_ohm"] = model.table(main["vdd"], pump.switch_gate, resistance, "switch")
    for side, tables in (("up", pump.driver_up), ("down", pump.driver_down)):
        values[f"driver_{side}_ohm"] = model.table(main["rail"], pump.driver_rail, tables[0], "driver")
    values["self_rail_ua"] = 1e6 * pump.self_rail
    values["bottom_plate_ua"] = 1e6 * model.bottom_plate_current(pump, main["rail"])
    values["tap_noise_ratio"] = extra["tap_noise_ratio"]

    # the pump's own transient against its equations, at the transient's port voltages
    values["pump_transient_ua"] = 1e6 * transient["output_current"]
    values["pump_model_ua"] = 1e6 * model.output_current(pump, transient["rail"], transient["output"], main["vdd"])

    values["poly_noise_added"] = float(bool(extra["shadows"]))
    noise, at_10k = loop_noise(env, regulator, main, core["rail_capacitance"], extra["shadows"])
    values["noise_estimate_uv_rms"] = 1e6 * noise
    values["noise_estimate_10k_nv_rthz"] = 1e9 * at_10k
    return values


def main():
    try:
        env = spice_run.environment()
        values = figures(env)
    except (spice_run.SpiceError, model.ModelError, netlist.NetlistError, measure.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(NOISE_NOTE.format(blocks.NOISE_BAND[0], blocks.NOISE_BAND[1] / 1e6))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
