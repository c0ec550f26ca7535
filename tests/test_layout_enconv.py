import klayout.db as db
import pytest

from layout.sky130 import enconv, tech
from layout.sky130.devices import HIGH, WIDEST
from layout_helpers import COMMITTED, draw_with, labels, ports, region

SIZING = COMMITTED


def gates(layout, cell):
    channels = region(layout, cell, "poly") & region(layout, cell, "diff")
    return channels.merged().count()


def test_outline_is_whole_rows_within_the_column(monkeypatch):
    layout, cell = draw_with(monkeypatch, lambda sizes: None, enconv)
    box = cell.dbbox()
    assert box.left >= 0 and box.bottom == 0 and box.right <= enconv.WIDEST_BLOCK
    assert box.top % tech.ROW_PITCH == pytest.approx(0) and box.top >= 4 * tech.ROW_PITCH
    assert region(layout, cell, "met3").is_empty()


def test_every_port_is_labelled(monkeypatch):
    layout, cell = draw_with(monkeypatch, lambda sizes: None, enconv)
    assert set(labels(layout, cell)) == ports("enconv")


def test_inputs_are_stubs_and_enh_reaches_the_top_edge(monkeypatch):
    layout, cell = draw_with(monkeypatch, lambda sizes: None, enconv)
    found = labels(layout, cell)
    for name in ("EN", "VDDL"):
        metal, x, y = found[name]
        assert (metal, x) == ("met2", enconv.INPUT_X)
        assert y % tech.ROW_PITCH == pytest.approx(tech.ROW_PITCH / 2)
    top = cell.dbbox().top
    probe = db.DBox(enconv.ENH_X - 0.01, top - 0.01, enconv.ENH_X + 0.01, top)
    assert not (region(layout, cell, "met2") & db.Region(probe.to_itype(layout.dbu))).is_empty()
    stub_via = db.DBox(enconv.INPUT_X - 0.01, HIGH - 0.01, enconv.INPUT_X + 0.01, HIGH + 0.01)
    for name in ("EN", "VDDL"):
        row = found[name][2] // tech.ROW_PITCH * tech.ROW_PITCH
        assert not (region(layout, cell, "via") & db.Region(stub_via.moved(0, row).to_itype(layout.dbu))).is_empty()


def test_gate_count_follows_the_sizing(monkeypatch):
    def count(change):
        layout, cell = draw_with(monkeypatch, change, enconv)
        return gates(layout, cell)

    assert count(lambda sizes: None) == sum(entry["fingers"] for entry in SIZING[enconv.NAME].values())
    fingers = {name: entry["fingers"] for name, entry in SIZING[enconv.NAME].items()}
    assert count(lambda sizes: sizes["buf2p"].update(fingers=31)) == count(lambda sizes: None) + 31 - fingers["buf2p"]
    assert count(lambda sizes: sizes["mne"].update(fingers=fingers["mne"] - 4)) == count(lambda sizes: None) - 4


@pytest.mark.parametrize("device, row", [("buf2p", 0), ("buf1n", 0), ("mple", 1), ("inv1n", 1), ("mpre", 2)])
def test_finger_count_widens_its_row(monkeypatch, device, row):
    def end(more):
        fingers = SIZING[enconv.NAME][device]["fingers"] + more
        layout, cell = draw_with(monkeypatch, lambda sizes: sizes[device].update(fingers=fingers), enconv)
        top = cell.dbbox().top - row * tech.ROW_PITCH
        band = db.DBox(0, top - tech.ROW_PITCH, cell.dbbox().right, top).to_itype(layout.dbu)
        return (region(layout, cell, "diff") & db.Region(band)).bbox().right

    assert end(2) > end(0)


def test_long_input_device_gets_a_second_substrate_tap(monkeypatch):
    def taps(fingers):
        layout, cell = draw_with(monkeypatch, lambda sizes: sizes["mne"].update(fingers=fingers), enconv)
        return region(layout, cell, "tap").count()

    assert taps(34) == taps(16) + 1


def test_low_threshold_devices_carry_lvtn(monkeypatch):
    layout, cell = draw_with(monkeypatch, lambda sizes: None, enconv)
    channels = (region(layout, cell, "poly") & region(layout, cell, "diff")).merged()
    marked = channels & region(layout, cell, "lvtn")
    sizes = SIZING[enconv.NAME]
    assert marked.count() == sizes["mne"]["fingers"] + sizes["mnre"]["fingers"]


@pytest.mark.parametrize("change, message", [
    (lambda sizes: sizes.pop("inv1n"), "missing"),
    (lambda sizes: sizes["buf2p"].update(fingers="many"), "finger count"),
    (lambda sizes: sizes["mne"].update(l=None), "not a size"),
    (lambda sizes: sizes["mple"].update(w=WIDEST + 0.005), "does not fit"),
    (lambda sizes: sizes["decap"].update(fingers=0), "finger count"),
    (lambda sizes: sizes["buf2p"].update(fingers=45), "the column allows"),
])
def test_garbled_sizing_is_refused(monkeypatch, change, message):
    with pytest.raises(ValueError, match=message):
        draw_with(monkeypatch, change, enconv)
