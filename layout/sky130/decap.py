import math

from layout.sky130 import tech
from layout.sky130.devices import (
    BUS_FIRST, BUS_HALF, BUS_PITCH, CONTACTED, CUT, DIFF_END, EDGE, HALF, IMPLANT_OVER_DIFF, LI_OVER_CUT,
    NWELL_OVER_DIFF, STRAP_END, TAP_HALF, TAP_TO_DIFF, VIA_PAD, check_reach, cut, li_column, mos, poly_contact, snap,
    strap, tap, tap_after, via1,
)

# STRIP PLAN (um from the bottom of a strip)
RAIL = 0.20  # VDDH met1 rail
DIFF_BOTTOM = 0.55  # keeps the implant 0.38 clear of the region's bottom edge
BAR = (0.265, 0.535)  # gate poly bar, above the diffusion top
CONTACT = 0.40  # gate contacts and gate strap, above the diffusion top
NPC = (0.215, 0.585)
OVERHEAD = DIFF_BOTTOM + CONTACT + HALF + EDGE  # strip height beyond w

# COLUMN PLAN (um)
START = 2.45  # first diffusion, as in the rows
WIDTH_LIMIT = 31.0
CUT_PITCH = 0.34
CUT_MARGIN = 0.06 + CUT / 2  # licon centre to the end of its diffusion


def checked(entry, name):
    if not isinstance(entry, dict):
        raise ValueError(f"{name}: missing from the sizing")
    for key in ("w", "l"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ValueError(f"{name}.{key}: {value!r} is not a size in um")
    fingers = entry.get("fingers")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"{name}.fingers: {fingers!r} is not a finger count")
    return entry["w"], entry["l"], fingers


def strip_width(fingers, length):
    diffusion = 2 * DIFF_END + fingers * length + (fingers - 1) * CONTACTED
    return START + diffusion + TAP_TO_DIFF + 2 * TAP_HALF + NWELL_OVER_DIFF


def split(fingers, length, name):
    """Finger counts of the strips, as even as the width limit allows."""
    if strip_width(1, length) > WIDTH_LIMIT:
        raise ValueError(f"{name}: a {length} um finger does not fit within {WIDTH_LIMIT} um")
    per_strip = 1
    while strip_width(per_strip + 1, length) <= WIDTH_LIMIT:
        per_strip += 1
    strips = math.ceil(fingers / per_strip)
    base, extra = divmod(fingers, strips)
    return [base + 1 if index < extra else base for index in range(strips)]


def cut_column(layout, cell, x, y0, y1):
    """Licons above and below the middle one of a diffusion from y0 to y1; returns the top cut's centre."""
    middle = (y0 + y1) / 2
    steps = max(0, int((middle - y0 - CUT_MARGIN) / CUT_PITCH + 1e-9))
    for step in range(1, steps + 1):
        cut(layout, cell, "licon", x, middle - step * CUT_PITCH)
        cut(layout, cell, "licon", x, middle + step * CUT_PITCH)
    return middle + steps * CUT_PITCH


def to_rail(layout, cell, x, top, rail):
    li_column(layout, cell, x, rail - CUT / 2, top + CUT / 2 + LI_OVER_CUT)
    cut(layout, cell, "mcon", x, rail)


