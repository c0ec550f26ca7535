import klayout.db as db

import parts

SECOND = 8.0  # x of the VDDL well


def draw(layout):
    # Both wells are one slice cell placed twice, so the labels name them only in the top cell.
    slice_cell = layout.create_cell("slice")
    x, y = parts.powered_well(slice_cell, 0.0, metal="met2")
    top = layout.create_cell("apart")
    for offset in (0.0, SECOND):
        top.insert(db.DCellInstArray(slice_cell.cell_index(), db.DTrans(db.DVector(offset, 0))))

    # The VDDL label sits on met2 alone, so its tap reaches it only through the via.
    parts.label(top, "met1", "VDDH", x, y)
    parts.label(top, "met2", "VDDL", SECOND + x, y)
    return top


if __name__ == "__main__":
    parts.main(draw)
