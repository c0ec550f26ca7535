import klayout.db as db

from . import bitcell, tech

NAME = "row16"
COLUMNS = 16


def draw(layout, cell=None):
    cell = cell or layout.create_cell(NAME)
    unit = bitcell.draw(layout)
    pitch = bitcell.plan()["width"]
    for column in range(COLUMNS):
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(column * pitch, 0))))

    # PINS
    # The bit cell's own labels sit one level down and are ignored, so every port is labelled here.
    for name, (metal, (x1, y1, x2, y2)) in bitcell.pins().items():
        if metal == "met2":
            for column in range(COLUMNS):
                shift = column * pitch
                tech.pin(layout, cell, metal, f"{name}{column}", round(x1 + shift, 3), y1, round(x2 + shift, 3), y2)
        else:
            tech.pin(layout, cell, metal, name, x1, y1, round(x2 + (COLUMNS - 1) * pitch, 3), y2)
    return cell


def main():
    layout, cell = tech.new_layout(NAME)
    draw(layout, cell)
    print(tech.write(layout, "build/gds/row16.gds"))


if __name__ == "__main__":
    main()
