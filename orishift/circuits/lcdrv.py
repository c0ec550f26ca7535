import hdl21 as h

from .devices import ports, signals
from .predecoder import VDDH_ROLES, inverter, nand

PORTS = ["PA", "PB", "ENH", "WL", "VDDH", "VSS"]


def lcdrv(kit, sizing):
    size = sizing["lcdrv"]
    module = h.Module(name="lcdrv")
    pa, pb, enh, wl, vdd, vss = ports(module, PORTS)
    (wlb,) = signals(module, ["WLB"])

    # ENABLE GATE AND DRIVER
    # ENH sits next to WLB in the NMOS stack, because it is the timed input and the address has
    # already discharged the nodes below it.
    nand(module, kit, "nand", size["nandn"], size["nandp"], [enh, pa, pb], wlb, vdd, vss, VDDH_ROLES)
    inverter(module, kit, "drv", size["drvn"], size["drvp"], wlb, wl, vdd, vss, VDDH_ROLES)
    return module
