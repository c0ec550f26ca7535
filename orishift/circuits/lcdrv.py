import hdl21 as h

from .devices import add_chains, add_mos, ports, signals

PORTS = ["PA", "PB", "VBIAS", "WL", "VDDH", "VSS"]


def lcdrv(kit, sizing):
    size = sizing["lcdrv"]
    module = h.Module(name="lcdrv")
    pa, pb, vbias, wl, vdd, vss = ports(module, PORTS)
    x, xb, wlb = signals(module, ["X", "XB", "WLB"])

    # CONVERTER
    # Each finger pair of the stack is its own series chain, so the drawn stack needs no contact on
    # its middle node.
    add_chains(module, kit, size, size["mna"]["fingers"], ("mna", "mnb"), x, (pa, pb), vss)
    add_mos(module, kit, "vddh_p", "mpl", size["mpl"], d=x, g=vbias, s=vdd, b=vdd)
    add_mos(module, kit, "vddh_p", "mpy", size["mpy"], d=x, g=xb, s=vdd, b=vdd)

    # DRIVER
    for stage, (inp, out) in enumerate([(x, xb), (xb, wlb), (wlb, wl)], start=1):
        add_mos(module, kit, "vddh_n", f"inv{stage}n", size[f"inv{stage}n"], d=out, g=inp, s=vss, b=vss)
        add_mos(module, kit, "vddh_p", f"inv{stage}p", size[f"inv{stage}p"], d=out, g=inp, s=vdd, b=vdd)
    return module
