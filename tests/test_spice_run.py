import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import spice_run  # noqa: E402

CASES = ROOT / "tests" / "cases"


# NGSPICE OUTPUT

def test_read_columns_of_a_loop_file():
    columns = spice_run.read_columns(CASES / "stability_loop_good.dat", ["frequency", "loop_re", "loop_im"])
    assert columns["frequency"][0] == pytest.approx(1e3)
    assert columns["loop_re"][0] == pytest.approx(-250.0)
    assert columns["loop_im"][-1] == pytest.approx(-0.125)


@pytest.mark.parametrize("name", ["stability_loop_garbled.dat", "stability_loop_short_line.dat",
                                  "stability_loop_no_column.dat", "stability_loop_nan.dat",
                                  "stability_loop_missing.dat"])
def test_read_columns_of_a_bad_file_fails(name):
    with pytest.raises(spice_run.SpiceError):
        spice_run.read_columns(CASES / name, ["frequency", "loop_re", "loop_im"])


def test_read_echoed():
    log = "vneg_op = -2.5012\nvrail_op = 1.3378\n"
    assert spice_run.read_echoed(log, ["vneg_op", "vrail_op"]) == {"vneg_op": -2.5012, "vrail_op": 1.3378}


@pytest.mark.parametrize("log", ["", "vneg_op = \n", "vneg_op = abc\n", "vneg_op = nan\n",
                                 "vneg_op = -2.5\nvneg_op = -2.4\n"])
def test_read_echoed_of_a_bad_log_fails(log):
    with pytest.raises(spice_run.SpiceError):
        spice_run.read_echoed(log, ["vneg_op"])


def test_ngspice_error_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = "deck with a missing subcircuit\nx1 a 0 nosuchcell\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice_run.SpiceError):
        spice_run.run_ngspice(deck, tmp_path, "broken")


def test_ngspice_clean_run(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = ("divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nset num_threads=1\nop\n"
            "let half = v(b)\necho \"half = $&half\"\n.endc\n.end\n")
    log = spice_run.run_ngspice(deck, tmp_path, "divider")
    assert spice_run.read_echoed(log, ["half"])["half"] == pytest.approx(1.0)



# NGSPICE LOG

def test_a_completed_gmin_search_is_no_error():
    log = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x.t1\n"
           "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
           "Note: True gmin stepping completed\n")
    assert spice_run.log_error(log) is None


def test_a_failed_gmin_search_is_an_error():
    log = "Warning: Dynamic gmin stepping failed\nError: no convergence in operating point\n"
    assert spice_run.log_error(log) is not None
    assert spice_run.log_error("Warning: Dynamic gmin stepping failed\n") is not None


def test_an_error_after_a_completed_search_still_counts():
    log = ("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n"
           "Error: measure  pm  failed\n")
    assert spice_run.log_error(log) == "Error"


def test_an_overflow_that_ends_a_gmin_step_is_part_of_the_search():
    overflow = ("Note: Starting dynamic gmin stepping\n\nError: 1.5e+300, 2 out of range for ^\n"
                "    in line b.xamplifier.xrzero.x0.brbody\n\nWarning: Dynamic gmin stepping failed\n")
    assert spice_run.log_error(overflow + "Note: True gmin stepping completed\n") is None
    assert spice_run.log_error(overflow) is not None
    assert spice_run.log_error("Note: Dynamic gmin stepping completed\n" + overflow) is not None
    assert spice_run.log_error("Error: 1.5e+300, 2 out of range for ^\nstepping completed\n") is not None


def test_read_echoed_takes_a_measure_line():
    log = "a = 1.5\nb = 2e-3 from= 0 to= 1\n"
    assert spice_run.read_echoed(log, ["a", "b"]) == {"a": 1.5, "b": 2e-3}


def test_environment_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice_run.SpiceError, match="SIGNOFF_DIR"):
        spice_run.environment()


def test_environment_garbled(monkeypatch):
    for name, value in (("SIGNOFF_DIR", "/tmp"), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "1.8V"), ("SIGNOFF_VREF", "1.2"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    with pytest.raises(spice_run.SpiceError, match="not a number"):
        spice_run.environment()
