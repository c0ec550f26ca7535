import copy
from pathlib import Path

import klayout.db as db

from layout.sky130 import tech
from layout.sky130.devices import out_of_reach

COMMITTED = tech.sizing()  # read before any test patches tech.sizing


def draw_with(monkeypatch, change, module, section=None):
    """Draw a cell from the committed sizing after change has edited a section (the cell's own by default)."""
    sizing = copy.deepcopy(COMMITTED)
    change(sizing[section or module.NAME])
    monkeypatch.setattr(tech, "sizing", lambda *args: sizing)
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, module.draw(layout)


def box_with(monkeypatch, change, module):
    layout, cell = draw_with(monkeypatch, change, module)
    return cell.dbbox()


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer(layout, name)))


def labels(layout, cell, metals=("met1", "met2", "met3")):
    """Each label of the cell's own shapes: its metal and position in um."""
    found = {}
    for metal in metals:
        for shape in cell.each_shape(layout.layer(*tech.LABELS[metal])):
            found[shape.text.string] = (metal, shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return found


def ports(name):
    """Port names of one subcircuit of the committed SKY130 netlist."""
    header = Path(f"netlist/sky130/{name}.spice").read_text().split(f".SUBCKT {name}\n")[1].split("\n\n")[0]
    return set(header.replace("+", " ").split())


def wells_out_of_reach(layout, cell, y0=0.0, y1=None):
    """Each n-well diffusion between heights y0 and y1 (um) that the well taps beside it leave partly beyond
    the latch-up reach, as (x0, x1) in um.
    """
    window = db.DBox(cell.dbbox().left, y0, cell.dbbox().right, cell.dbbox().top if y1 is None else y1)
    well = region(layout, cell, "nwell") & db.Region(window.to_itype(layout.dbu))
    taps = [piece.bbox() for piece in (region(layout, cell, "tap") & well).merged().each()]
    missed = []
    for piece in (region(layout, cell, "diff") & well).merged().each():
        box = piece.bbox()
        beside = [tap.center().x * layout.dbu for tap in taps if tap.top > box.bottom and tap.bottom < box.top]
        if out_of_reach(beside, box.left * layout.dbu, box.right * layout.dbu) is not None:
            missed.append((box.left * layout.dbu, box.right * layout.dbu))
    return missed


def gates(layout, cell, y0=0.0, y1=None):
    """Gates of the PMOS in the n-well between heights y0 and y1 (um)."""
    window = db.DBox(cell.dbbox().left, y0, cell.dbbox().right, cell.dbbox().top if y1 is None else y1)
    well = region(layout, cell, "nwell") & db.Region(window.to_itype(layout.dbu))
    return (region(layout, cell, "poly") & region(layout, cell, "diff") & well).merged().count()
