import traceback

import klayout.db as db

from common import Parser, Refused, finish, flat, read

# SKY130 LAYERS
DIFF = (65, 20)
TAP = (65, 44)
IMPLANTS = {"psdm": (94, 20), "nsdm": (93, 44)}

NAME = "implant_enclosure"
ENCLOSURE = 125  # nm of implant around diffusion and tap (psd.5a, psd.5b, nsd.5a, nsd.5b)


def read_layout(path):
    layout, top = read(path)
    if abs(layout.dbu - 0.001) > 1e-9:
        raise Refused(f"{path}: database unit {layout.dbu} um, where the kit's is 0.001 um")
    return layout, top


def shortfalls(layout, top):
    """(problem, box) for every place within the enclosure of some diffusion or tap that its implant leaves
    uncovered, and for every piece of diffusion or tap under neither implant.
    """
    active = (flat(layout, top, DIFF) + flat(layout, top, TAP)).merged()
    if active.is_empty():
        raise Refused(f"{top.name}: no diffusion or tap")

    # Mode 1 grows a corner into an octagon drawn around the rules' circle, so at a corner the test is never
    # looser than the Euclidean one and at most 8.2 % stricter.
    found = []
    implanted = db.Region()
    for name, number in IMPLANTS.items():
        implant = flat(layout, top, number).merged()
        implanted += implant
        short = ((active & implant).sized(ENCLOSURE, ENCLOSURE, 1) - implant).merged()
        found += [(f"{name} encloses diffusion or tap by less than 0.125 um", piece.bbox()) for piece in short.each()]
    bare = (active - implanted).merged()
    found += [("diffusion or tap under neither implant", piece.bbox()) for piece in bare.each()]
    return sorted(found, key=lambda item: (item[0], item[1].left, item[1].bottom))


def where(box):
    centre = box.center()
    return (f"at ({centre.x / 1000:.3f}, {centre.y / 1000:.3f}) um, "
            f"{box.width() / 1000:.3f} x {box.height() / 1000:.3f} um uncovered")


def main(argv=None):
    parser = Parser(prog=NAME,
                    description="Implant enclosure of diffusion and tap in SKY130 layouts, butting edges included.")
    parser.add_argument("gds", nargs="+")
    options = parser.parse_args(argv)
    failures = []
    try:
        for path in options.gds:
            layout, top = read_layout(path)
            found = shortfalls(layout, top)
            print(f"{path}: cell {top.name}, {len(found)} place{'' if len(found) == 1 else 's'}")
            failures += [f"{top.name}: {problem} {where(box)}" for problem, box in found]
    except Refused as error:
        finish(NAME, failures + [str(error)], 2)
    except Exception as error:
        # A crash is reported as a failure, never as a pass.
        traceback.print_exc()
        finish(NAME, failures + [f"check stopped ({type(error).__name__}: {error})"], 2)
    finish(NAME, failures, 1 if failures else 0)


if __name__ == "__main__":
    main()
