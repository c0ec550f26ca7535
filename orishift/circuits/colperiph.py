import hdl21 as h

from .column import column
from .devices import ports
from .enconv import enconv
from .predecoder import inverter

COLUMNS = 16
PORTS = ([f"BL{bit}" for bit in range(COLUMNS)] + [f"BLB{bit}" for bit in range(COLUMNS)]
         + [f"D{bit}" for bit in range(COLUMNS)] + [f"Q{bit}" for bit in range(COLUMNS)]
         + ["WE", "PRE", "VDDH", "VDDL", "VSS"])


def colperiph(kit, sizing, converter=None):
    """The column periphery; converter is the enconv module to share with a decoder in the same netlist."""
    size = sizing["periphery"]
    module = h.Module(name="colperiph")
    named = dict(zip(PORTS, ports(module, PORTS)))
    vdd, vddl, vss = named["VDDH"], named["VDDL"], named["VSS"]
    preb, pchb = module.add(h.Signal(name="PREB")), module.add(h.Signal(name="PCHB"))

    # PRECHARGE ENABLE
    # PRE is inverted at VDDL before a second copy of the enable converter, so the converter's input is
    # high, and its load current flows, only while the bit lines are released. Its buffered output
    # then drives the precharge gates directly.
    inverter(module, kit, "prein", size["prein_n"], size["prein_p"], named["PRE"], preb, vddl, vss)
    module.add((converter or enconv(kit, sizing))(EN=preb, ENH=pchb, VDDL=vddl, VDDH=vdd, VSS=vss), name="preconv")

    # WRITE ENABLE BUFFER
    # WE reaches 64 write-driver gates across the array, far more than a port should present.
    web, wei = module.add(h.Signal(name="WEB")), module.add(h.Signal(name="WEI"))
    inverter(module, kit, "webuf1", size["webuf1_n"], size["webuf1_p"], named["WE"], web, vddl, vss)
    inverter(module, kit, "webuf2", size["webuf2_n"], size["webuf2_p"], web, wei, vddl, vss)

    # COLUMNS
    cell = column(kit, sizing)
    for bit in range(COLUMNS):
        module.add(cell(BL=named[f"BL{bit}"], BLB=named[f"BLB{bit}"], D=named[f"D{bit}"], Q=named[f"Q{bit}"],
                        WE=wei, PCHB=pchb, VDDH=vdd, VDDL=vddl, VSS=vss), name=f"col{bit}")
    return module
