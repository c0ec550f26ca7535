from dataclasses import replace

import klayout.db as db

from layout.sky130 import bitcell, tech
from layout.sky130.devices import (
    CONTACTED, CUT, DIFF, DIFF_END, EDGE, GATE_TO_CUT, HALF, HIGH, IMPLANT_OVER_DIFF, LI_OVER_CUT, LOW, M1_OVER_CUT,
    MIDDLE, NPC, POLY_OVER_CUT, STRAP_END, TAP_HALF, TAP_TO_DIFF, VDDH_RAIL, VIA_PAD, VSS_RAIL, cut, device,
    gate_contacts, jog, li_column, mos, poly_contact, read_sizes, row_tap, snap, sources, strap, tap, to_rail,
    to_track, via1,
)

NAME = "column"
SECTION = "periphery"
DEVICES = ("pre_p", "eq_p", "wr_n", "din_n", "din_p", "rd_n", "rd_p", "qo_n", "qo_p")

# COLUMN PLAN (um)
PLAN = bitcell.plan()
WIDTH = PLAN["width"]
BL_X, BLB_X = PLAN["BL"], PLAN["BLB"]
VSS_X = 0.28  # met2 that joins the write row's VSS rail to the others
DB_X, RB_X, D_X = 1.15, 1.61, 2.07  # met2 between the bit lines, 0.46 apart for side-by-side via1 landings
Q_X = BLB_X  # Q takes the BLB track below the precharge row
RD_X = 0.59  # left end of both read devices
LINE_HALF = 0.13
END = DIFF_END - GATE_TO_CUT - CUT / 2  # from a strip's end to its end contact
IMPLANT_INSET = 0.19  # half the implant space, kept from row edges
IMPLANT_WIDTH = 0.38
LVT_MARGIN = 0.18
TOP_MARGIN = 0.38  # the array's implants may reach its bottom edge
NPC_REACH = CUT / 2 + 0.10

# WRITE ROW (um from its bottom edge)
WRITE_DIFF = 0.70
PAD_DROP = 0.50  # data gate contacts, below the diffusion
BAR_RISE = 0.34  # write-enable bar, above the diffusion, clear of the data gates' end caps
BAR_HALF = CUT / 2 + POLY_OVER_CUT[1]
TRACK_PITCH = 0.40
STACK_PITCH = CUT + 0.19  # licons up a tall finger, at the mcon spacing so that mcons can stack on them
STACK_ENCLOSURE = 0.06  # licon.5c

# ROWS, BOTTOM TO TOP: name, mirrored, n-well supply
# Mirroring puts the VSS rails of the two NMOS rows and the VDDH rails of the two PMOS rows side by side.
ROWS = [("output_p", False, "VDDL"), ("output_n", True, None), ("read_n", False, None),
        ("read_p", False, "VDDH"), ("precharge", True, "VDDH")]


def sizes_of(sizing):
    """The column's sizes. The write stack's finger runs up the write row, so the row pitch does not bound its width."""
    sizes = read_sizes(sizing, SECTION, [name for name in DEVICES if name != "wr_n"])
    sizes.update(read_sizes(sizing, SECTION, ["wr_n"], widest=None))
    for name, size in sizes.items():
        if size["fingers"] != 1:
            raise ValueError(f"{SECTION}.{name}: the column is drawn with single-finger devices")
    for first, second in (("pre_p", "eq_p"), ("din_n", "qo_n"), ("din_p", "qo_p")):
        if sizes[first]["w"] != sizes[second]["w"]:
            raise ValueError(f"{SECTION}.{first} and {second} share one diffusion, so their widths must agree")
    return sizes


def fits(name, x0, x1):
    """Refuse a row whose diffusion leaves the column or comes too near its copy in the next column."""
    if x0 < -1e-9 or x1 > WIDTH + 1e-9 or x1 - x0 > WIDTH - TAP_TO_DIFF + 1e-9:
        raise ValueError(f"{NAME}.{name}: diffusion from {x0:.3f} to {x1:.3f} um does not fit the {WIDTH} um column")


