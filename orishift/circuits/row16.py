import hdl21 as h

from .bitcell import bitcell
from .devices import ports

COLUMNS = 16
PORTS = ["WL"] + [f"BL{i}" for i in range(COLUMNS)] + [f"BLB{i}" for i in range(COLUMNS)] + ["VDDH", "VSS"]


def row16(kit, sizing):
    cell = bitcell(kit, sizing)
    module = h.Module(name="row16")
    named = dict(zip(PORTS, ports(module, PORTS)))
    for column in range(COLUMNS):
        module.add(cell(BL=named[f"BL{column}"], BLB=named[f"BLB{column}"], WL=named["WL"],
                        VDDH=named["VDDH"], VSS=named["VSS"]), name=f"xcell{column}")
    return module
