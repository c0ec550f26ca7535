import hdl21 as h

from .devices import add_mos, ports, signals
from .predecoder import VDDH_ROLES, inverter

PORTS = ["EN", "ENH", "VDDL", "VDDH", "VSS"]


def enconv(kit, sizing):
    size = sizing["enconv"]
    module = h.Module(name="enconv")
    en, enh, vddl, vdd, vss = ports(module, PORTS)
    x, xb, enhb, vbiase = signals(module, ["X", "XB", "ENHB", "VBIASE"])

    # CONVERTER
    # Single pull-down devices, because a two-high stack costs the timed edge too much at ss and -40 C.
    add_mos(module, kit, "stack", "mne", size["mne"], d=x, g=en, s=vss, b=vss)
    add_mos(module, kit, "vddh_p", "mple", size["mple"], d=x, g=vbiase, s=vdd, b=vdd)

    # REPLICA AND DECOUPLING
    add_mos(module, kit, "stack", "mnre", size["mnre"], d=vbiase, g=vddl, s=vss, b=vss)
    add_mos(module, kit, "vddh_p", "mpre", size["mpre"], d=vbiase, g=vbiase, s=vdd, b=vdd)
    add_mos(module, kit, "vddh_p", "mcde", size["decap"], d=vdd, g=vbiase, s=vdd, b=vdd)

    # ENH BUFFER
    inverter(module, kit, "inv1", size["inv1n"], size["inv1p"], x, xb, vdd, vss, VDDH_ROLES)
    inverter(module, kit, "buf1", size["buf1n"], size["buf1p"], xb, enhb, vdd, vss, VDDH_ROLES)
    inverter(module, kit, "buf2", size["buf2n"], size["buf2p"], enhb, enh, vdd, vss, VDDH_ROLES)
    return module
