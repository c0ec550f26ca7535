import sys

import klayout.db as db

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
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# CUT STACK (um)
STACK = [  # (cut, cut size, metal, pad size) from diffusion upwards
    ("licon", 0.17, "li", 0.33),
    ("mcon", 0.17, "met1", 0.35),
    ("via", 0.15, "met2", 0.35),
    ("via2", 0.20, "met3", 0.50),
    ("via3", 0.20, "met4", 0.50),
]
STRAP = 0.30  # met1 width
TAP = 0.41
WELL_HEIGHT = 2.0


def box(cell, name, x0, y0, x1, y1):
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, metal, text, x, y):
    layout = cell.layout()
    cell.shapes(layout.layer(*LABELS[metal])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def column(cell, x, y, metal="met1"):
    """Cuts and landing pads from a diffusion contact at (x, y) up to metal."""
    for cut, cut_size, layer, pad in STACK:
        square(cell, cut, x, y, cut_size)
        square(cell, layer, x, y, pad)
        if layer == metal:
            return


def strap(cell, x0, y0, x1, y1, metal="met1"):
    """A straight wire between two points."""
    half = STRAP / 2
    box(cell, metal, x0 - half, y0 - half, x1 + half, y1 + half)


def well(cell, x0, x1):
    box(cell, "nwell", x0, 0.0, x1, WELL_HEIGHT)


def tap(cell, x, y, metal="met1"):
    square(cell, "tap", x, y, TAP)
    square(cell, "nsdm", x, y, TAP + 0.25)
    column(cell, x, y, metal)


def pmos(cell, x, y):
    """One gate across p-diffusion. Returns the source and drain contacts, left and right."""
    box(cell, "diff", x - 0.60, y - 0.25, x + 0.60, y + 0.25)
    box(cell, "psdm", x - 0.80, y - 0.45, x + 0.80, y + 0.45)
    box(cell, "poly", x - 0.075, y - 0.40, x + 0.075, y + 0.40)
    source, drain = (x - 0.35, y), (x + 0.35, y)
    column(cell, *source)
    column(cell, *drain, metal="li")
    return source, drain


def powered_well(cell, x0, metal="met1"):
    """A well with one tap and one PMOS whose source is strapped to the tap. Returns the tap centre."""
    well(cell, x0, x0 + 4.0)
    tap(cell, x0 + 0.8, 1.0, metal)
    source, _ = pmos(cell, x0 + 2.5, 1.0)
    strap(cell, x0 + 0.8, 1.0, *source)
    return x0 + 0.8, 1.0


def main(draw):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    layout.write(sys.argv[1])
