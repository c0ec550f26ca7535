import subprocess
import sys

import klayout.db as db
import pytest

from layout.sky130 import bitcell, column, tech
from layout.sky130.devices import WIDEST
import layout_helpers as helpers
from layout_helpers import COMMITTED, labels, ports, region


def draw_with(monkeypatch, change):
    return helpers.draw_with(monkeypatch, change, column, column.SECTION)


@pytest.fixture(scope="module")
def drawn():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, column.draw(layout)


def covered(layout, cell, name, x0, y0, x1, y1):
    probe = db.Region(db.DBox(x0, y0, x1, y1).to_itype(layout.dbu))
    return (probe - region(layout, cell, name)).is_empty()


def test_outline_is_one_bit_cell_wide(drawn):
    layout, cell = drawn
    box = cell.dbbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.right == pytest.approx(bitcell.plan()["width"])
    assert box.top == pytest.approx(column.plan()["height"])
    assert region(layout, cell, "met3").is_empty()


def test_every_port_is_labelled(drawn):
    layout, cell = drawn
    assert set(labels(layout, cell)) == ports("column")


def test_bit_lines_leave_the_top_edge_where_the_bit_cell_has_them(drawn):
    layout, cell = drawn
    found, top = labels(layout, cell), cell.dbbox().top
    for name, (metal, (x0, _, x1, _)) in bitcell.pins().items():
        if metal != "met2":
            continue
        x = (x0 + x1) / 2
        assert found[name][0] == "met2"
        assert found[name][1] == pytest.approx(x)
        assert top - 0.3 < found[name][2] < top
        assert covered(layout, cell, "met2", x - 0.13, top - 2, x + 0.13, top)


def test_data_lines_leave_the_bottom_edge_in_met2(drawn):
    layout, cell = drawn
    found = labels(layout, cell)
    for name, x in (("D", column.D_X), ("Q", column.Q_X)):
        assert found[name] == ("met2", pytest.approx(x), pytest.approx(0.15))
        assert covered(layout, cell, "met2", x - 0.1, 0, x + 0.1, 1)


def test_shared_lines_cross_the_whole_pitch(drawn):
    layout, cell = drawn
    p = column.plan()
    for name in ("WE", "PCHB", "VDDH", "VDDL", "VSS", "write_vss"):
        assert covered(layout, cell, "met1", 0, p[name] - 0.1, column.WIDTH, p[name] + 0.1), name


def test_vddh_and_vddl_wells_are_a_well_space_apart(drawn):
    layout, cell = drawn
    wells = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region(layout, cell, "nwell").merged().each()),
                   key=lambda box: box.bottom)
    assert len(wells) == 2
    assert wells[1].bottom - wells[0].top >= 1.27
    assert all((box.left, box.right) == (0, pytest.approx(column.WIDTH)) for box in wells)


def test_thirteen_gates_of_which_eight_are_low_threshold(drawn):
    layout, cell = drawn
    channels = (region(layout, cell, "poly") & region(layout, cell, "diff")).merged()
    assert channels.count() == 13
    assert (channels & region(layout, cell, "lvtn")).merged().count() == 8


def test_write_finger_is_as_tall_as_the_sizing_asks(monkeypatch):
    def measure(width):
        layout, cell = draw_with(monkeypatch, lambda sizes: sizes["wr_n"].update(w=width))
        channels = (region(layout, cell, "poly") & region(layout, cell, "diff") & region(layout, cell, "lvtn"))
        tallest = max(polygon.bbox().height() for polygon in channels.merged().each()) * layout.dbu
        return tallest, cell.dbbox().top

    narrow, wide = measure(1.1), measure(COMMITTED[column.SECTION]["wr_n"]["w"])
    assert wide[0] == pytest.approx(COMMITTED[column.SECTION]["wr_n"]["w"])
    assert wide[1] - narrow[1] == pytest.approx(wide[0] - narrow[0])


def test_wells_pass_the_split_check(drawn, tmp_path):
    layout, _ = drawn
    path = tmp_path / "column.gds"
    layout.write(str(path))
    result = subprocess.run([sys.executable, "checks/nwell_split.py", str(path), "--top", "column"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines()[-1] == "nwell_split: PASS"


@pytest.mark.parametrize("change, message", [
    (lambda sizes: sizes["qo_p"].update(w=WIDEST + 0.005), "does not fit the row"),
    (lambda sizes: sizes["wr_n"].update(l=0.30), "does not fit the 2.98 um column"),
    (lambda sizes: sizes["rd_n"].update(fingers=2), "single-finger"),
    (lambda sizes: sizes["eq_p"].update(w=0.42), "widths must agree"),
    (lambda sizes: sizes.pop("din_n"), "missing"),
    (lambda sizes: sizes["wr_n"].update(w="wide"), "not a size in um"),
])
def test_bad_sizing_is_refused(monkeypatch, change, message):
    with pytest.raises(ValueError, match=message):
        draw_with(monkeypatch, change)
