import argparse
import traceback
from dataclasses import dataclass, field

import klayout.db as db

from common import Parser, Refused, finish, flat, read

# SKY130 LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)
CONDUCTORS = {  # drawing, pin and label layers of every routing layer
    "li": ((67, 20), (67, 16), (67, 5)),
    "met1": ((68, 20), (68, 16), (68, 5)),
    "met2": ((69, 20), (69, 16), (69, 5)),
    "met3": ((70, 20), (70, 16), (70, 5)),
    "met4": ((71, 20), (71, 16), (71, 5)),
}
CUTS = [  # (cut, lower, upper)
    ((67, 44), "li", "met1"),
    ((68, 44), "met1", "met2"),
    ((69, 44), "met2", "met3"),
    ((70, 44), "met3", "met4"),
]
LICON = (66, 44)

NAME = "nwell_split"
NO_SUPPLY = "no supply"
UNNAMED = "<unnamed>"


@dataclass
class Well:
    index: int
    box: db.DBox
    taps: list = field(default_factory=list)  # (net, centre) of every n-well tap
    pmos: int = 0
    terminals: dict = field(default_factory=dict)  # supply or NO_SUPPLY: count of sources and drains

    def where(self):
        box = self.box
        return f"nwell {self.index} at ({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um"


@dataclass
class Net:
    labels: set
    supplies: set

    def name(self):
        return "+".join(sorted(self.labels)) or UNNAMED


