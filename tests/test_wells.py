import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import ragnegrail_core_wells as core_wells  # noqa: E402
from ragnegrail_core_wells import WellError  # noqa: E402


def write_wells(path, holes, deep=(0, 0, 40, 60), cell_name="ragnegrail_core"):
    """A deep n-well under an n-well frame with rectangular holes, all in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    if deep:
        cell.shapes(layout.layer(64, 18)).insert(db.DBox(*deep))
        frame = db.Region(db.DBox(deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4).to_itype(layout.dbu))
    else:
        frame = db.Region(db.DBox(-0.4, -0.4, 40.4, 60.4).to_itype(layout.dbu))
    for hole in holes:
        frame -= db.Region(db.DBox(*hole).to_itype(layout.dbu))
    cell.shapes(layout.layer(64, 20)).insert(frame)
    layout.write(str(path))
    return path


TALL = (2, 2, 12, 22)
WIDE = (2, 30, 14, 45)


def test_areas_and_perimeters(tmp_path):
    found = core_wells.wells(str(write_wells(tmp_path / "a.gds", [TALL, WIDE])))
    assert [one["area"] for one in found["pwells"]] == pytest.approx([200.0, 180.0], abs=1e-6)
    assert [one["perimeter"] for one in found["pwells"]] == pytest.approx([60.0, 54.0], abs=1e-6)
    assert found["dnwells"][0]["area"] == pytest.approx(2400.0, abs=1e-6)
    assert found["dnwells"][0]["perimeter"] == pytest.approx(200.0, abs=1e-6)


def test_order_is_bottom_up_whatever_the_sizes(tmp_path):
    low_wide = (2, 2, 14, 17)
    high_tall = (2, 30, 12, 50)
    found = core_wells.wells(str(write_wells(tmp_path / "b.gds", [high_tall, low_wide])))
    assert [one["area"] for one in found["pwells"]] == pytest.approx([180.0, 200.0], abs=1e-6)
    assert found["pwells"][0]["y"] < found["pwells"][1]["y"]


def test_table_prints_each_well(tmp_path, capsys):
    assert core_wells.main([str(write_wells(tmp_path / "c.gds", [TALL, WIDE]))]) == 0
    text = capsys.readouterr().out
    assert "| p-well 1 | 200.0 | 60.00 |" in text
    assert "| p-well 2 | 180.0 | 54.00 |" in text
    assert "| deep n-well 1 | 2400.0 | 200.00 |" in text


def test_missing_file_fails(tmp_path):
    with pytest.raises(WellError, match="no such file"):
        core_wells.wells(str(tmp_path / "none.gds"))
    assert core_wells.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a layout")
    with pytest.raises(WellError):
        core_wells.wells(str(path))


def test_missing_cell_fails(tmp_path):
    path = write_wells(tmp_path / "d.gds", [TALL], cell_name="other")
    with pytest.raises(WellError, match="no cell ragnegrail_core"):
        core_wells.wells(str(path))


def test_missing_deep_nwell_fails(tmp_path):
    with pytest.raises(WellError, match="no deep n-well"):
        core_wells.wells(str(write_wells(tmp_path / "e.gds", [TALL], deep=None)))


def test_deep_nwell_without_pwell_fails(tmp_path):
    with pytest.raises(WellError, match="holds no p-well"):
        core_wells.wells(str(write_wells(tmp_path / "f.gds", [])))