def decap(layout, cell, y0, entry, gate):
    """Draw a PMOS decoupling capacitor of entry's w, l and fingers with its bottom edge at y0.

    The fingers are laid in strips inside one n-well, with source, drain and well tied to VDDH
    and every gate joined to the net gate. The VDDH and VSS met2 buses run through the region.
    Returns the region's height, a multiple of the row pitch, and the (x, y) of a via1 on the
    top strip's gate strap, whose 0.26 um met2 riser ends there and can be carried upward.
    """
    name = f"decap on {gate}"
    width, length, fingers = checked(entry, name)
    counts = split(fingers, length, name)
    pitch_needed = width + OVERHEAD
    height = tech.ROW_PITCH * math.ceil(len(counts) * pitch_needed / tech.ROW_PITCH - 1e-9)
    pitch = math.floor(height / len(counts) * 200) / 200
    vddh_bus, vss_bus = snap(BUS_FIRST), snap(BUS_FIRST + BUS_PITCH)

    # BUSES
    for x in (vddh_bus, vss_bus):
        tech.box(layout, cell, "met2", x - BUS_HALF, y0, x + BUS_HALF, y0 + height)

    # STRIPS
    left_tap = snap(START - TAP_TO_DIFF - TAP_HALF)
    right_edge = 0
    gate_vias, rails = [], []
    for index, count in enumerate(counts):
        bottom = snap(y0 + index * pitch)
        rail = bottom + RAIL
        rails.append(rail)
        low = snap(bottom + DIFF_BOTTOM)
        top = snap(low + width)
        terminals = ["VDDH"] * (count + 1)
        device = mos(layout, cell, START, low, width, terminals, [(gate, length)] * count)

        # Source, drain and tap contacts
        for x in device.xs("VDDH"):
            to_rail(layout, cell, x, cut_column(layout, cell, x, low, top), rail)
        right_tap = tap_after(device.x1)
        for x in (left_tap, right_tap):
            tap(layout, cell, x, low, top)
            to_rail(layout, cell, x, cut_column(layout, cell, x, low, top), rail)
        check_reach(name, [left_tap, right_tap], device.x0, device.x1)
        right_edge = max(right_edge, snap(right_tap + TAP_HALF + NWELL_OVER_DIFF))

        # Gate bar and contacts
        for x0, x1, _ in device.gates:
            tech.box(layout, cell, "poly", x0, top, x1, top + BAR[1])
        first, last = device.gate_span()
        tech.box(layout, cell, "poly", first, top + BAR[0], last, top + BAR[1])
        pads = [snap((x0 + x1) / 2) for x0, x1, _ in device.gates]
        for x in pads:
            poly_contact(layout, cell, x, top + CONTACT)
        tech.box(layout, cell, "npc", snap(pads[0] - CUT / 2 - 0.10), top + NPC[0],
                 snap(pads[-1] + CUT / 2 + 0.10), top + NPC[1])
        strap(layout, cell, pads[0] - STRAP_END, pads[-1] + STRAP_END, top + CONTACT)
        via1(layout, cell, pads[0], top + CONTACT, metals=("met1",))
        gate_vias.append((pads[0], snap(top + CONTACT)))

        # Implants
        span = (low - IMPLANT_OVER_DIFF, top + IMPLANT_OVER_DIFF)
        inner = TAP_HALF + IMPLANT_OVER_DIFF
        tech.box(layout, cell, "nsdm", left_tap - inner, span[0], left_tap + inner, span[1])
        tech.box(layout, cell, "psdm", left_tap + inner, span[0], right_tap - inner, span[1])
        tech.box(layout, cell, "nsdm", right_tap - inner, span[0], right_tap + inner, span[1])

    # VDDH RAILS
    for rail in rails:
        strap(layout, cell, vddh_bus - VIA_PAD[0], right_edge - EDGE, rail)
        via1(layout, cell, vddh_bus, rail, metals=("met1",))

    # GATE RISER
    # The via1 landings are met1 only and the riser itself encloses the cuts, so that met2 shields
    # can run 0.14 um from it on either side.
    x = gate_vias[0][0]
    reach = VIA_PAD[0]
    tech.box(layout, cell, "met2", x - BUS_HALF, gate_vias[0][1] - reach, x + BUS_HALF, gate_vias[-1][1] + reach)

    # N-WELL
    tech.box(layout, cell, "nwell", snap(left_tap - TAP_HALF - NWELL_OVER_DIFF), y0, right_edge, y0 + height)
    return height, (x, gate_vias[-1][1])
