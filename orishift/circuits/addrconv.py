import hdl21 as h

from .devices import add_mos, ports, signals
from .predecoder import VDDH_ROLES, inverter

PORTS = ["A", "AH", "AHB", "VBIAS", "VDDH", "VSS"]


def addrconv(kit, sizing):
    size = sizing["addrconv"]
    module = h.Module(name="addrconv")
    a, ah, ahb, vbias, vdd, vss = ports(module, PORTS)
    (x,) = signals(module, ["X"])

    # CONVERTER
    add_mos(module, kit, "stack", "mna", size["mna"], d=x, g=a, s=vss, b=vss)
    add_mos(module, kit, "vddh_p", "mpl", size["mpl"], d=x, g=vbias, s=vdd, b=vdd)
    add_mos(module, kit, "vddh_p", "mpy", size["mpy"], d=x, g=ah, s=vdd, b=vdd)

    # BOTH POLARITIES AT VDDH
    inverter(module, kit, "inv1", size["inv1n"], size["inv1p"], x, ah, vdd, vss, VDDH_ROLES)
    inverter(module, kit, "inv2", size["inv2n"], size["inv2p"], ah, ahb, vdd, vss, VDDH_ROLES)
    return module
