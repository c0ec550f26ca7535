import subprocess
import sys

import klayout.db as db
import pytest

from layout.sky130 import colperiph, column, enconv, floorplan, tech
from layout.sky130.devices import HIGH, LOW, VDDH_RAIL, WIDEST
from layout.sky130.rowdec import ports as pin_boxes
from layout_helpers import COMMITTED, draw_with, labels, ports, region


@pytest.fixture(scope="module")
def drawn():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, colperiph.draw(layout)


def placed(cell, name):
    found = [instance for instance in cell.each_inst() if instance.cell.name == name]
    assert len(found) == 1, name
    return found[0]


def probe(layout, x, y):
    return db.Region(db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01).to_itype(layout.dbu))


def gates(layout, cell):
    return (region(layout, cell, "poly") & region(layout, cell, "diff")).count()


def test_outline_lies_under_the_array(drawn):
    _, cell = drawn
    box = cell.dbbox()
    assert box.top == 0
    assert box.left >= 0 and box.right <= floorplan.array_width()
    assert box.height() <= colperiph.HEIGHT_LIMIT


def test_every_port_is_labelled(drawn):
    layout, cell = drawn
    assert set(labels(layout, cell)) == ports("colperiph")


def test_columns_hang_from_the_top_edge_at_the_floorplan_positions(drawn):
    _, cell = drawn
    placed = sorted((round(instance.dcplx_trans.disp.x, 3), round(instance.dbbox().top, 3))
                    for instance in cell.each_inst() if instance.cell.name == column.NAME)
    assert placed == [(floorplan.column_x(bit), 0) for bit in range(floorplan.COLUMNS)]


def test_bit_lines_at_the_top_edge_and_data_at_the_bottom(drawn):
    layout, cell = drawn
    found, bottom = labels(layout, cell), cell.dbbox().bottom
    for bit in range(floorplan.COLUMNS):
        x = floorplan.column_x(bit)
        for name, offset in (("BL", column.BL_X), ("BLB", column.BLB_X)):
            metal, x_label, y_label = found[f"{name}{bit}"]
            assert (metal, x_label) == ("met2", pytest.approx(x + offset))
            assert -0.3 < y_label < 0
        for name, offset in (("D", column.D_X), ("Q", column.Q_X)):
            metal, x_label, y_label = found[f"{name}{bit}"]
            assert (metal, x_label) == ("met3", pytest.approx(x + offset))
            assert y_label - bottom < 0.3


def test_controls_and_supplies_reach_the_left_or_bottom_edge(drawn):
    layout, cell = drawn
    box = cell.dbbox()
    pins = {name: boxes[0] for name, boxes in pin_boxes(layout, cell).items()}
    assert pins["WE"][0] == "met1" and pins["WE"][1].left == box.left
    assert pins["PRE"][0] == "met2" and pins["PRE"][1].bottom == box.bottom
    for name, metal in (("VDDH", "met2"), ("VSS", "met2"), ("VDDL", "met3")):
        assert pins[name][0] == metal
        assert pins[name][1].bottom == box.bottom and pins[name][1].height() > box.height() - 0.1


