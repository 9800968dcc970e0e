import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import sweep_load  # noqa: E402
from sweep_load import SweepError  # noqa: E402

PRINTED = """regulation tt iload=10u vdd=1.8: vout_v=-2.4924, ripple_mv=3.705, idd_ua=158.98, efficiency_pct=8.5865, startup_us=3.1226, skip_fraction=2.7338e-07
regulation tt iload=100u vdd=1.8: vout_v=-2.4921, ripple_mv=15.157, idd_ua=351.34, efficiency_pct=39.151, startup_us=2.6657, skip_fraction=2.5309e-07
regulation tt iload=50u vdd=1.8: the post of bench regulation exited with 1: post_regulation: the cycle average is outside the band at the end
row vout, met on the schematic: -2.4921 V (at least -2.575, at most -2.425) at tt iload=100u
"""


def test_points_by_load():
    points = sweep_load.parse(PRINTED, "tt")
    assert sorted(points) == [10.0, 50.0, 100.0]
    assert points[100.0]["vout_v"] == -2.4921 and points[100.0]["ripple_mv"] == 15.157
    assert points[10.0]["efficiency_pct"] == 8.5865
    assert points[50.0].startswith("the post of bench regulation exited with 1")


def test_other_corner_gives_nothing():
    with pytest.raises(SweepError, match="no regulation point for ff_1v98_125"):
        sweep_load.parse(PRINTED, "ff_1v98_125")


def test_garbled_figures_fail():
    with pytest.raises(SweepError, match="unparsed figures"):
        sweep_load.parse(PRINTED.replace("ripple_mv=3.705", "ripple_mv=3.7x05"), "tt")
    with pytest.raises(SweepError, match="unparsed line"):
        sweep_load.parse("regulation tt iload=ten: vout_v=-2.5\n", "tt")


def test_verdict_holds_at_full_load():
    figures = {"vout_v": -2.49, "ripple_mv": 15.0, "efficiency_pct": 39.0, "startup_us": 2.7}
    assert sweep_load.verdict(100, figures) == "holds"


def test_verdict_names_each_miss():
    assert sweep_load.verdict(100, {"vout_v": -2.40, "ripple_mv": 41.0, "efficiency_pct": 33.5,
                                    "startup_us": 5.5}) == ("output outside -2.575 to -2.425 V; ripple above 40 mV; "
                                                            "efficiency below 35 %; start-up above 5 us")
    # the output band holds on both sides
    assert sweep_load.verdict(10, {"vout_v": -2.58}) == "output outside -2.575 to -2.425 V"
    assert sweep_load.verdict(10, {"vout_v": -2.42}) == "output outside -2.575 to -2.425 V"


def test_efficiency_is_held_only_at_full_load():
    assert sweep_load.verdict(10, {"vout_v": -2.49, "efficiency_pct": 8.6, "ripple_mv": 50.0}) == "holds"


def test_missing_figures_are_a_miss():
    assert sweep_load.verdict(100, {"vout_v": -2.49}) == ("ripple above 40 mV; efficiency below 35 %; "
                                                          "start-up above 5 us")
    assert sweep_load.verdict(25, {"ripple_mv": 3.0}) == "no vout_v printed"
    assert sweep_load.verdict(25, "crashed").startswith("no figures: crashed")


def test_document_records_failures_and_missing_loads():
    points = sweep_load.parse(PRINTED, "tt")
    results = {corner: points for corner, _ in sweep_load.CORNERS}
    text = sweep_load.document(results, [sweep_load.command("tt", 1.8, 5)], "2026-01-01 at 00:00 UTC")
    assert '"tt", "50"' in text and "no figures: the post of bench regulation exited with 1" in text
    assert '"tt", "25"' in text and "signoff printed no result for this load" in text
    assert '"tt", "100", "-2.4921", "15.2", "39.15", "351.3", "2.67", "2.53e-07", "holds"' in text
    assert "--at iload=10u,25u,50u,75u,100u --at vdd=1.8" in text
