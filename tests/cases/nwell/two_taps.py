import parts


def draw(layout, left="VDDH", right="VDDL"):
    top = layout.create_cell("two_taps")
    parts.well(top, 0.0, 6.0)
    for x, supply in ((0.8, left), (5.2, right)):
        parts.tap(top, x, 1.0)
        parts.label(top, "met1", supply, x, 1.0)
    contact, _ = parts.pmos(top, 3.0, 1.0)
    parts.strap(top, 0.8, 1.0, *contact)
    return top


if __name__ == "__main__":
    parts.main(draw)
