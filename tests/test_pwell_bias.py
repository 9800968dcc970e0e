import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import pwell_bias  # noqa: E402
from drive_deck import run_drive_deck  # noqa: E402
from stress_pairs import StressError  # noqa: E402


# JUNCTIONS

def test_junctions_are_the_n_plus_terminals_of_isolated_wells(tmp_path):
    found, *_ = pwell_bias.generate(CASES / "pwell_tiny.sp", "xdut", tmp_path / "case", pdk_root="")
    assert {key: j.label for key, j in found.items()} == {
        ("next", "out"): "xdut.xnext d",
        ("out", "in"): "xdut.xsw d",
        ("out", "xdut.boost"): "xdut.xkeep d",
    }


def assert_generate_fails(tmp_path, text, message):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(StressError, match=message):
        pwell_bias.generate(deck, "xdut", tmp_path / "case", pdk_root="")


def test_a_deck_without_an_isolated_well_fails(tmp_path):
    assert_generate_fails(tmp_path, "no isolated well\nxdut a 0 leaf\n.subckt leaf a b\n"
                          "xn a a b b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends leaf\n.end\n",
                          "holds no NMOS in an isolated p-well")
    assert not list(tmp_path.glob("case_*"))


def test_a_primitive_mos_fails(tmp_path):
    assert_generate_fails(tmp_path, "primitive mos\nxdut a 0 leaf\n.subckt leaf a b\nm1 a a b a nch\n.ends leaf\n.end\n",
                          "primitive MOS has no kit polarity")


def test_missing_deck_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/pwell_bias.py"), str(tmp_path / "none.sp"),
                             str(tmp_path / "case")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


# GENERATED SCRIPTS IN NGSPICE

def run_scripts(tmp_path, drives, save="$pwell_nets"):
    stem = tmp_path / "tiny"
    pwell_bias.generate(CASES / "pwell_tiny.sp", "xdut", stem, pdk_root="")
    sources = [f"v{k} {net} 0 pwl({shape})" for k, (net, shape) in enumerate(drives.items())]
    return run_drive_deck(tmp_path, "drive the nets of the tiny wells", sources, [
        f"source {stem}_nets.ngs",
        f"save {save}",
        "tran 1n 30n",
        f"source {stem}_bias.ngs",
    ])


def figure(stdout):
    value = re.search(r"^pwell_forward_v = (\S+)$", stdout, re.M)
    junction = re.search(r"^p-well forward bias set by (.*)$", stdout, re.M)
    assert value and junction, stdout
    return float(value.group(1)), junction.group(1)


def dip(value, base=0.0):
    # moves by the value at 10 ns and returns to a fifth of it, so the worst lies mid-run
    return f"0 {base} 1n {base} 10n {base + value} 20n {base + value / 5} 30n {base + value / 5}"


def held(value):
    return f"0 {value} 30n {value}"


def test_the_deepest_dip_under_the_well_wins_when_it_comes_first(tmp_path):
    # in dips 0.7 V under out and the boost node 0.3 V, and out sits 1 V above next in reverse
    drives = {"out": held(-1.0), "in": dip(-0.7, -1.0), "xdut.boost": dip(-0.3, -1.0), "next": held(-2.0)}
    value, junction = figure(run_scripts(tmp_path, drives))
    assert value == pytest.approx(0.7, rel=1e-6)
    assert junction == "xdut.xsw d (well out, node in)"


def test_the_deepest_dip_under_the_well_wins_when_it_comes_last(tmp_path):
    drives = {"out": held(-1.0), "in": dip(-0.3, -1.0), "xdut.boost": dip(-0.7, -1.0), "next": held(-2.0)}
    value, junction = figure(run_scripts(tmp_path, drives))
    assert value == pytest.approx(0.7, rel=1e-6)
    assert junction == "xdut.xkeep d (well out, node xdut.boost)"


def test_a_node_above_its_well_is_reverse_bias(tmp_path):
    # the boost node rises 2 V above out, and only in dips 0.2 V below it
    drives = {"out": held(0.0), "in": dip(-0.2), "xdut.boost": dip(2.0), "next": held(-1.0)}
    value, junction = figure(run_scripts(tmp_path, drives))
    assert value == pytest.approx(0.2, rel=1e-6)
    assert junction == "xdut.xsw d (well out, node in)"


def test_every_junction_in_reverse_gives_a_negative_figure(tmp_path):
    drives = {"out": held(-1.0), "in": held(-0.3), "xdut.boost": held(0.5), "next": held(-1.4)}
    value, junction = figure(run_scripts(tmp_path, drives))
    assert value == pytest.approx(-0.4, rel=1e-6)
    assert junction == "xdut.xnext d (well next, node out)"


def test_missing_vectors_give_no_figure(tmp_path):
    # the boost node has no vector, and the junction after it must not reuse the stale value of in
    drives = {"out": held(-1.0), "in": dip(-0.7, -1.0), "next": held(-2.0)}
    stdout = run_scripts(tmp_path, drives)
    assert "pwell_forward_v" not in stdout
    assert "p-well junctions: 1 lack a saved vector, no figure" in stdout


def test_unsaved_vectors_give_no_figure(tmp_path):
    drives = {"out": held(-1.0), "in": dip(-0.7, -1.0), "xdut.boost": held(0.5), "next": held(-2.0)}
    stdout = run_scripts(tmp_path, drives, save="v(out) v(next)")
    assert "pwell_forward_v" not in stdout
    assert "p-well junctions: 2 lack a saved vector, no figure" in stdout


def test_a_garbled_deck_fails(tmp_path):
    assert_generate_fails(tmp_path, "garbled\nxdut a 0 leaf\n.subckt leaf a b\n"
                          "xn a a b a sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.end\n", "leaf has no .ends")
