from dataclasses import dataclass

from layout.sky130.tech import box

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
