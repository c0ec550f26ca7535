from . import tech
from .devices import CUT, ENDCAP, GATE_TO_CUT, LI_OVER_CUT, POLY_OVER_CUT, VIA

NAME = "bitcell"

# LOGIC RULES (um)
DIFF_ENCLOSURE = 0.04  # licon.5a
POLY_HALF_SPACE = 0.105  # poly.2 / 2
DIFF_SPACE = 0.27  # difftap.3
DIFF_HALF_SPACE = 0.135
NWELL_ENCLOSURE = 0.18  # difftap.8, difftap.10
LI_SPACE = 0.17  # li.3
PC_TO_NDIFF = 0.19  # licon.14
POLY_SPACE = 0.21  # poly.2
MET1_SPACE = 0.14  # m1.2
MET1_HALF_SPACE = 0.07
MCON_END = 0.03  # m1.4
VIA_PAD = (0.34, 0.26)  # met1 landing for a stacked mcon and via
MET2_WIDTH = 0.26
TAP_WIDTH = 0.17  # licon.7 needs 0.12 along y only


def sizes():
    """Device sizes of the cell, read from the project's sizing."""
    cell = tech.sizing()["bitcell"]
    for device in cell.values():
        if device["fingers"] != 1:
            raise ValueError("the bit cell is drawn with single-finger devices")
    if cell["pd"]["w"] != cell["ac"]["w"]:
        raise ValueError("pull-down and access devices share one diffusion, so their widths must agree")
    return cell


def plan(size=None):
    """Every coordinate of the cell that the drawing shares, in um, from the device sizes."""
    size = size or sizes()
    wn, wp = size["pd"]["w"], size["pu"]["w"]
    lpd, lac, lpu = size["pd"]["l"], size["ac"]["l"], size["pu"]["l"]
    height = tech.ROW_PITCH

    # ROWS
    nb = POLY_HALF_SPACE + ENDCAP + 0.03
    nt = nb + wn
    pt = height - POLY_HALF_SPACE - ENDCAP
    pb = pt - wp
    gap = nt + PC_TO_NDIFF  # gate contacts of the two inverters
    if gap + CUT + LI_SPACE > pb - 0.13:
        raise ValueError("the devices are too tall for the row pitch")

    # COLUMNS, NMOS
    x0 = NWELL_ENCLOSURE + TAP_WIDTH + DIFF_SPACE
    c0 = x0 + DIFF_ENCLOSURE
    g1 = c0 + CUT + GATE_TO_CUT
    c1 = g1 + lac + GATE_TO_CUT
    g2 = c1 + CUT + GATE_TO_CUT
    c2 = g2 + lpd + GATE_TO_CUT
    g3 = c2 + CUT + GATE_TO_CUT
    c3 = g3 + lpd + GATE_TO_CUT

    # COLUMNS, PMOS
    # The pull-up gates keep the inner edges of the pull-downs, so the supply contacts line up.
    u1 = g2 + lpd - lpu
    u2 = g3
    c1p = u1 - GATE_TO_CUT - CUT

    # GATE CONTACTS AND THE RIGHT END
    qb_pc = max(c1p + CUT + LI_SPACE, g1 + lac + POLY_SPACE + POLY_OVER_CUT[1])
    q_pc = qb_pc + CUT + 2 * POLY_OVER_CUT[1] + POLY_SPACE
    c3p = max(q_pc + CUT + LI_OVER_CUT + LI_SPACE, u2 + lpu + GATE_TO_CUT)
    c4 = c3p + CUT + LI_SPACE
    g4 = c4 - GATE_TO_CUT - lac
    if g4 < c3 + CUT + GATE_TO_CUT:
        raise ValueError("access gate overlaps the QB contact")
    nr = c4 + CUT + DIFF_ENCLOSURE

    # METAL TRACKS
    vss = (MET1_HALF_SPACE, MET1_HALF_SPACE + CUT + 2 * MCON_END)
    vddh = (height - MET1_HALF_SPACE - CUT - 2 * MCON_END - 0.01, height - MET1_HALF_SPACE)
    q_track = (gap - MCON_END, gap + CUT + MCON_END)
    wl = (q_track[1] + MET1_SPACE, q_track[1] + MET1_SPACE + CUT + 2 * MCON_END)
    bit_pad = (vss[1] + MET1_SPACE, vss[1] + MET1_SPACE + VIA_PAD[1])

    return dict(nb=nb, nt=nt, pb=pb, pt=pt, gap=gap, x0=x0, tap=x0 - DIFF_SPACE - TAP_WIDTH,
                c0=c0, g1=g1, c1=c1, g2=g2, c2=c2, g3=g3, c3=c3, g4=g4, c4=c4, nr=nr,
                u1=u1, u2=u2, c1p=c1p, c3p=c3p, pl=c1p - DIFF_ENCLOSURE, pr=c3p + CUT + DIFF_ENCLOSURE,
                qb_pc=qb_pc, q_pc=q_pc, lpd=lpd, lac=lac, lpu=lpu,
                width=round(nr + DIFF_HALF_SPACE, 3),
                VSS=vss, VDDH=vddh, WL=wl, q_track=q_track, bit_pad=bit_pad,
                BL=c0 + CUT / 2, BLB=c4 + CUT / 2)


