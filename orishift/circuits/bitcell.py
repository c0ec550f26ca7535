import hdl21 as h

from .devices import add_mos, ports, signals

PORTS = ["BL", "BLB", "WL", "VDDH", "VSS"]


def bitcell(kit, sizing):
    cell = sizing["bitcell"]
    module = h.Module(name="bitcell")
    bl, blb, wl, vdd, vss = ports(module, PORTS)
    q, qb = signals(module, ["Q", "QB"])

    # CROSS-COUPLED INVERTERS
    add_mos(module, kit, "cell_n", "mpd1", cell["pd"], d=q, g=qb, s=vss, b=vss)
    add_mos(module, kit, "cell_p", "mpu1", cell["pu"], d=q, g=qb, s=vdd, b=vdd)
    add_mos(module, kit, "cell_n", "mpd2", cell["pd"], d=qb, g=q, s=vss, b=vss)
    add_mos(module, kit, "cell_p", "mpu2", cell["pu"], d=qb, g=q, s=vdd, b=vdd)

    # ACCESS
    add_mos(module, kit, "cell_n", "mac1", cell["ac"], d=bl, g=wl, s=q, b=vss)
    add_mos(module, kit, "cell_n", "mac2", cell["ac"], d=blb, g=wl, s=qb, b=vss)
    return module
