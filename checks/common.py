import argparse
import sys
from pathlib import Path

import klayout.db as db


class Refused(Exception):
    """The check cannot run on this input."""


# READING
def read(path, top_name=None):
    """The layout in path, flattened under its top cell or under the cell named top_name."""
    path = Path(path)
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise Refused(f"{path}: not a readable layout ({str(error).strip()})") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise Refused(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise Refused(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise Refused(f"{path}: {len(tops)} top cells ({names})")
        top = tops[0]

    layout.flatten(top.cell_index(), -1, True)
    return layout, top


def flat(layout, top, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# VERDICT
class Parser(argparse.ArgumentParser):
    """Usage errors end the check with exit 2, like every other input it cannot judge."""

    def error(self, message):
        self.print_usage(sys.stdout)
        finish(self.prog, [f"{self.prog}: {message}"], 2)


def finish(name, failures, code):
    for failure in failures:
        print(f"FAIL {failure}")
    if code == 0:
        print(f"{name}: PASS")
    else:
        count = len(failures)
        print(f"{name}: FAIL ({count} failure{'' if count == 1 else 's'})")
    sys.exit(code)
