from . import bitcell

COLUMNS = 16
WORDS = 16
GROUP = 8  # bit cells between tap columns
TAP_COLUMN = 1.20  # um, width of one tap column


def cell_width():
    return bitcell.plan()["width"]


def column_x(bit):
    """Left edge of a bit's column, in um from the array's left edge; a tap column opens every group."""
    return round(TAP_COLUMN * (1 + bit // GROUP) + bit * cell_width(), 3)


def tap_x(index):
    """Left edge of tap column index (0 at the left, COLUMNS // GROUP at the right)."""
    return round(index * (TAP_COLUMN + GROUP * cell_width()), 3)


def array_width():
    return round(tap_x(COLUMNS // GROUP) + TAP_COLUMN, 3)
