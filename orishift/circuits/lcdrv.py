import hdl21 as h

from .devices import ports, signals
from .predecoder import FAST_ROLES, inverter, nand

PORTS = ["PA", "PB", "ENH", "WL", "VDDH", "VSS"]


def lcdrv(kit, sizing):
    size = sizing["lcdrv"]
    module = h.Module(name="lcdrv")
    pa, pb, enh, wl, vdd, vss = ports(module, PORTS)
    (wlb,) = signals(module, ["WLB"])

    # ENABLE GATE AND DRIVER
    # ENH sits next to WLB in the NMOS stack, because it is the timed input and the address has
    # already discharged the nodes below it. The NMOS are low-threshold for drive at ss and -40 C, where
    # the single contact in each source and drain of a finger slows every stage of the extraction.
    nand(module, kit, "nand", size["nandn"], size["nandp"], [enh, pa, pb], wlb, vdd, vss, FAST_ROLES)
    inverter(module, kit, "drv", size["drvn"], size["drvp"], wlb, wl, vdd, vss, FAST_ROLES)
    return module