# ROW FURNITURE
def implants(layout, cell, base, taps, y0, y1):
    """The row's own implant across the column and the other one over each tap. A sliver left at a side
    edge goes to the tap's implant.
    """
    other = "nsdm" if base == "psdm" else "psdm"
    cursor = 0
    for left, right in sorted(taps):
        left, right = left - IMPLANT_OVER_DIFF, right + IMPLANT_OVER_DIFF
        if left < -1e-9 or right > WIDTH + 1e-9:
            raise ValueError(f"{NAME}: the {other} of the tap from {left:.3f} to {right:.3f} um leaves the column, "
                             f"where the next column's {base} takes over")
        left = 0 if left < IMPLANT_WIDTH else left
        right = WIDTH if right > WIDTH - IMPLANT_WIDTH else right
        if left > cursor:
            tech.box(layout, cell, base, snap(cursor), y0, snap(left), y1)
        tech.box(layout, cell, other, snap(left), y0, snap(right), y1)
        cursor = right
    if cursor < WIDTH:
        tech.box(layout, cell, base, snap(cursor), y0, WIDTH, y1)


def row_implants(layout, cell, base, taps, pads):
    implants(layout, cell, base, taps, IMPLANT_INSET, tech.ROW_PITCH - IMPLANT_INSET)
    tech.box(layout, cell, "npc", snap(min(pads) - NPC_REACH), NPC[0], snap(max(pads) + NPC_REACH), NPC[1])


def lvt(layout, cell, strip):
    tech.box(layout, cell, "lvtn", strip.x0 - LVT_MARGIN, strip.y0 - LVT_MARGIN, strip.x1 + LVT_MARGIN,
             strip.y1 + LVT_MARGIN)


def across(layout, cell, y, half=HALF):
    """A met1 line from edge to edge, which the neighbouring columns continue."""
    strap(layout, cell, 0, WIDTH, y, half)


def landing(layout, cell, x_from, x_via, y):
    """A met1 strap from a contact at x_from to a via1 onto the met2 line at x_via."""
    left = min(x_from - STRAP_END, x_via - VIA_PAD[0])
    right = max(x_from + STRAP_END, x_via + VIA_PAD[0])
    strap(layout, cell, left, right, y)
    via1(layout, cell, x_via, y, metals=("met1",))


