import klayout.db as db
import pytest

from layout.sky130 import predecoder, tech
from layout.sky130.devices import LOW, WIDEST
from layout_helpers import box_with, draw_with, labels, ports, region


def test_outline_is_four_rows_with_the_address_lines_on_the_left(monkeypatch):
    layout, cell = draw_with(monkeypatch, lambda sizes: None, predecoder)
    box = cell.dbbox()
    assert (box.left, box.bottom, box.top) == (-1.99, 0, 4 * tech.ROW_PITCH)
    assert box.right < 31
    assert cell.shapes(tech.layer(layout, "met3")).is_empty()


def test_every_port_is_labelled(monkeypatch):
    layout, cell = draw_with(monkeypatch, lambda sizes: None, predecoder)
    assert set(labels(layout, cell)) == ports("predecoder")


def test_outputs_leave_on_low_at_the_right_edge(monkeypatch):
    layout, cell = draw_with(monkeypatch, lambda sizes: None, predecoder)
    found = labels(layout, cell)
    right = cell.dbbox().right
    for index in range(4):
        metal, x, y = found[f"P{index}"]
        assert metal == "met1"
        assert x == pytest.approx(right - 0.15)
        assert y == pytest.approx(index * tech.ROW_PITCH + LOW)


@pytest.mark.parametrize("device", ["nand_n", "nand_p", "inv_n", "inv_p"])
def test_finger_count_follows_the_sizing(monkeypatch, device):
    few = box_with(monkeypatch, lambda sizes: sizes[device].update(fingers=3), predecoder)
    many = box_with(monkeypatch, lambda sizes: sizes[device].update(fingers=6), predecoder)
    assert many.width() > few.width()
    assert many.top == 4 * tech.ROW_PITCH


@pytest.mark.parametrize("change, message", [
    (lambda sizes: sizes.pop("inv_n"), "missing"),
    (lambda sizes: sizes["nand_p"].update(fingers="two"), "finger count"),
    (lambda sizes: sizes["nand_n"].update(l=0), "not a size"),
    (lambda sizes: sizes["inv_p"].update(w=WIDEST + 0.005), "does not fit"),
])
def test_garbled_sizing_is_refused(monkeypatch, change, message):
    with pytest.raises(ValueError, match=message):
        draw_with(monkeypatch, change, predecoder)