def test_wells_pass_the_split_check(drawn, tmp_path):
    layout, _ = drawn
    path = tmp_path / "colperiph.gds"
    layout.write(str(path))
    result = subprocess.run([sys.executable, "checks/nwell_split.py", str(path), "--top", "colperiph"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    wells = [line for line in result.stdout.splitlines() if line.startswith("nwell ")]
    assert sum("tap nets VDDL," in line for line in wells) == 3
    assert sum("tap nets VDDH," in line for line in wells) == 2


def test_columns_are_free_of_met3_right_of_the_vddl_strap(drawn):
    layout, cell = drawn
    left = colperiph.VDDL_X + colperiph.VDDL_HALF
    columns = db.Region(db.DBox(left, -column.plan()["height"], cell.dbbox().right, 0).to_itype(layout.dbu))
    assert (region(layout, cell, "met3") & columns).is_empty()


# WRITE-ENABLE BUFFER
@pytest.mark.parametrize("name, devices", [
    ("colperiph_prein", ("prein_n", "prein_p")),
    ("colperiph_webuf", ("webuf1_n", "webuf1_p", "webuf2_n", "webuf2_p")),
])
def test_inverter_rows_hold_every_finger_of_the_sizing(drawn, name, devices):
    layout, cell = drawn
    row = placed(cell, name).cell
    assert gates(layout, row) == sum(COMMITTED[column.SECTION][device]["fingers"] for device in devices)


def test_buffer_sits_two_rows_below_the_inverter_left_of_the_last_tap_column(drawn):
    _, cell = drawn
    inverter, buffer = placed(cell, "colperiph_prein"), placed(cell, "colperiph_webuf")
    converter = placed(cell, enconv.NAME)
    assert buffer.dcplx_trans.disp.x == pytest.approx(inverter.dcplx_trans.disp.x)
    assert buffer.dcplx_trans.disp.y == pytest.approx(inverter.dcplx_trans.disp.y - 2 * tech.ROW_PITCH)
    assert buffer.dbbox().left > converter.dbbox().right
    assert buffer.dbbox().right <= floorplan.tap_x(floorplan.COLUMNS // floorplan.GROUP)


def test_we_port_runs_in_the_channel_to_webuf1(drawn):
    layout, cell = drawn
    pin = pin_boxes(layout, cell)["WE"][0][1]
    line = region(layout, cell, "met1").merged().interacting(db.Region(pin.to_itype(layout.dbu)))
    assert line.count() == 1
    span = line.bbox().to_dtype(layout.dbu)
    bottom = -column.plan()["height"]
    assert bottom - colperiph.CHANNEL < span.bottom and span.top < bottom
    riser = floorplan.tap_x(1) + colperiph.WE_RISER
    buffer_y = placed(cell, "colperiph_webuf").dcplx_trans.disp.y
    vias = region(layout, cell, "via")
    assert not (vias & line & probe(layout, riser, pin.center().y)).is_empty()
    assert not (vias & probe(layout, riser, buffer_y + HIGH)).is_empty()


def test_wei_climbs_to_the_columns_write_enable_line(drawn):
    layout, cell = drawn
    x = floorplan.column_x(floorplan.COLUMNS - 1) + column.WIDTH + colperiph.WEI_RISER
    buffer_y = placed(cell, "colperiph_webuf").dcplx_trans.disp.y
    line_y = -column.plan()["height"] + column.plan()["WE"]
    vias, met2 = region(layout, cell, "via"), region(layout, cell, "met2")
    for y in (buffer_y + LOW, line_y):
        assert not (vias & probe(layout, x, y)).is_empty()
    assert (db.Region(db.DBox(x - 0.1, buffer_y + LOW, x + 0.1, line_y).to_itype(layout.dbu)) - met2).is_empty()


def test_buffer_vddl_rail_is_tied_to_the_inverter_rail(drawn):
    layout, cell = drawn
    buffer = placed(cell, "colperiph_webuf")
    low = buffer.dcplx_trans.disp.y + VDDH_RAIL
    high = placed(cell, "colperiph_prein").dcplx_trans.disp.y + VDDH_RAIL
    rail = db.DBox(buffer.dbbox().left, low - 0.01, buffer.dbbox().right, low + 0.01).to_itype(layout.dbu)
    landings = region(layout, cell, "via") & db.Region(rail)
    assert landings.count() == 1
    x = landings.bbox().center().x * layout.dbu
    assert not (region(layout, cell, "via") & probe(layout, x, high)).is_empty()
    riser = db.Region(db.DBox(x - 0.1, low, x + 0.1, high).to_itype(layout.dbu))
    assert (riser - region(layout, cell, "met2")).is_empty()


@pytest.mark.parametrize("change, message", [
    (lambda sizes: sizes["prein_p"].update(w=WIDEST + 0.005), "does not fit"),
    (lambda sizes: sizes["prein_n"].update(fingers=0), "finger count"),
    (lambda sizes: sizes["wr_n"].update(fingers=2), "single-finger"),
    (lambda sizes: sizes["webuf2_p"].update(w=WIDEST + 0.005), "does not fit"),
    (lambda sizes: sizes["webuf1_n"].update(fingers=0), "finger count"),
    (lambda sizes: sizes.pop("webuf2_n"), "missing from the sizing"),
    (lambda sizes: sizes["webuf2_p"].update(fingers=25), "runs into the right tap column"),
])
def test_bad_sizing_is_refused(monkeypatch, change, message):
    with pytest.raises(ValueError, match=message):
        draw_with(monkeypatch, change, colperiph, column.SECTION)
