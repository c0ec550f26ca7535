import klayout.db as db

from layout.sky130 import tech
from layout.sky130.devices import (
    BUS_FIRST, BUS_HALF, BUS_PITCH, EDGE, HALF, HIGH, LOW, MIDDLE, NDIFF_TO_NWELL, STRAP_END, VDDH_RAIL, VIA,
    VIA_PAD, VSS_RAIL, buses, cut, device, gate_contacts, jog, nwell_end, nwell_start, read_sizes, row_end,
    row_implants, row_tap, second_ptap, snap, sources, strap, supply_rails, to_track, via1, wired,
)

NAME = "predecoder"
DEVICES = ("nand_n", "nand_p", "inv_n", "inv_p")

# COLUMN PLAN (um)
SUPPLIES = ["VDDH", "VSS"]  # met2 buses at x 0.25 and 0.65
HIGH_STUB, LOW_STUB = 1.05, 1.45  # met2 stubs of the high and low address bit
# Address lines are 0.28 um wide at a 0.5 um pitch, so that the decoder can land a via2 on them.
LINES = {"A0": -0.35, "A0B": -0.85, "A1": -1.35, "A1B": -1.85}  # met2, left of the block
LINE_HALF = 0.14
PTAP_X = 1.65
RISE_X = 2.30  # both inputs climb to met2 here, clear of the low stub
STACK_X = 2.45
GAP = 0.40  # between diffusions of one well
HIGH_DROP = 0.32  # the high bit's via and jog, past the lower device
N_JOG = 0.30  # the NAND output's step from MIDDLE to LOW, past the upper device
N_RISE = 0.335  # its step from LOW to HIGH, past the last pull-up

# ROW INPUTS (high bit, low bit), P0 at the bottom
ROWS = [("A1B", "A0B"), ("A1B", "A0"), ("A1", "A0B"), ("A1", "A0")]


def draw_row(layout, cell, sizes):
    height = tech.ROW_PITCH
    bus = {name: snap(BUS_FIRST + index * BUS_PITCH) for index, name in enumerate(SUPPLIES)}
    for x in (HIGH_STUB, LOW_STUB):
        tech.box(layout, cell, "met2", x - BUS_HALF, EDGE, x + BUS_HALF, height - EDGE)
    pads = []

    # NAND PULL-DOWN
    ptap = row_tap(layout, cell, PTAP_X, VSS_RAIL)
    nand = sizes["nand_n"]
    lower = device(layout, cell, STACK_X, nand, "VSS", "S0", "LOW_BIT")
    upper = device(layout, cell, lower.x1 + GAP, nand, "S0", "N", "HIGH_BIT")
    high_drop = snap(lower.x1 + HIGH_DROP)
    sources(layout, cell, lower, "VSS", VSS_RAIL)
    to_track(layout, cell, lower, "S0", LOW)
    to_track(layout, cell, upper, "S0", LOW)
    to_track(layout, cell, upper, "N", MIDDLE)
    pads += gate_contacts(layout, cell, lower, lower.xs("S0"))
    pads += gate_contacts(layout, cell, upper, upper.xs("N"))
    strap(layout, cell, min(lower.xs("S0")) - STRAP_END, max(upper.xs("S0")) + STRAP_END, LOW)

    # SECOND SUBSTRATE TAP
    ptaps, nmos_end = second_ptap(layout, cell, f"{NAME}.nand_n", PTAP_X, lower.x0, upper.x1)

    # NAND PULL-UP AND INVERTER PMOS
    nwell_left, ntap_x, ntap_left, x = nwell_start(layout, cell, nmos_end)
    pull_ups = {}
    for gate in ("HIGH_BIT", "LOW_BIT"):
        pull_ups[gate] = device(layout, cell, x, sizes["nand_p"], "VDDH", "N", gate)
        x = pull_ups[gate].x1 + GAP
    invp = device(layout, cell, x, sizes["inv_p"], "VDDH", "P", "N")
    ntap_right, nwell_right = nwell_end(layout, cell, f"{NAME} n-well", ntap_x, pull_ups["HIGH_BIT"].x0, invp.x1)
    for pull_up in pull_ups.values():
        pads += wired(layout, cell, pull_up, "VDDH", VDDH_RAIL, "N", LOW)
    pads += wired(layout, cell, invp, "VDDH", VDDH_RAIL, "P", LOW)

    # INVERTER NMOS
    invn = device(layout, cell, nwell_right + NDIFF_TO_NWELL, sizes["inv_n"], "VSS", "P", "N")
    pads += wired(layout, cell, invn, "VSS", VSS_RAIL, "P", LOW)
    ptap_end, width = row_end(layout, cell, f"{NAME}.inv_n", invn)

    # WELLS AND IMPLANTS
    tech.box(layout, cell, "nwell", nwell_left, 0, nwell_right, height)
    row_implants(layout, cell, height, ptap, ptaps, lower.x0, (ntap_left, ntap_right), invn.x1, ptap_end, pads)

    # SUPPLY RAILS
    supply_rails(layout, cell, bus, width)

    # LOW BIT
    via1(layout, cell, LOW_STUB, HIGH, metals=("met1",))
    strap(layout, cell, LOW_STUB - VIA_PAD[0], max(lower.xs("S0")) + STRAP_END, HIGH)
    via1(layout, cell, RISE_X, HIGH)
    low_via = min(pull_ups["LOW_BIT"].xs("N"))
    strap(layout, cell, RISE_X, low_via, HIGH, metal="met2")
    via1(layout, cell, low_via, HIGH)

    # HIGH BIT
    high_via = max(pull_ups["HIGH_BIT"].xs("N"))
    via1(layout, cell, HIGH_STUB, MIDDLE, metals=("met1",))
    strap(layout, cell, HIGH_STUB - VIA_PAD[0], RISE_X + VIA_PAD[0], MIDDLE)
    via1(layout, cell, RISE_X, MIDDLE)
    strap(layout, cell, RISE_X, high_via, MIDDLE, metal="met2")
    via1(layout, cell, high_drop, MIDDLE)
    jog(layout, cell, high_drop, MIDDLE, HIGH, half=VIA_PAD[0])
    strap(layout, cell, high_drop, max(upper.xs("N")) + STRAP_END, HIGH)
    via1(layout, cell, high_via, MIDDLE)
    jog(layout, cell, high_via, MIDDLE, HIGH, half=VIA_PAD[0])

    # PULL-UP GATES
    for pull_up in pull_ups.values():
        strap(layout, cell, min(pull_up.xs("N")) - STRAP_END, max(pull_up.xs("N")) + STRAP_END, HIGH)

    # NAND OUTPUT
    n_jog = snap(upper.x1 + N_JOG)
    n_rise = snap(pull_ups["LOW_BIT"].x1 + N_RISE)
    strap(layout, cell, min(upper.xs("N")) - STRAP_END, n_jog, MIDDLE)
    jog(layout, cell, n_jog, LOW, MIDDLE)
    strap(layout, cell, n_jog, n_rise, LOW)
    jog(layout, cell, n_rise, LOW, HIGH, half=VIA_PAD[0])
    strap(layout, cell, n_rise, max(invn.xs("P")) + STRAP_END, HIGH)

    # OUTPUT
    strap(layout, cell, min(invp.xs("P")) - STRAP_END, width, LOW)
    return width


