import klayout.db as db

from layout.sky130 import column, enconv, floorplan, tech
from layout.sky130.devices import (
    CUT, EDGE, HALF, HIGH, IMPLANT_OVER_DIFF, LOW, NDIFF_TO_NWELL, NPC, STRAP_END, TAP_TO_DIFF, VDDH_RAIL, VIA,
    VIA_PAD, VSS_RAIL, cut, device, jog, nwell_end, nwell_start, read_sizes, row_end, row_tap, snap, strap, via1,
    wired,
)
from layout.sky130.rowdec import ports

NAME = "colperiph"
DEVICES = ("prein_n", "prein_p", "webuf1_n", "webuf1_p", "webuf2_n", "webuf2_p")
HEIGHT_LIMIT = 55.0

# LEFT BUSES
# VDDH and VSS run on in met2 from the converter's own buses, and VDDL runs in met3 beside them.
VDDL_X = 1.07
VDDL_HALF = 0.20
BUS_HALF = 0.13

# CHANNEL BETWEEN THE COLUMNS AND THE CONVERTER (um below the columns' bottom edge)
CHANNEL = 2.0  # also keeps the columns' VDDL well clear of the converter's n-well
DROP = 0.35  # via2 of the D and Q lines
WE_Y = 0.45
PCHB_Y = 0.95
PREB_Y = 1.45
DATA_HALF = 0.17  # met3 D and Q lines

# RISERS (um from the left edge of the tap column between bits 7 and 8)
PCHB_RISER = 0.41
VDDL_RISER = 0.96
WE_RISER = 1.96  # under bit 8, clear of its D line

# WEI RISER (um right of the last column)
WEI_RISER = 0.32

# INVERTER ROWS
PREIN_GAP = 0.235  # keeps the inverter's tap implant an implant space from the converter's
PTAP_X = 0.40
LVT_MARGIN = column.LVT_MARGIN
IMPLANT_INSET = column.IMPLANT_INSET

# VIA2
VIA2 = 0.20
VIA2_PAD = (0.14, 0.185)  # met2 landing half sizes, long along y
M3_OVER_VIA2 = 0.065


def via2(layout, cell, x, y):
    cut(layout, cell, "via2", x, y, VIA2)
    half_x, half_y = VIA2_PAD
    tech.box(layout, cell, "met2", snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y))
    reach = VIA2 / 2 + M3_OVER_VIA2
    tech.box(layout, cell, "met3", snap(x - reach), snap(y - reach), snap(x + reach), snap(y + reach))


def riser(layout, cell, x, y0, y1, half=BUS_HALF):
    tech.box(layout, cell, "met2", snap(x - half), snap(min(y0, y1)), snap(x + half), snap(max(y0, y1)))


# ROWS
def stripes(layout, cell, edges):
    """Implants between successive edges, psdm first, kept an inset from the row's top and bottom."""
    bottom, top = IMPLANT_INSET, tech.ROW_PITCH - IMPLANT_INSET
    for index, (x0, x1) in enumerate(zip(edges, edges[1:])):
        tech.box(layout, cell, ("psdm", "nsdm")[index % 2], snap(x0), bottom, snap(x1), top)


def lvt(layout, cell, strip, last=None):
    """A low-threshold box around strip, or around the run from strip to last."""
    last = last or strip
    tech.box(layout, cell, "lvtn", strip.x0 - LVT_MARGIN, strip.y0 - LVT_MARGIN, last.x1 + LVT_MARGIN,
             strip.y1 + LVT_MARGIN)


def contact_opening(layout, cell, pads):
    reach = CUT / 2 + 0.10
    tech.box(layout, cell, "npc", snap(min(pads) - reach), NPC[0], snap(max(pads) + reach), NPC[1])


