import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import agreement  # noqa: E402
import blocks  # noqa: E402
import model as model_bench  # noqa: E402
import netlist  # noqa: E402
import spice_run  # noqa: E402
import ragnegrail_model as model  # noqa: E402

PERIOD = 50e-9
RAILS = np.array([1.0, 1.8])
GATES = np.array([1.6, 2.0])


def flat(value, size=2):
    return np.full(size, float(value))


def pump(switch=100.0, up=50.0, down=40.0, duty=(0.45, 0.45), flying=(70e-12, 70e-12),
         swing=(1.0, 1.0), self_rail=0.0, bottom_plate=(0.0, 0.0)):
    return model.Pump(
        frequency=1 / PERIOD, flying=flying, swing_ratio=swing, bottom_plate=bottom_plate,
        switch_gate=GATES, switch=(flat(switch), flat(switch), flat(switch)),
        driver_rail=RAILS, driver_up=(flat(up), flat(up)), driver_down=(flat(down), flat(down)),
        duty=duty, self_rail=self_rail, self_rail_at=1.3, core_supply=40e-6, supply_at=1.8)


def ideal_divider(top=1e6, bottom=2e6, reference=1.2, output=-2.5):
    """Two plain resistors from VREF to VNEG with TAP between them, TRIP at mid-top."""
    total = top + bottom
    tap = (reference * bottom + output * top) / total
    trip = (reference * (bottom + top / 2) + output * top / 2) / total
    return model.Divider(
        output0=output, reference0=reference,
        tap0=tap, tap_by_output=top / total, tap_by_reference=bottom / total,
        trip0=trip, trip_by_output=top / 2 / total, trip_by_reference=(bottom + top / 2) / total,
        current0=(reference - output) / total, current_by_output=-1 / total, current_by_reference=1 / total,
        supply=0.0)


def amplifier(gain=1e4, offset=0.0, gate0=0.9, supply=15e-6):
    return model.Amplifier(offset=offset, gate0=gate0, gain=gain, gate_low=0.2, gate_high=1.6,
                           supply_gate=np.array([0.2, 1.6]), supply=flat(supply),
                           reference_current=0.0)


def pass_device():
    """A PMOS whose current into the rail falls linearly with its gate, 1 mA at 0 V and none at 1.8 V."""
    gate = np.linspace(0.0, 1.8, 19)
    rail = np.array([0.9, 1.9])
    current = np.vstack([1e-3 * (1.8 - gate) / 1.8] * 2)
    return model.PassDevice(gate=gate, rail=rail, current=current)


def regulator(reference_resistance=0.0, gain=math.inf):
    bench = model.Bench(vdd=1.8, vref=1.2, reference_resistance=reference_resistance, load_capacitance=200e-12)
    return model.Regulator(pump(), ideal_divider(), amplifier(gain=gain), pass_device(), 2e-6, bench)


# PUMP

def test_open_circuit_output_is_twice_the_rail_below_ground():
    assert model.open_circuit_output(pump(), 1.3) == pytest.approx(-2.6)
    assert model.open_circuit_output(pump(swing=(0.9, 0.8)), 1.0) == pytest.approx(-1.7)


def test_slow_switching_resistance():
    assert model.slow_switching_resistance(pump()) == pytest.approx(2 * PERIOD / 70e-12)


def test_fast_switching_resistance_counts_each_phase_once():
    first = 2 * 100.0 + 50.0 + 40.0
    second = 100.0 + 40.0 + 50.0
    expected = first / 0.4 + second / 0.45
    assert model.fast_switching_resistance(pump(duty=(0.4, 0.45)), 1.3, 1.8) == pytest.approx(expected)


def test_output_resistance_combines_both_limits():
    p = pump()
    slow = model.slow_switching_resistance(p)
    fast = model.fast_switching_resistance(p, 1.3, 1.8)
    assert model.output_resistance(p, 1.3, 1.8) == pytest.approx(math.sqrt(slow**2 + fast**2))


