from pathlib import Path

import klayout.db as db

from orishift.sizing import load

DBU = 0.001  # um
ROW_PITCH = 2.0  # um, shared by the bit cell and the converter row

# GDS LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}
LABELS = {
    "nwell": (64, 5),
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
}
PINS = {
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
}


def new_layout(name):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    return layout, top


def layer(layout, name):
    number, purpose = LAYERS[name]
    return layout.layer(number, purpose)


def box(layout, cell, name, x1, y1, x2, y2):
    """Draw a rectangle given in um."""
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(layout, name)).insert(shape)
    return shape


def label(layout, cell, metal, text, x, y):
    number, purpose = LABELS[metal]
    cell.shapes(layout.layer(number, purpose)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def pin(layout, cell, metal, text, x1, y1, x2, y2):
    """A port: the pin shape and a label at its centre."""
    number, purpose = PINS[metal]
    cell.shapes(layout.layer(number, purpose)).insert(db.DBox(x1, y1, x2, y2))
    label(layout, cell, metal, text, (x1 + x2) / 2, (y1 + y2) / 2)


def sizing(path="sizing/sky130.json"):
    return load(path, "sky130")


def write(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def build(name, draw):
    """Draw a cell into a new layout, write build/gds/NAME.gds and print its outline."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = draw(layout)
    path = write(layout, f"build/gds/{name}.gds")
    box = cell.dbbox()
    print(f"{path}: {cell.name} {box.width():.3f} x {box.height():.3f} um, x {box.left:.3f} to {box.right:.3f},"
          f" y {box.bottom:.3f} to {box.top:.3f}")
    return cell
