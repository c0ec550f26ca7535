import parts


def draw(layout):
    top = layout.create_cell("no_nwell")
    parts.tap(top, 0.8, 1.0)
    parts.label(top, "met1", "VDDH", 0.8, 1.0)
    parts.pmos(top, 2.5, 1.0)
    return top


if __name__ == "__main__":
    parts.main(draw)