def test_output_current_is_drawn_out_of_vneg_above_the_open_circuit_output():
    p = pump()
    resistance = model.output_resistance(p, 1.3, 1.8)
    assert model.output_current(p, 1.3, -2.5, 1.8) == pytest.approx(0.1 / resistance)
    assert model.output_current(p, 1.3, -2.7, 1.8) == pytest.approx(-0.1 / resistance)


def test_rail_for_current_inverts_the_output_current():
    p = pump()
    rail = model.rail_for_current(p, 60e-6, -2.5, 1.8)
    assert 1.25 < rail < 1.8
    assert model.output_current(p, rail, -2.5, 1.8) == pytest.approx(60e-6, rel=1e-6)


def test_rail_for_current_out_of_reach_fails():
    with pytest.raises(model.ModelError):
        model.rail_for_current(pump(), 1e-3, -2.5, 1.8)
    with pytest.raises(model.ModelError):
        model.rail_for_current(pump(), -1e-3, -2.5, 1.8)


def test_rail_current_takes_the_output_charge_twice():
    assert model.rail_current(pump(), 100e-6, 1.3) == pytest.approx(200e-6)
    assert model.rail_current(pump(self_rail=50e-6), 100e-6, 2.6) == pytest.approx(300e-6)


def test_bottom_plates_take_their_charge_from_the_rail():
    p = pump(bottom_plate=(0.1, 0.05), self_rail=20e-6)
    # 20 MHz x 1.3 V x (7 + 3.5) pF
    assert model.bottom_plate_current(p, 1.3) == pytest.approx(273e-6)
    with pytest.raises(model.ModelError):
        model.rail_current(p, 100e-6, 1.3)
    p = pump(bottom_plate=(0.01, 0.01), self_rail=50e-6)
    bottom = 20e6 * 1.3 * 1.4e-12
    assert model.rail_current(p, 100e-6, 1.3) == pytest.approx(250e-6)
    assert model.rail_current(p, 100e-6, 2.6) == pytest.approx(200e-6 + 2 * bottom + 2 * (50e-6 - bottom))


def test_table_outside_its_range_fails():
    with pytest.raises(model.ModelError):
        model.table(2.5, RAILS, flat(1.0), "driver")


# RIPPLE

def test_ripple_with_a_large_flying_capacitor_and_fast_switch():
    """The load alone discharges CL outside the handover, by I (T - ton) / CL."""
    p = pump(flying=(70e-12, 1e-6), switch=1e-3, down=1e-3)
    expected = 100e-6 * PERIOD * (1 - 0.45) / 200e-12
    assert model.ripple(p, 100e-6, 1.3, 1.8, 200e-12) == pytest.approx(expected, rel=0.02)


def test_ripple_scales_with_load():
    p = pump()
    assert model.ripple(p, 100e-6, 1.3, 1.8, 200e-12) == pytest.approx(
        10 * model.ripple(p, 10e-6, 1.3, 1.8, 200e-12), rel=1e-6)


# DIVIDER AND AMPLIFIER

def test_divider_output_and_ratio():
    divider = ideal_divider()
    assert model.divider_output(divider, 1.2) == pytest.approx(-2.4)
    assert model.divider_ratio(divider) == pytest.approx(2.0)
    assert model.divider_tap(divider, -2.4, 1.2) == pytest.approx(0.0, abs=1e-12)
    assert model.divider_trip(divider, -2.4, 1.2) == pytest.approx(0.6)


def test_divider_strings_and_source_resistance():
    divider = ideal_divider()
    assert model.divider_strings(divider) == pytest.approx((1e6, 2e6))
    assert model.divider_source_resistance(divider) == pytest.approx(2e6 / 3)
    assert model.divider_current(divider, -2.4, 1.2) == pytest.approx(3.6 / 3e6)


def test_amplifier_gate_rises_as_tap_falls():
    amp = amplifier(gain=1000, offset=1e-3, gate0=0.9)
    assert model.amplifier_tap(amp, 1.0) == pytest.approx(0.9e-3)
    assert model.amplifier_tap(amp, 0.8) == pytest.approx(1.1e-3)


