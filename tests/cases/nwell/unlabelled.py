import parts


def draw(layout, stray=False):
    top = layout.create_cell("unlabelled")
    x, y = parts.powered_well(top, 0.0)
    if stray:
        # on the label layer but clear of the metal, so it names nothing
        parts.label(top, "met1", "VDDH", x, y + 0.6)
    return top


if __name__ == "__main__":
    parts.main(draw)
