import hdl21 as h

from .devices import ports
from .predecoder import inverter


def inbuf(kit, sizing):
    """The benches' input inverter at VDDL, of the stated size, so that every input edge has a real slope."""
    size = sizing["bench"]
    module = h.Module(name="inbuf")
    a, y, vddl, vss = ports(module, ["A", "Y", "VDDL", "VSS"])
    inverter(module, kit, "inv", size["inv_n"], size["inv_p"], a, y, vddl, vss)
    return module