def test_amplifier_outside_its_range_fails():
    with pytest.raises(model.ModelError):
        model.amplifier_tap(amplifier(), 1.7)


def test_pass_gate_of_a_linear_device():
    assert model.pass_gate(pass_device(), 0.5e-3, 1.3) == pytest.approx(0.9)
    with pytest.raises(model.ModelError):
        model.pass_gate(pass_device(), 2e-3, 1.3)
    with pytest.raises(model.ModelError):
        model.pass_gate(pass_device(), 0.5e-3, 2.0)


# OPERATING POINT

def test_operating_point_with_an_ideal_amplifier_sits_on_the_divider():
    reg = regulator()
    point = model.operating_point(reg, 100e-6)
    assert point["output"] == pytest.approx(-2.4, abs=1e-6)
    assert point["pumped"] == pytest.approx(100e-6 + 3.6 / 3e6, rel=1e-6)
    assert model.output_current(reg.pump, point["rail"], point["output"], 1.8) == pytest.approx(point["pumped"])
    assert point["rail_current"] == pytest.approx(2 * point["pumped"])
    assert point["gate"] == pytest.approx(1.8 * (1 - point["rail_current"] / 1e-3), rel=1e-6)


def test_operating_point_reference_sag_and_finite_gain():
    reg = regulator(reference_resistance=1e4, gain=1000)
    point = model.operating_point(reg, 100e-6)
    error = model.output_error(reg, point)
    assert error["divider"] == pytest.approx(-2.4)
    # VREF sags by the divider current through 10 kohm, which the ratio of 2 doubles at the output
    assert error["reference"] == pytest.approx(2 * 1e4 * point["divider_current"], rel=1e-3)
    assert error["reference"] > 0
    assert point["output"] == pytest.approx(sum(error.values()), abs=1e-9)


def test_efficiency_counts_every_supply():
    reg = regulator()
    point = model.operating_point(reg, 100e-6)
    currents = model.supply_currents(reg, point)
    assert currents["core"] == pytest.approx(40e-6)
    assert currents["amplifier"] == pytest.approx(15e-6)
    assert currents["comparator"] == pytest.approx(2e-6)
    delivered = 2.4 * 100e-6
    drawn = 1.8 * sum(currents.values()) + 1.2 * point["divider_current"]
    assert model.efficiency(reg, point) == pytest.approx(delivered / drawn, rel=1e-6)


def test_two_port_signs():
    reg = regulator()
    point = model.operating_point(reg, 100e-6)
    slopes = model.two_port(reg, point)
    resistance = point["rout"]
    assert slopes["output_by_output"] == pytest.approx(1 / resistance, rel=0.05)
    assert slopes["output_by_rail"] > 1 / resistance
    assert slopes["rail_by_output"] == pytest.approx(2 * slopes["output_by_output"], rel=1e-6)


# NOISE

def test_integrated_noise_of_a_flat_density():
    frequency = np.linspace(1.0, 10001.0, 101)
    assert model.integrated_noise(frequency, flat(1e-6, 101)) == pytest.approx(1e-4)


@pytest.mark.parametrize("frequency, density", [
    ([1.0, 2.0], [1e-6]),
    ([1.0, 2.0, 3.0], [1e-6, math.nan, 1e-6]),
    ([2.0, 1.0, 3.0], [1e-6, 1e-6, 1e-6]),
    ([1.0, 2.0, 3.0], [1e-6, -1e-6, 1e-6]),
])
def test_integrated_noise_rejects_garbled_input(frequency, density):
    with pytest.raises(model.ModelError):
        model.integrated_noise(frequency, density)


def test_poly_noise_ratio():
    assert blocks.poly_noise_missing(0.05)
    assert not blocks.poly_noise_missing(1.0)
    with pytest.raises(spice_run.SpiceError):
        blocks.poly_noise_missing(0.7)


