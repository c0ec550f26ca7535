import parts


def draw(layout):
    top = layout.create_cell("deep")
    x, y = parts.powered_well(top, 0.0, metal="met4")
    parts.label(top, "met4", "VDDL", x, y)
    return top


if __name__ == "__main__":
    parts.main(draw)
