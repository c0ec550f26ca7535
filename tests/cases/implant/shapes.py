import klayout.db as db

LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}
ACTIVE = (0.0, 0.0, 1.0, 0.5)  # um
RULE = 0.125


def new(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def box(cell, name, x0, y0, x1, y1):
    layer = cell.layout().layer(*LAYERS[name])
    cell.shapes(layer).insert(db.DBox(x0, y0, x1, y1))


def enclosed(implant="psdm", active="diff", margins=(RULE, RULE, RULE, RULE)):
    """One diffusion or tap inside its implant, which reaches left, bottom, right and top by the margins."""
    layout, top = new("enclosed")
    x0, y0, x1, y1 = ACTIVE
    left, bottom, right, up = margins
    box(top, active, x0, y0, x1, y1)
    box(top, implant, x0 - left, y0 - bottom, x1 + right, y1 + up)
    return layout


def chamfered(distance):
    """A diffusion in psdm that encloses it by the rule, with the lower left corner cut at 45 degrees
    distance um from the diffusion's corner.
    """
    layout, top = new("chamfered")
    x0, y0, x1, y1 = ACTIVE
    box(top, "diff", x0, y0, x1, y1)
    cut = RULE - distance * 2 ** 0.5  # where the cut meets the implant's left and bottom sides
    points = [(x0 - RULE, y0 + cut), (x0 - RULE, y1 + RULE), (x1 + RULE, y1 + RULE), (x1 + RULE, y0 - RULE),
              (x0 + cut, y0 - RULE)]
    layer = layout.layer(*LAYERS["psdm"])
    top.shapes(layer).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
    return layout


def bare():
    """A diffusion under no implant, beside one that is enclosed."""
    layout = enclosed()
    top = layout.top_cell()
    box(top, "diff", 3.0, 0.0, 4.0, 0.5)
    return layout


def half():
    """A diffusion whose psdm stops halfway along it."""
    layout, top = new("half")
    x0, y0, x1, y1 = ACTIVE
    box(top, "diff", x0, y0, x1, y1)
    box(top, "psdm", x0 - RULE, y0 - RULE, (x0 + x1) / 2, y1 + RULE)
    return layout


def butted():
    """A p diffusion butted against an n tap, the implants meeting on the junction."""
    layout, top = new("butted")
    x0, y0, x1, y1 = ACTIVE
    box(top, "diff", x0, y0, x1, y1)
    box(top, "tap", x1, y0, x1 + 0.4, y1)
    box(top, "psdm", x0 - RULE, y0 - RULE, x1, y1 + RULE)
    box(top, "nsdm", x1, y0 - RULE, x1 + 0.4 + RULE, y1 + RULE)
    return layout
