import hdl21 as h

from .devices import add_chains, add_mos, ports

PORTS = ["VBIAS", "VDDL", "VDDH", "VSS"]


def replica(kit, sizing):
    size = sizing["replica"]
    stack = sizing["lcdrv"]
    module = h.Module(name="replica")
    vbias, vddl, vdd, vss = ports(module, PORTS)

    # SCALED STACK
    # Both gates sit at VDDL, so every chain is a copy of one selected row's chain.
    add_chains(module, kit, stack, size["chains"], ("mnra", "mnrb"), vbias, (vddl, vddl), vss)

    # DIODE AND DECOUPLING
    add_mos(module, kit, "vddh_p", "mpr", size["mpr"], d=vbias, g=vbias, s=vdd, b=vdd)
    add_mos(module, kit, "vddh_p", "mcd", size["decap"], d=vdd, g=vbias, s=vdd, b=vdd)
    return module
