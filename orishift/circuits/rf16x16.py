import hdl21 as h

from .colperiph import colperiph
from .devices import ports
from .row16 import row16
from .rowdec import rowdec

WORDS = 16
COLUMNS = 16
PORTS = (["A0", "A1", "A2", "A3", "EN", "WE", "PRE"] + [f"D{bit}" for bit in range(COLUMNS)]
         + [f"Q{bit}" for bit in range(COLUMNS)] + ["VDDH", "VDDL", "VSS"])


def rf16x16(kit, sizing):
    module = h.Module(name="rf16x16")
    named = dict(zip(PORTS, ports(module, PORTS)))
    vdd, vddl, vss = named["VDDH"], named["VDDL"], named["VSS"]
    word_lines = [module.add(h.Signal(name=f"WL{word}")) for word in range(WORDS)]
    bl = [module.add(h.Signal(name=f"BL{bit}")) for bit in range(COLUMNS)]
    blb = [module.add(h.Signal(name=f"BLB{bit}")) for bit in range(COLUMNS)]

    # DECODER
    decoder = rowdec(kit, sizing)
    module.add(decoder(**{f"A{bit}": named[f"A{bit}"] for bit in range(4)}, EN=named["EN"],
                       **{f"WL{word}": line for word, line in enumerate(word_lines)},
                       VDDH=vdd, VDDL=vddl, VSS=vss), name="decoder")

    # ARRAY
    row = row16(kit, sizing)
    lines = {**{f"BL{bit}": bl[bit] for bit in range(COLUMNS)}, **{f"BLB{bit}": blb[bit] for bit in range(COLUMNS)}}
    for word, line in enumerate(word_lines):
        module.add(row(WL=line, **lines, VDDH=vdd, VSS=vss), name=f"row{word}")

    # COLUMN PERIPHERY
    # The periphery's converter is the decoder's enable converter module, so both carry one definition.
    periphery = colperiph(kit, sizing, converter=decoder.enconv.of)
    module.add(periphery(**lines, **{f"D{bit}": named[f"D{bit}"] for bit in range(COLUMNS)},
                         **{f"Q{bit}": named[f"Q{bit}"] for bit in range(COLUMNS)},
                         WE=named["WE"], PRE=named["PRE"], VDDH=vdd, VDDL=vddl, VSS=vss), name="periphery")
    return module
