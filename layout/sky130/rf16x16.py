import klayout.db as db

from layout.sky130 import bitcell, colperiph, floorplan, lcdrv, rowdec, tech
from layout.sky130.devices import (
    CUT, IMPLANT_OVER_DIFF, LI_OVER_CUT, VIA, VIA2, VIA2_PAD, VIA_PAD, cut, drop, snap, via1,
)
from layout.sky130.rowdec import ports, run3

NAME = "rf16x16"
TAP_NAME = "tapcol"
WORDS = floorplan.WORDS
GAP = 1.00  # um between the decoder's straps and the array

# TAP COLUMN PLAN (um from the column's left edge)
STRAPS = {"VDDH": (0.12, 0.38), "VSS": (0.52, 0.78)}  # met2, full height, continued by the periphery's buses
PTAP_SPAN = (0.135, 1.065)  # a diffusion space from the left neighbour's nearest diffusion
NTAP_SPAN = (0.18, 1.02)  # also inside the well's ends at the array's edges
CONTACTS = {"VSS": 0.84, "VDDH": 0.36}  # x of each tap's licon, li column and mcon
END_PAD = (0.50, 0.29)  # met1 widened around via1 where no neighbouring row shares the rail

# JOINS IN THE GAP (um above a row's bottom)
JOIN_Y = 1.00  # VDDH in met2, VSS in met3
JOG_HALF = 0.13

# PERIPHERY ROUTES
# VDDL crosses over the decoder in met4.
VDDL_Y = 0.30  # the met4 run, above the outline's bottom edge
VDDL_HALF = 0.20
VIA3_SIZE = 0.20
MET3_PAD = 0.64  # long enough for the met3 area rule
LINE_HALF = 0.14  # met2 of WE in the gap


def strap_x(net):
    low, high = STRAPS[net]
    return snap((low + high) / 2)


def row_span(word, low, high):
    """A y range given in an unmirrored row, placed in row word; odd rows are mirrored."""
    base = word * tech.ROW_PITCH
    if word % 2:
        return round(base + tech.ROW_PITCH - high, 3), round(base + tech.ROW_PITCH - low, 3)
    return round(base + low, 3), round(base + high, 3)


def row_trans(word, x, y0):
    """Placement of a row-high cell in row word of an array whose bottom is at y0."""
    y = y0 + word * tech.ROW_PITCH
    if word % 2:
        return db.DTrans(db.DTrans.M0, db.DVector(x, y + tech.ROW_PITCH))
    return db.DTrans(db.DVector(x, y))


def edge_rail(word, top):
    """The net of the rail that row word has along its top or bottom edge."""
    mirrored = bool(word % 2)
    return "VDDH" if top != mirrored else "VSS"


# TAP COLUMN
def draw_tap_column(layout):
    cell = layout.create_cell(TAP_NAME)
    p = bitcell.plan()
    width, height = floorplan.TAP_COLUMN, WORDS * tech.ROW_PITCH
    if PTAP_SPAN[1] + bitcell.DIFF_SPACE > width + p["tap"] + 1e-9:
        raise ValueError("the tap column is too narrow for its taps")

    # At the array's left and right edges nothing carries the taps' implants on past the column.
    for span in (PTAP_SPAN, NTAP_SPAN):
        if min(span[0], width - span[1]) < IMPLANT_OVER_DIFF - 1e-9:
            raise ValueError(f"the tap column's tap from {span[0]} to {span[1]} um leaves no room for its implant")

    def rect(name, word, x1, x2, low, high):
        y1, y2 = row_span(word, low, high)
        tech.box(layout, cell, name, snap(x1), y1, snap(x2), y2)

    # The implant split and the taps' heights follow the bit cell's own tap, so that the checkerboard
    # of the neighbouring cells carries on through the column.
    split = p["nt"] + 0.125
    nrow = p["nb"] + (p["nt"] - p["nb"] - CUT) / 2
    prow = p["pb"] + (p["pt"] - p["pb"] - CUT) / 2
    mcon = {net: p[net][0] + 0.03 for net in ("VSS", "VDDH")}
    for word in range(WORDS):
        # WELL AND IMPLANTS
        rect("nwell", word, 0, width, p["nt"] + 0.41, tech.ROW_PITCH)
        rect("psdm", word, 0, width, 0, split)
        rect("nsdm", word, 0, width, split, tech.ROW_PITCH)

        # TAPS
        rect("tap", word, *PTAP_SPAN, p["nb"], p["nt"])
        rect("tap", word, *NTAP_SPAN, p["pb"], p["pt"])
        x = CONTACTS["VSS"] - CUT / 2
        rect("licon", word, x, x + CUT, nrow, nrow + CUT)
        rect("li", word, x, x + CUT, mcon["VSS"], nrow + CUT + LI_OVER_CUT)
        rect("mcon", word, x, x + CUT, mcon["VSS"], mcon["VSS"] + CUT)
        x = CONTACTS["VDDH"] - CUT / 2
        rect("licon", word, x, x + CUT, prow, prow + CUT)
        rect("li", word, x, x + CUT, prow - LI_OVER_CUT, mcon["VDDH"] + CUT)
        rect("mcon", word, x, x + CUT, mcon["VDDH"], mcon["VDDH"] + CUT)

        # RAILS AND WORD LINE
        for net in ("VSS", "VDDH", "WL"):
            rect("met1", word, 0, width, *p[net])

    # RAILS SHARED ACROSS ROW EDGES
    # Rails of the same net face each other across every row edge, 0.14 um apart; filling the space
    # gives via1 its enclosure, which a lone rail is too narrow for.
    for word in range(WORDS - 1):
        net = edge_rail(word, top=True)
        low = row_span(word, *p[net])[0]
        high = row_span(word + 1, *p[net])[1]
        tech.box(layout, cell, "met1", 0, low, width, high)
        cut(layout, cell, "via", strap_x(net), (word + 1) * tech.ROW_PITCH, VIA)

    # RAILS AT THE ARRAY'S EDGES
    for word, top in ((0, False), (WORDS - 1, True)):
        net = edge_rail(word, top)
        low, high = p[net]
        length, depth = END_PAD
        pad = (low, low + depth) if net == "VSS" else (high - depth, high)
        y1, y2 = row_span(word, *pad)
        x = strap_x(net)
        tech.box(layout, cell, "met1", snap(x - length / 2), y1, snap(x + length / 2), y2)
        cut(layout, cell, "via", strap_x(net), (y1 + y2) / 2, VIA)

    # SUPPLY STRAPS
    for net, (low, high) in STRAPS.items():
        tech.box(layout, cell, "met2", low, 0, high, height)
    return cell


