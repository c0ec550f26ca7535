import hdl21 as h

from .devices import ports
from .lcdrv import lcdrv
from .predecoder import predecoder
from .replica import replica

WORDS = 16
PORTS = ["A0", "A1", "A2", "A3", "EN"] + [f"WL{word}" for word in range(WORDS)] + ["VDDH", "VDDL", "VSS"]


def rowdec(kit, sizing):
    module = h.Module(name="rowdec")
    named = dict(zip(PORTS, ports(module, PORTS)))
    vdd, vddl, vss = named["VDDH"], named["VDDL"], named["VSS"]
    pa = [module.add(h.Signal(name=f"PA{index}")) for index in range(4)]
    pb = [module.add(h.Signal(name=f"PB{index}")) for index in range(4)]
    vbias = module.add(h.Signal(name="VBIAS"))

    # PREDECODERS
    cell = predecoder(kit, sizing)
    for name, (low, high), lines in (("predeca", ("A0", "A1"), pa), ("predecb", ("A2", "A3"), pb)):
        module.add(cell(A0=named[low], A1=named[high], EN=named["EN"], P0=lines[0], P1=lines[1], P2=lines[2],
                        P3=lines[3], VDDL=vddl, VSS=vss), name=name)

    # REPLICA
    module.add(replica(kit, sizing)(VBIAS=vbias, VDDL=vddl, VDDH=vdd, VSS=vss), name="replica")

    # ROW SLICES
    # Word w takes PA[w mod 4] and PB[w div 4], so A1:A0 select within a group of four.
    slice_cell = lcdrv(kit, sizing)
    for word in range(WORDS):
        module.add(slice_cell(PA=pa[word % 4], PB=pb[word // 4], VBIAS=vbias, WL=named[f"WL{word}"], VDDH=vdd, VSS=vss),
                   name=f"slice{word}")
    return module