def line_via(layout, cell, x, y, tall):
    """A via1 from an address line to a jumper. A tall landing keeps the met1 within the line's own width."""
    along, across = (VIA / 2 + 0.055, VIA / 2 + 0.085) if tall else VIA_PAD
    cut(layout, cell, "via", x, y, VIA)
    tech.box(layout, cell, "met1", snap(x - along), snap(y - across), snap(x + along), snap(y + across))


def draw(layout):
    sizes = read_sizes(tech.sizing(), NAME, DEVICES)
    cell = layout.create_cell(NAME)
    row = layout.create_cell(f"{NAME}_row")
    width = draw_row(layout, row, sizes)
    height = len(ROWS) * tech.ROW_PITCH

    # ROWS
    for index in range(len(ROWS)):
        cell.insert(db.DCellInstArray(row.cell_index(), db.DTrans(0, index * tech.ROW_PITCH)))
    cell.flatten(True)
    buses(layout, cell, SUPPLIES, set(SUPPLIES), height)

    # ADDRESS LINES
    # The lines start at the bottom edge, where the decoder carries them on downward.
    for name, x in LINES.items():
        tech.box(layout, cell, "met2", x - LINE_HALF, 0, x + LINE_HALF, height - EDGE)
        tech.pin(layout, cell, "met2", name, x - LINE_HALF, 0, x + LINE_HALF, height - EDGE)

    # JUMPERS AND OUTPUTS
    # The high bit's landing is long along y, because the A1B line leaves no room on its left for the
    # 0.085 um end of a landing long along x. No jumper on HIGH reaches that far left.
    for index, (high_bit, low_bit) in enumerate(ROWS):
        y = index * tech.ROW_PITCH
        for name, track, stub, tall in ((high_bit, MIDDLE, HIGH_STUB, True), (low_bit, HIGH, LOW_STUB, False)):
            x = LINES[name]
            line_via(layout, cell, x, y + track, tall)
            strap(layout, cell, x - LINE_HALF, stub, y + track)
        tech.pin(layout, cell, "met1", f"P{index}", width - 0.30, y + LOW - HALF, width, y + LOW + HALF)
    return cell


def main():
    tech.build(NAME, draw)


if __name__ == "__main__":
    main()