# ARRAY
def draw_array(layout, top, left, bottom):
    """Bit cells and tap columns of all rows, the array's lower left corner at (left, bottom)."""
    unit = bitcell.draw(layout)
    column = draw_tap_column(layout)
    for word in range(WORDS):
        for bit in range(floorplan.COLUMNS):
            top.insert(db.DCellInstArray(unit.cell_index(), row_trans(word, left + floorplan.column_x(bit), bottom)))
    for index in range(floorplan.COLUMNS // floorplan.GROUP + 1):
        x = snap(left + floorplan.tap_x(index))
        top.insert(db.DCellInstArray(column.cell_index(), db.DTrans(db.DVector(x, bottom))))


def word_lines(layout, top, decoder_pins, left, bottom):
    """A met1 jog in the gap from each slice's WL pin to its row's WL."""
    p = bitcell.plan()
    for word in range(WORDS):
        _, pin_box = decoder_pins[f"WL{word}"][0]
        low, high = row_span(word, *p["WL"])
        low, high = snap(bottom + low), snap(bottom + high)
        jog = snap((pin_box.right + left) / 2)
        tech.box(layout, top, "met1", pin_box.left, pin_box.bottom, jog + JOG_HALF, pin_box.top)
        tech.box(layout, top, "met1", jog - JOG_HALF, min(pin_box.bottom, low), jog + JOG_HALF, max(pin_box.top, high))
        tech.box(layout, top, "met1", jog - JOG_HALF, low, left, high)


def supply_joins(layout, top, decoder_pins, left, bottom):
    """Tie the decoder's met3 straps to the first tap column's met2 straps in every row.

    VDDH drops to met2 and runs under the VSS strap, so the tap column keeps VDDH on its left.
    """
    _, vddh = decoder_pins["VDDH"][0]
    _, vss = decoder_pins["VSS"][0]
    vddh_x, vss_x = snap(vddh.center().x), snap(vss.center().x)
    along, across = VIA2_PAD
    # The strap is too narrow to enclose via2, so VSS lands on a pad at its right edge.
    vss_target = snap(left + STRAPS["VSS"][1])
    for word in range(WORDS):
        y = snap(bottom + word * tech.ROW_PITCH + JOIN_Y)

        drop(layout, top, vddh_x, y)
        tech.box(layout, top, "met2", snap(vddh_x - along), snap(y - across), snap(left + strap_x("VDDH")),
                 snap(y + across))

        tech.box(layout, top, "met2", snap(vss_target - across), snap(y - along), snap(vss_target + across),
                 snap(y + along))
        run3(layout, top, vss_x, vss_target, y)
        drop(layout, top, vss_target, y)


# TOP
def draw(layout, periphery=True):
    top = layout.create_cell(NAME)
    decoder = rowdec.draw(layout)
    top.insert(db.DCellInstArray(decoder.cell_index(), db.DTrans()))
    decoder_pins = ports(layout, decoder)

    # ROWS FOLLOW THE SLICES
    slices = sorted(round(instance.dcplx_trans.disp.y, 3) for instance in decoder.each_inst()
                    if instance.cell.name == lcdrv.NAME)
    if len(slices) != WORDS or any(round(b - a, 3) != tech.ROW_PITCH for a, b in zip(slices, slices[1:])):
        raise ValueError("the decoder's slices are not one row pitch apart")
    bottom = slices[0]
    left = snap(decoder.dbbox().right + GAP)

    draw_array(layout, top, left, bottom)
    word_lines(layout, top, decoder_pins, left, bottom)
    supply_joins(layout, top, decoder_pins, left, bottom)

    # PINS
    for name in ("A0", "A1", "A2", "A3", "EN", "VDDL", "VDDH", "VSS"):
        metal, pin_box = decoder_pins[name][0]
        tech.pin(layout, top, metal, name, pin_box.left, pin_box.bottom, pin_box.right, pin_box.top)

    if periphery:
        place_periphery(layout, top, colperiph, decoder_pins, left, bottom, snap(decoder.dbbox().bottom))
    return top


# PERIPHERY
def met4_stack(layout, top, x, y):
    """Via2 and via3 from a met2 line up to met4, on one met3 pad, which runs up the line for its area."""
    cut(layout, top, "via2", x, y, VIA2)
    tech.box(layout, top, "met3", snap(x - VDDL_HALF), snap(y - VDDL_HALF), snap(x + VDDL_HALF),
             snap(y - VDDL_HALF + MET3_PAD))
    via3(layout, top, x, y)


def via3(layout, top, x, y):
    half = VIA3_SIZE / 2
    tech.box(layout, top, "via3", snap(x - half), snap(y - half), snap(x + half), snap(y + half))


def place_periphery(layout, top, colperiph, decoder_pins, left, bottom, floor):
    """The column periphery under the array, its supplies joined and its ports brought down to the floor."""
    cell = colperiph.draw(layout)
    if abs(cell.dbbox().top) > 1e-6:
        raise ValueError(f"{cell.name}: its top edge must lie at y = 0, where the array begins")
    offset = db.DVector(left, bottom)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset)))
    pins = {name: (boxes[0][0], boxes[0][1].moved(offset)) for name, boxes in ports(layout, cell).items()}

    # VDDH AND VSS
    # The periphery's buses meet the first tap column's straps at the array's bottom edge.
    for net, (low, high) in STRAPS.items():
        metal, bus = pins[net]
        if metal != "met2" or abs(bus.left - left - low) > 1e-6 or abs(bus.right - left - high) > 1e-6:
            raise ValueError(f"{cell.name}: its {net} bus does not continue the tap column's strap")

    # VDDL
    _, source = decoder_pins["VDDL"][0]
    _, sink = pins["VDDL"]
    x0, x1 = snap(source.center().x), snap(sink.center().x)
    met4_stack(layout, top, x0, floor + VDDL_Y)
    via3(layout, top, x1, floor + VDDL_Y)
    tech.box(layout, top, "met3", snap(x1 - VDDL_HALF), snap(floor + VDDL_Y - VDDL_HALF), snap(x1 + VDDL_HALF),
             sink.bottom)
    tech.box(layout, top, "met4", snap(x0 - VDDL_HALF), snap(floor + VDDL_Y - VDDL_HALF),
             snap(x1 + VDDL_HALF), snap(floor + VDDL_Y + VDDL_HALF))

    # DATA AND PRECHARGE
    for name, (metal, pin_box) in pins.items():
        if name == "PRE" or name[0] in "DQ" and name[1:].isdigit():
            tech.box(layout, top, metal, pin_box.left, floor, pin_box.right, pin_box.top)
            tech.pin(layout, top, metal, name, pin_box.left, floor, pin_box.right, snap(floor + 0.3))

    # WE
    # It leaves the periphery's left edge in met1 and drops to the floor in met2 through the gap.
    _, pin_box = pins["WE"]
    x, y = snap(left - GAP / 2), snap(pin_box.center().y)
    tech.box(layout, top, "met1", snap(x - VIA_PAD[0]), pin_box.bottom, pin_box.right, pin_box.top)
    via1(layout, top, x, y)
    tech.box(layout, top, "met2", snap(x - LINE_HALF), floor, snap(x + LINE_HALF), y)
    tech.pin(layout, top, "met2", "WE", snap(x - LINE_HALF), floor, snap(x + LINE_HALF), snap(floor + 0.3))


def main():
    tech.build(NAME, draw)


if __name__ == "__main__":
    main()
