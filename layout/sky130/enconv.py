import math

import klayout.db as db

from layout.sky130 import tech
from layout.sky130.decap import decap
from layout.sky130.devices import (
    CONTACTED, CUT, DIFF_END, EDGE, HALF, HIGH, IMPLANT_OVER_DIFF, LOW, MIDDLE, NDIFF_TO_NWELL, NPC, NWELL_OVER_DIFF,
    REACH, STRAP_END, TAP_HALF, TAP_TO_DIFF, VDDH_RAIL, VIA_PAD, VSS_RAIL, buses, check_reach, device,
    gate_contacts, jog, read_sizes, row_tap, snap, sources, strap, supply_rails, to_track, via1,
)

NAME = "enconv"
DEVICES = ("mne", "mple", "mnre", "mpre", "inv1n", "inv1p", "buf1n", "buf1p", "buf2n", "buf2p")
LVT = {"mne", "mnre"}

# COLUMN PLAN (um)
BUSES = ["VDDH", "VSS"]  # met2, edge to edge
INPUT_X = 1.05  # EN and VDDL stubs
ENH_X = 1.85  # joins the ENH bus of the slices above
PTAP_X = 1.65
STACK_X = 2.45
GAP = 0.40  # between diffusions of one implant
RISE = 0.335  # a met1 jog between two diffusions, past the left one
LVT_MARGIN = 0.18
LVT_GAP = 0.60  # clears lvtn.3b from the next diffusion
SHIELD_PITCH = 0.45  # VSS lines either side of VBIASE, clear of both via landings
SHIELD_APART = 2 * SHIELD_PITCH + 2 * VIA_PAD[0] + 0.14  # two shielded risers that share no line
WIDEST_BLOCK = 31.0
NWELL_WIDTH, NWELL_SPACE = 0.84, 1.27
IMPLANT_SPACE = 0.38


