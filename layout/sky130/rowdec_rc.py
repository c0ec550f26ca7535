import klayout.db as db

from layout.sky130 import rowdec, tech

NAME = "rowdec_rc"


def draw(layout):
    """The decoder as one instance, which signoff extracts with wire resistance.

    The benches otherwise simulate the decoder's capacitance-only extraction, so this cell carries the
    delay rows that need the resistance too. Magic reads ports from the top cell alone, so each of the
    decoder's pins is labelled again here.
    """
    decoder = rowdec.draw(layout)
    top = layout.create_cell(NAME)
    top.insert(db.DCellInstArray(decoder.cell_index(), db.DTrans()))
    for name, boxes in rowdec.ports(layout, decoder).items():
        for metal, box in boxes:
            tech.pin(layout, top, metal, name, box.left, box.bottom, box.right, box.top)
    return top


def main():
    tech.build(NAME, draw)


if __name__ == "__main__":
    main()
