import subprocess
import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "fix_resistors.py"


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def resistor_cell(layout, name):
    """A 0.5 um by 4 um body with contact heads, drawn as Magic writes it."""
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(5, 0)).insert(box(-0.25, -2.43, 0.25, -2.0))
    cell.shapes(layout.layer(5, 0)).insert(box(-0.25, 2.0, 0.25, 2.43))
    for spec in ((128, 0), (52, 0)):
        cell.shapes(layout.layer(*spec)).insert(box(-0.25, -2.0, 0.25, 2.0))
    cell.shapes(layout.layer(28, 0)).insert(box(-0.45, -2.0, 0.45, 2.0))
    cell.shapes(layout.layer(14, 0)).insert(box(-0.43, -2.61, 0.43, 2.61))
    return cell


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for index, name in enumerate(("rhigh_AB12CD", "rppd_EF34GH")):
        cell = resistor_cell(layout, name)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(5.0 * index, 0)))
    layout.write(str(path))


def shapes(layout, name, spec):
    cell = layout.cell(name)
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index)).merged()


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def test_adds_extblock_and_nsd(tmp_path):
    gds = tmp_path / "res.gds"
    build(gds)
    result = run(gds)
    assert result.returncode == 0, result.stderr

    layout = db.Layout()
    layout.read(str(gds))
    to_um = layout.dbu

    extblock = shapes(layout, "rhigh_AB12CD", (111, 0))
    assert extblock.count() == 1
    assert extblock.bbox().to_dtype(to_um) == box(-0.43, -2.61, 0.43, 2.61)
    nsd = shapes(layout, "rhigh_AB12CD", (7, 0))
    assert (nsd ^ shapes(layout, "rhigh_AB12CD", (14, 0))).is_empty()

    assert shapes(layout, "rppd_EF34GH", (111, 0)).bbox().to_dtype(to_um) == box(-0.43, -2.61, 0.43, 2.61)
    assert shapes(layout, "rppd_EF34GH", (7, 0)).is_empty()
    assert shapes(layout, "top", (111, 0)).is_empty()

    # a second run adds nothing
    again = run(gds)
    assert again.returncode == 0
    assert "0 shapes added" in again.stdout


def test_unnamed_body_is_refused(tmp_path):
    layout = db.Layout()
    resistor_cell(layout, "divider")
    gds = tmp_path / "divider.gds"
    layout.write(str(gds))
    result = run(gds)
    assert result.returncode == 1
    assert "neither rhigh nor rppd" in result.stderr
    assert run(gds, "--rhigh", "divider").returncode == 0


def test_missing_and_unreadable_input(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "no such GDS file" in result.stderr

    junk = tmp_path / "junk.gds"
    junk.write_text("not a stream file\n")
    result = run(junk)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
