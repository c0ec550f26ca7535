import hdl21 as h

from .addrconv import addrconv
from .devices import ports
from .enconv import enconv
from .lcdrv import lcdrv
from .predecoder import predecoder
from .replica import replica

WORDS = 16
PORTS = ["A0", "A1", "A2", "A3", "EN"] + [f"WL{word}" for word in range(WORDS)] + ["VDDH", "VDDL", "VSS"]


def rowdec(kit, sizing):
    module = h.Module(name="rowdec")
    named = dict(zip(PORTS, ports(module, PORTS)))
    vdd, vddl, vss = named["VDDH"], named["VDDL"], named["VSS"]
    vbias, enh = module.add(h.Signal(name="VBIAS")), module.add(h.Signal(name="ENH"))

    # ADDRESS CONVERTERS AND THEIR REPLICA
    # The address is converted before it is decoded, so the setup path holds one VDDL stage.
    high = [module.add(h.Signal(name=f"A{bit}H")) for bit in range(4)]
    low = [module.add(h.Signal(name=f"A{bit}HB")) for bit in range(4)]
    cell = addrconv(kit, sizing)
    for bit in range(4):
        module.add(cell(A=named[f"A{bit}"], AH=high[bit], AHB=low[bit], VBIAS=vbias, VDDH=vdd, VSS=vss),
                   name=f"aconv{bit}")
    module.add(replica(kit, sizing)(VBIAS=vbias, VDDL=vddl, VDDH=vdd, VSS=vss), name="replica")

    # ENABLE
    module.add(enconv(kit, sizing)(EN=named["EN"], ENH=enh, VDDL=vddl, VDDH=vdd, VSS=vss), name="enconv")

    # PREDECODERS AND ROW SLICES AT VDDH
    decode(module, kit, sizing, high, low, enh, [named[f"WL{word}"] for word in range(WORDS)], vdd, vss)
    return module


def decode(module, kit, sizing, high, low, enh, word_lines, vdd, vss):
    """Both predecoders and the sixteen slices, from the converted address bits (AH, AHB) and ENH."""
    pa = [module.add(h.Signal(name=f"PA{index}")) for index in range(4)]
    pb = [module.add(h.Signal(name=f"PB{index}")) for index in range(4)]
    cell = predecoder(kit, sizing)
    for name, (first, second), lines in (("predeca", (0, 1), pa), ("predecb", (2, 3), pb)):
        module.add(cell(A0=high[first], A0B=low[first], A1=high[second], A1B=low[second],
                        P0=lines[0], P1=lines[1], P2=lines[2], P3=lines[3], VDDH=vdd, VSS=vss), name=name)

    # Word w takes PA[w mod 4] and PB[w div 4], so A1:A0 select within a group of four.
    slice_cell = lcdrv(kit, sizing)
    for word, line in enumerate(word_lines):
        module.add(slice_cell(PA=pa[word % 4], PB=pb[word // 4], ENH=enh, WL=line, VDDH=vdd, VSS=vss), name=f"slice{word}")


def rowdec_rc(kit, sizing):
    """The decoder as one instance, the cell that signoff extracts with wire resistance."""
    module = h.Module(name="rowdec_rc")
    named = dict(zip(PORTS, ports(module, PORTS)))
    module.add(rowdec(kit, sizing)(**named), name="decoder")
    return module
