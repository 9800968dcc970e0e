import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import stress_pairs  # noqa: E402
from drive_deck import run_drive_deck  # noqa: E402

TINY_PAIRS = {
    ("0", "out"): ("xdut.xhv d-s", 10.5, "xdut.xhv d-s"),
    ("0", "vdd"): ("xdut.xleg.xr r0-sub", 1.98, "xdut.xlv g-s"),
    ("0", "xdut.mid"): ("xdut.xhv g-s", 1.98, "xdut.xlv d-s"),
    ("0", "xdut.xleg.inner"): ("xdut.xleg.xr r1-sub", 5.5, "xdut.xleg.xr r1-sub"),
    ("out", "xdut.mid"): ("xdut.xhv d-g", 5.5, "xdut.xhv d-g"),
    ("vdd", "xdut.mid"): ("xdut.xlv d-g", 1.98, "xdut.xlv d-g"),
    ("vdd", "xdut.xleg.inner"): ("xdut.xleg.xr r0-r1", 5.5, "xdut.xleg.xr r0-r1"),
    ("xdut.mid", "xdut.xleg.inner"): ("xdut.xleg.xc c0-c1", 5.5, "xdut.xleg.xc c0-c1"),
}


def tiny_devices():
    netlist = stress_pairs.Netlist()
    netlist.read_deck(CASES / "stress_tiny.sp")
    return stress_pairs.flatten(netlist, "xdut", {})


# FLATTENING

def test_flatten_maps_nets_through_the_hierarchy():
    devices, skipped = tiny_devices()
    found = {d.path: (d.kind, d.terminals, d.nets) for d in devices}
    assert found == {
        "xdut.xleg.xr": ("sky130_fd_pr__res_xhigh_po_0p35", ("r0", "r1", "sub"),
                         ("vdd", "xdut.xleg.inner", "0")),
        "xdut.xleg.xc": ("sky130_fd_pr__cap_mim_m3_1", ("c0", "c1"),
                         ("xdut.xleg.inner", "xdut.mid")),
        "xdut.xhv": ("sky130_fd_pr__nfet_g5v0d10v5", ("d", "g", "s", "b"),
                     ("out", "xdut.mid", "0", "0")),
        "xdut.xlv": ("sky130_fd_pr__nfet_01v8", ("d", "g", "s", "b"),
                     ("xdut.mid", "vdd", "0", "0")),
    }
    assert skipped == ["xdut.aprobe"]


def test_standard_cell_takes_its_ports_from_the_kit():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must point at the kit"
    netlist = stress_pairs.Netlist()
    netlist.read_deck(CASES / "stress_cell.sp")
    devices, _ = stress_pairs.flatten(netlist, "xdut", stress_pairs.kit_cell_ports(pdk_root))
    assert [(d.path, d.terminals, d.nets) for d in devices] == [
        ("xdut.xbuf", ("a", "vgnd", "vnb", "vpb", "vpwr", "x"), ("in", "0", "0", "vdd", "vdd", "out"))]


def test_standard_cell_without_kit_ports_fails():
    netlist = stress_pairs.Netlist()
    netlist.read_deck(CASES / "stress_cell.sp")
    with pytest.raises(stress_pairs.StressError, match="ports of sky130_fd_sc_hd__buf_2"):
        stress_pairs.flatten(netlist, "xdut", {})


# PAIRS AND RATINGS

def test_pairs_are_deduplicated_and_take_the_lowest_rating():
    devices, _ = tiny_devices()
    pairs = stress_pairs.terminal_pairs(devices)
    assert {key: (p.label, p.rating, p.rated_by) for key, p in pairs.items()} == TINY_PAIRS


def test_rating_table():
    rows = {
        "sky130_fd_pr__nfet_01v8": (1.98, 1.98),
        "sky130_fd_pr__pfet_01v8": (1.98, 1.98),
        "sky130_fd_pr__nfet_g5v0d10v5": (5.5, 10.5),
        "sky130_fd_pr__pfet_g5v0d10v5": (5.5, 10.5),
        "sky130_fd_pr__res_xhigh_po_2p85": (5.5, 5.5),
        "sky130_fd_pr__res_high_po_0p35": (5.5, 5.5),
        "sky130_fd_pr__cap_mim_m3_1": (5.5, 5.5),
        "sky130_fd_pr__model__parasitic__diode_pw2dn": (5.5, 5.5),
        "sky130_fd_sc_hd__buf_2": (1.98, 1.98),
    }
    for kind, ratings in rows.items():
        assert stress_pairs.device_type(kind, "here")[1:] == ratings, kind


