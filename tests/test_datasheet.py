import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output ripple at 100 uA, peak to peak | at most 40 | 19.41 | mV | ss_1v62_m40 iload=100u | 15.157 | 19.41 | met on the schematic |
| Efficiency at 100 uA, drivers, amplifier and divider counted | at least 35 | 33.552 | % | ff_1v98_125 iload=100u | 33.552 | 43.536 | missed on the schematic |
"""

SWEEP = """Load sweep
==========

.. csv-table:: Regulation bench over load (extracted core)
   :header: "Corner", "Load (uA)", "VNEG (V)", "Efficiency (%)", "Result"

   "tt", "10", "-2.4924", "8.59", "holds"
   "tt", "100", "-2.4921", "39.15", "holds"
   "ff_1v98_125", "50", "", "", "no figures: the post of bench regulation exited with 1, see its log"
"""


# SIGN-OFF TABLE

def test_table_rows_by_header(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = datasheet.read_markdown_table(path)
    assert [row["Worst"] for row in rows] == ["19.41", "33.552"]
    assert rows[1]["Where"] == "ff_1v98_125 iload=100u" and rows[1]["Status"] == "missed on the schematic"


def test_short_table_row_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("| 15.157 | 19.41 | met", "| 19.41 | met"))
    with pytest.raises(DatasheetError, match="a row with 7 cells under 8 columns"):
        datasheet.read_markdown_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_markdown_table(tmp_path / "table.md")
    (tmp_path / "table.md").write_text("no table here\n")
    with pytest.raises(DatasheetError, match="holds no table"):
        datasheet.read_markdown_table(tmp_path / "table.md")


def test_rows_are_found_by_their_description():
    found = datasheet.row_figures("signoff/ragnegrail.toml")
    assert found["Output ripple at 100 uA, peak to peak"] == ("ripple", "regulation.ripple_mv")
    assert found["Drift between the halves of the regulation window"][0] == "vout_drift"


def test_source_of_each_figure():
    assert datasheet.source("regulation.vout_v") == "extracted core, other blocks schematic"
    assert datasheet.source("powerup.pwell_forward_v") == "extracted core, other blocks schematic"
    assert datasheet.source("trip.trip_vneg_v") == "schematic"
    assert datasheet.source("model.vout_v") == "model"
    assert datasheet.source("ctrl.failures") == "RTL simulation"
    assert datasheet.source("ragnegrail_core.area_um2") == "drawn layout"


# LOAD SWEEP

def test_sweep_rows_and_series(tmp_path):
    path = tmp_path / "sweep-load.rst"
    path.write_text(SWEEP)
    rows = datasheet.read_sweep(path)
    assert len(rows) == 3 and rows[2]["Result"].startswith("no figures: the post of bench regulation exited with 1, see")
    assert datasheet.sweep_series(rows, "tt", "VNEG (V)") == [(10.0, -2.4924), (100.0, -2.4921)]
    assert datasheet.sweep_series(rows, "ff_1v98_125", "VNEG (V)") == []


def test_sweep_without_table_fails(tmp_path):
    path = tmp_path / "sweep-load.rst"
    path.write_text("Load sweep\n==========\n")
    with pytest.raises(DatasheetError, match="holds no csv-table"):
        datasheet.read_sweep(path)
    with pytest.raises(DatasheetError, match="run make sweep-load first"):
        datasheet.read_sweep(tmp_path / "none.rst")


def test_printed_figures(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("model: an estimate\nvout_v = -2.4913\nripple_mv = 14.2\nnot = a figure\n")
    assert datasheet.printed_figures(path) == {"vout_v": -2.4913, "ripple_mv": 14.2}
