import copy

import klayout.db as db
import pytest

from layout.sky130 import lcdrv, tech


def draw_with(monkeypatch, change):
    sizing = copy.deepcopy(tech.sizing())
    change(sizing["lcdrv"])
    monkeypatch.setattr(tech, "sizing", lambda *args: sizing)
    layout = db.Layout()
    layout.dbu = tech.DBU
    return lcdrv.draw(layout).dbbox()


def test_slice_is_one_row_high(monkeypatch):
    cell = draw_with(monkeypatch, lambda sizes: None)
    assert cell.bottom >= 0
    assert cell.top <= tech.ROW_PITCH + 1e-9


def test_widest_finger_that_fits(monkeypatch):
    cell = draw_with(monkeypatch, lambda sizes: sizes["inv3p"].update(w=lcdrv.WIDEST))
    assert cell.top <= tech.ROW_PITCH + 1e-9


def test_finger_past_the_row_is_refused(monkeypatch):
    with pytest.raises(ValueError, match="does not fit"):
        draw_with(monkeypatch, lambda sizes: sizes["inv3p"].update(w=lcdrv.WIDEST + 0.005))


def test_stack_widths_must_agree(monkeypatch):
    with pytest.raises(ValueError, match="same finger width"):
        draw_with(monkeypatch, lambda sizes: sizes["mnb"].update(w=sizes["mna"]["w"] - 0.05))


def test_finger_count_follows_the_sizing(monkeypatch):
    few = draw_with(monkeypatch, lambda sizes: sizes["inv3p"].update(fingers=4))
    many = draw_with(monkeypatch, lambda sizes: sizes["inv3p"].update(fingers=8))
    assert many.width() > few.width()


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
