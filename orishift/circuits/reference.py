import hdl21 as h

from .devices import add_chains, add_mos, ports, signals
from .predecoder import inverter, nand, predecoder
from .rowdec import WORDS

PORTS = ["A0", "A1", "A2", "A3", "EN"] + [f"WL{word}" for word in range(WORDS)] + ["VDDH", "VSS"]


def refslice(kit, sizing):
    """The row slice with a static NAND2 in place of the converter: the stack's NMOS, two MPL-sized PMOS."""
    size = sizing["lcdrv"]
    module = h.Module(name="refslice")
    pa, pb, wl, vdd, vss = ports(module, ["PA", "PB", "WL", "VDDH", "VSS"])
    x, xb, wlb = signals(module, ["X", "XB", "WLB"])

    # NAND2
    add_chains(module, kit, size, size["mna"]["fingers"], ("mna", "mnb"), x, (pa, pb), vss)
    add_mos(module, kit, "vddh_p", "mpa", size["mpl"], d=x, g=pa, s=vdd, b=vdd)
    add_mos(module, kit, "vddh_p", "mpb", size["mpl"], d=x, g=pb, s=vdd, b=vdd)

    # DRIVER
    for stage, (inp, out) in enumerate([(x, xb), (xb, wlb), (wlb, wl)], start=1):
        inverter(module, kit, f"inv{stage}", size[f"inv{stage}n"], size[f"inv{stage}p"], inp, out, vdd, vss,
                 ("vddh_n", "vddh_p"))
    return module


def reference(kit, sizing):
    """The decoder of the energy comparison, the same widths run wholly at VDDH with no replica."""
    module = h.Module(name="reference")
    named = dict(zip(PORTS, ports(module, PORTS)))
    vdd, vss = named["VDDH"], named["VSS"]
    pa = [module.add(h.Signal(name=f"PA{index}")) for index in range(4)]
    pb = [module.add(h.Signal(name=f"PB{index}")) for index in range(4)]

    # PREDECODERS
    cell = predecoder(kit, sizing, name="refpredecoder")
    for name, (low, high), lines in (("predeca", ("A0", "A1"), pa), ("predecb", ("A2", "A3"), pb)):
        module.add(cell(A0=named[low], A1=named[high], EN=named["EN"], P0=lines[0], P1=lines[1], P2=lines[2],
                        P3=lines[3], VDDL=vdd, VSS=vss), name=name)

    # ROW SLICES
    slice_cell = refslice(kit, sizing)
    for word in range(WORDS):
        module.add(slice_cell(PA=pa[word % 4], PB=pb[word // 4], WL=named[f"WL{word}"], VDDH=vdd, VSS=vss),
                   name=f"slice{word}")
    return module