@pytest.mark.parametrize("case, message", [
    ("stress_unrated.sp", "no voltage rating for device type sky130_fd_pr__nfet_03v3_nvt"),
    ("stress_primitive.sp", "no voltage rating for device type primitive r"),
])
def test_unknown_device_type_fails(tmp_path, case, message):
    with pytest.raises(stress_pairs.StressError, match=message):
        stress_pairs.generate(CASES / case, "xdut", tmp_path / "case", pdk_root="")
    assert not list(tmp_path.iterdir())


def test_title_line_is_not_an_element(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("unknown title words\nxdut a 0 leaf\n.subckt leaf a b\n"
                    "xn a a b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends leaf\n.end\n")
    devices, pairs, *_ = stress_pairs.generate(deck, "xdut", tmp_path / "case", pdk_root="")
    assert [d.path for d in devices] == ["xdut.xn"]
    assert list(pairs) == [("0", "a")]


def test_unknown_cell_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("unknown cell\nxdut a 0 nokit_cell\n.end\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts/stress_pairs.py"), str(deck),
                             str(tmp_path / "case")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "nokit_cell is not defined" in result.stderr


def test_missing_deck_fails(tmp_path):
    with pytest.raises(stress_pairs.StressError, match="cannot read"):
        stress_pairs.generate(tmp_path / "none.sp", "xdut", tmp_path / "case")


# GENERATED SCRIPTS IN NGSPICE

def run_ngspice(tmp_path, drives, save=True):
    """Drive each net of the tiny block from a source and run the generated scripts."""
    stem = tmp_path / "tiny"
    stress_pairs.generate(CASES / "stress_tiny.sp", "xdut", stem, pdk_root="")
    sources = [f"v{k} {net} 0 pwl(0 0 {shape})" for k, (net, shape) in enumerate(drives.items())]
    return run_drive_deck(tmp_path, "drive the nets of the tiny block", sources, [
        f"source {stem}_nets.ngs" if save else "",
        "save $stress_nets" if save else "",
        "tran 1n 30n",
        f"source {stem}_pairs.ngs",
    ])


def run_scripts(tmp_path, drives):
    stdout = run_ngspice(tmp_path, drives)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", stdout, re.M))
    stress = re.search(r"^stress set by (.*)$", stdout, re.M)
    rating = re.search(r"^rating set by (.*)$", stdout, re.M)
    assert stress and rating, stdout
    return (float(figures["vstress_v"]), stress.group(1),
            float(figures["vrating_pct"]), rating.group(1))


def peak(value):
    # rises to the value at 10 ns and falls back to a fifth of it, so the worst lies mid-run
    return f"1n 0 10n {value} 20n {value / 5} 30n {value / 5}"


def held(value):
    return f"1n {value} 30n {value}"


def test_script_picks_a_late_stress_pair_and_an_early_rating_pair(tmp_path):
    # (out, mid) is fifth in the script at 3.5 V, (0, vdd) second at 1.8 V over 1.98 V
    drives = {"vdd": held(1.8), "out": peak(-3.0), "xdut.mid": held(0.5),
              "xdut.xleg.inner": held(1.0)}
    stress, stress_pair, rating, rating_pair = run_scripts(tmp_path, drives)
    assert stress == pytest.approx(3.5, rel=1e-6)
    assert stress_pair == "xdut.xhv d-g (out, xdut.mid)"
    assert rating == pytest.approx(100 * 1.8 / 1.98, rel=1e-6)
    assert rating_pair == "xdut.xlv g-s (0, vdd) rated 1.98 volts"


def test_script_picks_an_early_stress_pair_and_a_late_rating_pair(tmp_path):
    # (0, out) is first in the script at 3.0 V, (vdd, mid) sixth at 1.2 V over 1.98 V
    drives = {"vdd": held(1.0), "out": peak(-3.0), "xdut.mid": held(-0.2),
              "xdut.xleg.inner": held(0.1)}
    stress, stress_pair, rating, rating_pair = run_scripts(tmp_path, drives)
    assert stress == pytest.approx(3.0, rel=1e-6)
    assert stress_pair == "xdut.xhv d-s (0, out)"
    assert rating == pytest.approx(100 * 1.2 / 1.98, rel=1e-6)
    assert rating_pair == "xdut.xlv d-g (vdd, xdut.mid) rated 1.98 volts"


def test_script_with_a_missing_net_prints_no_figure(tmp_path):
    # the inner net of the leg has no vector, and the pairs after it must not reuse a stale value
    drives = {"vdd": held(1.8), "out": peak(-3.0), "xdut.mid": held(0.5)}
    stdout = run_ngspice(tmp_path, drives, save=False)
    assert "vstress_v" not in stdout and "vrating_pct" not in stdout
    assert "stress pairs: 3 pairs lack a saved vector, no figures" in stdout


# EXTRACTED CELLS

def test_wiring_is_left_out_and_junctions_are_rated(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("extracted cell\nxdut a 0 ext\n.subckt ext a b\nCjunction1 a b 1p\nCw0 a b 1f\n"
                    "Rw3 a b 10\nRfloat0 a b 1e15\n.ends ext\n.end\n")
    devices, pairs, skipped, *_ = stress_pairs.generate(deck, "xdut", tmp_path / "case", pdk_root="")
    assert [(d.path, d.kind) for d in devices] == [("xdut.cjunction1", "junction")]
    assert {key: (p.label, p.rating) for key, p in pairs.items()} == {
        ("0", "a"): ("xdut.cjunction1 anode-cathode", 5.5)}
    assert skipped == ["3 wiring elements of extracted cells"]


def test_other_primitives_of_an_extracted_cell_still_fail(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("extracted cell\nxdut a 0 ext\n.subckt ext a b\nCload a b 1p\n.ends ext\n.end\n")
    with pytest.raises(stress_pairs.StressError, match="no voltage rating for device type primitive c"):
        stress_pairs.generate(deck, "xdut", tmp_path / "case", pdk_root="")


# THE DECK THAT NGSPICE RUNS

def fake_process(proc, pid, parent, words, folder):
    entry = proc / str(pid)
    entry.mkdir(parents=True)
    (entry / "cmdline").write_bytes(b"\0".join(word.encode() for word in words) + b"\0")
    (entry / "status").write_text(f"Name:\t{Path(words[0]).name}\nPPid:\t{parent}\n")
    (entry / "cwd").symlink_to(folder)


def test_running_deck_is_found_up_the_parents(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text("deck\n")
    proc = tmp_path / "proc"
    fake_process(proc, 40, 1, ["/usr/bin/ngspice", "-b", "run.sp"], folder)
    fake_process(proc, 41, 40, ["sh", "-c", "python3 stress_pairs.py"], folder)
    assert stress_pairs.running_deck(proc, 41) == folder / "run.sp"


@pytest.mark.parametrize("words, message", [
    (["python3", "other.sp"], "no ngspice process"),
    (["ngspice", "-b"], "runs 0 deck files"),
])
def test_running_deck_without_one_ngspice_deck_fails(tmp_path, words, message):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "other.sp").write_text("deck\n")
    proc = tmp_path / "proc"
    fake_process(proc, 40, 1, words, folder)
    with pytest.raises(stress_pairs.StressError, match=message):
        stress_pairs.running_deck(proc, 40)


def test_deck_generates_its_own_pairs_while_it_runs(tmp_path):
    # 3 V across the junction, rated 5.5 V; the wiring capacitor carries no rating
    stdout = run_drive_deck(tmp_path, "a deck that measures itself", [
        "va a 0 pwl(0 0 10n 3 20n 1)",
        "xdut a 0 ext",
        ".subckt ext a b",
        "Cjunction1 a b 1p",
        "Cw0 a b 1f",
        ".ends ext",
    ], [
        f"shell {sys.executable} {ROOT / 'scripts' / 'stress_pairs.py'} --running stress --top xdut",
        "source stress_nets.ngs",
        "save $stress_nets",
        "tran 1n 30n",
        "source stress_pairs.ngs",
    ])
    figures = dict(re.findall(r"^(\w+) = (\S+)$", stdout, re.M))
    assert float(figures["vstress_v"]) == pytest.approx(3.0, rel=1e-6)
    assert float(figures["vrating_pct"]) == pytest.approx(100 * 3.0 / 5.5, rel=1e-6)
    assert "rating set by xdut.cjunction1 anode-cathode (0, a) rated 5.5 volts" in stdout


def test_giving_both_a_deck_and_running_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/stress_pairs.py"), str(CASES / "stress_tiny.sp"),
                             str(tmp_path / "case"), "--running"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and "either a deck or --running" in result.stderr


def test_first_definition_of_a_subcircuit_wins(tmp_path):
    # ngspice keeps the first, so an extracted cell included first replaces the schematic after it
    deck = tmp_path / "deck.sp"
    deck.write_text("two definitions\nxdut a 0 blk\n.subckt blk a b\nCjunction1 a b 1p\n.ends blk\n"
                    ".subckt blk a b\nxn a a b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends blk\n.end\n")
    devices, *_ = stress_pairs.generate(deck, "xdut", tmp_path / "case", pdk_root="")
    assert [d.path for d in devices] == ["xdut.cjunction1"]
