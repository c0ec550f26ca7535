import klayout.db as db
import pytest

from layout.sky130 import addrconv, replica, tech
from layout.sky130.decap import WIDTH_LIMIT, decap
from layout.sky130.devices import EDGE, HALF, HIGH, VIA_PAD
from layout_helpers import box_with, draw_with, gates, labels, ports, region, wells_out_of_reach

ENTRY = {"w": 4.0, "l": 4.0, "fingers": 22}


def um(layout, x0, y0, x1, y1):
    return db.Box(*(round(value / layout.dbu) for value in (x0, y0, x1, y1)))


def decap_alone(entry, y0=0.0):
    layout, cell = tech.new_layout("decap_test")
    height, point = decap(layout, cell, y0, entry, "VBIASE")
    return layout, cell, height, point


# REPLICA BLOCK
def test_block_outline(monkeypatch):
    box = box_with(monkeypatch, lambda sizes: None, replica)
    assert box.left >= 0 and box.bottom == 0
    assert box.top % tech.ROW_PITCH == pytest.approx(0)
    # The replica sits under the address converters in the decoder's column, so it may be as wide as one.
    converter = tech.new_layout("column_width")[0]
    assert box.right <= addrconv.draw(converter).dbbox().right


def test_every_port_is_labelled(monkeypatch):
    layout, cell = draw_with(monkeypatch, lambda sizes: None, replica)
    assert set(labels(layout, cell)) == ports("replica")


def test_edges_hold_only_the_supply_buses(monkeypatch):
    layout, cell = draw_with(monkeypatch, lambda sizes: None, replica)
    top = cell.dbbox().top
    assert region(layout, cell, "met3").is_empty()
    edges = db.Region(um(layout, 0, 0, 40, EDGE)) + db.Region(um(layout, 0, top - EDGE, 40, top))
    near = region(layout, cell, "met2") & edges
    centres = sorted({round(piece.bbox().center().x * layout.dbu, 3) for piece in near.merged().each()})
    assert centres == [0.25, 0.65]


@pytest.mark.parametrize("port", sorted(replica.STUBS))
def test_input_track_is_free_from_the_left_edge(monkeypatch, port):
    layout, cell = draw_with(monkeypatch, lambda sizes: None, replica)
    x, track = replica.STUBS[port]
    y = cell.dbbox().top - tech.ROW_PITCH + track
    lane = db.Region(um(layout, 0, y - HALF, x - VIA_PAD[0], y + HALF))
    assert (region(layout, cell, "met1") & lane).is_empty()
    assert not (region(layout, cell, "via") & db.Region(um(layout, x - 0.01, y - 0.01, x + 0.01, y + 0.01))).is_empty()


@pytest.mark.parametrize("device", ["mnr", "mpr"])
def test_row_finger_count_follows_the_sizing(monkeypatch, device):
    def sized(fingers):
        def change(sizes):
            sizes["decap"].update(fingers=3)
            sizes[device].update(fingers=fingers)
        return box_with(monkeypatch, change, replica)

    few, many = sized(20 if device == "mpr" else 4), sized(26 if device == "mpr" else 12)
    assert many.width() > few.width()
    assert many.height() == few.height()


def test_long_diode_is_split_by_a_well_tap(monkeypatch):
    def drawn(fingers):
        def change(sizes):
            sizes["decap"].update(fingers=3)
            sizes["mpr"].update(fingers=fingers)
        layout, cell = draw_with(monkeypatch, change, replica)
        return layout, cell, (region(layout, cell, "tap") & region(layout, cell, "nwell")).count()

    layout, cell, taps = drawn(40)
    assert taps == drawn(24)[2] + 1
    assert not wells_out_of_reach(layout, cell)
    row = cell.dbbox().top - tech.ROW_PITCH
    assert gates(layout, cell, row) == 40

    # one gate strap over the diode pads of both parts
    track = db.Region(um(layout, 0, row + HIGH - 0.01, cell.dbbox().right, row + HIGH + 0.01))
    pads = region(layout, cell, "mcon") & region(layout, cell, "nwell") & track
    assert pads.count() > 2
    assert region(layout, cell, "met1").merged().interacting(pads).count() == 1


def test_decap_finger_count_sets_the_height(monkeypatch):
    few = box_with(monkeypatch, lambda sizes: sizes["decap"].update(fingers=3), replica)
    many = box_with(monkeypatch, lambda sizes: sizes["decap"].update(fingers=22), replica)
    assert few.height() == 4 * tech.ROW_PITCH
    assert many.height() > few.height()


@pytest.mark.parametrize("change, message", [
    (lambda sizes: sizes.pop("mnr"), "missing"),
    (lambda sizes: sizes["mpr"].update(w=0.6), "does not fit"),
    (lambda sizes: sizes.pop("decap"), "missing"),
    (lambda sizes: sizes["decap"].update(fingers="many"), "finger count"),
    (lambda sizes: sizes["decap"].update(l=None), "not a size"),
    (lambda sizes: sizes["decap"].update(l=40.0), "does not fit"),
    (lambda sizes: sizes["mpr"].update(l=30.0), "latch-up reach"),
])
def test_garbled_sizing_is_refused(monkeypatch, change, message):
    with pytest.raises(ValueError, match=message):
        draw_with(monkeypatch, change, replica)


# DECAP REGION
@pytest.mark.parametrize("fingers", [1, 3, 7, 22, 40])
def test_decap_draws_every_finger_within_the_width(fingers):
    layout, cell, height, _ = decap_alone(dict(ENTRY, fingers=fingers))
    gates = (region(layout, cell, "poly") & region(layout, cell, "diff")).merged()
    assert gates.count() == fingers
    boxes = [gate.bbox() for gate in gates.each()]
    assert {(round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3)) for box in boxes} == {(4.0, 4.0)}
    assert height % tech.ROW_PITCH == pytest.approx(0)
    assert cell.dbbox().right <= WIDTH_LIMIT


def test_decap_contacts_every_source_and_drain():
    layout, cell, _, _ = decap_alone(dict(ENTRY, fingers=3))
    diff = region(layout, cell, "diff")
    pieces = (diff - region(layout, cell, "poly")).merged()
    assert all(not (region(layout, cell, "licon") & db.Region(piece)).is_empty() for piece in pieces.each())


def test_decap_sits_at_its_offset_with_the_gate_on_top():
    layout, cell, height, (x, y) = decap_alone(dict(ENTRY, fingers=3), y0=4.0)
    box = cell.dbbox()
    assert (box.bottom, box.top) == (4.0, 4.0 + height)
    probe = db.Region(um(layout, x - 0.01, y - 0.01, x + 0.01, y + 0.01))
    for name in ("met1", "via", "met2"):
        assert not (region(layout, cell, name) & probe).is_empty()
    buses = region(layout, cell, "met2") & db.Region(um(layout, 0, 4.0, 1.0, 4.0 + height))
    assert {round(piece.bbox().height() * layout.dbu, 3) for piece in buses.merged().each()} == {height}
