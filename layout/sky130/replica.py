import klayout.db as db

from layout.sky130 import tech
from layout.sky130.decap import decap
from layout.sky130.devices import (
    BUS_FIRST, BUS_HALF, BUS_PITCH, CUT, EDGE, HIGH, IMPLANT_OVER_DIFF, LOW, NDIFF_TO_NWELL, NPC, NWELL_OVER_DIFF,
    STRAP_END, TAP_HALF, VDDH_RAIL, VIA_PAD, VSS_RAIL, buses, device, implants, li_column, nwell_end, nwell_start,
    read_sizes, row_tap, second_ptap, snap, strap, supply_rails, via1, well_device, wired, xs_of,
)

NAME = "replica"
DEVICES = ("mnr", "mpr")

# COLUMN PLAN (um)
BUSES = ["VDDH", "VSS"]  # met2, full height
STUBS = {"VDDL": (1.05, HIGH), "VBIAS": (1.45, LOW)}  # met2 input stubs and their met1 tracks
PTAP_X = 1.65
STACK_X = 2.45
LVT_MARGIN = 0.18
LVT_GAP = 0.60  # from MNR to the n-well's first tap, as addrconv keeps to its next fet
SHIELD = 0.40  # VSS met2 either side of the VBIAS riser
PAD_END = 0.17  # a one-finger gate strap still meets met1's minimum area


def draw_row(layout, sizes, width):
    """The replica row on the row skeleton, at least width wide; returns the cell and its width."""
    cell = layout.create_cell(f"{NAME}_row")
    pads = []

    # MNR
    ptap = row_tap(layout, cell, PTAP_X, VSS_RAIL)
    mnr = device(layout, cell, STACK_X, sizes["mnr"], "VSS", "VBIAS", "VDDL")
    tech.box(layout, cell, "lvtn", mnr.x0 - LVT_MARGIN, mnr.y0 - LVT_MARGIN, mnr.x1 + LVT_MARGIN, mnr.y1 + LVT_MARGIN)
    pads += wired(layout, cell, mnr, "VSS", VSS_RAIL, "VBIAS", LOW)
    ptaps, nmos_end = second_ptap(layout, cell, f"{NAME}.mnr", PTAP_X, mnr.x0, mnr.x1)

    # MPR
    nmos_end = max(nmos_end, mnr.x1 + LVT_GAP - NDIFF_TO_NWELL - NWELL_OVER_DIFF)
    nwell_left, ntap_x, ntap_left, x = nwell_start(layout, cell, nmos_end)
    mpr, inner = well_device(layout, cell, x, sizes["mpr"], "VDDH", "VBIAS", "VBIAS", [ntap_x])
    ntap_right, nwell_right = nwell_end(layout, cell, f"{NAME} n-well", ntap_x, mpr[0].x0, mpr[-1].x1, inner)
    mpr_pads = []
    for part in mpr:
        mpr_pads += wired(layout, cell, part, "VDDH", VDDH_RAIL, "VBIAS", LOW)
    for x in mpr_pads:
        li_column(layout, cell, x, LOW - CUT / 2, HIGH)
    pads += mpr_pads
    width = max(width, nwell_right)

    # WELLS AND IMPLANTS
    height = tech.ROW_PITCH
    tech.box(layout, cell, "nwell", nwell_left, 0, nwell_right, height)
    around = TAP_HALF + IMPLANT_OVER_DIFF
    spans = [("psdm", ptap[0] - IMPLANT_OVER_DIFF, ptap[1] + IMPLANT_OVER_DIFF)]
    n_left = mnr.x0 - IMPLANT_OVER_DIFF
    for centre in ptaps[1:]:
        spans += [("nsdm", n_left, centre - around), ("psdm", centre - around, centre + around)]
        n_left = centre + around
    p_left = ntap_left[1] + IMPLANT_OVER_DIFF
    spans.append(("nsdm", n_left, p_left))
    for span in inner + [ntap_right]:
        spans += [("psdm", p_left, span[0] - IMPLANT_OVER_DIFF),
                  ("nsdm", span[0] - IMPLANT_OVER_DIFF, span[1] + IMPLANT_OVER_DIFF)]
        p_left = span[1] + IMPLANT_OVER_DIFF
    implants(layout, cell, spans, height)
    tech.box(layout, cell, "npc", snap(min(pads) - CUT / 2 - 0.10), NPC[0], snap(max(pads) + CUT / 2 + 0.10), NPC[1])

    # SUPPLY RAILS
    bus = {name: snap(BUS_FIRST + index * BUS_PITCH) for index, name in enumerate(BUSES)}
    supply_rails(layout, cell, bus, width)

    # VDDL
    vddl_x, vddl_track = STUBS["VDDL"]
    via1(layout, cell, vddl_x, vddl_track, metals=("met1",))
    strap(layout, cell, vddl_x - VIA_PAD[0], max(mnr.xs("VBIAS")) + STRAP_END, vddl_track)

    # VBIAS
    vbias_x, vbias_track = STUBS["VBIAS"]
    via1(layout, cell, vbias_x, vbias_track, metals=("met1",))
    strap(layout, cell, vbias_x - VIA_PAD[0], max(xs_of(mpr, "VBIAS")) + STRAP_END, vbias_track)
    strap(layout, cell, min(mpr_pads) - PAD_END, max(mpr_pads) + PAD_END, HIGH)
    return cell, width


def draw(layout):
    sizing = tech.sizing()
    sizes = read_sizes(sizing, NAME, DEVICES)
    cell = layout.create_cell(NAME)

    # DECAP REGION
    base, (riser_x, riser_y) = decap(layout, cell, 0, sizing[NAME].get("decap"), "VBIAS")
    row, width = draw_row(layout, sizes, cell.dbbox().right)
    cell.insert(db.DCellInstArray(row.cell_index(), db.DTrans(db.DVector(0, base))))
    cell.flatten(True)
    height = base + tech.ROW_PITCH

    # BUSES AND STUBS
    buses(layout, cell, BUSES, set(BUSES), height)
    for name, (x, _) in STUBS.items():
        tech.box(layout, cell, "met2", x - BUS_HALF, base + EDGE, x + BUS_HALF, height - EDGE)
        tech.pin(layout, cell, "met2", name, x - BUS_HALF, base + EDGE, x + BUS_HALF, height - EDGE)

    # SHIELDED VBIAS RISER
    # The riser joins the decap's gate strap to the VBIAS track. VSS met2 runs beside it over the whole
    # decap and ties to the row's VSS rail, so that no other net couples into the bias line.
    reach = VIA_PAD[0]
    tech.box(layout, cell, "met2", riser_x - BUS_HALF, riser_y, riser_x + BUS_HALF, base + LOW + reach)
    via1(layout, cell, riser_x, base + LOW, metals=("met1",))
    for side in (-SHIELD, SHIELD):
        x = snap(riser_x + side)
        tech.box(layout, cell, "met2", x - BUS_HALF, EDGE, x + BUS_HALF, base + LOW + reach)
        via1(layout, cell, x, base + VSS_RAIL, metals=("met1",))
    return cell


def main():
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = draw(layout)
    path = tech.write(layout, "build/gds/replica.gds")
    box = cell.dbbox()
    print(f"{path}: {cell.name} {box.width():.3f} x {box.height():.3f} um")


if __name__ == "__main__":
    main()
