import klayout.db as db

from layout.sky130 import tech
from layout.sky130.devices import (
    CUT, HALF, HIGH, LOW, MIDDLE, NDIFF_TO_NWELL, STRAP_END, VDDH_RAIL, VIA_PAD, VSS_RAIL, buses, cut, device,
    gate_contacts, jog, li_column, nwell_end, nwell_start, read_sizes, row_end, row_implants, row_tap, second_ptap,
    snap, sources, stack, strap, supply_rails, to_track, via1, wired,
)

NAME = "lcdrv"
DEVICES = ("nandn", "nandp", "drvn", "drvp")

# COLUMN PLAN (um)
BUSES = ["VDDH", "VSS", "PA", "PB", "ENH"]  # met2, left to right
SHARED = {"VDDH", "VSS", "ENH"}
PTAP_X = 1.65  # under the buses
RISE_X = 2.30  # PA and PB climb to met2 here, clear of the ENH bus
STACK_X = 2.45
GAP = 0.40  # between diffusions of one well
PA_DROP = 0.32  # PA's via and jog, past the PB device
ENH_DROP = 0.42  # ENH's via and gate contact, past the PA device
ENH_CLEAR = 0.25  # from that contact's li to the ENH device
WLB_RISE = 0.335  # WLB's jog to the driver gates, past the last NAND pull-up
# ENH crosses the slice in met3, because in met2 it would run beside PA and PB along the whole stack. The run
# sits low enough that its via2 pads clear PA's met2 on MIDDLE.
ENH_Y, ENH_HALF = 0.59, 0.15
ENH_CLIMB = 1.905  # the via2 off the ENH bus, its met2 pad clear of the PB stub