def inverter_row(layout, sizes):
    """PRE to PREB at VDDL: substrate tap, NMOS, and the PMOS in its own VDDL well between two taps. Rails are
    VSS at the bottom and VDDL at the top. Returns the cell, its width and the x of the NMOS and PMOS gate pads,
    where PRE and PREB leave it.
    """
    cell = layout.create_cell(f"{NAME}_prein")
    height = tech.ROW_PITCH
    ptap = row_tap(layout, cell, PTAP_X, VSS_RAIL)
    nmos = device(layout, cell, snap(ptap[1] + TAP_TO_DIFF), sizes["prein_n"], "VSS", "PREB", "PRE")
    nwell_left, ntap_x, ntap_left, x = nwell_start(layout, cell, nmos.x1)
    pmos = device(layout, cell, x, sizes["prein_p"], "VDDL", "PREB", "PRE")
    ntap_right, nwell_right = nwell_end(layout, cell, f"{NAME}.prein_p", ntap_x, pmos.x0, pmos.x1)
    pads = wired(layout, cell, nmos, "VSS", VSS_RAIL, "PREB", LOW)
    pads += wired(layout, cell, pmos, "VDDL", VDDH_RAIL, "PREB", LOW)
    width = snap(nwell_right + EDGE)

    # WELL, IMPLANTS AND THRESHOLD
    tech.box(layout, cell, "nwell", nwell_left, 0, nwell_right, height)
    stripes(layout, cell, [ptap[0] - IMPLANT_OVER_DIFF, ptap[1] + IMPLANT_OVER_DIFF, ntap_left[1] + IMPLANT_OVER_DIFF,
                           ntap_right[0] - IMPLANT_OVER_DIFF, ntap_right[1] + IMPLANT_OVER_DIFF])
    lvt(layout, cell, nmos)
    lvt(layout, cell, pmos)
    contact_opening(layout, cell, pads)

    # RAILS AND STRAPS
    strap(layout, cell, 0, width, VSS_RAIL)
    strap(layout, cell, EDGE, width, VDDH_RAIL)
    strap(layout, cell, min(pads) - STRAP_END, max(pads) + STRAP_END, HIGH)
    strap(layout, cell, min(pads) - STRAP_END, max(pads) + STRAP_END, LOW)
    return cell, width, min(pads), max(pads)


def buffer_row(layout, sizes):
    """WE to WEB to WEI at VDDL, laid out as tap, webuf1_n, one VDDL well holding webuf1_p and webuf2_p, then
    webuf2_n and a last tap. Rails are VSS at the bottom and VDDL at the top. Returns the cell, its width, the
    span of the WE strap on the HIGH track and the right end of the WEI strap on the LOW track.
    """
    cell = layout.create_cell(f"{NAME}_webuf")
    height = tech.ROW_PITCH
    ptap = row_tap(layout, cell, PTAP_X, VSS_RAIL)
    first_n = device(layout, cell, snap(ptap[1] + TAP_TO_DIFF), sizes["webuf1_n"], "VSS", "WEB", "WE")
    nwell_left, ntap_x, ntap_left, x = nwell_start(layout, cell, first_n.x1)
    first_p = device(layout, cell, x, sizes["webuf1_p"], "VDDL", "WEB", "WE")
    second_p = device(layout, cell, snap(first_p.x1 + TAP_TO_DIFF), sizes["webuf2_p"], "VDDL", "WEI", "WEB")
    ntap_right, nwell_right = nwell_end(layout, cell, f"{NAME}.webuf2_p", ntap_x, first_p.x0, second_p.x1)
    second_n = device(layout, cell, snap(nwell_right + NDIFF_TO_NWELL), sizes["webuf2_n"], "VSS", "WEI", "WEB")
    ptap_end, width = row_end(layout, cell, f"{NAME}.webuf2_n", second_n)
    first = wired(layout, cell, first_n, "VSS", VSS_RAIL, "WEB", LOW)
    first += wired(layout, cell, first_p, "VDDL", VDDH_RAIL, "WEB", LOW)
    second = wired(layout, cell, second_p, "VDDL", VDDH_RAIL, "WEI", LOW)
    second += wired(layout, cell, second_n, "VSS", VSS_RAIL, "WEI", LOW)

    # WELL, IMPLANTS AND THRESHOLD
    tech.box(layout, cell, "nwell", nwell_left, 0, nwell_right, height)
    stripes(layout, cell, [ptap[0] - IMPLANT_OVER_DIFF, ptap[1] + IMPLANT_OVER_DIFF, ntap_left[1] + IMPLANT_OVER_DIFF,
                           ntap_right[0] - IMPLANT_OVER_DIFF, ptap_end[0] - IMPLANT_OVER_DIFF,
                           ptap_end[1] + IMPLANT_OVER_DIFF])
    lvt(layout, cell, first_n)
    lvt(layout, cell, first_p, second_p)  # one box, the two PMOS sit closer than the lvtn spacing
    lvt(layout, cell, second_n)
    contact_opening(layout, cell, first + second)

    # RAILS AND STRAPS
    # WEB leaves webuf1 on LOW and climbs to webuf2's gates on HIGH between the two PMOS.
    turn = snap((max(first) + min(second)) / 2)
    strap(layout, cell, 0, width, VSS_RAIL)
    strap(layout, cell, EDGE, width, VDDH_RAIL)
    strap(layout, cell, min(first) - STRAP_END, max(first) + STRAP_END, HIGH)
    strap(layout, cell, min(first) - STRAP_END, turn + HALF, LOW)
    jog(layout, cell, turn, LOW, HIGH, half=HALF)
    strap(layout, cell, turn - HALF, max(second) + STRAP_END, HIGH)
    strap(layout, cell, min(second) - STRAP_END, max(second) + STRAP_END, LOW)
    return cell, width, (snap(min(first) - STRAP_END), snap(max(first) + STRAP_END)), snap(max(second) + STRAP_END)


