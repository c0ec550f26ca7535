from . import tech

NAME = "bitcell"

# LOGIC RULES (um)
LICON = 0.17
DIFF_ENCLOSURE = 0.04  # licon.5a
GATE_SPACE = 0.055  # licon.11, diffusion contact to gate
ENDCAP = 0.13  # poly.8
POLY_HALF_SPACE = 0.105  # poly.2 / 2
DIFF_SPACE = 0.27  # difftap.3
DIFF_HALF_SPACE = 0.135
NWELL_ENCLOSURE = 0.18  # difftap.8, difftap.10
LI_SPACE = 0.17  # li.3
LI_END = 0.08  # li.5
POLY_PAD = 0.05  # licon.8
POLY_PAD_END = 0.08  # licon.8a
PC_TO_NDIFF = 0.19  # licon.14
POLY_SPACE = 0.21  # poly.2
MET1_SPACE = 0.14  # m1.2
MET1_HALF_SPACE = 0.07
MCON_END = 0.03  # m1.4
VIA = 0.15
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
    if gap + LICON + LI_SPACE > pb - 0.13:
        raise ValueError("the devices are too tall for the row pitch")

    # COLUMNS, NMOS
    x0 = NWELL_ENCLOSURE + TAP_WIDTH + DIFF_SPACE
    c0 = x0 + DIFF_ENCLOSURE
    g1 = c0 + LICON + GATE_SPACE
    c1 = g1 + lac + GATE_SPACE
    g2 = c1 + LICON + GATE_SPACE
    c2 = g2 + lpd + GATE_SPACE
    g3 = c2 + LICON + GATE_SPACE
    c3 = g3 + lpd + GATE_SPACE

    # COLUMNS, PMOS
    # The pull-up gates keep the inner edges of the pull-downs, so the supply contacts line up.
    u1 = g2 + lpd - lpu
    u2 = g3
    c1p = u1 - GATE_SPACE - LICON

    # GATE CONTACTS AND THE RIGHT END
    qb_pc = max(c1p + LICON + LI_SPACE, g1 + lac + POLY_SPACE + POLY_PAD)
    q_pc = qb_pc + LICON + 2 * POLY_PAD + POLY_SPACE
    c3p = max(q_pc + LICON + LI_END + LI_SPACE, u2 + lpu + GATE_SPACE)
    c4 = c3p + LICON + LI_SPACE
    g4 = c4 - GATE_SPACE - lac
    if g4 < c3 + LICON + GATE_SPACE:
        raise ValueError("access gate overlaps the QB contact")
    nr = c4 + LICON + DIFF_ENCLOSURE

    # METAL TRACKS
    vss = (MET1_HALF_SPACE, MET1_HALF_SPACE + LICON + 2 * MCON_END)
    vddh = (height - MET1_HALF_SPACE - LICON - 2 * MCON_END - 0.01, height - MET1_HALF_SPACE)
    q_track = (gap - MCON_END, gap + LICON + MCON_END)
    wl = (q_track[1] + MET1_SPACE, q_track[1] + MET1_SPACE + LICON + 2 * MCON_END)
    bit_pad = (vss[1] + MET1_SPACE, vss[1] + MET1_SPACE + VIA_PAD[1])

    return dict(nb=nb, nt=nt, pb=pb, pt=pt, gap=gap, x0=x0, tap=x0 - DIFF_SPACE - TAP_WIDTH,
                c0=c0, g1=g1, c1=c1, g2=g2, c2=c2, g3=g3, c3=c3, g4=g4, c4=c4, nr=nr,
                u1=u1, u2=u2, c1p=c1p, c3p=c3p, pl=c1p - DIFF_ENCLOSURE, pr=c3p + LICON + DIFF_ENCLOSURE,
                qb_pc=qb_pc, q_pc=q_pc, lpd=lpd, lac=lac, lpu=lpu,
                width=round(nr + DIFF_HALF_SPACE, 3),
                VSS=vss, VDDH=vddh, WL=wl, q_track=q_track, bit_pad=bit_pad,
                BL=c0 + LICON / 2, BLB=c4 + LICON / 2)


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
    nrow = nb + (nt - nb - LICON) / 2  # licon bottom, centred in the NMOS row
    prow = pb + (pt - pb - LICON) / 2
    wl_pc = gap + LI_END
    vss_licon = nb + DIFF_ENCLOSURE
    vddh_licon = pt - DIFF_ENCLOSURE - LICON
    tap_li = tap + (TAP_WIDTH - LICON) / 2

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
    rect("npc", 0, gap - 0.1, width, wl_pc + LICON + 0.1)

    # DIFFUSION
    rect("diff", x0, nb, p["nr"], nt)
    rect("diff", p["pl"], pb, p["pr"], pt)
    rect("tap", tap, nb, tap + TAP_WIDTH, nt)
    rect("tap", tap, pb, tap + TAP_WIDTH, pt)

    # GATES
    lpd, lac, lpu = p["lpd"], p["lac"], p["lpu"]
    bottom, top, neck = nb - ENDCAP, pt + ENDCAP, nt + ENDCAP
    pad_bottom, pad_top = gap - POLY_PAD_END, gap + LICON + POLY_PAD_END
    for gate, pc, inner in ((p["g1"], p["c0"], p["g1"] + 0.15), (p["g4"], p["c4"], p["g4"] + lac - 0.15)):
        rect("poly", gate, bottom, gate + lac, neck)
        left, right = pc - POLY_PAD, pc + LICON + POLY_PAD
        rect("poly", min(left, inner), neck, max(right, inner), wl_pc + LICON + POLY_PAD_END)
    for gate, pc, pullup in ((p["g2"], p["qb_pc"], p["u1"]), (p["g3"], p["q_pc"], p["u2"])):
        rect("poly", gate, bottom, gate + lpd, pad_bottom)
        rect("poly", pc - POLY_PAD, pad_bottom, pc + LICON + POLY_PAD, pad_top)
        rect("poly", pullup, pad_top, pullup + lpu, top)

    # LICON
    licons = [(x, nrow) for x in (p["c0"], p["c1"], p["c3"], p["c4"])]
    licons += [(p["c2"], vss_licon), (p["c2"], vddh_licon), (p["c1p"], prow), (p["c3p"], prow)]
    licons += [(tap_li, nrow), (tap_li, prow)]
    licons += [(p["qb_pc"], gap), (p["q_pc"], gap), (p["c0"], wl_pc), (p["c4"], wl_pc)]
    for x, y in licons:
        rect("licon", x, y, x + LICON, y + LICON)

    # LOCAL INTERCONNECT
    mcon = {"vss": p["VSS"][0] + MCON_END, "vddh": p["VDDH"][0] + MCON_END, "wl": p["WL"][0] + MCON_END,
            "bit": p["bit_pad"][1] - MCON_END - LICON}
    rect("li", tap_li, mcon["vss"], tap_li + LICON, nrow + LICON + LI_END)
    rect("li", tap_li, prow - LI_END, tap_li + LICON, mcon["vddh"] + LICON)
    for x in (p["c0"], p["c4"]):
        rect("li", x, nrow - LI_END, x + LICON, p["bit_pad"][1])
        rect("li", x, wl_pc - LI_END, x + LICON, mcon["wl"] + LICON)
    rect("li", p["c2"], mcon["vss"], p["c2"] + LICON, vss_licon + LICON + LI_END)
    rect("li", p["c2"] - LI_END, vddh_licon, p["c2"] + LICON + LI_END, vddh_licon + LICON)
    rect("li", p["c2"], vddh_licon, p["c2"] + LICON, mcon["vddh"] + LICON)

    # Q: both drains in li, the gate of the second inverter through the metal1 jumper
    rect("li", p["c1p"], nrow, p["c1"] + LICON + LI_END, nrow + LICON)
    rect("li", p["c1p"], nrow, p["c1p"] + LICON, prow + LICON + LI_END)
    rect("li", p["q_pc"] - LI_END, gap - 0.045, p["q_pc"] + LICON + LI_END, gap + LICON)

    # QB: both drains and the gate of the first inverter, run over the jumper's gate contact
    band = (pb - 0.13, pb + 0.04)  # clears the VDDH contact by li spacing
    rect("li", p["c3"] - LI_END, nrow, p["c3p"] + LICON, nrow + LICON)
    rect("li", p["c3p"], nrow, p["c3p"] + LICON, prow + LICON + LI_END)
    rect("li", p["qb_pc"], gap - LI_END, p["qb_pc"] + LICON, band[1])
    rect("li", p["qb_pc"], band[0], p["c3p"] + LICON, band[1])

    # MCON
    mcons = [(tap_li, mcon["vss"]), (tap_li, mcon["vddh"]), (p["c2"], mcon["vss"]), (p["c2"], mcon["vddh"]),
             (p["c1p"], gap), (p["q_pc"], gap)]
    for x in (p["c0"], p["c4"]):
        mcons += [(x, mcon["bit"]), (x, mcon["wl"])]
    for x, y in mcons:
        rect("mcon", x, y, x + LICON, y + LICON)

    # METAL1 AND METAL2
    for low, high in (p["VSS"], p["VDDH"], p["WL"]):
        rect("met1", 0, low, width, high)
    rect("met1", p["c1p"] - 0.06, p["q_track"][0], p["q_pc"] + LICON + 0.06, p["q_track"][1])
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
