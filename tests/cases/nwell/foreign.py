import parts

RAIL = 2.65  # y of the source rail, above the well


def draw(layout, well="VDDH", source="VDDL"):
    top = layout.create_cell("foreign")
    parts.well(top, 0.0, 4.0)
    parts.tap(top, 0.8, 1.0)
    parts.label(top, "met1", well, 0.8, 1.0)

    # The source leaves the well on its own rail instead of the tap's.
    contact, _ = parts.pmos(top, 2.5, 1.0)
    parts.strap(top, *contact, contact[0], RAIL)
    parts.strap(top, 0.0, RAIL, 5.0, RAIL)
    parts.label(top, "met1", source, 4.5, RAIL)
    return top


if __name__ == "__main__":
    parts.main(draw)
