from dataclasses import dataclass

from layout.sky130.tech import box, pin

# DESIGN RULES (um)
CUT = 0.17  # licon and mcon
VIA = 0.15  # via1
GATE_TO_CUT = 0.055  # licon.11
DIFF_END = 0.27  # poly.7 asks 0.25, an end contact needs 0.265
CONTACTED = 2 * GATE_TO_CUT + CUT  # diffusion between gates that holds a contact
SPLIT = 0.21  # poly.2, diffusion between gates without a contact
ENDCAP = 0.13  # poly.8
LI_OVER_CUT = 0.08  # li.5
POLY_OVER_CUT = (0.08, 0.05)  # licon.8a along x, licon.8 along y
M1_OVER_CUT = 0.06  # met1.5
VIA_PAD = (0.16, 0.13)  # via1 landing half sizes, 0.085 and 0.055 past the cut
VIA2 = 0.20
VIA2_PAD = (0.185, 0.14)  # met2 landing of a via2, half sizes


def snap(value):
    return round(value * 200) / 200


@dataclass
class Mos:
    x0: float
    x1: float
    y0: float
    y1: float
    columns: list  # (x, net) of every contacted source or drain
    gates: list  # (x0, x1, net)

    def xs(self, net):
        return [x for x, name in self.columns if name == net]

    def gate_span(self, net=None):
        picked = [(x0, x1) for x0, x1, name in self.gates if net is None or name == net]
        return min(x0 for x0, _ in picked), max(x1 for _, x1 in picked)


def cut(layout, cell, name, x, y, size=CUT):
    half = size / 2
    box(layout, cell, name, snap(x - half), snap(y - half), snap(x + half), snap(y + half))


def mos(layout, cell, x, y, width, terminals, gates):
    """Diffusion, vertical gates and diffusion contacts of one finger row.

    terminals holds one net per source or drain region, None where two gates share
    diffusion without a contact; gates holds (net, length) for each gate between them.
    Every gate is drawn with its end caps only; the caller runs poly to its contacts.
    """
    assert len(terminals) == len(gates) + 1 and terminals[0] and terminals[-1]
    columns, poly = [], []
    middle = y + width / 2
    cursor = x
    for index, net in enumerate(terminals):
        if index == 0:
            span, centre = DIFF_END, x + DIFF_END - GATE_TO_CUT - CUT / 2
        elif index == len(terminals) - 1:
            span, centre = DIFF_END, cursor + GATE_TO_CUT + CUT / 2
        elif net:
            span, centre = CONTACTED, cursor + CONTACTED / 2
        else:
            span, centre = SPLIT, None
        if net:
            columns.append((snap(centre), net))
            cut(layout, cell, "licon", centre, middle)
        cursor += span
        if index < len(gates):
            name, length = gates[index]
            poly.append((snap(cursor), snap(cursor + length), name))
            box(layout, cell, "poly", cursor, y - ENDCAP, cursor + length, y + width + ENDCAP)
            cursor += length
    box(layout, cell, "diff", x, y, cursor, y + width)
    return Mos(snap(x), snap(cursor), y, y + width, columns, poly)


def li_column(layout, cell, x, y0, y1):
    half = CUT / 2
    box(layout, cell, "li", snap(x - half), snap(y0), snap(x + half), snap(y1))


def poly_contact(layout, cell, x, y):
    """Licon on a poly pad, with its li pad and an mcon; npc is left to the caller."""
    along, across = POLY_OVER_CUT
    half = CUT / 2
    cut(layout, cell, "licon", x, y)
    box(layout, cell, "poly", snap(x - half - along), snap(y - half - across), snap(x + half + along), snap(y + half + across))
    box(layout, cell, "li", snap(x - half - LI_OVER_CUT - 0.005), snap(y - half), snap(x + half + LI_OVER_CUT + 0.005), snap(y + half))
    cut(layout, cell, "mcon", x, y)


def via1(layout, cell, x, y, metals=("met1", "met2")):
    """A via1 with landings long along x on the metals named."""
    along, across = VIA_PAD
    cut(layout, cell, "via", x, y, VIA)
    for metal in metals:
        box(layout, cell, metal, snap(x - along), snap(y - across), snap(x + along), snap(y + across))


def tap(layout, cell, x, y0, y1):
    """A tap one contact wide centred on x; the implant is drawn with its region."""
    half = CUT / 2 + 0.06
    box(layout, cell, "tap", snap(x - half), y0, snap(x + half), y1)
    cut(layout, cell, "licon", x, (y0 + y1) / 2)
    return snap(x - half), snap(x + half)


