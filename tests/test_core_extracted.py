import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import ragnegrail_core_extracted as extracted  # noqa: E402
from ragnegrail_core_extracted import ExtractionError  # noqa: E402

MAGIC = """* ragnegrail_core, extracted by Magic
.subckt ragnegrail_core VDD VSS CLK RUN VRAIL VNEG
X0 VSS xst1_gate n1 n1 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X1 n1 xst2_gate n2 n2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X2 n2 xst3_gate VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
Cw0 n1 VDD 2.6e-14
.ends ragnegrail_core
"""
WELLS = [dict(area=100.0, perimeter=40.0), dict(area=200.0, perimeter=60.0), dict(area=150.0, perimeter=50.0)]


# JUNCTION CAPACITANCE

def test_junction_capacitance_at_typical():
    # 100 um2 at 3.824e-4 F/m2 and 40 um at 3.743e-10 F/m, at the reference temperature
    cap = extracted.junction_cap(100.0, 40.0, [("tt", 30.0)])
    assert cap == pytest.approx(100e-12 * 3.824e-4 + 40e-6 * 3.743e-10 - 100e-12 * 1.2e-4, rel=1e-9)
    assert cap == pytest.approx(41.21e-15, rel=1e-3)


def test_junction_capacitance_takes_the_largest_corner_in_either_order():
    slow_cold, fast_hot = ("ss", -40.0), ("ff", 125.0)
    first = extracted.junction_cap(100.0, 40.0, [slow_cold, fast_hot])
    assert first == extracted.junction_cap(100.0, 40.0, [fast_hot, slow_cold])
    assert first == extracted.junction_cap(100.0, 40.0, [slow_cold])
    assert first > extracted.junction_cap(100.0, 40.0, [fast_hot])


def test_junction_capacitance_rises_with_temperature():
    cold = extracted.junction_cap(100.0, 0.0, [("tt", -40.0)])
    hot = extracted.junction_cap(100.0, 0.0, [("tt", 125.0)])
    assert hot - cold == pytest.approx(100e-12 * 3.824e-4 * 0.0016157 * 165, rel=1e-9)


def test_unknown_process_fails():
    with pytest.raises(ExtractionError, match="process nokit"):
        extracted.junction_cap(100.0, 40.0, [("nokit", 27.0)])


# NETLIST

def test_junctions_go_before_the_ends_in_stage_order():
    text = extracted.with_junctions(MAGIC, WELLS, [("tt", 30.0)])
    lines = text.splitlines()
    added = [line.split()[:3] for line in lines if line.startswith("Cjunction")]
    assert added == [["Cjunction1", "n1", "VDD"], ["Cjunction2", "n2", "VDD"], ["Cjunction3", "VNEG", "VDD"]]
    assert lines[-1] == ".ends ragnegrail_core" and lines[-2].startswith("Cjunction3")
    values = [float(line.split()[3]) for line in lines if line.startswith("Cjunction")]
    assert values[1] > values[2] > values[0]


def test_wrong_well_count_fails():
    with pytest.raises(ExtractionError, match="2 p-wells drawn, 3 expected"):
        extracted.with_junctions(MAGIC, WELLS[:2], [("tt", 30.0)])


def test_missing_well_node_fails():
    renamed = re.sub(r"\bn2\b", "n9", MAGIC)
    with pytest.raises(ExtractionError, match="no net n2"):
        extracted.with_junctions(renamed, WELLS, [("tt", 30.0)])


def test_garbled_netlist_fails():
    with pytest.raises(ExtractionError, match="exactly one subcircuit"):
        extracted.with_junctions(MAGIC.replace(".ends ragnegrail_core\n", ""), WELLS, [("tt", 30.0)])


# CORNERS

def test_corners_come_from_the_limits():
    found = extracted.corners()
    assert ("ss", -40.0) in found and ("ff", 125.0) in found and ("tt", 27.0) in found


def test_missing_limits_fail(tmp_path):
    with pytest.raises(ExtractionError):
        extracted.corners(tmp_path / "none.toml")


# PARALLEL DEVICES

FINGERS = """.subckt ragnegrail_core VDD VSS CLK RUN VRAIL VNEG
X0 VRAIL c plate1 VRAIL sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.15
X1 plate1 c VRAIL VRAIL sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=4 l=0.15
X2 VRAIL b plate1 VRAIL sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.15
X3 n1 plate1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 n1 plate1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X6 plate1 n1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 plate1 VSS 1e-15
.ends ragnegrail_core
"""


def merged_devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_fingers_merge_with_their_areas_in_the_first_orientation():
    devices = merged_devices(extracted.merge_parallel(FINGERS))
    first = devices["X0"]
    assert first[1:6] == ["VRAIL", "c", "plate1", "VRAIL", "sky130_fd_pr__pfet_01v8"]
    values = dict(word.split("=") for word in first[6:])
    # X1 runs the other way, so its source area joins X0's drain area
    assert float(values["ad"]) == pytest.approx((0.58 + 0.5) / 2)
    assert float(values["as"]) == pytest.approx((1.16 + 0.3) / 2)
    assert float(values["pd"]) == pytest.approx((4.29 + 3) / 2)
    assert float(values["ps"]) == pytest.approx((8.58 + 2) / 2)
    assert values["m"] == "2" and values["mult"] == "2" and values["w"] == "4"
    assert "X1" not in devices


def test_other_gate_stays_apart():
    devices = merged_devices(extracted.merge_parallel(FINGERS))
    assert devices["X2"] == FINGERS.splitlines()[3].split()


def test_capacitor_units_merge_by_plate_and_shorted_units_go():
    devices = merged_devices(extracted.merge_parallel(FINGERS))
    assert devices["X3"][-2:] == ["mult=2", "m=2"]
    assert "X4" not in devices and "X5" not in devices
    # the top plate comes first, so a unit turned round is another device
    assert devices["X6"] == ["X6", "plate1", "n1", "sky130_fd_pr__cap_mim_m3_1", "l=30", "w=30"]
    assert "C0 plate1 VSS 1e-15" in extracted.merge_parallel(FINGERS)


def test_device_with_a_multiplier_fails():
    with pytest.raises(ExtractionError, match="X0 already carries a multiplier"):
        extracted.merge_parallel(FINGERS.replace("l=0.15\nX1", "l=0.15 m=2\nX1", 1))


def test_garbled_device_line_fails():
    with pytest.raises(ExtractionError, match="unparsed device line"):
        extracted.merge_parallel(FINGERS.replace("w=4 l=0.15\nX1", "w=4 l0.15\nX1", 1))