def pins(p=None):
    """Port name: (metal, box in um) of the lone cell."""
    p = p or plan()
    found = {}
    for name in ("BL", "BLB"):
        found[name] = ("met2", (p[name] - 0.07, 0.3, p[name] + 0.07, tech.ROW_PITCH - 0.3))
    for name in ("WL", "VDDH", "VSS"):
        found[name] = ("met1", (0.1, p[name][0], p["width"] - 0.1, p[name][1]))
    return {name: (metal, tuple(round(value, 3) for value in box)) for name, (metal, box) in found.items()}


def draw(layout, cell=None):
    p = plan()
    cell = cell or layout.create_cell(NAME)
    width, height = p["width"], tech.ROW_PITCH

    def rect(name, x1, y1, x2, y2):
        tech.box(layout, cell, name, round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3))

    nb, nt, pb, pt, gap = p["nb"], p["nt"], p["pb"], p["pt"], p["gap"]
    x0, tap = p["x0"], p["tap"]
    nrow = nb + (nt - nb - CUT) / 2  # licon bottom, centred in the NMOS row
    prow = pb + (pt - pb - CUT) / 2
    wl_pc = gap + LI_OVER_CUT
    vss_licon = nb + DIFF_ENCLOSURE
    vddh_licon = pt - DIFF_ENCLOSURE - CUT
    tap_li = tap + (TAP_WIDTH - CUT) / 2

    # WELL AND IMPLANTS
    # The n-well reaches the top edge, where it joins the next row's only if that row is mirrored.
    rect("nwell", 0, nt + 0.41, width, height)

    # The implants form a checkerboard: taps at the left, devices at the right, split at different heights
    # so that like implants touch along an edge and unlike corners stay one implant spacing apart.
    split_left, split_right = nt + 0.125, pb - 0.155
    rect("psdm", 0, 0, x0 - DIFF_HALF_SPACE, split_left)
    rect("nsdm", 0, split_left, x0 - DIFF_HALF_SPACE, height)
    rect("nsdm", x0 - DIFF_HALF_SPACE, 0, width, split_right)
    rect("psdm", x0 - DIFF_HALF_SPACE, split_right, width, height)
    rect("npc", 0, gap - 0.1, width, wl_pc + CUT + 0.1)

    # DIFFUSION
    rect("diff", x0, nb, p["nr"], nt)
    rect("diff", p["pl"], pb, p["pr"], pt)
    rect("tap", tap, nb, tap + TAP_WIDTH, nt)
    rect("tap", tap, pb, tap + TAP_WIDTH, pt)

    # GATES
    lpd, lac, lpu = p["lpd"], p["lac"], p["lpu"]
    bottom, top, neck = nb - ENDCAP, pt + ENDCAP, nt + ENDCAP
    pad_bottom, pad_top = gap - POLY_OVER_CUT[0], gap + CUT + POLY_OVER_CUT[0]
    for gate, pc, inner in ((p["g1"], p["c0"], p["g1"] + 0.15), (p["g4"], p["c4"], p["g4"] + lac - 0.15)):
        rect("poly", gate, bottom, gate + lac, neck)
        left, right = pc - POLY_OVER_CUT[1], pc + CUT + POLY_OVER_CUT[1]
        rect("poly", min(left, inner), neck, max(right, inner), wl_pc + CUT + POLY_OVER_CUT[0])
    for gate, pc, pullup in ((p["g2"], p["qb_pc"], p["u1"]), (p["g3"], p["q_pc"], p["u2"])):
        rect("poly", gate, bottom, gate + lpd, pad_bottom)
        rect("poly", pc - POLY_OVER_CUT[1], pad_bottom, pc + CUT + POLY_OVER_CUT[1], pad_top)
        rect("poly", pullup, pad_top, pullup + lpu, top)

    # CUT
    licons = [(x, nrow) for x in (p["c0"], p["c1"], p["c3"], p["c4"])]
    licons += [(p["c2"], vss_licon), (p["c2"], vddh_licon), (p["c1p"], prow), (p["c3p"], prow)]
    licons += [(tap_li, nrow), (tap_li, prow)]
    licons += [(p["qb_pc"], gap), (p["q_pc"], gap), (p["c0"], wl_pc), (p["c4"], wl_pc)]
    for x, y in licons:
        rect("licon", x, y, x + CUT, y + CUT)

    # LOCAL INTERCONNECT
    mcon = {"vss": p["VSS"][0] + MCON_END, "vddh": p["VDDH"][0] + MCON_END, "wl": p["WL"][0] + MCON_END,
            "bit": p["bit_pad"][1] - MCON_END - CUT}
    rect("li", tap_li, mcon["vss"], tap_li + CUT, nrow + CUT + LI_OVER_CUT)
    rect("li", tap_li, prow - LI_OVER_CUT, tap_li + CUT, mcon["vddh"] + CUT)
    for x in (p["c0"], p["c4"]):
        rect("li", x, nrow - LI_OVER_CUT, x + CUT, p["bit_pad"][1])
        rect("li", x, wl_pc - LI_OVER_CUT, x + CUT, mcon["wl"] + CUT)
    rect("li", p["c2"], mcon["vss"], p["c2"] + CUT, vss_licon + CUT + LI_OVER_CUT)
    rect("li", p["c2"] - LI_OVER_CUT, vddh_licon, p["c2"] + CUT + LI_OVER_CUT, vddh_licon + CUT)
    rect("li", p["c2"], vddh_licon, p["c2"] + CUT, mcon["vddh"] + CUT)

    # Q: both drains in li, the gate of the second inverter through the metal1 jumper
    rect("li", p["c1p"], nrow, p["c1"] + CUT + LI_OVER_CUT, nrow + CUT)
    rect("li", p["c1p"], nrow, p["c1p"] + CUT, prow + CUT + LI_OVER_CUT)
    rect("li", p["q_pc"] - LI_OVER_CUT, gap - 0.045, p["q_pc"] + CUT + LI_OVER_CUT, gap + CUT)

    # QB: both drains and the gate of the first inverter, run over the jumper's gate contact
    band = (pb - 0.13, pb + 0.04)  # clears the VDDH contact by li spacing
    rect("li", p["c3"] - LI_OVER_CUT, nrow, p["c3p"] + CUT, nrow + CUT)
    rect("li", p["c3p"], nrow, p["c3p"] + CUT, prow + CUT + LI_OVER_CUT)
    rect("li", p["qb_pc"], gap - LI_OVER_CUT, p["qb_pc"] + CUT, band[1])
    rect("li", p["qb_pc"], band[0], p["c3p"] + CUT, band[1])

    # MCON
    mcons = [(tap_li, mcon["vss"]), (tap_li, mcon["vddh"]), (p["c2"], mcon["vss"]), (p["c2"], mcon["vddh"]),
             (p["c1p"], gap), (p["q_pc"], gap)]
    for x in (p["c0"], p["c4"]):
        mcons += [(x, mcon["bit"]), (x, mcon["wl"])]
    for x, y in mcons:
        rect("mcon", x, y, x + CUT, y + CUT)

    # METAL1 AND METAL2
    for low, high in (p["VSS"], p["VDDH"], p["WL"]):
        rect("met1", 0, low, width, high)
    rect("met1", p["c1p"] - 0.06, p["q_track"][0], p["q_pc"] + CUT + 0.06, p["q_track"][1])
    low, high = p["bit_pad"]
    via_bottom = (low + high - VIA) / 2
    for centre in (p["BL"], p["BLB"]):
        rect("met1", centre - VIA_PAD[0] / 2, low, centre + VIA_PAD[0] / 2, high)
        rect("via", centre - VIA / 2, via_bottom, centre + VIA / 2, via_bottom + VIA)
        rect("met2", centre - MET2_WIDTH / 2, 0, centre + MET2_WIDTH / 2, height)

    # PINS
    for name, (metal, box) in pins(p).items():
        tech.pin(layout, cell, metal, name, *box)
    return cell


def main():
    layout, cell = tech.new_layout(NAME)
    draw(layout, cell)
    print(tech.write(layout, "build/gds/bitcell.gds"))


if __name__ == "__main__":
    main()
