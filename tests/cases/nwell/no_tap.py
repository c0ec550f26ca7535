import parts

RAILS = (2.65, -0.65)  # above and below the well


def draw(layout, sources=("VDDH",)):
    top = layout.create_cell("no_tap")
    parts.well(top, 0.0, 1.0 + 2.0 * len(sources))
    for index, supply in enumerate(sources):
        contact, _ = parts.pmos(top, 1.5 + 2.0 * index, 1.0)
        rail = RAILS[index]
        parts.strap(top, *contact, contact[0], rail)
        parts.strap(top, contact[0], rail, contact[0] + 1.0, rail)
        parts.label(top, "met1", supply, contact[0] + 1.0, rail)
    return top


if __name__ == "__main__":
    parts.main(draw)