# ROW PLAN (um from the bottom edge of a one-row cell)
VSS_RAIL, LOW, MIDDLE, HIGH, VDDH_RAIL = 0.20, 0.60, 1.00, 1.40, 1.80  # met1 and met2 track centres
HALF = 0.13  # half a track
EDGE = 0.07  # half the metal spacing, kept free along the top and bottom edges
DIFF = 0.45  # bottom of every diffusion
BAR = (1.265, 1.535)  # gate contact poly, centred on HIGH
NPC = (1.215, 1.585)
WIDEST = 0.55  # above this a finger reaches the gate contacts
STRAP_END = CUT / 2 + M1_OVER_CUT
TAP_HALF = CUT / 2 + 0.06
NDIFF_TO_NWELL, NWELL_OVER_DIFF, TAP_TO_DIFF = 0.34, 0.18, 0.27
IMPLANT_OVER_DIFF = 0.125
REACH = 14.5  # Magic's LU.2 and LU.3 allow 15 um from a tap contact
BUS_FIRST, BUS_PITCH, BUS_HALF = 0.25, 0.40, 0.13


def read_sizes(sizing, cell, names, widest=WIDEST):
    """The named entries of one cell's sizing, refused unless every finger is at most widest (the row's by
    default; None for a finger that runs along the row).
    """
    section = sizing.get(cell)
    if not isinstance(section, dict):
        raise ValueError(f"{cell}: no sizing section")
    for name in names:
        entry = section.get(name)
        if not isinstance(entry, dict):
            raise ValueError(f"{cell}.{name}: missing from the sizing")
        for key in ("w", "l"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise ValueError(f"{cell}.{name}.{key}: {value!r} is not a size in um")
        fingers = entry.get("fingers")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise ValueError(f"{cell}.{name}.fingers: {fingers!r} is not a finger count")
        if widest is not None and entry["w"] > widest + 1e-9:
            raise ValueError(f"{cell}.{name}: a {entry['w']} um finger does not fit the row, {widest} um at most")
    return {name: section[name] for name in names}


def alternate(left, other, fingers):
    """Sources and drains of a multi-finger device from the left. An odd count ends on other."""
    return [left if index % 2 == 0 else other for index in range(fingers + 1)]


def device(layout, cell, x, entry, left, other, gate):
    terminals = alternate(left, other, entry["fingers"])
    return mos(layout, cell, x, DIFF, entry["w"], terminals, [(gate, entry["l"])] * entry["fingers"])


def diffusion_length(entry, fingers=None):
    """Length along the row of a device's diffusion, at its own finger count unless one is given."""
    fingers = entry["fingers"] if fingers is None else fingers
    return 2 * DIFF_END + fingers * entry["l"] + (fingers - 1) * CONTACTED


def shares(fingers, parts):
    """Finger counts of a device split into parts, as near equal as they can be, the larger first."""
    base, extra = divmod(fingers, parts)
    return [base + 1 if index < extra else base for index in range(parts)]


def xs_of(parts, net):
    """Contacts of net over every part of a split device."""
    return [x for part in parts for x in part.xs(net)]


def drop(layout, cell, x, y):
    """A via2 from a met3 run onto a met2 line."""
    cut(layout, cell, "via2", x, y, VIA2)
    reach = VIA2 / 2 + 0.065
    box(layout, cell, "met3", snap(x - reach), snap(y - reach), snap(x + reach), snap(y + reach))


def stack(layout, cell, x, y, via=True):
    """A met2 pad with a via2 up to met3, and via1 down to a met1 end unless via is false."""
    if via:
        cut(layout, cell, "via", x, y, VIA)
    along, across = VIA2_PAD
    box(layout, cell, "met2", snap(x - along), snap(y - across), snap(x + along), snap(y + across))
    drop(layout, cell, x, y)


def strap(layout, cell, x0, x1, y, half=HALF, metal="met1"):
    box(layout, cell, metal, snap(x0), snap(y - half), snap(x1), snap(y + half))


def jog(layout, cell, x, y0, y1, half=STRAP_END, metal="met1"):
    box(layout, cell, metal, snap(x - half), snap(y0 - HALF), snap(x + half), snap(y1 + HALF))


def to_track(layout, cell, device, net, track):
    """Li from every contact of net to an mcon on a met1 track across the diffusion."""
    centre = (device.y0 + device.y1) / 2
    for x in device.xs(net):
        low = min(centre - CUT / 2 - LI_OVER_CUT, track - CUT / 2)
        high = max(centre + CUT / 2 + LI_OVER_CUT, track + CUT / 2)
        li_column(layout, cell, x, low, high)
        cut(layout, cell, "mcon", x, track)


def to_rail(layout, cell, x, centre, rail):
    """Li from a contact at height centre to an mcon on a supply rail."""
    if rail < centre:
        li_column(layout, cell, x, rail - CUT / 2, centre + CUT / 2 + LI_OVER_CUT)
    else:
        li_column(layout, cell, x, centre - CUT / 2 - LI_OVER_CUT, rail + CUT / 2)
    cut(layout, cell, "mcon", x, rail)


def sources(layout, cell, device, net, rail):
    for x in device.xs(net):
        to_rail(layout, cell, x, (device.y0 + device.y1) / 2, rail)


def gate_contacts(layout, cell, device, pads):
    """Join every gate of a single-net device by a poly bar carrying contacts over pads."""
    for x0, x1, _ in device.gates:
        box(layout, cell, "poly", x0, device.y1, x1, BAR[1])
    reach = CUT / 2 + POLY_OVER_CUT[0]
    left = min(device.gate_span()[0], min(pads) - reach)
    right = max(device.gate_span()[1], max(pads) + reach)
    box(layout, cell, "poly", snap(left), BAR[0], snap(right), BAR[1])
    for x in pads:
        poly_contact(layout, cell, x, HIGH)
    return list(pads)


def row_tap(layout, cell, x, rail):
    """A tap of the row's diffusion height, tied to a rail."""
    span = tap(layout, cell, x, DIFF, DIFF + WIDEST)
    to_rail(layout, cell, x, DIFF + WIDEST / 2, rail)
    return span


def tap_after(x):
    """Centre of a tap placed a diffusion space after x."""
    return snap(x + TAP_TO_DIFF + TAP_HALF)


def out_of_reach(taps, x0, x1):
    """The first x from x0 to x1 that no tap contact at taps reaches, or None."""
    cursor = x0
    for centre in sorted(taps):
        if centre - REACH <= cursor + 1e-9:
            cursor = max(cursor, centre + REACH)
    return cursor if cursor < x1 - 1e-9 else None


def check_reach(name, taps, x0, x1):
    """Refuse diffusion from x0 to x1 that no tap contact at taps reaches."""
    cursor = out_of_reach(taps, x0, x1)
    if cursor is not None:
        raise ValueError(f"{name}: diffusion at {cursor:.2f} um lies beyond the latch-up reach of its taps")


def buses(layout, cell, names, shared, height):
    """Vertical met2 buses with their pins. Shared ones run edge to edge, and stacked cells join them."""
    positions = {}
    for index, name in enumerate(names):
        x = snap(BUS_FIRST + index * BUS_PITCH)
        bottom, top = (0, height) if name in shared else (EDGE, height - EDGE)
        box(layout, cell, "met2", x - BUS_HALF, bottom, x + BUS_HALF, top)
        pin(layout, cell, "met2", name, x - BUS_HALF, bottom, x + BUS_HALF, top)
        positions[name] = x
    return positions


def implants(layout, cell, spans, height):
    """Full-height implant boxes, one per (layer, x0, x1)."""
    for name, x0, x1 in spans:
        box(layout, cell, name, snap(x0), 0, snap(x1), height)


def wired(layout, cell, device, supply, rail, output, track):
    """Tie a device's sources to its rail and its drains to a met1 track; returns its gate contact pads."""
    sources(layout, cell, device, supply, rail)
    to_track(layout, cell, device, output, track)
    return gate_contacts(layout, cell, device, device.xs(output))


def row_implants(layout, cell, height, ptap, ptaps, n_start, ntaps, n_end, ptap_end, pads):
    """Implants of a row: the first tap, the NMOS run broken by its extra taps, the n-well with the spans
    ntaps of its taps from left to right, the last NMOS and the last tap; then the contact-poly opening
    over every gate pad.
    """
    spans = [("psdm", ptap[0] - IMPLANT_OVER_DIFF, ptap[1] + IMPLANT_OVER_DIFF)]
    n_left = n_start - IMPLANT_OVER_DIFF
    for centre in ptaps[1:]:
        spans += [("nsdm", n_left, centre - TAP_HALF - IMPLANT_OVER_DIFF),
                  ("psdm", centre - TAP_HALF - IMPLANT_OVER_DIFF, centre + TAP_HALF + IMPLANT_OVER_DIFF)]
        n_left = centre + TAP_HALF + IMPLANT_OVER_DIFF
    first, *inner, last = ntaps
    spans.append(("nsdm", n_left, first[1] + IMPLANT_OVER_DIFF))
    p_left = first[1] + IMPLANT_OVER_DIFF
    for span in inner:
        spans += [("psdm", p_left, span[0] - IMPLANT_OVER_DIFF),
                  ("nsdm", span[0] - IMPLANT_OVER_DIFF, span[1] + IMPLANT_OVER_DIFF)]
        p_left = span[1] + IMPLANT_OVER_DIFF
    spans += [("psdm", p_left, last[0] - IMPLANT_OVER_DIFF),
              ("nsdm", last[0] - IMPLANT_OVER_DIFF, n_end + IMPLANT_OVER_DIFF),
              ("psdm", n_end + IMPLANT_OVER_DIFF, ptap_end[1] + IMPLANT_OVER_DIFF)]
    implants(layout, cell, spans, height)
    box(layout, cell, "npc", snap(min(pads) - CUT / 2 - 0.10), NPC[0], snap(max(pads) + CUT / 2 + 0.10), NPC[1])


def supply_rails(layout, cell, bus, width):
    """VDDH and VSS rails in met1 from their buses to the cell's right edge."""
    for name, rail in (("VDDH", VDDH_RAIL), ("VSS", VSS_RAIL)):
        strap(layout, cell, bus[name] - VIA_PAD[0], width - EDGE, rail)
        via1(layout, cell, bus[name], rail, metals=("met1",))


def second_ptap(layout, cell, name, first, x0, x1):
    """The substrate taps of a row's NMOS run from x0 to x1: the one at first, and one after the run
    where the first cannot reach its end. Returns the taps and where the run with its taps ends.
    """
    taps, end = [first], x1
    if x1 > first + REACH:
        taps.append(tap_after(x1))
        row_tap(layout, cell, taps[-1], VSS_RAIL)
        end = taps[-1] + TAP_HALF
    check_reach(name, taps, x0, x1)
    return taps, end


def nwell_start(layout, cell, nmos_end):
    """The n-well's left edge and first tap after an NMOS run; returns the edge, the tap's span and the
    x of the first PMOS.
    """
    left = snap(nmos_end + NDIFF_TO_NWELL)
    tap_x = snap(left + NWELL_OVER_DIFF + TAP_HALF)
    span = row_tap(layout, cell, tap_x, VDDH_RAIL)
    return left, tap_x, span, span[1] + TAP_TO_DIFF


def well_device(layout, cell, x, entry, left, other, gate, taps, tail=0.0):
    """A PMOS from x, split into the fewest parts of near-equal finger counts with an n-well tap between
    every two parts, so that the well's taps reach all of it. taps are the well's tap contacts left of x,
    and tail is the length of the run after the device up to the well's last tap. A device that the
    taps reach already is drawn whole. Returns the parts and the spans of the taps between them.
    """
    fingers = entry["fingers"]
    for count in range(1, fingers + 1):
        counts, centres, cursor = shares(fingers, count), [], x
        for index, share in enumerate(counts):
            if index:
                centres.append(tap_after(cursor))
                cursor = snap(centres[-1] + TAP_HALF) + TAP_TO_DIFF
            cursor = snap(cursor + diffusion_length(entry, share))
        end = cursor + tail
        if out_of_reach(list(taps) + centres + [tap_after(end)], x, end) is None:
            break
    else:
        raise ValueError(f"{cell.name}: a {fingers}-finger PMOS at {x:.2f} um lies beyond the latch-up reach "
                         f"of its taps however it is split")

    parts, spans, cursor = [], [], x
    for share in counts:
        if parts:
            spans.append(row_tap(layout, cell, tap_after(parts[-1].x1), VDDH_RAIL))
            cursor = spans[-1][1] + TAP_TO_DIFF
        parts.append(device(layout, cell, cursor, dict(entry, fingers=share), left, other, gate))
    return parts, spans


def nwell_end(layout, cell, name, first_tap, x0, x1, inner=()):
    """The n-well's last tap after its PMOS run from x0 to x1, which may hold further taps with spans inner;
    returns the last tap's span and the well's right edge.
    """
    taps = [first_tap] + [snap((left + right) / 2) for left, right in inner] + [tap_after(x1)]
    span = row_tap(layout, cell, taps[-1], VDDH_RAIL)
    check_reach(name, taps, x0, x1)
    return span, snap(span[1] + NWELL_OVER_DIFF)


def row_end(layout, cell, name, last):
    """The last substrate tap after the row's last NMOS; returns its span and the cell's width."""
    tap_x = tap_after(last.x1)
    span = row_tap(layout, cell, tap_x, VSS_RAIL)
    check_reach(name, [tap_x], last.x0, last.x1)
    return span, snap(span[1] + IMPLANT_OVER_DIFF + 0.10)