# BLOCK RESULTS

def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def divider_rows(top=1e6, bottom=2e6, points=3):
    rows = []
    for reference in np.linspace(1.19, 1.21, points):
        for output in np.linspace(-2.6, -2.4, points):
            divider = ideal_divider(top, bottom, reference, output)
            rows.append([output, output, reference, divider.tap0, divider.trip0, -divider.current0])
    return rows


DIVIDER_NAMES = ["v(v-sweep)", "v(output)", "v(reference)", "v(tap)", "v(trip)", "i(vreference)"]
DIVIDER_LOG = "divider_vdd_current = 1e-09\ntap_noise = 1e-08\n"


def test_divider_block_result(tmp_path):
    write_table(tmp_path / "divider.dat", DIVIDER_NAMES, divider_rows())
    divider, _ = blocks.read_divider(tmp_path, DIVIDER_LOG, 27.0)
    assert model.divider_ratio(divider) == pytest.approx(2.0, rel=1e-6)
    assert model.divider_strings(divider) == pytest.approx((1e6, 2e6), rel=1e-6)


def test_divider_block_result_with_swapped_strings(tmp_path):
    write_table(tmp_path / "divider.dat", DIVIDER_NAMES, divider_rows(top=2e6, bottom=1e6))
    with pytest.raises(spice_run.SpiceError):
        blocks.read_divider(tmp_path, DIVIDER_LOG, 27.0)


def test_divider_block_result_missing_or_short(tmp_path):
    with pytest.raises(spice_run.SpiceError):
        blocks.read_divider(tmp_path, DIVIDER_LOG, 27.0)
    write_table(tmp_path / "divider.dat", DIVIDER_NAMES, divider_rows()[:8])
    with pytest.raises(spice_run.SpiceError):
        blocks.read_divider(tmp_path, DIVIDER_LOG, 27.0)
    write_table(tmp_path / "divider.dat", DIVIDER_NAMES, divider_rows())
    with pytest.raises(spice_run.SpiceError):
        blocks.read_divider(tmp_path, "tap_noise = 1e-08\n", 27.0)


AMPLIFIER_NAMES = ["v(v-sweep)", "v(gate)", "v(tap)", "v(setting)", "i(vamplifier_vdd)", "i(vreference)"]


def amplifier_rows(gain=2000.0, offset=1e-3, sign=1):
    """Gate follows the setting between 0.4 and 1.4 V and is clamped outside."""
    rows = []
    for setting in np.arange(0.2, 1.61, 0.05):
        gate = min(max(setting, 0.4), 1.4)
        tap = offset - sign * (gate - 0.9) / gain
        rows.append([setting, gate, tap, setting, -15e-6, -1e-9])
    return rows


def test_amplifier_block_result(tmp_path):
    write_table(tmp_path / "amplifier.dat", AMPLIFIER_NAMES, amplifier_rows())
    amp = blocks.read_amplifier(tmp_path)
    assert amp.gain == pytest.approx(2000.0, rel=1e-6)
    assert model.amplifier_tap(amp, 0.9) == pytest.approx(1e-3, rel=1e-6)
    assert amp.gate_low == pytest.approx(0.4)
    assert amp.gate_high == pytest.approx(1.4)


def test_amplifier_block_result_with_swapped_sign(tmp_path):
    write_table(tmp_path / "amplifier.dat", AMPLIFIER_NAMES, amplifier_rows(sign=-1))
    with pytest.raises(spice_run.SpiceError):
        blocks.read_amplifier(tmp_path)


def test_amplifier_block_result_garbled(tmp_path):
    text = "\n".join([" ".join(AMPLIFIER_NAMES)] + ["0.2 0.4 0.001 0.2 -1.5e-05"] * 4)
    (tmp_path / "amplifier.dat").write_text(text + "\n")
    with pytest.raises(spice_run.SpiceError):
        blocks.read_amplifier(tmp_path)


