import klayout.db as db

from layout.sky130 import tech
from layout.sky130.devices import CONTACTED, CUT, M1_OVER_CUT, VIA_PAD, cut, li_column, mos, poly_contact, snap, tap, via1

# ROW PLAN (um from the bottom edge)
VSS_RAIL, LOW, MIDDLE, HIGH, VDDH_RAIL = 0.20, 0.60, 1.00, 1.40, 1.80  # met1 and met2 track centres
HALF = 0.13  # half a track
EDGE = 0.07  # half the metal spacing, kept free along the top and bottom edges
DIFF = 0.45  # bottom of every diffusion
BAR = (1.265, 1.535)  # gate contact poly, centred on HIGH
TOP_BAR = (1.745, 1.895)  # the stack's PA gates, one poly space above BAR
NPC = (1.215, 1.585)
WIDEST = 0.55  # above this a finger reaches the gate contacts
STRAP_END = CUT / 2 + M1_OVER_CUT

# COLUMN PLAN (um)
BUSES = ["VDDH", "VSS", "PA", "PB", "VBIAS"]  # met2, left to right
BUS_FIRST, BUS_PITCH, BUS_HALF = 0.25, 0.40, 0.13
SHARED = {"VDDH", "VSS", "VBIAS"}  # run edge to edge, so stacked slices join them
PTAP_X = 1.65  # under the buses
STACK_X = 2.45
LVT_MARGIN = 0.18
GAP = 0.40  # between diffusions of one well
PAD_CLEAR = 0.30  # more gap where a jog faces a gate contact of another net
LVT_GAP = 0.60  # clears lvtn.3b from the next fet
NDIFF_TO_NWELL, NWELL_OVER_DIFF, TAP_TO_DIFF = 0.34, 0.18, 0.27
IMPLANT_OVER_DIFF = 0.125


def alternate(supply, output, fingers, drain_left=True):
    """Sources and drains of a multi-finger device; an odd count puts a drain at one end."""
    first = output if fingers % 2 and drain_left else supply
    other = supply if first == output else output
    return [first if index % 2 == 0 else other for index in range(fingers + 1)]


def drain(layout, cell, device, x, track):
    """Li from the diffusion contact to an mcon on a met1 track."""
    centre = (device.y0 + device.y1) / 2
    low = min(centre - CUT / 2 - 0.08, track - CUT / 2)
    high = max(centre + CUT / 2 + 0.08, track + CUT / 2)
    li_column(layout, cell, x, low, high)
    cut(layout, cell, "mcon", x, track)


def source(layout, cell, centre, x, rail):
    """Li from a contact at height centre to an mcon on a supply rail."""
    if rail < centre:
        li_column(layout, cell, x, rail - CUT / 2, centre + CUT / 2 + 0.08)
    else:
        li_column(layout, cell, x, centre - CUT / 2 - 0.08, rail + CUT / 2)
    cut(layout, cell, "mcon", x, rail)


def strap(layout, cell, x0, x1, y, half=HALF):
    tech.box(layout, cell, "met1", snap(x0), snap(y - half), snap(x1), snap(y + half))


def jog(layout, cell, x, y0, y1, half=STRAP_END):
    tech.box(layout, cell, "met1", snap(x - half), snap(y0 - HALF), snap(x + half), snap(y1 + HALF))


def gate_contacts(layout, cell, device, pads):
    """Join every gate of a single-net device by a poly bar carrying contacts over pads."""
    for x0, x1, _ in device.gates:
        tech.box(layout, cell, "poly", x0, device.y1, x1, BAR[1])
    reach = CUT / 2 + 0.08
    left = min(min(x0 for x0, _, _ in device.gates), min(pads) - reach)
    right = max(max(x1 for _, x1, _ in device.gates), max(pads) + reach)
    tech.box(layout, cell, "poly", snap(left), BAR[0], snap(right), BAR[1])
    for x in pads:
        poly_contact(layout, cell, x, HIGH)


def inverter(layout, cell, x, entry, supply, gate, output, drain_left=True):
    device = mos(layout, cell, x, DIFF, entry["w"], alternate(supply, output, entry["fingers"], drain_left),
                 [(gate, entry["l"])] * entry["fingers"])
    rail = VSS_RAIL if supply == "VSS" else VDDH_RAIL
    for column in device.xs(supply):
        source(layout, cell, (device.y0 + device.y1) / 2, column, rail)
    gate_contacts(layout, cell, device, device.xs(output))
    return device


