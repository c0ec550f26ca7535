import hdl21 as h

from .devices import add_mos, ports

PORTS = ["VBIAS", "VDDL", "VDDH", "VSS"]


def replica(kit, sizing):
    size = sizing["replica"]
    module = h.Module(name="replica")
    vbias, vddl, vdd, vss = ports(module, PORTS)

    # INPUT DEVICE AT VDDL
    add_mos(module, kit, "stack", "mnr", size["mnr"], d=vbias, g=vddl, s=vss, b=vss)

    # DIODE AND DECOUPLING
    add_mos(module, kit, "vddh_p", "mpr", size["mpr"], d=vbias, g=vbias, s=vdd, b=vdd)
    add_mos(module, kit, "vddh_p", "mcd", size["decap"], d=vdd, g=vbias, s=vdd, b=vdd)
    return module
