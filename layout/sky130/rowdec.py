import klayout.db as db

from layout.sky130 import addrconv, enconv, lcdrv, predecoder, replica, tech
from layout.sky130.devices import BUS_FIRST, BUS_PITCH, HALF, LOW, VDDH_RAIL, VIA_PAD, VSS_RAIL, drop, snap, stack, strap, via1

NAME = "rowdec"
WORDS = 16

# STACK, BOTTOM TO TOP
# Each predecoder sits above the two address converters that feed it, so its input lines reach them
# without crossing the other predecoder's.
STACK = [
    ("replica", replica, {}),
    ("aconv0", addrconv, {"AH": "A0H", "AHB": "A0HB"}),
    ("aconv1", addrconv, {"AH": "A1H", "AHB": "A1HB"}),
    ("predeca", predecoder, {"A0": "A0H", "A0B": "A0HB", "A1": "A1H", "A1B": "A1HB"}),
    ("aconv2", addrconv, {"AH": "A2H", "AHB": "A2HB"}),
    ("aconv3", addrconv, {"AH": "A3H", "AHB": "A3HB"}),
    ("predecb", predecoder, {"A0": "A2H", "A0B": "A2HB", "A1": "A3H", "A1B": "A3HB"}),
    ("enconv", enconv, {}),
] + [(f"slice{word}", lcdrv, {}) for word in range(WORDS)]

# CHANNEL LINES (met2, x of their centres, left of the blocks)
# Lines are 0.28 um wide so that a via2 lands on them without a pad, at a pitch that keeps a
# via1 landing of 0.32 um clear of both neighbours.
LINE_HALF = 0.14
PREDECODER_LINES = predecoder.LINES
SHIELD_INNER, VBIAS_X, SHIELD_OUTER = -2.35, -2.85, -3.35
PA_X = [-3.85, -4.35, -4.85, -5.35]
PB_X = [-5.85, -6.35, -6.85, -7.35]
VDDL_X = -7.85
LEFT = -8.15  # the decoder's left edge
VSS_BUS = BUS_FIRST + BUS_PITCH  # every block's VSS met2 bus
BARE_STUB_TRACK = {"VBIAS": LOW}  # the jumper track of a stub that has no via1 of its own (addrconv)

# STRAPS (met3, right of the blocks)
STRAP_GAP, STRAP_WIDTH, STRAP_SPACE = 0.60, 1.00, 0.40
M3_OVER_VIA2 = 0.165


# PRIMITIVES
def line(layout, cell, x, y0, y1):
    tech.box(layout, cell, "met2", snap(x - LINE_HALF), snap(y0), snap(x + LINE_HALF), snap(y1))


def run3(layout, cell, x0, x1, y):
    """A met3 run from a stack at x0 to a drop at x1, both ends covered."""
    left, right = min(x0, x1) - M3_OVER_VIA2, max(x0, x1) + M3_OVER_VIA2
    tech.box(layout, cell, "met3", snap(left), snap(y - 0.15), snap(right), snap(y + 0.15))


# PORTS OF THE PLACED BLOCKS
def ports(layout, cell):
    """Pin boxes of a block by label, in the block's own um."""
    found = {}
    for metal, (number, purpose) in tech.PINS.items():
        boxes = [shape.dbox for shape in cell.each_shape(layout.layer(number, purpose))]
        label_layer = layout.layer(*tech.LABELS[metal])
        for shape in cell.each_shape(label_layer):
            point = db.DPoint(shape.dtext.x, shape.dtext.y)
            for pin_box in boxes:
                if pin_box.contains(point):
                    found.setdefault(shape.dtext.string, []).append((metal, pin_box))
    return found


def stub_track(layout, cell, name, pin_box):
    """The met1 track on which a jumper reaches an input stub, the y of the via1 inside it, and
    whether that via is still to be drawn.
    """
    vias = db.Region(cell.begin_shapes_rec(tech.layer(layout, "via"))) & db.Region(pin_box.to_itype(layout.dbu))
    heights = sorted({round(via.bbox().center().y * layout.dbu, 3) for via in vias.each()})
    if heights:
        return heights[0], False
    if name in BARE_STUB_TRACK:
        return BARE_STUB_TRACK[name], True
    raise ValueError(f"{cell.name}.{name}: no via1 on the stub, so no track for its jumper")


