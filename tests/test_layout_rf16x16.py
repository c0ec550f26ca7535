import klayout.db as db
import pytest

from layout.sky130 import bitcell, floorplan, rf16x16, rowdec, tech
from layout_helpers import labels, ports, region

DECODER_PORTS = {"A0", "A1", "A2", "A3", "EN", "VDDH", "VDDL", "VSS"}


def drawn_cell(periphery):
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, rf16x16.draw(layout, periphery=periphery)


@pytest.fixture(scope="module")
def core():
    return drawn_cell(periphery=False)


@pytest.fixture(scope="module")
def whole():
    return drawn_cell(periphery=True)


def placed(cell, name):
    return [instance for instance in cell.each_inst() if instance.cell.name == name]


def origin(layout, cell):
    """The decoder's slice 0 and the array's left edge, both read from the drawing."""
    decoder = placed(cell, rowdec.NAME)[0].cell
    bottom = min(instance.dcplx_trans.disp.y for instance in decoder.each_inst() if instance.cell.name == "lcdrv")
    return round(decoder.dbbox().right + rf16x16.GAP, 3), round(bottom, 3)


def decoder_top(cell):
    return round(placed(cell, rowdec.NAME)[0].dbbox().top, 3)


def probe(layout, x, y):
    return db.Region(db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01).to_itype(layout.dbu))


# PORTS
def test_every_port_is_labelled_in_the_top_cell(whole):
    layout, cell = whole
    assert set(labels(layout, cell)) == ports("rf16x16")


def test_decoder_part_labels_only_its_ports(core):
    layout, cell = core
    assert set(labels(layout, cell)) == DECODER_PORTS


# PLACEMENT
def test_rows_sit_on_the_slices_and_mirror_on_odd_words(core):
    layout, cell = core
    left, bottom = origin(layout, cell)
    assert bottom == pytest.approx(decoder_top(cell) - floorplan.WORDS * tech.ROW_PITCH)
    rows = {}
    for instance in placed(cell, bitcell.NAME):
        trans = instance.dcplx_trans
        y = trans.disp.y - (tech.ROW_PITCH if trans.is_mirror() else 0)
        word = round((y - bottom) / tech.ROW_PITCH)
        rows.setdefault(word, []).append((round(trans.disp.x - left, 3), trans.is_mirror()))
    assert sorted(rows) == list(range(floorplan.WORDS))
    for word, cells in rows.items():
        assert sorted(x for x, _ in cells) == [floorplan.column_x(bit) for bit in range(floorplan.COLUMNS)]
        assert {mirrored for _, mirrored in cells} == {word % 2 == 1}


def test_tap_columns_where_the_floorplan_puts_them(core):
    layout, cell = core
    left, bottom = origin(layout, cell)
    columns = placed(cell, rf16x16.TAP_NAME)
    xs = sorted(round(instance.dcplx_trans.disp.x - left, 3) for instance in columns)
    assert xs == [floorplan.tap_x(index) for index in range(3)]
    assert {round(instance.dcplx_trans.disp.y, 3) for instance in columns} == {bottom}
    assert columns[0].cell.dbbox().width() == pytest.approx(floorplan.TAP_COLUMN)


def test_outline_of_the_decoder_part(core):
    layout, cell = core
    left, _ = origin(layout, cell)
    box = cell.dbbox()
    assert (box.left, box.bottom, box.top) == (rowdec.LEFT, 0, decoder_top(cell))
    assert box.right == pytest.approx(left + floorplan.array_width())


def test_periphery_under_the_array_on_its_columns(whole):
    layout, cell = whole
    left, bottom = origin(layout, cell)
    periphery = placed(cell, "colperiph")[0]
    assert periphery.dbbox().top == pytest.approx(bottom)
    assert periphery.dcplx_trans.disp.x == pytest.approx(left)
    found = {name: x for name, (_, x, _) in labels(layout, periphery.cell, ("met2",)).items()}
    for bit in range(floorplan.COLUMNS):
        for net in ("BL", "BLB"):
            assert found[f"{net}{bit}"] == pytest.approx(floorplan.column_x(bit) + bitcell.plan()[net])


def test_outline_with_the_periphery(whole):
    layout, cell = whole
    left, _ = origin(layout, cell)
    box = cell.dbbox()
    assert (box.left, box.bottom, box.top) == (rowdec.LEFT, 0, decoder_top(cell))
    assert box.right == pytest.approx(left + floorplan.array_width())


def test_periphery_ports_leave_at_the_bottom_edge(whole):
    layout, cell = whole
    for name, (_, _, y) in labels(layout, cell).items():
        if name in ("WE", "PRE", "VDDL") or name[0] in "DQ":
            assert y < cell.dbbox().bottom + 0.3, name


# WIRING
@pytest.mark.parametrize("word", [0, 1, 14, 15])
def test_word_line_runs_from_its_slice_to_the_last_bit(core, word):
    layout, cell = core
    left, bottom = origin(layout, cell)
    metal = region(layout, cell, "met1").merged()
    low, high = rf16x16.row_span(word, *bitcell.plan()["WL"])
    far = left + floorplan.column_x(floorplan.COLUMNS - 1) + bitcell.plan()["width"] - 0.2
    start = metal.interacting(probe(layout, left - rf16x16.GAP + 0.1, bottom + word * tech.ROW_PITCH + 0.6))
    assert start.count() == 1
    assert not (start & probe(layout, far, bottom + (low + high) / 2)).is_empty()
    others = [rf16x16.row_span(other, *bitcell.plan()[net]) for other in range(floorplan.WORDS)
              for net in ("WL", "VDDH", "VSS") if (other, net) != (word, "WL")]
    for low, high in others:
        assert (start & probe(layout, far, bottom + (low + high) / 2)).is_empty()


@pytest.mark.parametrize("net", ["VDDH", "VSS"])
def test_every_rail_meets_a_tap_column_strap(core, net):
    layout, cell = core
    tap = placed(cell, rf16x16.TAP_NAME)[0].cell
    vias = region(layout, tap, "via")
    x = rf16x16.strap_x(net)
    for word in range(floorplan.WORDS):
        low, high = rf16x16.row_span(word, *bitcell.plan()[net])
        rail = db.Region(db.DBox(x - 0.2, low - 0.4, x + 0.2, high + 0.4).to_itype(layout.dbu))
        assert not (vias & rail).is_empty(), word