def contact_stack(layout, cell, x, y0, y1):
    """Licons up a contacted column of a tall finger, an odd count so that the one mos() placed at the centre
    stays in the pitch, with li over them all. Returns the y of every licon.
    """
    centre = (y0 + y1) / 2
    count = int((y1 - y0 - 2 * STACK_ENCLOSURE - CUT) / STACK_PITCH + 1e-9) + 1
    count -= 1 - count % 2
    ys = [snap(centre + (index - count // 2) * STACK_PITCH) for index in range(count)]
    for y in ys:
        cut(layout, cell, "licon", x, y)
    li_column(layout, cell, x, ys[0] - CUT / 2 - LI_OVER_CUT, ys[-1] + CUT / 2 + LI_OVER_CUT)
    return ys


def own_gate(layout, cell, strip, index, pad):
    """Contact one gate of a strip whose gates carry different nets."""
    return gate_contacts(layout, cell, replace(strip, gates=[strip.gates[index]]), [pad])


# ROWS
def precharge_row(layout, sizes):
    """Both precharge devices and the equaliser in one strip, gates on PCHB."""
    cell = layout.create_cell(f"{NAME}_precharge")
    pre, eq = sizes["pre_p"], sizes["eq_p"]
    x = snap(BL_X - DIFF_END - pre["l"] - CONTACTED / 2)
    gates = [("PCHB", pre["l"]), ("PCHB", eq["l"]), ("PCHB", pre["l"])]
    strip = mos(layout, cell, x, DIFF, pre["w"], ["VDDH", "BL", "BLB", "VDDH"], gates)
    sources(layout, cell, strip, "VDDH", VDDH_RAIL)
    to_track(layout, cell, strip, "BL", LOW)
    to_track(layout, cell, strip, "BLB", MIDDLE)
    pads = gate_contacts(layout, cell, strip, strip.xs("BL"))
    tap = row_tap(layout, cell, snap(strip.x1 + TAP_TO_DIFF + TAP_HALF), VDDH_RAIL)
    fits("precharge", strip.x0, tap[1])

    landing(layout, cell, strip.xs("BL")[0], BL_X, LOW)
    landing(layout, cell, strip.xs("BLB")[0], BLB_X, MIDDLE)
    across(layout, cell, HIGH)
    row_implants(layout, cell, "psdm", [tap], pads)
    return cell


def read_row(layout, sizes, name, supply, rail, implant):
    """One device of the bit-line inverter, gate on BL, drain on RB."""
    cell = layout.create_cell(f"{NAME}_{name}")
    entry = sizes["rd_p" if implant == "psdm" else "rd_n"]
    inverter = device(layout, cell, RD_X, entry, supply, "RB", "BL")
    sources(layout, cell, inverter, supply, rail)
    to_track(layout, cell, inverter, "RB", LOW)
    pads = gate_contacts(layout, cell, inverter, inverter.xs("RB"))
    tap = row_tap(layout, cell, snap(inverter.x1 + TAP_TO_DIFF + TAP_HALF), rail)
    fits(name, inverter.x0, tap[1])

    landing(layout, cell, pads[0], BL_X, HIGH)
    landing(layout, cell, inverter.xs("RB")[0], RB_X, LOW)
    row_implants(layout, cell, implant, [tap], pads)
    return cell


def output_row(layout, sizes, name, supply, rail, implant):
    """The output and data inverter devices of one type, in one strip Q, supply, DB whose DB contact lies
    under the D line.
    """
    cell = layout.create_cell(f"{NAME}_{name}")
    kind = "p" if implant == "psdm" else "n"
    qo, din = sizes[f"qo_{kind}"], sizes[f"din_{kind}"]
    length = 2 * DIFF_END + CONTACTED + qo["l"] + din["l"]
    strip = mos(layout, cell, snap(D_X + END - length), DIFF, qo["w"], ["Q", supply, "DB"],
                [("RB", qo["l"]), ("D", din["l"])])
    lvt(layout, cell, strip)
    sources(layout, cell, strip, supply, rail)
    to_track(layout, cell, strip, "DB", LOW)
    to_track(layout, cell, strip, "Q", MIDDLE)
    (q_x,), (db_x,) = strip.xs("Q"), strip.xs("DB")
    pads = own_gate(layout, cell, strip, 0, q_x) + own_gate(layout, cell, strip, 1, db_x)

    # The substrate tap goes left of the strip, the n-well tap right of it.
    if implant == "nsdm":
        tap = row_tap(layout, cell, snap(strip.x0 - TAP_TO_DIFF - TAP_HALF), rail)
        fits(name, tap[0], strip.x1)
    else:
        tap = row_tap(layout, cell, snap(strip.x1 + TAP_TO_DIFF + TAP_HALF), rail)
        fits(name, strip.x0, tap[1])

    landing(layout, cell, q_x, RB_X, HIGH)
    landing(layout, cell, db_x, D_X, HIGH)
    landing(layout, cell, db_x, DB_X, LOW)
    landing(layout, cell, q_x, Q_X, MIDDLE)
    row_implants(layout, cell, implant, [tap], pads)
    return cell


def write_heights(width):
    """Data pads, WE line, VSS rail and top edge of the write row, from its bottom edge."""
    we_y = snap(WRITE_DIFF + width + BAR_RISE + BAR_HALF)
    vss_y = snap(we_y + TRACK_PITCH)
    return snap(WRITE_DIFF - PAD_DROP), we_y, vss_y, snap(vss_y + HALF + EDGE)


def write_row(layout, sizes):
    """Both write stacks in one strip BL, WE, DB, VSS, D, WE, BLB. The data gates are contacted below it and
    the enable gates above, on one bar.
    """
    cell = layout.create_cell(f"{NAME}_write")
    entry = sizes["wr_n"]
    length, width = entry["l"], entry["w"]
    gates = [("WE", length), ("DB", length), ("D", length), ("WE", length)]
    centre = WRITE_DIFF + width / 2
    pad_y, we_y, vss_y, height = write_heights(width)

    # SUBSTRATE TAP
    # The VDDH well runs unbroken under the whole array, and Magic's reach from a substrate tap does not
    # cross it, so the write row keeps its own tap. The left column's row ends in nsdm, so the tap's psdm
    # starts at the edge and the tap stands its implant enclosure in from it.
    tap_x = snap(IMPLANT_OVER_DIFF + TAP_HALF)
    strip = mos(layout, cell, snap(tap_x + TAP_HALF + TAP_TO_DIFF), WRITE_DIFF, width,
                ["BL", None, "VSS", None, "BLB"], gates)
    lvt(layout, cell, strip)
    ptap = tap(layout, cell, tap_x, strip.y0, strip.y1)
    to_rail(layout, cell, tap_x, centre, vss_y)
    fits("write", ptap[0], strip.x1)

    # BIT LINES AND VSS
    # Each bit-line contact stack carries an mcon on every licon and a met1 bar over them, so the write
    # current leaves the finger in metal.
    for net, x_via in (("BL", BL_X), ("BLB", BLB_X)):
        x = strip.xs(net)[0]
        ys = contact_stack(layout, cell, x, strip.y0, strip.y1)
        for y in ys:
            cut(layout, cell, "mcon", x, y)
        jog(layout, cell, x, ys[0], ys[-1], half=CUT / 2 + M1_OVER_CUT)
        landing(layout, cell, x, x_via, centre)
    x = strip.xs("VSS")[0]
    contact_stack(layout, cell, x, strip.y0, strip.y1)
    to_rail(layout, cell, x, centre, vss_y)

    # DATA GATES
    # Each pad is pushed outward to its gate's far edge, so the two pads keep the poly space between them.
    reach = CUT / 2 + POLY_OVER_CUT[0]
    (db0, db1, _), (d0, d1, _) = strip.gates[1], strip.gates[2]
    pads = [(snap(db1 - reach), db0, db1, DB_X), (snap(d0 + reach), d0, d1, D_X)]
    for pad_x, x0, x1, line in pads:
        tech.box(layout, cell, "poly", x0, pad_y, x1, strip.y0)
        poly_contact(layout, cell, pad_x, pad_y)
        landing(layout, cell, pad_x, line, pad_y)
    tech.box(layout, cell, "npc", snap(pads[0][0] - NPC_REACH), snap(pad_y - NPC_REACH),
             snap(pads[1][0] + NPC_REACH), snap(pad_y + NPC_REACH))

    # WRITE ENABLE
    first, last = strip.gates[0], strip.gates[3]
    for x0, x1, _ in (first, last):
        tech.box(layout, cell, "poly", x0, strip.y1, x1, we_y)
    tech.box(layout, cell, "poly", first[0], snap(we_y - BAR_HALF), last[1], snap(we_y + BAR_HALF))
    we_pad = snap((first[0] + first[1]) / 2)
    poly_contact(layout, cell, we_pad, we_y)
    tech.box(layout, cell, "npc", snap(we_pad - NPC_REACH), snap(we_y - NPC_REACH), snap(we_pad + NPC_REACH),
             snap(we_y + NPC_REACH))

    across(layout, cell, we_y)
    across(layout, cell, vss_y)
    implants(layout, cell, "nsdm", [ptap], IMPLANT_INSET, snap(height - TOP_MARGIN))
    return cell


# COLUMN
def plan(sizes=None):
    """Heights of the rows and of every line that leaves the column, in um from its bottom edge."""
    sizes = sizes or sizes_of(tech.sizing())
    bases = {name: index * tech.ROW_PITCH for index, (name, _, _) in enumerate(ROWS)}
    mirrored = {name: flip for name, flip, _ in ROWS}

    def at(name, track):
        return snap(bases[name] + (tech.ROW_PITCH - track if mirrored[name] else track))

    write = snap(len(ROWS) * tech.ROW_PITCH)
    pad_y, we_y, vss_y, height = (snap(write + y) for y in write_heights(sizes["wr_n"]["w"]))
    wells = {}
    for name, _, supply in ROWS:
        if supply:
            low, high = wells.get(supply, (bases[name], bases[name]))
            wells[supply] = (min(low, bases[name]), max(high, snap(bases[name] + tech.ROW_PITCH)))
    return dict(
        bases=bases, write=write, height=height,
        VDDL=at("output_p", VDDH_RAIL),
        VSS=snap((at("output_n", VSS_RAIL) + at("read_n", VSS_RAIL)) / 2),
        VDDH=snap((at("read_p", VDDH_RAIL) + at("precharge", VDDH_RAIL)) / 2),
        PCHB=at("precharge", HIGH), WE=we_y, write_vss=vss_y, data_pads=pad_y, wells=wells,
        vias={
            "BL": [at("precharge", LOW), at("read_p", HIGH), at("read_n", HIGH)],
            "BLB": [at("precharge", MIDDLE)],
            "RB": [at("read_p", LOW), at("read_n", LOW), at("output_n", HIGH), at("output_p", HIGH)],
            "DB": [at("output_n", LOW), at("output_p", LOW)],
            "D": [at("output_n", HIGH), at("output_p", HIGH)],
            "Q": [at("output_n", MIDDLE), at("output_p", MIDDLE)],
        },
    )


def pins(p=None):
    """Port name: (metal, box in um)."""
    p = p or plan()
    top = p["height"]
    found = {}
    for name, x in (("BL", BL_X), ("BLB", BLB_X)):
        found[name] = ("met2", (x - 0.07, top - 0.3, x + 0.07, top))
    for name, x in (("D", D_X), ("Q", Q_X)):
        found[name] = ("met2", (x - 0.07, 0, x + 0.07, 0.3))
    for name in ("WE", "PCHB", "VDDL", "VSS", "VDDH"):
        found[name] = ("met1", (0.1, p[name] - 0.1, WIDTH - 0.1, p[name] + 0.1))
    return {name: (metal, tuple(snap(value) for value in box)) for name, (metal, box) in found.items()}


def line(layout, cell, x, y0, y1):
    tech.box(layout, cell, "met2", snap(x - LINE_HALF), snap(y0), snap(x + LINE_HALF), snap(y1))


def draw(layout):
    sizes = sizes_of(tech.sizing())
    p = plan(sizes)
    cell = layout.create_cell(NAME)
    top = p["height"]

    # ROWS
    rows = {
        "output_p": output_row(layout, sizes, "output_p", "VDDL", VDDH_RAIL, "psdm"),
        "output_n": output_row(layout, sizes, "output_n", "VSS", VSS_RAIL, "nsdm"),
        "read_n": read_row(layout, sizes, "read_n", "VSS", VSS_RAIL, "nsdm"),
        "read_p": read_row(layout, sizes, "read_p", "VDDH", VDDH_RAIL, "psdm"),
        "precharge": precharge_row(layout, sizes),
    }
    for name, flip, _ in ROWS:
        base = p["bases"][name]
        placement = db.DTrans(db.DTrans.M0, db.DVector(0, base + tech.ROW_PITCH)) if flip else db.DTrans(0, base)
        cell.insert(db.DCellInstArray(rows[name].cell_index(), placement))
    cell.insert(db.DCellInstArray(write_row(layout, sizes).cell_index(), db.DTrans(0, p["write"])))
    cell.flatten(-1, True)

    # WELLS
    for y0, y1 in p["wells"].values():
        tech.box(layout, cell, "nwell", 0, y0, WIDTH, y1)

    # RAILS
    # The rails of mirrored neighbours are drawn as one wide rail.
    strap(layout, cell, 0, WIDTH, p["VDDL"])
    for name in ("VSS", "VDDH"):
        strap(layout, cell, 0, WIDTH, p[name], half=snap(VSS_RAIL + HALF))

    # MET2 LINES
    vias = p["vias"]
    line(layout, cell, BL_X, min(vias["BL"]) - VIA_PAD[0], top)
    line(layout, cell, BLB_X, min(vias["BLB"]) - VIA_PAD[0], top)
    line(layout, cell, DB_X, min(vias["DB"]) - VIA_PAD[0], p["data_pads"] + VIA_PAD[0])
    line(layout, cell, D_X, 0, p["data_pads"] + VIA_PAD[0])
    line(layout, cell, RB_X, min(vias["RB"]) - VIA_PAD[0], max(vias["RB"]) + VIA_PAD[0])
    line(layout, cell, Q_X, 0, max(vias["Q"]) + VIA_PAD[0])

    # VSS
    line(layout, cell, VSS_X, p["VSS"] - VIA_PAD[0], p["write_vss"] + VIA_PAD[0])
    for y in (p["VSS"], p["write_vss"]):
        via1(layout, cell, VSS_X, y, metals=("met1",))

    # PINS
    for name, (metal, box) in pins(p).items():
        tech.pin(layout, cell, metal, name, *box)
    return cell


def main():
    tech.build(NAME, draw)


if __name__ == "__main__":
    main()