def test_switch_block_result(tmp_path):
    write_table(tmp_path / "driver.dat",
                ["v(driver_rail)", "i(vplate1_up)", "i(vplate1_down)", "i(vplate2_up)", "i(vplate2_down)"],
                [[1.0, -2e-4, -4e-4, -2e-4, -4e-4], [1.8, -4e-4, -5e-4, -4e-4, -5e-4]])
    write_table(tmp_path / "switch.dat", ["v(switch_gate)", "i(vmt1_out)", "i(vmt2_out)", "i(vmt3_out)"],
                [[1.6, -1e-4, -2e-4, -2e-4], [2.0, -2e-4, -2e-4, -4e-4]])
    rails, gates, resistance = blocks.read_switches(tmp_path)
    assert resistance["plate1_up"] == pytest.approx([100.0, 50.0])
    assert resistance["mt1"] == pytest.approx([200.0, 100.0])
    write_table(tmp_path / "switch.dat", ["v(switch_gate)", "i(vmt1_out)", "i(vmt2_out)", "i(vmt3_out)"],
                [[1.6, 1e-4, -2e-4, -2e-4], [2.0, -2e-4, -2e-4, -4e-4]])
    with pytest.raises(spice_run.SpiceError):
        blocks.read_switches(tmp_path)


# NETLIST

FLAT_CORE = """* flat core
.subckt ragnegrail_core VDD VSS CLK RUN VRAIL VNEG
X0 n1 g1 VSS n1 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
X1 n2 g2 n1 n2 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
X2 VNEG g3 n2 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
X3 plate1 a VRAIL VRAIL sky130_fd_pr__pfet_01v8 w=48 l=0.15
X4 plate1 a VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15
X5 plate2 b VRAIL VRAIL sky130_fd_pr__pfet_01v8 w=48 l=0.15
X6 plate2 b VSS VSS sky130_fd_pr__nfet_01v8
+ w=24 l=0.15
.ends
"""


def test_flat_core_devices():
    found = netlist.pump_devices(FLAT_CORE)
    assert [device[0] for device in found["mt2"]] == ["X1"]
    assert [device[0] for device in found["plate2_down"]] == ["X6"]
    assert found["plate2_down"][0][2] == {"w": "24", "l": "0.15"}


def test_hierarchical_core_fails():
    text = (ROOT / "spice" / "ragnegrail_core.sp").read_text()
    with pytest.raises(netlist.NetlistError):
        netlist.pump_devices(text)


def test_poly_resistors_of_the_amplifier():
    text = (ROOT / "spice" / "ragnegrail_amp.sp").read_text()
    found = netlist.poly_resistors(text, "ragnegrail_amp")
    assert found
    assert all(len(nodes) == 3 for _, nodes, _, _ in found)


# AGREEMENT DECK

def test_agreement_deck_takes_the_regulation_stimulus(tmp_path, monkeypatch):
    image = tmp_path / "ragnegrail_ctrl.vvp"
    image.write_text("")
    monkeypatch.setattr(agreement, "CONTROL_IMAGE", image)
    env = {"header": "h.spice", "netlist": "n.spice"}
    deck = agreement.transistor_deck(env, agreement.REGULATION_DECK.read_text())
    assert ".include h.spice\n.include n.spice" in deck
    assert ".param iload=100u" in deck
    assert "$ROOT" not in deck
    assert f'sim_args=["{image}"]' in deck
    assert "stress" not in deck
    assert deck.count(".control") == 1


def test_agreement_deck_without_the_control_image_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(agreement, "CONTROL_IMAGE", tmp_path / "missing.vvp")
    with pytest.raises(agreement.AgreementError):
        agreement.transistor_deck({"header": "h", "netlist": "n"}, agreement.REGULATION_DECK.read_text())


def test_agreement_deck_without_a_control_block_fails():
    with pytest.raises(agreement.AgreementError):
        agreement.regulation_circuit("title\n.include spice/ragnegrail.sp\n.end\n")


def test_model_bench_without_a_corner_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "not set" in capsys.readouterr().err
