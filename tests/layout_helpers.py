import copy
from pathlib import Path

import klayout.db as db

from layout.sky130 import tech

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