def draw(layout):
    sizes = read_sizes(tech.sizing(), NAME, DEVICES)
    cell = layout.create_cell(NAME)
    height = tech.ROW_PITCH
    bus = buses(layout, cell, BUSES, SHARED, height)
    pads = []

    # NAND PULL-DOWN
    # Each series device is folded on its own, and met1 tracks join the S1 and S0 nodes of all its
    # fingers. The schematic shares these nodes, so separate chains would not match it.
    ptap = row_tap(layout, cell, PTAP_X, VSS_RAIL)
    nand = sizes["nandn"]
    lower = device(layout, cell, STACK_X, nand, "VSS", "S1", "PB")
    middle = device(layout, cell, lower.x1 + GAP, nand, "S1", "S0", "PA")
    pa_drop = snap(middle.x0 - GAP + PA_DROP)
    enh_drop = snap(middle.x1 + ENH_DROP)
    upper = device(layout, cell, enh_drop + ENH_CLEAR, nand, "S0", "WLB", "ENH")
    sources(layout, cell, lower, "VSS", VSS_RAIL)
    to_track(layout, cell, lower, "S1", LOW)
    to_track(layout, cell, middle, "S1", LOW)
    to_track(layout, cell, middle, "S0", MIDDLE)
    to_track(layout, cell, upper, "S0", MIDDLE)
    to_track(layout, cell, upper, "WLB", LOW)
    pads += gate_contacts(layout, cell, lower, lower.xs("S1"))
    pads += gate_contacts(layout, cell, middle, middle.xs("S0"))
    pads += gate_contacts(layout, cell, upper, [enh_drop] + upper.xs("WLB"))
    strap(layout, cell, min(lower.xs("S1")) - STRAP_END, max(middle.xs("S1")) + STRAP_END, LOW)
    strap(layout, cell, min(middle.xs("S0")) - STRAP_END, max(upper.xs("S0")) + STRAP_END, MIDDLE)

    # SECOND SUBSTRATE TAP
    ptaps, nmos_end = second_ptap(layout, cell, f"{NAME}.nandn", PTAP_X, lower.x0, upper.x1)

    # NAND PULL-UP AND DRIVER PMOS
    nwell_left, ntap_x, ntap_left, x = nwell_start(layout, cell, nmos_end)
    pull_ups = {}
    for gate in ("PA", "ENH", "PB"):
        pull_ups[gate] = device(layout, cell, x, sizes["nandp"], "VDDH", "WLB", gate)
        x = pull_ups[gate].x1 + GAP
    drvp = device(layout, cell, x, sizes["drvp"], "VDDH", "WL", "WLB")
    ntap_right, nwell_right = nwell_end(layout, cell, f"{NAME} n-well", ntap_x, pull_ups["PA"].x0, drvp.x1)
    for pull_up in pull_ups.values():
        pads += wired(layout, cell, pull_up, "VDDH", VDDH_RAIL, "WLB", LOW)
    pads += wired(layout, cell, drvp, "VDDH", VDDH_RAIL, "WL", LOW)

    # DRIVER NMOS
    drvn = device(layout, cell, nwell_right + NDIFF_TO_NWELL, sizes["drvn"], "VSS", "WL", "WLB")
    pads += wired(layout, cell, drvn, "VSS", VSS_RAIL, "WL", LOW)
    ptap_end, width = row_end(layout, cell, f"{NAME}.drvn", drvn)

    # WELLS AND IMPLANTS
    tech.box(layout, cell, "nwell", nwell_left, 0, nwell_right, height)
    row_implants(layout, cell, height, ptap, ptaps, lower.x0, (ntap_left, ntap_right), drvn.x1, ptap_end, pads)

    # SUPPLY RAILS
    supply_rails(layout, cell, bus, width)

    # PB
    via1(layout, cell, bus["PB"], HIGH, metals=("met1",))
    strap(layout, cell, bus["PB"] - VIA_PAD[0], max(lower.xs("S1")) + STRAP_END, HIGH)
    via1(layout, cell, RISE_X, HIGH)
    pb_via = min(pull_ups["PB"].xs("WLB"))
    strap(layout, cell, RISE_X, pb_via, HIGH, metal="met2")
    via1(layout, cell, pb_via, HIGH)

    # PA
    pa_via = max(pull_ups["PA"].xs("WLB"))
    via1(layout, cell, bus["PA"], MIDDLE, metals=("met1",))
    strap(layout, cell, bus["PA"] - VIA_PAD[0], RISE_X + VIA_PAD[0], MIDDLE)
    via1(layout, cell, RISE_X, MIDDLE)
    strap(layout, cell, RISE_X, pa_via, MIDDLE, metal="met2")
    via1(layout, cell, pa_drop, MIDDLE)
    jog(layout, cell, pa_drop, MIDDLE, HIGH, half=VIA_PAD[0])
    strap(layout, cell, pa_drop, max(middle.xs("S0")) + STRAP_END, HIGH)
    via1(layout, cell, pa_via, MIDDLE)
    jog(layout, cell, pa_via, MIDDLE, HIGH, half=VIA_PAD[0])

    # ENH
    # Li carries ENH from its via up to the gate contact, because the S0 track crosses the drop.
    enh_via = min(pull_ups["ENH"].xs("WLB"))
    for x in (ENH_CLIMB, enh_drop, enh_via):
        stack(layout, cell, x, ENH_Y, via=False)
    strap(layout, cell, ENH_CLIMB, enh_via, ENH_Y, half=ENH_HALF, metal="met3")
    via1(layout, cell, enh_drop, LOW)
    cut(layout, cell, "mcon", enh_drop, LOW)
    li_column(layout, cell, enh_drop, LOW - CUT / 2, HIGH)
    strap(layout, cell, enh_drop - STRAP_END, max(upper.xs("WLB")) + STRAP_END, HIGH)
    jog(layout, cell, enh_via, ENH_Y, MIDDLE, half=HALF, metal="met2")
    via1(layout, cell, enh_via, MIDDLE)
    jog(layout, cell, enh_via, MIDDLE, HIGH, half=VIA_PAD[0])

    # PULL-UP GATES
    for pull_up in pull_ups.values():
        strap(layout, cell, min(pull_up.xs("WLB")) - STRAP_END, max(pull_up.xs("WLB")) + STRAP_END, HIGH)

    # WLB
    wlb_rise = snap(pull_ups["PB"].x1 + WLB_RISE)
    strap(layout, cell, min(upper.xs("WLB")) - STRAP_END, wlb_rise, LOW)
    jog(layout, cell, wlb_rise, LOW, HIGH, half=VIA_PAD[0])
    strap(layout, cell, wlb_rise, max(drvn.xs("WL")) + STRAP_END, HIGH)

    # WL
    strap(layout, cell, min(drvp.xs("WL")) - STRAP_END, width, LOW)
    tech.pin(layout, cell, "met1", "WL", width - 0.30, LOW - HALF, width, LOW + HALF)
    return cell


def main():
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = draw(layout)
    path = tech.write(layout, "build/gds/lcdrv.gds")
    box = cell.dbbox()
    print(f"{path}: {cell.name} {box.width():.3f} x {box.height():.3f} um")


if __name__ == "__main__":
    main()
