import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ctrl_flow  # noqa: E402
from ctrl_flow import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ctrl_flow"
LIBERTIES = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
             "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


@pytest.fixture
def flow(tmp_path):
    shutil.copytree(CASES, tmp_path / "flow")
    return tmp_path / "flow"


def collect(folder):
    return ctrl_flow.collect(folder / "reports", folder / "logs", LIBERTIES)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# KNOWN ANSWERS

def test_case_gives_its_violations_and_slacks(flow):
    kinds, slacks = collect(flow)
    assert kinds == {"route_drc": 2, "antenna_nets": 1, "antenna_pins": 0,
                     "max_slew": 4, "max_capacitance": 0, "max_fanout": 0}
    assert slacks == {"setup_slack_slow_ns": 3.776, "hold_slack_slow_ns": 0.6135,
                      "setup_slack_fast_ns": -0.25, "hold_slack_fast_ns": -0.0315}


def test_negative_slack_is_kept_with_its_sign():
    text = (CASES / "reports" / "timing_fast.rpt").read_text()
    figures = ctrl_flow.corner_figures(text, "fast", LIBERTIES["fast"])
    assert figures["setup_slack_ns"] == -0.25
    assert figures["hold_slack_ns"] == -0.0315


def test_corners_are_not_swapped(flow):
    edit(flow / "reports" / "timing_slow.rpt", "setup_slack_ns 3.7760", "setup_slack_ns 1.2000")
    _, slacks = collect(flow)
    assert slacks["setup_slack_slow_ns"] == 1.2
    assert slacks["setup_slack_fast_ns"] == -0.25


def test_route_drc_report_counts_each_violation():
    text = (CASES / "reports" / "5_route_drc.rpt").read_text()
    assert ctrl_flow.route_drc_count(text) == 2
    assert ctrl_flow.route_drc_count("") == 0


def test_printed_figures(monkeypatch, capsys):
    monkeypatch.setattr(ctrl_flow, "run", lambda cores: collect(CASES))
    monkeypatch.setattr(sys, "argv", ["ctrl_flow.py"])
    assert ctrl_flow.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1:] == ["violations = 7",
                         "setup_slack_slow_ns = 3.7760", "hold_slack_slow_ns = 0.6135",
                         "setup_slack_fast_ns = -0.2500", "hold_slack_fast_ns = -0.0315"]


# MISSING AND GARBLED REPORTS

@pytest.mark.parametrize("name", ["reports/timing_slow.rpt", "reports/timing_fast.rpt",
                                  "reports/5_route_drc.rpt", "logs/5_2_route.json",
                                  "logs/6_report.json"])
def test_missing_report_fails(flow, name):
    (flow / name).unlink()
    with pytest.raises(FlowError, match="missing"):
        collect(flow)


@pytest.mark.parametrize("old, new", [
    ("hold_slack_ns 0.6135", "hold_slack_ns 0.61.35"),
    ("hold_slack_ns 0.6135", "hold slack 0.6135"),
    ("hold_slack_ns 0.6135\n", ""),
    ("setup_slack_ns 3.7760", "setup_slack_ns 1e+30"),
    ("setup_slack_ns 3.7760", "setup_slack_ns nan"),
    ("corner slow", "corner fast"),
    ("ss_n40C_1v60", "tt_025C_1v80"),
    ("derate 0.95 1.05", "derate 1.0 1.0"),
    ("constraints complete", "constraints incomplete"),
    ("underated_hold_slack_ns 0.6715", "underated_hold_slack_ns 0.6135"),
    ("corner slow\n", "corner slow\ncorner slow\n"),
])
def test_garbled_corner_report_fails(flow, old, new):
    edit(flow / "reports" / "timing_slow.rpt", old, new)
    with pytest.raises(FlowError):
        collect(flow)


def test_truncated_corner_report_fails(flow):
    path = flow / "reports" / "timing_slow.rpt"
    path.write_text(path.read_text()[:40])
    with pytest.raises(FlowError):
        collect(flow)


def test_garbled_route_drc_report_fails(flow):
    edit(flow / "reports" / "5_route_drc.rpt", "violation type: Metal Spacing", "Metal Spacing")
    with pytest.raises(FlowError, match="unparsed"):
        collect(flow)


def test_route_drc_report_against_metrics_fails_when_they_disagree(flow):
    edit(flow / "logs" / "5_2_route.json", '"detailedroute__route__drc_errors": 2',
         '"detailedroute__route__drc_errors": 1')
    with pytest.raises(FlowError, match="lists 2 violations"):
        collect(flow)


@pytest.mark.parametrize("old, new", [
    ('"finish__timing__drv__max_slew": 4,', ""),
    ('"finish__timing__drv__max_slew": 4', '"finish__timing__drv__max_slew": "4"'),
    ('"finish__timing__drv__max_slew": 4', '"finish__timing__drv__max_slew": 4.5'),
    ('"finish__timing__drv__max_slew": 4', '"finish__timing__drv__max_slew": -1'),
    ("}", ""),
])
def test_garbled_metrics_fail(flow, old, new):
    edit(flow / "logs" / "6_report.json", old, new)
    with pytest.raises(FlowError):
        collect(flow)


def test_failed_flow_prints_no_figure(monkeypatch, capsys):
    def failed(cores):
        raise FlowError("flow failed with exit 2")

    monkeypatch.setattr(ctrl_flow, "run", failed)
    monkeypatch.setattr(sys, "argv", ["ctrl_flow.py"])
    assert ctrl_flow.main() == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "flow failed" in captured.err