def rows_with_rails(layout, cell, width):
    """Bottoms of the block's rows whose VDDH and VSS rails reach its right end."""
    metal = db.Region(cell.begin_shapes_rec(tech.layer(layout, "met1")))
    bottoms = []
    for index in range(round(cell.dbbox().top / tech.ROW_PITCH)):
        bottom = index * tech.ROW_PITCH
        probes = [db.DBox(width - 0.12, bottom + rail - 0.01, width - 0.10, bottom + rail + 0.01)
                  for rail in (VSS_RAIL, VDDH_RAIL)]
        if all(not (metal & db.Region(probe.to_itype(layout.dbu))).is_empty() for probe in probes):
            bottoms.append(bottom)
    return bottoms


def draw(layout):
    top = layout.create_cell(NAME)
    cells = {}
    for _, module, _ in STACK:
        if module.NAME not in cells:
            cells[module.NAME] = module.draw(layout)

    # PLACEMENT
    placed, y = [], 0.0
    for name, module, nets in STACK:
        cell = cells[module.NAME]
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, y))))
        height = snap(cell.dbbox().top)
        placed.append((name, module, nets, cell, y, height))
        y = snap(y + height)
    height = y
    by_name = {entry[0]: entry for entry in placed}
    widest = max(snap(entry[3].dbbox().right) for entry in placed)
    pins = {module.NAME: ports(layout, cells[module.NAME]) for module in {entry[1] for entry in placed}}

    def pin_box(name, port):
        _, module, _, _, base, _ = by_name[name]
        metal, box = pins[module.NAME][port][0]
        return metal, box.moved(db.DVector(0, base))

    def stub(name, port):
        """x and track y of an input stub in decoder coordinates, and whether it needs its via1."""
        _, module, _, cell, base, _ = by_name[name]
        _, box = pins[module.NAME][port][0]
        track, bare = stub_track(layout, cell, port, box)
        return snap(box.center().x), snap(base + track), bare

    def output(name, port):
        """Where an output pin's via stack goes, in decoder coordinates."""
        _, box = pin_box(name, port)
        return snap(box.right - VIA_PAD[0]), snap(box.center().y)

    def feed(x_line, name, port):
        """A met1 jumper from a channel line to an input stub."""
        x, y, bare = stub(name, port)
        strap(layout, top, x_line - VIA_PAD[0], x, y)
        via1(layout, top, x_line, y, metals=("met1",))
        if bare:
            via1(layout, top, x, y, metals=("met1",))
        return y

    # ADDRESS CONVERTERS TO PREDECODERS
    # The predecoder's input lines run down over its two converters, and each converter output climbs to
    # met3 at its right end and runs back to its line.
    for predecoder_name, converters in (("predeca", ("aconv0", "aconv1")), ("predecb", ("aconv2", "aconv3"))):
        _, _, nets, _, base, _ = by_name[predecoder_name]
        start = by_name[converters[0]][4]
        for port, x in PREDECODER_LINES.items():
            line(layout, top, x, start + 0.07, base)
            for converter in converters:
                for output_port, net in by_name[converter][2].items():
                    if net == nets[port]:
                        x_out, y_out = output(converter, output_port)
                        stack(layout, top, x_out, y_out)
                        run3(layout, top, x_out, x, y_out)
                        drop(layout, top, x, y_out)

    # PREDECODERS TO SLICES
    first_slice = by_name["slice0"][4]
    for predecoder_name, xs, select in (("predeca", PA_X, lambda word: word % 4),
                                        ("predecb", PB_X, lambda word: word // 4)):
        port_name = "PA" if predecoder_name == "predeca" else "PB"
        for index, x in enumerate(xs):
            x_out, y_out = output(predecoder_name, f"P{index}")
            stack(layout, top, x_out, y_out)
            run3(layout, top, x_out, x, y_out)
            drop(layout, top, x, y_out)
            words = [word for word in range(WORDS) if select(word) == index]
            y_top = max(stub(f"slice{word}", port_name)[1] for word in words)
            line(layout, top, x, y_out - 0.3, y_top + 0.3)
            for word in words:
                feed(x, f"slice{word}", port_name)

    # VBIAS
    # The bias line runs between two VSS lines from the replica up to the last converter.
    converters = [f"aconv{bit}" for bit in range(4)]
    bias_ys = [feed(VBIAS_X, name, "VBIAS") for name in ["replica"] + converters]
    line(layout, top, VBIAS_X, min(bias_ys) - 0.3, max(bias_ys) + 0.3)
    replica_base = by_name["replica"][4]
    rails = []
    for name in ["replica"] + converters:
        _, _, _, cell, base, _ = by_name[name]
        for row in rows_with_rails(layout, cell, snap(cell.dbbox().right)):
            rail = snap(base + row + VSS_RAIL)
            if min(bias_ys) - tech.ROW_PITCH < rail < max(bias_ys) + tech.ROW_PITCH:
                rails.append(rail)
                strap(layout, top, SHIELD_OUTER - VIA_PAD[0], VSS_BUS, rail)
                for x in (SHIELD_INNER, SHIELD_OUTER):
                    via1(layout, top, x, rail, metals=("met1",))
    for x in (SHIELD_INNER, SHIELD_OUTER):
        line(layout, top, x, min(bias_ys + rails) - 0.3, max(bias_ys + rails) + 0.3)

    # VDDL
    vddl_ys = [feed(VDDL_X, name, "VDDL") for name in ("replica", "enconv")]
    line(layout, top, VDDL_X, replica_base, max(vddl_ys) + 0.3)
    tech.pin(layout, top, "met2", "VDDL", snap(VDDL_X - LINE_HALF), 0, snap(VDDL_X + LINE_HALF), 0.5)

    # ADDRESS AND ENABLE INPUTS
    for bit in range(4):
        x, y_in, _ = stub(f"aconv{bit}", "A")
        strap(layout, top, LEFT, x, y_in)
        tech.pin(layout, top, "met1", f"A{bit}", LEFT, snap(y_in - HALF), LEFT + 0.3, snap(y_in + HALF))
    x, y_in, _ = stub("enconv", "EN")
    strap(layout, top, LEFT, x, y_in)
    tech.pin(layout, top, "met1", "EN", LEFT, snap(y_in - HALF), LEFT + 0.3, snap(y_in + HALF))

    # SUPPLY STRAPS
    # Each row's rails climb to two met3 straps at the right, which the buses on the left back up.
    vddh_x = snap(widest + STRAP_GAP + STRAP_WIDTH / 2)
    vss_x = snap(vddh_x + STRAP_WIDTH + STRAP_SPACE)
    right = snap(vss_x + STRAP_WIDTH / 2)
    for strap_x, net in ((vddh_x, "VDDH"), (vss_x, "VSS")):
        x0, x1 = snap(strap_x - STRAP_WIDTH / 2), snap(strap_x + STRAP_WIDTH / 2)
        tech.box(layout, top, "met3", x0, 0, x1, height)
        tech.pin(layout, top, "met3", net, x0, 0, x1, height)
    for name, _, _, cell, base, _ in placed:
        width = snap(cell.dbbox().right)
        for row in rows_with_rails(layout, cell, width):
            for strap_x, rail in ((vddh_x, VDDH_RAIL), (vss_x, VSS_RAIL)):
                y_rail = snap(base + row + rail)
                strap(layout, top, width - 0.07, strap_x + VIA_PAD[0], y_rail)
                stack(layout, top, strap_x, y_rail)

    # WORD LINES
    for word in range(WORDS):
        _, box = pin_box(f"slice{word}", "WL")
        y_wl = snap(box.center().y)
        strap(layout, top, box.right - 0.1, right, y_wl)
        tech.pin(layout, top, "met1", f"WL{word}", right - 0.3, snap(y_wl - HALF), right, snap(y_wl + HALF))
    return top


def main():
    tech.build(NAME, draw)


if __name__ == "__main__":
    main()