# CONNECTIVITY
def extract(layout, top):
    """Nets of the flattened top cell, with the n-well taps and PMOS sources and drains as their own layers."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(number, name):
        return l2n.make_polygon_layer(layout.layer(*number), name)

    nwell = polygons(NWELL, "nwell")
    diff = polygons(DIFF, "diff")
    tap = polygons(TAP, "tap")
    poly = polygons(POLY, "poly")
    nsdm = polygons(NSDM, "nsdm")
    psdm = polygons(PSDM, "psdm")
    licon = polygons(LICON, "licon")

    # devices
    ntap = tap & nwell & nsdm
    pdiff = (diff & nwell & psdm).merged().overlapping(poly)
    terminals = pdiff - poly
    diffusion = diff - poly
    l2n.register(ntap, "ntap")
    l2n.register(terminals, "terminals")
    l2n.register(diffusion, "diffusion")

    # Poly is a conductor, but it is never joined to the diffusion it crosses, so a gate does not
    # short its own source and drain.
    for region in (tap, diffusion, poly, ntap, terminals):
        l2n.connect(region)
        l2n.connect(region, licon)

    # routing
    metals, texts = {}, []
    for name, (drawing, pin, text) in CONDUCTORS.items():
        metal = polygons(drawing, name) + polygons(pin, f"{name}.pin")
        l2n.register(metal, f"{name}.all")
        label = l2n.make_text_layer(layout.layer(*text), f"{name}.label")
        l2n.connect(metal)
        l2n.connect(metal, label)
        metals[name] = metal
        texts.append(label)
    l2n.connect(licon, metals["li"])
    for number, lower, upper in CUTS:
        via = polygons(number, f"{lower}-{upper}")
        l2n.connect(metals[lower], via)
        l2n.connect(via, metals[upper])

    l2n.extract_netlist()
    return l2n, ntap, terminals, texts


# TRACING
def trace(layout, top, supplies):
    wells = flat(layout, top, NWELL).merged()
    if wells.is_empty():
        raise Refused(f"{top.name}: no n-well")
    l2n, ntap, terminals, texts = extract(layout, top)
    pmos = (flat(layout, top, DIFF) & wells & flat(layout, top, PSDM)).merged().overlapping(flat(layout, top, POLY))

    # nets that hold a tap or a PMOS terminal
    nets = []
    circuit = l2n.netlist().top_circuit()
    for net in circuit.each_net():
        taps = l2n.shapes_of_net(net, ntap, True).merged()
        sides = l2n.shapes_of_net(net, terminals, True).merged()
        if taps.is_empty() and sides.is_empty():
            continue
        labels = {text.string for layer in texts for text in l2n.shapes_of_net(net, layer, True).each()}
        nets.append((Net(labels, labels & set(supplies)), taps, sides))

    # Wells are numbered from the bottom left so that the report is stable.
    shapes = sorted(wells.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    result = []
    for index, polygon in enumerate(shapes, 1):
        area = db.Region(polygon)
        well = Well(index, polygon.bbox().to_dtype(layout.dbu))
        well.pmos = pmos.interacting(area).count()
        for net, taps, sides in nets:
            for shape in taps.interacting(area).each():
                well.taps.append((net, shape.bbox().center().to_dtype(layout.dbu)))
            count = sides.interacting(area).count()
            if count:
                for supply in sorted(net.supplies) or [NO_SUPPLY]:
                    well.terminals[supply] = well.terminals.get(supply, 0) + count
        well.taps.sort(key=lambda tap: (tap[1].x, tap[1].y))
        result.append(well)
    return result


# RULES
def judge(well, supplies):
    """The failures of one well, one message each."""
    failures = []
    tied = set()
    for net, _ in well.taps:
        tied |= net.supplies
    reached = {supply for supply in well.terminals if supply != NO_SUPPLY}

    if not well.taps:
        failures.append("no n-well tap")
    for net, centre in well.taps:
        if not net.supplies:
            failures.append(f"tap at ({centre.x:.3f}, {centre.y:.3f}) on net {net.name()} reaches no supply"
                            f" of {', '.join(supplies)}")
    if len(tied) > 1:
        failures.append(f"taps reach {' and '.join(ordered(tied, supplies))}")
    elif tied:
        for supply in ordered(reached - tied, supplies):
            failures.append(f"PMOS source or drain reaches {supply} in a well tied to {next(iter(tied))}")
    elif len(reached) > 1:
        failures.append(f"PMOS sources and drains reach {' and '.join(ordered(reached, supplies))}")
    return failures


def ordered(names, supplies):
    return [supply for supply in supplies if supply in names]


def describe(well, supplies):
    nets = sorted({net.name() for net, _ in well.taps}) or ["none"]
    sides = [f"{supply} {well.terminals[supply]}" for supply in supplies + [NO_SUPPLY] if supply in well.terminals]
    return (f"{well.where()}: tap nets {', '.join(nets)}, {well.pmos} PMOS,"
            f" sources and drains {', '.join(sides) or 'none'}")


# COMMAND LINE
def supply_names(text):
    names = [name.strip() for name in text.split(",")]
    if not all(names) or len(set(names)) != len(names):
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of distinct supply names")
    return names


def run(options):
    layout, top = read(options.gds, options.top)
    wells = trace(layout, top, options.supplies)
    print(f"{options.gds}: cell {top.name}, {len(wells)} n-well region{'' if len(wells) == 1 else 's'},"
          f" supplies {', '.join(options.supplies)}")
    failures = []
    for well in wells:
        print(describe(well, options.supplies))
        failures += [f"{well.where()}: {message}" for message in judge(well, options.supplies)]
    return failures


def main(argv=None):
    parser = Parser(prog=NAME, description="Check that no n-well joins two supplies.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    parser.add_argument("--supplies", type=supply_names, default=["VDDH", "VDDL"],
                        help="comma-separated supply nets (default VDDH,VDDL)")
    options = parser.parse_args(argv)

    try:
        failures = run(options)
    except Refused as error:
        finish(NAME, [str(error)], 2)
    except Exception as error:
        # A crash is reported as a failure, never as a pass.
        traceback.print_exc()
        finish(NAME, [f"{options.gds}: check stopped ({type(error).__name__}: {error})"], 2)
    finish(NAME, failures, 1 if failures else 0)

if __name__ == "__main__":
    main()