def stack(layout, cell, x, lower, upper):
    """The PA/PB series chains, folded so that neighbouring chains share X or VSS.

    PB gates pair up over each VSS contact and are contacted there; PA gates rise
    past those contacts to a bar along the top, contacted once at its left end.
    """
    terminals, gates = ["X"], []
    for chain in range(lower["fingers"]):
        if chain % 2 == 0:
            gates += [("PA", lower["l"]), ("PB", upper["l"])]
            terminals += [None, "VSS"]
        else:
            gates += [("PB", upper["l"]), ("PA", lower["l"])]
            terminals += [None, "X"]
    device = mos(layout, cell, x, DIFF, lower["w"], terminals, gates)

    for column in device.xs("X"):
        drain(layout, cell, device, column, LOW)
    for column in device.xs("VSS"):
        source(layout, cell, (device.y0 + device.y1) / 2, column, VSS_RAIL)
        touching = [(x0, x1) for x0, x1, net in device.gates
                    if net == "PB" and min(abs(x0 - column), abs(x1 - column)) < CONTACTED / 2 + 0.001]
        for x0, x1 in touching:
            tech.box(layout, cell, "poly", x0, device.y1, x1, BAR[1])
        tech.box(layout, cell, "poly", min(x0 for x0, _ in touching), BAR[0], max(x1 for _, x1 in touching), BAR[1])
        poly_contact(layout, cell, column, HIGH)
        jog(layout, cell, column, MIDDLE, HIGH)

    pad = snap(device.x0 - 0.19 - CUT / 2)  # licon.14 from the diffusion
    reach = CUT / 2 + 0.08
    for x0, x1, net in device.gates:
        if net == "PA":
            tech.box(layout, cell, "poly", x0, device.y1, x1, TOP_BAR[1])
    tech.box(layout, cell, "poly", snap(pad - reach), BAR[0], snap(pad + reach), TOP_BAR[1])
    tech.box(layout, cell, "poly", snap(pad - reach), TOP_BAR[0], device.gate_span("PA")[1], TOP_BAR[1])
    poly_contact(layout, cell, pad, HIGH)
    return device, pad


