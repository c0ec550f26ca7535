import copy
from pathlib import Path

import klayout.db as db
import pytest

from layout.sky130 import addrconv, lcdrv, tech
from layout.sky130.devices import WIDEST
from layout_helpers import gates, region, wells_out_of_reach


def draw_with(monkeypatch, change, module=lcdrv):
    sizing = copy.deepcopy(tech.sizing())
    change(sizing[module.NAME])
    monkeypatch.setattr(tech, "sizing", lambda *args: sizing)
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, module.draw(layout)


def box_with(monkeypatch, change, module=lcdrv):
    layout, cell = draw_with(monkeypatch, change, module)
    return cell.dbbox()


def texts(layout, cell, metal):
    return {shape.text.string for shape in cell.each_shape(layout.layer(*tech.LABELS[metal]))}


def ports(name):
    header = Path(f"netlist/sky130/{name}.spice").read_text().split(".SUBCKT")[1].split("\n\n")[0]
    return set(header.replace("+", " ").split()[1:])


# SLICE AND CONVERTER
@pytest.mark.parametrize("module", [lcdrv, addrconv])
def test_cell_is_one_row_high(monkeypatch, module):
    box = box_with(monkeypatch, lambda sizes: None, module)
    assert (box.bottom, box.top) == (0, tech.ROW_PITCH)


@pytest.mark.parametrize("module", [lcdrv, addrconv])
def test_every_port_is_labelled(monkeypatch, module):
    layout, cell = draw_with(monkeypatch, lambda sizes: None, module)
    assert texts(layout, cell, "met1") | texts(layout, cell, "met2") == ports(module.NAME)


@pytest.mark.parametrize("module, device", [(lcdrv, "drvp"), (lcdrv, "nandn"), (addrconv, "mpl")])
def test_finger_count_follows_the_sizing(monkeypatch, module, device):
    few = box_with(monkeypatch, lambda sizes: sizes[device].update(fingers=4), module)
    many = box_with(monkeypatch, lambda sizes: sizes[device].update(fingers=8), module)
    assert many.width() > few.width()
    assert many.top <= tech.ROW_PITCH + 1e-9


def test_enh_crosses_the_slice_in_met3(monkeypatch):
    layout, cell = draw_with(monkeypatch, lambda sizes: None)
    run = region(layout, cell, "met3").merged()
    assert run.count() == 1
    box = run.bbox().to_dtype(layout.dbu)
    assert box.left < lcdrv.ENH_CLIMB < box.right and box.bottom < lcdrv.ENH_Y < box.top
    assert region(layout, cell, "via2").count() == 3
    # no met2 run of its own at its height, only the via2 landings
    band = db.Region(db.DBox(0, lcdrv.ENH_Y - 0.15, box.right, lcdrv.ENH_Y + 0.15).to_itype(layout.dbu))
    pieces = (region(layout, cell, "met2") & band).merged()
    assert max(piece.bbox().width() for piece in pieces.each()) * layout.dbu < 0.5


@pytest.mark.parametrize("module, device", [(lcdrv, "drvp"), (addrconv, "mpy")])
def test_widest_finger_that_fits(monkeypatch, module, device):
    box = box_with(monkeypatch, lambda sizes: sizes[device].update(w=WIDEST), module)
    assert box.top <= tech.ROW_PITCH + 1e-9


@pytest.mark.parametrize("module, device", [(lcdrv, "drvp"), (lcdrv, "nandn"), (addrconv, "mpy")])
def test_finger_past_the_row_is_refused(monkeypatch, module, device):
    with pytest.raises(ValueError, match="does not fit"):
        draw_with(monkeypatch, lambda sizes: sizes[device].update(w=WIDEST + 0.005), module)


@pytest.mark.parametrize("module, change, message", [
    (lcdrv, lambda sizes: sizes.pop("drvn"), "missing"),
    (lcdrv, lambda sizes: sizes["nandp"].update(fingers="three"), "finger count"),
    (addrconv, lambda sizes: sizes["mna"].update(l=None), "not a size"),
    (addrconv, lambda sizes: sizes["inv2p"].update(fingers=0), "finger count"),
])
def test_garbled_cell_sizing_is_refused(monkeypatch, module, change, message):
    with pytest.raises(ValueError, match=message):
        draw_with(monkeypatch, change, module)


def test_long_stack_gets_a_second_substrate_tap(monkeypatch):
    def taps(fingers):
        layout, cell = draw_with(monkeypatch, lambda sizes: sizes["nandn"].update(fingers=fingers))
        return sum(1 for _ in cell.each_shape(layout.layer(*tech.LAYERS["tap"])))

    assert taps(20) == taps(6) + 1


def test_driver_beyond_tap_reach_is_refused(monkeypatch):
    with pytest.raises(ValueError, match="latch-up reach"):
        draw_with(monkeypatch, lambda sizes: sizes["drvn"].update(fingers=40))


def test_long_load_is_split_by_a_well_tap(monkeypatch):
    sizes = tech.sizing()[addrconv.NAME]
    others = sum(sizes[name]["fingers"] for name in ("inv1p", "mpy", "inv2p"))

    def drawn(fingers):
        layout, cell = draw_with(monkeypatch, lambda sizes: sizes["mpl"].update(fingers=fingers), addrconv)
        return layout, cell, (region(layout, cell, "tap") & region(layout, cell, "nwell")).count()

    layout, cell, taps = drawn(32)
    assert taps == drawn(16)[2] + 1
    assert not wells_out_of_reach(layout, cell)
    assert gates(layout, cell) == 32 + others


# BIT CELL
def bitcell_box(monkeypatch, change):
    from layout.sky130 import bitcell

    sizing = copy.deepcopy(tech.sizing())
    change(sizing["bitcell"])
    monkeypatch.setattr(tech, "sizing", lambda *args: sizing)
    layout, cell = tech.new_layout("bitcell")
    bitcell.draw(layout, cell)
    return cell.dbbox()


def test_bitcell_fills_the_row_pitch(monkeypatch):
    box = bitcell_box(monkeypatch, lambda sizes: None)
    assert (box.bottom, box.top) == (0, tech.ROW_PITCH)


def test_bitcell_refuses_unequal_strip_widths(monkeypatch):
    with pytest.raises(ValueError, match="widths must agree"):
        bitcell_box(monkeypatch, lambda sizes: sizes["pd"].update(w=0.52))


def test_bitcell_refuses_fingers(monkeypatch):
    with pytest.raises(ValueError, match="single-finger"):
        bitcell_box(monkeypatch, lambda sizes: sizes["pu"].update(fingers=2))


def test_bitcell_refuses_devices_taller_than_the_row(monkeypatch):
    def tall(sizes):
        for name in ("pd", "ac"):
            sizes[name]["w"] = 0.80

    with pytest.raises(ValueError, match="too tall"):
        bitcell_box(monkeypatch, tall)


@pytest.mark.parametrize("path", ["tests/cases/sizing/garbled.json", "tests/cases/sizing/nothing.json"])
def test_layout_refuses_a_garbled_or_missing_sizing(path):
    from orishift.sizing import SizingError

    with pytest.raises(SizingError):
        tech.sizing(path)