# BLOCK
def draw(layout):
    sizes = read_sizes(tech.sizing(), column.SECTION, DEVICES)
    cell = layout.create_cell(NAME)
    unit = column.draw(layout)
    p = column.plan()
    bottom = -p["height"]  # the columns' bottom edge
    # The decoder's copy of the enable converter is reused where the array already holds it.
    converter = layout.cell(enconv.NAME) or enconv.draw(layout)
    converter_pins = {name: boxes[0][1] for name, boxes in ports(layout, converter).items()}
    converter_height = snap(converter.dbbox().top)
    converter_y = snap(bottom - CHANNEL - converter_height)
    width = floorplan.array_width()
    gap = floorplan.tap_x(1)  # left edge of the tap column between the two groups

    # COLUMNS
    for bit in range(floorplan.COLUMNS):
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(floorplan.column_x(bit), bottom))))

    # Wells and the lines that cross every column run on through the tap column between the groups.
    for y0, y1 in p["wells"].values():
        tech.box(layout, cell, "nwell", gap, snap(bottom + y0), snap(gap + floorplan.TAP_COLUMN), snap(bottom + y1))
    wide = snap(VSS_RAIL + HALF)
    lines = [(p["VDDL"], HALF), (p["VSS"], wide), (p["VDDH"], wide), (p["PCHB"], HALF), (p["WE"], HALF),
             (p["write_vss"], HALF)]
    for y, half in lines:
        strap(layout, cell, gap, snap(gap + floorplan.TAP_COLUMN), snap(bottom + y), half)

    # LEFT BUSES
    first = floorplan.column_x(0)
    bus = {name: snap(converter_pins[name].center().x) for name in ("VDDH", "VSS")}
    for name, x in bus.items():
        riser(layout, cell, x, converter_y, 0)
        tech.pin(layout, cell, "met2", name, snap(x - BUS_HALF), converter_y, snap(x + BUS_HALF), 0)
    tech.box(layout, cell, "met3", snap(VDDL_X - VDDL_HALF), converter_y, snap(VDDL_X + VDDL_HALF), 0)
    tech.pin(layout, cell, "met3", "VDDL", snap(VDDL_X - VDDL_HALF), converter_y, snap(VDDL_X + VDDL_HALF), 0)
    strap(layout, cell, bus["VDDH"] - VIA_PAD[0], first, snap(bottom + p["VDDH"]), wide)
    via1(layout, cell, bus["VDDH"], snap(bottom + p["VDDH"]), metals=("met1",))
    for y, half in ((p["VSS"], wide), (p["write_vss"], HALF)):
        strap(layout, cell, bus["VSS"] - VIA_PAD[0], first, snap(bottom + y), half)
        via1(layout, cell, bus["VSS"], snap(bottom + y), metals=("met1",))
    vddl_y = snap(bottom + p["VDDL"])
    strap(layout, cell, VDDL_X - VIA_PAD[0], first, vddl_y)
    cut(layout, cell, "via", VDDL_X, vddl_y, VIA)
    via2(layout, cell, VDDL_X, vddl_y)

    # CONVERTER
    cell.insert(db.DCellInstArray(converter.cell_index(), db.DTrans(db.DVector(0, converter_y))))
    stub = converter_pins["VDDL"]
    via2(layout, cell, VDDL_X, snap(converter_y + stub.center().y))

    # PCHB
    # The converter's output climbs into the channel and runs to a riser in the middle tap column, which
    # lands on the precharge row's gate line.
    enh = converter_pins["ENH"]
    enh_x = snap(enh.center().x)
    pchb_y = snap(bottom - PCHB_Y)
    pchb_riser = snap(gap + PCHB_RISER)
    riser(layout, cell, enh_x, snap(converter_y + enh.top), pchb_y + VIA_PAD[0])
    via1(layout, cell, enh_x, pchb_y, metals=("met1",))
    strap(layout, cell, enh_x - VIA_PAD[0], pchb_riser + VIA_PAD[0], pchb_y)
    riser(layout, cell, pchb_riser, pchb_y - VIA_PAD[0], snap(bottom + p["PCHB"]) + VIA_PAD[0])
    for y in (pchb_y, snap(bottom + p["PCHB"])):
        via1(layout, cell, pchb_riser, y, metals=("met1",))

    # INVERTER
    # Its bottom rail lines up with the VSS rail of the converter's top row, which it continues.
    row, row_width, pre_x, preb_x = inverter_row(layout, sizes)
    row_x = snap(converter.dbbox().right + PREIN_GAP)
    row_y = snap(converter_y + converter_height - tech.ROW_PITCH)
    cell.insert(db.DCellInstArray(row.cell_index(), db.DTrans(db.DVector(row_x, row_y))))
    strap(layout, cell, converter.dbbox().right - 0.1, row_x + 0.1, row_y + VSS_RAIL)

    # VDDL OF THE INVERTER
    vddl_riser = snap(gap + VDDL_RISER)
    if not row_x + EDGE + VIA_PAD[0] < vddl_riser < row_x + row_width - VIA_PAD[0]:
        raise ValueError(f"{NAME}: the inverter's VDDL rail misses its riser at {vddl_riser} um")
    riser(layout, cell, vddl_riser, snap(row_y + VDDH_RAIL) - VIA_PAD[0], vddl_y + VIA_PAD[0])
    for y in (snap(row_y + VDDH_RAIL), vddl_y):
        via1(layout, cell, vddl_riser, y, metals=("met1",))

    # PREB
    preb_y = snap(bottom - PREB_Y)
    en = converter_pins["EN"]
    en_x = snap(en.center().x)
    riser(layout, cell, en_x, snap(converter_y + en.top), preb_y + VIA_PAD[0])
    via1(layout, cell, en_x, preb_y, metals=("met1",))
    preb_riser = snap(row_x + preb_x)
    strap(layout, cell, en_x - VIA_PAD[0], preb_riser + VIA_PAD[0], preb_y)
    riser(layout, cell, preb_riser, snap(row_y + LOW) - VIA_PAD[0], preb_y + VIA_PAD[0])
    for y in (preb_y, snap(row_y + LOW)):
        via1(layout, cell, preb_riser, y, metals=("met1",))

    # PRE
    pre_riser = snap(row_x + pre_x)
    riser(layout, cell, pre_riser, converter_y, snap(row_y + HIGH) + VIA_PAD[0])
    via1(layout, cell, pre_riser, snap(row_y + HIGH), metals=("met1",))
    tech.pin(layout, cell, "met2", "PRE", snap(pre_riser - BUS_HALF), converter_y, snap(pre_riser + BUS_HALF),
             snap(converter_y + 0.3))

    # WRITE-ENABLE BUFFER
    # It sits two rows below the inverter, so that their VDDL wells stay a well space apart, and continues
    # the VSS rail of the converter row it stands beside.
    buffer, buffer_width, we_span, wei_end = buffer_row(layout, sizes)
    buffer_y = snap(row_y - 2 * tech.ROW_PITCH)
    if row_x + buffer_width > width - floorplan.TAP_COLUMN:
        raise ValueError(f"{NAME}: the write-enable buffer runs into the right tap column")
    cell.insert(db.DCellInstArray(buffer.cell_index(), db.DTrans(db.DVector(row_x, buffer_y))))
    strap(layout, cell, converter.dbbox().right - 0.1, row_x + 0.1, buffer_y + VSS_RAIL)

    # VDDL OF THE BUFFER
    # A riser halfway between the WE and PREB risers ties the buffer's VDDL rail to the inverter's.
    we_riser = snap(gap + WE_RISER)
    buffer_vddl = snap((we_riser + preb_riser) / 2)
    if min(buffer_vddl - we_riser, preb_riser - buffer_vddl) < 2 * VIA_PAD[0] + 0.14:
        raise ValueError(f"{NAME}: no room for the buffer's VDDL riser at {buffer_vddl} um")
    riser(layout, cell, buffer_vddl, snap(buffer_y + VDDH_RAIL) - VIA_PAD[0], snap(row_y + VDDH_RAIL) + VIA_PAD[0])
    for y in (snap(buffer_y + VDDH_RAIL), snap(row_y + VDDH_RAIL)):
        via1(layout, cell, buffer_vddl, y, metals=("met1",))

    # WE
    # The port enters at the left edge in the channel and drops to webuf1's gates.
    if not row_x + we_span[0] + VIA_PAD[0] <= we_riser <= row_x + we_span[1] - VIA_PAD[0]:
        raise ValueError(f"{NAME}: the WE riser at {we_riser} um misses webuf1's gate strap")
    we_y = snap(bottom - WE_Y)
    strap(layout, cell, 0, we_riser + VIA_PAD[0], we_y)
    tech.pin(layout, cell, "met1", "WE", 0, snap(we_y - HALF), 0.3, snap(we_y + HALF))
    riser(layout, cell, we_riser, snap(buffer_y + HIGH) - VIA_PAD[0], we_y + VIA_PAD[0])
    for y in (we_y, snap(buffer_y + HIGH)):
        via1(layout, cell, we_riser, y, metals=("met1",))

    # WEI
    # The buffer's output climbs right of the last column to the columns' shared write-enable line.
    last = snap(floorplan.column_x(floorplan.COLUMNS - 1) + column.WIDTH)
    wei_riser = snap(last + WEI_RISER)
    wei_y, line_y = snap(buffer_y + LOW), snap(bottom + p["WE"])
    strap(layout, cell, row_x + wei_end - STRAP_END, wei_riser + VIA_PAD[0], wei_y)
    strap(layout, cell, last - 0.1, wei_riser + VIA_PAD[0], line_y)
    riser(layout, cell, wei_riser, wei_y - VIA_PAD[0], line_y + VIA_PAD[0])
    for y in (wei_y, line_y):
        via1(layout, cell, wei_riser, y, metals=("met1",))

    # DATA LINES AND BIT LINES
    # D and Q leave each column in met2 and drop to the bottom edge in met3, over the converter.
    drop_y = snap(bottom - DROP)
    for bit in range(floorplan.COLUMNS):
        x0 = floorplan.column_x(bit)
        for name, x in (("D", column.D_X), ("Q", column.Q_X)):
            x = snap(x0 + x)
            riser(layout, cell, x, bottom, drop_y)
            via2(layout, cell, x, drop_y)
            tech.box(layout, cell, "met3", snap(x - DATA_HALF), converter_y, snap(x + DATA_HALF),
                     snap(drop_y + VIA2 / 2 + M3_OVER_VIA2))
            tech.pin(layout, cell, "met3", f"{name}{bit}", snap(x - DATA_HALF), converter_y, snap(x + DATA_HALF),
                     snap(converter_y + 0.3))
        for name, x in (("BL", column.BL_X), ("BLB", column.BLB_X)):
            x = snap(x0 + x)
            tech.pin(layout, cell, "met2", f"{name}{bit}", snap(x - 0.07), -0.3, snap(x + 0.07), 0)

    box = cell.dbbox()
    if box.height() > HEIGHT_LIMIT + 1e-9 or box.left < -1e-9 or box.right > width + 1e-9:
        raise ValueError(f"{NAME}: {box.width():.2f} x {box.height():.2f} um does not fit {width} x {HEIGHT_LIMIT} um")
    return cell


def main():
    tech.build(NAME, draw)


if __name__ == "__main__":
    main()