def draw(layout):
    sizes = tech.sizing()["lcdrv"]
    for name, entry in sizes.items():
        if entry["w"] > WIDEST + 1e-9:
            raise ValueError(f"lcdrv.{name}: a {entry['w']} um finger does not fit the {tech.ROW_PITCH} um row")
    if abs(sizes["mna"]["w"] - sizes["mnb"]["w"]) > 1e-9:
        raise ValueError("lcdrv: mna and mnb share one diffusion and need the same finger width")
    cell = layout.create_cell("lcdrv")
    height = tech.ROW_PITCH
    bus = {name: snap(BUS_FIRST + index * BUS_PITCH) for index, name in enumerate(BUSES)}

    # SUBSTRATE SIDE
    ptap = tap(layout, cell, PTAP_X, DIFF, DIFF + WIDEST)
    source(layout, cell, DIFF + WIDEST / 2, PTAP_X, VSS_RAIL)
    chains, pa_pad = stack(layout, cell, STACK_X, sizes["mna"], sizes["mnb"])
    tech.box(layout, cell, "lvtn", chains.x0 - LVT_MARGIN, chains.y0 - LVT_MARGIN,
             chains.x1 + LVT_MARGIN, chains.y1 + LVT_MARGIN)
    # A long stack puts inv1n beyond latch-up reach of the first tap, so a second one follows the stack.
    ptap_mid_x = snap(chains.x1 + LVT_GAP + CUT / 2 + 0.06)
    ptap_mid = tap(layout, cell, ptap_mid_x, DIFF, DIFF + WIDEST)
    source(layout, cell, DIFF + WIDEST / 2, ptap_mid_x, VSS_RAIL)
    inv1n = inverter(layout, cell, ptap_mid[1] + TAP_TO_DIFF, sizes["inv1n"], "VSS", "X", "XB")
    inv2n = inverter(layout, cell, inv1n.x1 + GAP, sizes["inv2n"], "VSS", "XB", "WLB", drain_left=False)

    # N-WELL
    nwell_left = snap(inv2n.x1 + NDIFF_TO_NWELL)
    ntap_x = snap(nwell_left + NWELL_OVER_DIFF + CUT / 2 + 0.06)
    ntap = tap(layout, cell, ntap_x, DIFF, DIFF + WIDEST)
    source(layout, cell, DIFF + WIDEST / 2, ntap_x, VDDH_RAIL)
    mpy = inverter(layout, cell, ntap[1] + TAP_TO_DIFF, sizes["mpy"], "VDDH", "XB", "X")
    inv2p = inverter(layout, cell, mpy.x1 + GAP, sizes["inv2p"], "VDDH", "XB", "WLB")
    inv1p = inverter(layout, cell, inv2p.x1 + GAP, sizes["inv1p"], "VDDH", "X", "XB")
    # The long keeper pushes mpl past latch-up reach of the first well tap, so one sits before it.
    ntap_mid_x = snap(inv1p.x1 + TAP_TO_DIFF + CUT / 2 + 0.06)
    ntap_mid = tap(layout, cell, ntap_mid_x, DIFF, DIFF + WIDEST)
    source(layout, cell, DIFF + WIDEST / 2, ntap_mid_x, VDDH_RAIL)
    mpl = inverter(layout, cell, ntap_mid[1] + TAP_TO_DIFF, sizes["mpl"], "VDDH", "VBIAS", "X", drain_left=False)
    # An odd mpl ends on a VBIAS contact, which the WLB jog beyond it must clear.
    clear = PAD_CLEAR if mpl.columns[-1][1] == "X" else 0
    inv3p = inverter(layout, cell, mpl.x1 + GAP + clear, sizes["inv3p"], "VDDH", "WLB", "WL")
    # A second well tap at the far end keeps mpl and inv3p within latch-up reach.
    ntap_end_x = snap(inv3p.x1 + TAP_TO_DIFF + CUT / 2 + 0.06)
    ntap_end = tap(layout, cell, ntap_end_x, DIFF, DIFF + WIDEST)
    source(layout, cell, DIFF + WIDEST / 2, ntap_end_x, VDDH_RAIL)
    nwell_right = snap(ntap_end[1] + NWELL_OVER_DIFF)

    # OUTPUT SIDE
    inv3n = inverter(layout, cell, nwell_right + NDIFF_TO_NWELL, sizes["inv3n"], "VSS", "WLB", "WL")
    ptap2_x = snap(inv3n.x1 + TAP_TO_DIFF + CUT / 2 + 0.06)
    ptap2 = tap(layout, cell, ptap2_x, DIFF, DIFF + WIDEST)
    source(layout, cell, DIFF + WIDEST / 2, ptap2_x, VSS_RAIL)
    width = snap(ptap2[1] + IMPLANT_OVER_DIFF + 0.10)

    # WELLS AND IMPLANTS
    tech.box(layout, cell, "nwell", nwell_left, 0, nwell_right, height)
    n_left = snap(chains.x0 - IMPLANT_OVER_DIFF)
    p_left = snap(ntap[1] + IMPLANT_OVER_DIFF)
    n_right = snap(inv3p.x1 + IMPLANT_OVER_DIFF)
    p_right = snap(inv3n.x1 + IMPLANT_OVER_DIFF)
    tech.box(layout, cell, "psdm", ptap[0] - IMPLANT_OVER_DIFF, 0, ptap[1] + IMPLANT_OVER_DIFF, height)
    tech.box(layout, cell, "nsdm", n_left, 0, snap(ptap_mid[0] - IMPLANT_OVER_DIFF), height)
    tech.box(layout, cell, "psdm", snap(ptap_mid[0] - IMPLANT_OVER_DIFF), 0, snap(ptap_mid[1] + IMPLANT_OVER_DIFF), height)
    tech.box(layout, cell, "nsdm", snap(ptap_mid[1] + IMPLANT_OVER_DIFF), 0, p_left, height)
    tech.box(layout, cell, "psdm", p_left, 0, snap(ntap_mid[0] - IMPLANT_OVER_DIFF), height)
    tech.box(layout, cell, "nsdm", snap(ntap_mid[0] - IMPLANT_OVER_DIFF), 0, snap(ntap_mid[1] + IMPLANT_OVER_DIFF), height)
    tech.box(layout, cell, "psdm", snap(ntap_mid[1] + IMPLANT_OVER_DIFF), 0, n_right, height)
    tech.box(layout, cell, "nsdm", n_right, 0, p_right, height)
    tech.box(layout, cell, "psdm", p_right, 0, ptap2[1] + IMPLANT_OVER_DIFF, height)
    last_pad = max(inv3n.xs("WL"))
    tech.box(layout, cell, "npc", snap(pa_pad - CUT / 2 - 0.10), NPC[0], snap(last_pad + CUT / 2 + 0.10), NPC[1])

    # DRAINS
    for device, net, track in ((inv1n, "XB", MIDDLE), (inv2n, "WLB", MIDDLE), (mpy, "X", LOW),
                               (inv2p, "WLB", MIDDLE), (inv1p, "XB", MIDDLE), (mpl, "X", LOW),
                               (inv3p, "WL", LOW), (inv3n, "WL", LOW)):
        for column in device.xs(net):
            drain(layout, cell, device, column, track)

    # SUPPLY RAILS AND BUSES
    strap(layout, cell, bus["VDDH"] - VIA_PAD[0], width - EDGE, VDDH_RAIL)
    strap(layout, cell, bus["VSS"] - VIA_PAD[0], width - EDGE, VSS_RAIL)
    for name, x in bus.items():
        bottom, top = (0, height) if name in SHARED else (EDGE, height - EDGE)
        tech.box(layout, cell, "met2", x - BUS_HALF, bottom, x + BUS_HALF, top)
        tech.pin(layout, cell, "met2", name, x - BUS_HALF, bottom, x + BUS_HALF, top)
    for name, track in (("VDDH", VDDH_RAIL), ("VSS", VSS_RAIL), ("PA", HIGH), ("PB", MIDDLE)):
        via1(layout, cell, bus[name], track, metals=("met1",))

    # PA AND PB
    strap(layout, cell, bus["PA"] - VIA_PAD[0], pa_pad + STRAP_END, HIGH)
    strap(layout, cell, bus["PB"] - VIA_PAD[0], max(chains.xs("VSS")) + STRAP_END, MIDDLE)

    # X
    # An odd chain count ends the stack on VSS, so X then rises beyond its last PB contact.
    x_rise = chains.columns[-1][0] if chains.columns[-1][1] == "X" else snap(chains.x1 + PAD_CLEAR)
    strap(layout, cell, min(chains.xs("X")) - STRAP_END, max(mpl.xs("X")) + STRAP_END, LOW)
    jog(layout, cell, x_rise, LOW, HIGH)
    strap(layout, cell, x_rise - STRAP_END, max(inv1n.xs("XB")) + STRAP_END, HIGH)
    to_mpl = snap((inv1p.x1 + mpl.x0) / 2)
    strap(layout, cell, min(inv1p.xs("XB")) - STRAP_END, to_mpl, HIGH)
    jog(layout, cell, to_mpl, LOW, HIGH)

    # XB
    to_inv2n = snap((inv1n.x1 + inv2n.x0) / 2)
    strap(layout, cell, min(inv1n.xs("XB")) - STRAP_END, to_inv2n, MIDDLE)
    jog(layout, cell, to_inv2n, MIDDLE, HIGH)
    to_inv1p = inv2p.x1
    strap(layout, cell, to_inv2n, to_inv1p, HIGH)
    jog(layout, cell, to_inv1p, MIDDLE, HIGH)
    strap(layout, cell, to_inv1p, max(inv1p.xs("XB")) + STRAP_END, MIDDLE)

    # WLB
    wlb_via = max(inv2p.xs("WLB"))
    strap(layout, cell, min(inv2n.xs("WLB")) - STRAP_END, wlb_via + VIA_PAD[0], MIDDLE)
    via1(layout, cell, wlb_via, MIDDLE)
    to_inv3p = snap((mpl.x1 + inv3p.x0) / 2)
    via1(layout, cell, to_inv3p, MIDDLE)
    tech.box(layout, cell, "met2", wlb_via, MIDDLE - HALF, to_inv3p, MIDDLE + HALF)
    jog(layout, cell, to_inv3p, MIDDLE, HIGH, half=VIA_PAD[0])
    strap(layout, cell, to_inv3p, last_pad + STRAP_END, HIGH)

    # VBIAS
    vbias_via = min(mpl.xs("X"))
    strap(layout, cell, vbias_via - VIA_PAD[0], max(mpl.xs("X")) + VIA_PAD[0], HIGH)
    via1(layout, cell, vbias_via, HIGH)
    tech.box(layout, cell, "met2", bus["VBIAS"] - BUS_HALF, HIGH - HALF, vbias_via, HIGH + HALF)

    # WL
    strap(layout, cell, min(inv3p.xs("WL")) - STRAP_END, width, LOW)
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
