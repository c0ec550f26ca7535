import klayout.db as db

from layout.sky130 import tech
from layout.sky130.devices import (
    HALF, HIGH, LOW, MIDDLE, NDIFF_TO_NWELL, STRAP_END, VDDH_RAIL, VIA_PAD, VSS_RAIL, buses, device,
    diffusion_length, jog, nwell_end, nwell_start, read_sizes, row_end, row_implants, row_tap, second_ptap, snap,
    strap, supply_rails, via1, well_device, wired, xs_of,
)

NAME = "addrconv"
DEVICES = ("mna", "mpl", "mpy", "inv1n", "inv1p", "inv2n", "inv2p")

# COLUMN PLAN (um)
BUSES = ["VDDH", "VSS", "A", "VBIAS"]  # met2, left to right
SHARED = {"VDDH", "VSS"}  # VBIAS stops short, clear of the PB bus of a slice above
PTAP_X = 1.65
STACK_X = 2.45
GAP = 0.40  # between diffusions of one well
RISE = 0.335  # a met1 jog between two diffusions, past the left one
LVT_MARGIN = 0.18
LVT_GAP = 0.60  # clears lvtn.3b from the next fet


def draw(layout):
    sizes = read_sizes(tech.sizing(), NAME, DEVICES)
    cell = layout.create_cell(NAME)
    height = tech.ROW_PITCH
    bus = buses(layout, cell, BUSES, SHARED, height)
    pads = []

    # INPUT DEVICE AND INV1N
    ptap = row_tap(layout, cell, PTAP_X, VSS_RAIL)
    mna = device(layout, cell, STACK_X, sizes["mna"], "VSS", "X", "A")
    tech.box(layout, cell, "lvtn", mna.x0 - LVT_MARGIN, mna.y0 - LVT_MARGIN, mna.x1 + LVT_MARGIN, mna.y1 + LVT_MARGIN)
    x_rise = snap(mna.x1 + RISE)
    inv1n = device(layout, cell, mna.x1 + LVT_GAP, sizes["inv1n"], "VSS", "AH", "X")
    pads += wired(layout, cell, mna, "VSS", VSS_RAIL, "X", LOW)
    pads += wired(layout, cell, inv1n, "VSS", VSS_RAIL, "AH", MIDDLE)

    # SECOND SUBSTRATE TAP
    ptaps, nmos_end = second_ptap(layout, cell, f"{NAME}.mna", PTAP_X, mna.x0, inv1n.x1)

    # N-WELL
    nwell_left, ntap_x, ntap_left, x = nwell_start(layout, cell, nmos_end)
    inv1p = device(layout, cell, x, sizes["inv1p"], "VDDH", "AH", "X")
    tail = 2 * GAP + diffusion_length(sizes["mpy"]) + diffusion_length(sizes["inv2p"])
    mpl, inner = well_device(layout, cell, inv1p.x1 + GAP, sizes["mpl"], "VDDH", "X", "VBIAS", [ntap_x], tail)
    ah_drop = snap(mpl[-1].x1 + RISE)
    mpy = device(layout, cell, mpl[-1].x1 + GAP, sizes["mpy"], "VDDH", "X", "AH")
    inv2p = device(layout, cell, mpy.x1 + GAP, sizes["inv2p"], "VDDH", "AHB", "AH")
    ntap_right, nwell_right = nwell_end(layout, cell, f"{NAME} n-well", ntap_x, inv1p.x0, inv2p.x1, inner)
    outputs = [(inv1p, "AH", MIDDLE)] + [(part, "X", LOW) for part in mpl] + [(mpy, "X", LOW), (inv2p, "AHB", LOW)]
    for pmos, output, track in outputs:
        pads += wired(layout, cell, pmos, "VDDH", VDDH_RAIL, output, track)

    # INV2N
    inv2n = device(layout, cell, nwell_right + NDIFF_TO_NWELL, sizes["inv2n"], "VSS", "AHB", "AH")
    pads += wired(layout, cell, inv2n, "VSS", VSS_RAIL, "AHB", LOW)
    ptap_end, width = row_end(layout, cell, f"{NAME}.inv2n", inv2n)

    # WELLS AND IMPLANTS
    tech.box(layout, cell, "nwell", nwell_left, 0, nwell_right, height)
    row_implants(layout, cell, height, ptap, ptaps, mna.x0, (ntap_left, *inner, ntap_right), inv2n.x1, ptap_end,
                 pads)

    # SUPPLY RAILS
    supply_rails(layout, cell, bus, width)

    # A
    via1(layout, cell, bus["A"], HIGH, metals=("met1",))
    strap(layout, cell, bus["A"] - VIA_PAD[0], max(mna.xs("X")) + STRAP_END, HIGH)

    # VBIAS
    # The gate strap runs over the well taps that split MPL, and joins the gates of all its parts.
    vbias_via = min(xs_of(mpl, "X"))
    strap(layout, cell, bus["VBIAS"], vbias_via, HIGH, metal="met2")
    via1(layout, cell, vbias_via, HIGH)
    strap(layout, cell, vbias_via - STRAP_END, max(xs_of(mpl, "X")) + STRAP_END, HIGH)

    # X
    strap(layout, cell, min(mna.xs("X")) - STRAP_END, max(mpy.xs("X")) + STRAP_END, LOW)
    jog(layout, cell, x_rise, LOW, HIGH, half=VIA_PAD[0])
    strap(layout, cell, x_rise, max(inv1p.xs("AH")) + STRAP_END, HIGH)

    # AH
    strap(layout, cell, min(inv1n.xs("AH")) - STRAP_END, ah_drop, MIDDLE)
    jog(layout, cell, ah_drop, MIDDLE, HIGH, half=VIA_PAD[0])
    strap(layout, cell, ah_drop, width, HIGH)
    tech.pin(layout, cell, "met1", "AH", width - 0.30, HIGH - HALF, width, HIGH + HALF)

    # AHB
    strap(layout, cell, min(inv2p.xs("AHB")) - STRAP_END, width, LOW)
    tech.pin(layout, cell, "met1", "AHB", width - 0.30, LOW - HALF, width, LOW + HALF)
    return cell


def main():
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = draw(layout)
    path = tech.write(layout, "build/gds/addrconv.gds")
    box = cell.dbbox()
    print(f"{path}: {cell.name} {box.width():.3f} x {box.height():.3f} um")


if __name__ == "__main__":
    main()
