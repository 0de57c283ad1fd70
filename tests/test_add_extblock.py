# ===========================================================================
# test_add_extblock.py  EXTBlock added over drawn poly resistors
# ===========================================================================
import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "add_extblock.py"
spec = importlib.util.spec_from_file_location("add_extblock", SCRIPT)
add_extblock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(add_extblock)


def write_gds(path, salblock_in_resistor=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    resistor = layout.create_cell("rppd_ABCDEF")
    transistor = layout.create_cell("sg13_lv_nmos_ABCDEF")
    salblock = layout.layer(28, 0)
    if salblock_in_resistor:
        resistor.shapes(salblock).insert(db.Box(0, 0, 500, 65000))
    transistor.shapes(salblock).insert(db.Box(0, 0, 300, 300))
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(transistor.cell_index(), db.Trans(db.Point(5000, 0))))
    layout.write(str(path))


def extblock_of(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    return db.Region(cell.shapes(layout.layer(111, 0)))


def test_resistor_gets_its_salblock_as_extblock(tmp_path):
    gds = tmp_path / "core.gds"
    write_gds(gds)
    assert add_extblock.add_extblock(str(gds)) == 1
    region = extblock_of(gds, "rppd_ABCDEF")
    assert region.area() == 500 * 65000
    assert region.bbox() == db.Box(0, 0, 500, 65000)


def test_other_cells_are_left_alone(tmp_path):
    gds = tmp_path / "core.gds"
    write_gds(gds)
    add_extblock.add_extblock(str(gds))
    assert extblock_of(gds, "sg13_lv_nmos_ABCDEF").is_empty()


def test_resistor_without_salblock_fails(tmp_path):
    gds = tmp_path / "core.gds"
    write_gds(gds, salblock_in_resistor=False)
    with pytest.raises(SystemExit):
        add_extblock.add_extblock(str(gds))


def test_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        add_extblock.add_extblock(str(tmp_path / "absent.gds"))