class Row:
    """One row of the skeleton, drawn at its own origin and placed later."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.regions = []  # (x0, x1, implant, is_tap)
        self.devices = {}
        self.implants = {}
        self.outputs = {}
        self.pads = []
        self.width = 0

    def tap(self, x, rail):
        x = snap(x)
        span = row_tap(self.layout, self.cell, x, rail)
        self.regions.append((span[0], span[1], "psdm" if rail == VSS_RAIL else "nsdm", True))
        return x

    def xs(self, name, net):
        return [x for chunk in self.devices[name] for x in chunk.xs(net)]

    def pads_of(self, name):
        return [x for chunk in self.devices[name] for x in chunk.xs(self.outputs[name])]

    def wire(self, name, supply, rail, output, track):
        for chunk in self.devices[name]:
            sources(self.layout, self.cell, chunk, supply, rail)
            to_track(self.layout, self.cell, chunk, output, track)
            self.pads += gate_contacts(self.layout, self.cell, chunk, chunk.xs(output))
        self.outputs[name] = output


# PLACEMENT
def length(entry, fingers):
    return 2 * DIFF_END + fingers * entry["l"] + (fingers - 1) * CONTACTED


def clearance(lvt):
    return LVT_GAP if lvt else TAP_TO_DIFF


def run(row, x, parts, sizes, rail, implant, reach=-math.inf):
    """Place devices left to right from x, split wherever the diffusion would leave the latch-up reach
    of every tap, with a tap in the split. reach is how far a tap on the left already covers.
    Returns the end of the last diffusion, whether it is low-threshold, and where the diffusion that
    still needs a tap on the right begins (None when every diffusion is covered).
    """
    pending, end, lvt = None, None, False
    for name, left, other, gate in parts:
        entry = sizes[name]
        if end is not None:
            x = end + (LVT_GAP if lvt or name in LVT else GAP)
        previous, lvt = lvt, name in LVT
        chunks, remaining = [], entry["fingers"]
        while remaining:
            start = pending if pending is not None else max(x, reach)
            limit = start + REACH - clearance(lvt) - TAP_HALF
            count = remaining
            while count and x + length(entry, count) > limit + 1e-9:
                count -= 1
            if not count:
                if end is None or pending is None:
                    raise ValueError(f"{NAME}.{name}: one finger is longer than the latch-up reach")
                centre = row.tap(end + clearance(previous) + TAP_HALF, rail)
                reach, pending = centre + REACH, None
                x = snap(centre + TAP_HALF + clearance(lvt))
                continue
            chunk = device(row.layout, row.cell, snap(x), dict(entry, fingers=count), left, other, gate)
            row.regions.append((chunk.x0, chunk.x1, implant, False))
            if lvt:
                tech.box(row.layout, row.cell, "lvtn", chunk.x0 - LVT_MARGIN, chunk.y0 - LVT_MARGIN,
                         chunk.x1 + LVT_MARGIN, chunk.y1 + LVT_MARGIN)
            if chunk.x1 > reach and pending is None:
                pending = max(chunk.x0, reach)
            chunks.append(chunk)
            end, previous, remaining = chunk.x1, lvt, remaining - count
            x = end + GAP
        row.devices[name], row.implants[name] = chunks, implant
    return end, lvt, pending


def lay_out(row, sizes, first, well, last=()):
    """The first substrate tap, the NMOS run, the n-well with its PMOS between two or more taps, and the
    last NMOS with its tap. Returns the n-well's edges.
    """
    ptaps = [row.tap(PTAP_X, VSS_RAIL)]
    end, lvt, pending = run(row, STACK_X, first, sizes, VSS_RAIL, "nsdm", PTAP_X + REACH)
    if pending is not None:
        ptaps.append(row.tap(end + clearance(lvt) + TAP_HALF, VSS_RAIL))
        end, lvt = ptaps[-1] + TAP_HALF, False

    # N-WELL
    nwell_left = snap(end + (LVT_GAP - NWELL_OVER_DIFF if lvt else NDIFF_TO_NWELL))
    ntap = row.tap(nwell_left + NWELL_OVER_DIFF + TAP_HALF, VDDH_RAIL)
    end, _, _ = run(row, ntap + TAP_HALF + TAP_TO_DIFF, well, sizes, VDDH_RAIL, "psdm", ntap + REACH)
    ntap = row.tap(end + TAP_TO_DIFF + TAP_HALF, VDDH_RAIL)
    nwell_right = snap(ntap + TAP_HALF + NWELL_OVER_DIFF)
    row.width = nwell_right

    # LAST NMOS
    if last:
        end, lvt, _ = run(row, nwell_right + NDIFF_TO_NWELL, last, sizes, VSS_RAIL, "nsdm")
        ptap = row.tap(end + clearance(lvt) + TAP_HALF, VSS_RAIL)
        row.width = snap(ptap + TAP_HALF + IMPLANT_OVER_DIFF + 0.10)

    # LATCH-UP REACH
    taps = {"psdm": [], "nsdm": []}
    for x0, x1, implant, is_tap in row.regions:
        if is_tap:
            taps[implant].append((x0 + x1) / 2)
    for name, chunks in row.devices.items():
        opposite = "psdm" if row.implants[name] == "nsdm" else "nsdm"
        for chunk in chunks:
            check_reach(f"{NAME}.{name}", taps[opposite], chunk.x0, chunk.x1)
    return nwell_left, nwell_right


def finish(row, nwell, width, top_row):
    """Wells, implants, the contact-poly opening and the supply rails of a laid-out row."""
    height = tech.ROW_PITCH
    tech.box(row.layout, row.cell, "nwell", nwell[0], 0, nwell[1], height)

    # IMPLANTS
    # The rows differ in their implant edges, which would leave slivers where two rows meet, so every row
    # keeps its implants half an implant space inside its edges. The top row keeps a whole space below
    # the block's top edge, because the slices above carry full-height implants with edges of their own.
    bottom = IMPLANT_SPACE / 2
    top = height - (IMPLANT_SPACE if top_row else IMPLANT_SPACE / 2)
    regions = sorted(row.regions)
    x0 = regions[0][0] - IMPLANT_OVER_DIFF
    for (_, a1, implant, a_tap), (b0, _, following, b_tap) in zip(regions, regions[1:]):
        if implant == following:
            continue
        if a_tap:
            edge = a1 + IMPLANT_OVER_DIFF
        elif b_tap:
            edge = b0 - IMPLANT_OVER_DIFF
        else:
            edge = (a1 + b0) / 2
        tech.box(row.layout, row.cell, implant, snap(x0), bottom, snap(edge), top)
        x0 = edge
    tech.box(row.layout, row.cell, regions[-1][2], snap(x0), bottom, snap(regions[-1][1] + IMPLANT_OVER_DIFF), top)
    reach = CUT / 2 + 0.10
    tech.box(row.layout, row.cell, "npc", snap(min(row.pads) - reach), NPC[0], snap(max(row.pads) + reach), NPC[1])
    supply_rails(row.layout, row.cell, {"VDDH": 0.25, "VSS": 0.65}, width)


def bias_riser(lowest, decap_riser):
    """The x of the converter's VBIASE riser, at or right of lowest. It either lines up with the decap's
    riser, shares a shield line with it, or keeps its own shields a met2 space from the decap's.
    """
    for x in (lowest, decap_riser, decap_riser + 2 * SHIELD_PITCH, decap_riser + SHIELD_APART):
        offset = abs(x - decap_riser)
        if x >= lowest - 1e-9 and (offset < 1e-9 or abs(offset - 2 * SHIELD_PITCH) < 1e-9
                                   or offset >= SHIELD_APART - 1e-9):
            return snap(x)


def stub(row, name, track):
    """An input stub at INPUT_X with its via onto a met1 track."""
    tech.box(row.layout, row.cell, "met2", INPUT_X - HALF, EDGE, INPUT_X + HALF, tech.ROW_PITCH - EDGE)
    tech.pin(row.layout, row.cell, "met2", name, INPUT_X - HALF, EDGE, INPUT_X + HALF, tech.ROW_PITCH - EDGE)
    via1(row.layout, row.cell, INPUT_X, track, metals=("met1",))


# ROWS
def converter_row(layout, sizes, decap_riser):
    row = Row(layout, f"{NAME}_converter")
    nwell = lay_out(row, sizes,
                    [("mne", "VSS", "X", "EN")],
                    [("mple", "VDDH", "X", "VBIASE"), ("inv1p", "VDDH", "XB", "X")],
                    [("inv1n", "VSS", "XB", "X")])
    row.wire("mne", "VSS", VSS_RAIL, "X", LOW)
    row.wire("mple", "VDDH", VDDH_RAIL, "X", LOW)
    row.wire("inv1p", "VDDH", VDDH_RAIL, "XB", MIDDLE)
    row.wire("inv1n", "VSS", VSS_RAIL, "XB", MIDDLE)

    # EN
    stub(row, "EN", HIGH)
    strap(layout, row.cell, INPUT_X - VIA_PAD[0], max(row.pads_of("mne")) + STRAP_END, HIGH)

    # VBIASE
    # The bias climbs to the MPLE gates in the gap between the EN gate strap and the n-well.
    vbias_x = bias_riser(max(row.pads_of("mne")) + STRAP_END + 0.14 + VIA_PAD[0], decap_riser)
    via1(layout, row.cell, vbias_x, HIGH)
    strap(layout, row.cell, vbias_x - VIA_PAD[0], max(row.pads_of("mple")) + STRAP_END, HIGH)

    # X
    x_rise = snap(row.devices["mple"][-1].x1 + RISE)
    strap(layout, row.cell, min(row.xs("mne", "X")) - STRAP_END, x_rise + VIA_PAD[0], LOW)
    jog(layout, row.cell, x_rise, LOW, HIGH, half=VIA_PAD[0])
    strap(layout, row.cell, x_rise, max(row.pads_of("inv1n")) + STRAP_END, HIGH)

    # XB
    xb = row.xs("inv1p", "XB") + row.xs("inv1n", "XB")
    strap(layout, row.cell, min(xb) - STRAP_END, max(xb) + STRAP_END, MIDDLE)
    return row, nwell, vbias_x, xb


def replica_row(layout, sizes, vbias_x, riser_x):
    row = Row(layout, f"{NAME}_replica")
    nwell = lay_out(row, sizes, [("mnre", "VSS", "VBIASE", "VDDL")], [("mpre", "VDDH", "VBIASE", "VBIASE")])
    row.wire("mnre", "VSS", VSS_RAIL, "VBIASE", LOW)
    row.wire("mpre", "VDDH", VDDH_RAIL, "VBIASE", LOW)
    row.width = max(row.width, snap(max(vbias_x, riser_x) + SHIELD_PITCH + VIA_PAD[0] + EDGE))

    # VDDL
    stub(row, "VDDL", HIGH)
    strap(layout, row.cell, INPUT_X - VIA_PAD[0], max(row.pads_of("mnre")) + STRAP_END, HIGH)

    # VBIASE
    # The strap runs from the decap's riser to the converter's riser, both landing on it in via1.
    diode = max(row.pads_of("mpre"))
    drains = row.xs("mnre", "VBIASE") + row.xs("mpre", "VBIASE")
    left = min(min(drains) - STRAP_END, riser_x - VIA_PAD[0])
    right = max(max(drains) + STRAP_END, vbias_x + VIA_PAD[0], riser_x + VIA_PAD[0])
    strap(layout, row.cell, left, right, LOW)
    strap(layout, row.cell, min(row.pads_of("mpre")) - STRAP_END, diode + STRAP_END, HIGH)
    jog(layout, row.cell, diode, LOW, HIGH)
    for x in (riser_x, vbias_x):
        via1(layout, row.cell, x, LOW)
    return row, nwell


def buffer_row(layout, sizes):
    row = Row(layout, f"{NAME}_buffer")
    nwell = lay_out(row, sizes,
                    [("buf2n", "VSS", "ENH", "ENHB")],
                    [("buf2p", "VDDH", "ENH", "ENHB"), ("buf1p", "VDDH", "ENHB", "XB")],
                    [("buf1n", "VSS", "ENHB", "XB")])
    row.wire("buf2n", "VSS", VSS_RAIL, "ENH", LOW)
    row.wire("buf2p", "VDDH", VDDH_RAIL, "ENH", LOW)
    row.wire("buf1p", "VDDH", VDDH_RAIL, "ENHB", MIDDLE)
    row.wire("buf1n", "VSS", VSS_RAIL, "ENHB", MIDDLE)

    # ENH
    via1(layout, row.cell, ENH_X, LOW)
    strap(layout, row.cell, ENH_X - VIA_PAD[0], max(row.xs("buf2p", "ENH")) + STRAP_END, LOW)

    # ENHB
    turn = max(row.pads_of("buf2p"))
    strap(layout, row.cell, min(row.pads_of("buf2n")) - STRAP_END, turn + STRAP_END, HIGH)
    strap(layout, row.cell, turn - STRAP_END, max(row.xs("buf1n", "ENHB")) + STRAP_END, MIDDLE)
    jog(layout, row.cell, turn, MIDDLE, HIGH)

    # XB
    xb = row.pads_of("buf1p") + row.pads_of("buf1n")
    strap(layout, row.cell, min(xb) - STRAP_END, max(xb) + STRAP_END, HIGH)
    return row, nwell, xb


# BLOCK
def draw(layout):
    sizing = tech.sizing()
    sizes = read_sizes(sizing, NAME, DEVICES)
    cell = layout.create_cell(NAME)

    # DECAP REGION
    base, (riser_x, riser_y) = decap(layout, cell, 0, sizing[NAME].get("decap"), "VBIASE")
    converter, converter_well, vbias_x, xb_low = converter_row(layout, sizes, riser_x)
    replica, replica_well = replica_row(layout, sizes, vbias_x, riser_x)
    buffer, buffer_well, xb_high = buffer_row(layout, sizes)

    # N-WELLS
    # Wells of two rows that meet near a corner break the well spacing, so the replica's well runs on under
    # its VBIASE strap until it merges with the converter's.
    replica_well = (replica_well[0], max(replica_well[1], snap(converter_well[0] + NWELL_WIDTH)))
    replica.width = max(replica.width, replica_well[1])
    rows = [(replica, replica_well), (converter, converter_well), (buffer, buffer_well)]
    for (_, lower), (_, upper) in zip(rows, rows[1:]):
        overlap = min(lower[1], upper[1]) - max(lower[0], upper[0])
        if -NWELL_SPACE < overlap < NWELL_WIDTH - 1e-9:
            where = max(lower[0], upper[0])
            raise ValueError(f"{NAME}: the n-wells of two rows meet at {where:.2f} um without merging")
    width = max([row.width for row, _ in rows] + [snap(cell.dbbox().right)])
    if width > WIDEST_BLOCK:
        raise ValueError(f"{NAME}: {width:.2f} um wide, more than the {WIDEST_BLOCK} um the column allows")

    # ROWS
    bottoms = {}
    for row, nwell in rows:
        finish(row, nwell, width, row is buffer)
        cell.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(db.DVector(0, base))))
        bottoms[row] = base
        base = snap(base + tech.ROW_PITCH)
    height = base
    cell.flatten(-1, True)
    buses(layout, cell, BUSES, set(BUSES), height)

    # VBIASE AND ITS SHIELDS
    # Each riser has a VSS line on both sides over its whole run, tied to every VSS rail it crosses.
    y_replica, y_converter, y_buffer = bottoms[replica], bottoms[converter], bottoms[buffer]
    risers = [(riser_x, riser_y, y_replica + LOW, [y_replica]),
              (vbias_x, y_replica + LOW, y_converter + HIGH, [y_replica, y_converter])]
    for x_riser, bottom, top, rails in risers:
        jog(layout, cell, x_riser, bottom, top, half=HALF, metal="met2")
        for side in (-1, 1):
            x = snap(x_riser + side * SHIELD_PITCH)
            jog(layout, cell, x, bottom, top, half=HALF, metal="met2")
            for y in rails:
                via1(layout, cell, x, y + VSS_RAIL)

    # XB
    # The converter's XB strap climbs in met2 from its nearest column and turns along the buffer's HIGH track.
    low, high = min(xb_high), max(xb_high)
    x_from = min(xb_low, key=lambda x: max(low - x, x - high, 0))
    x_to = min(max(x_from, low), high)
    via1(layout, cell, x_from, y_converter + MIDDLE)
    jog(layout, cell, x_from, y_converter + MIDDLE, y_buffer + HIGH, half=HALF, metal="met2")
    if x_to != x_from:
        strap(layout, cell, x_from, x_to, y_buffer + HIGH, metal="met2")
    via1(layout, cell, x_to, y_buffer + HIGH)

    # ENH
    tech.box(layout, cell, "met2", ENH_X - HALF, y_buffer + LOW - HALF, ENH_X + HALF, height)
    tech.pin(layout, cell, "met2", "ENH", ENH_X - HALF, y_buffer + LOW - HALF, ENH_X + HALF, height)
    return cell


def main():
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = draw(layout)
    path = tech.write(layout, "build/gds/enconv.gds")
    box = cell.dbbox()
    print(f"{path}: {cell.name} {box.width():.3f} x {box.height():.3f} um")


if __name__ == "__main__":
    main()
