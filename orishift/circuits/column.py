import hdl21 as h

from .devices import add_mos, ports, signals
from .predecoder import VDDH_ROLES, inverter

PORTS = ["BL", "BLB", "D", "Q", "WE", "PCHB", "VDDH", "VDDL", "VSS"]


def column(kit, sizing):
    size = sizing["periphery"]
    module = h.Module(name="column")
    bl, blb, d, q, we, pchb, vdd, vddl, vss = ports(module, PORTS)
    db, rb, wbl, wblb = signals(module, ["DB", "RB", "WBL", "WBLB"])

    # PRECHARGE AND EQUALISER
    add_mos(module, kit, "vddh_p", "mpre1", size["pre_p"], d=bl, g=pchb, s=vdd, b=vdd)
    add_mos(module, kit, "vddh_p", "mpre2", size["pre_p"], d=blb, g=pchb, s=vdd, b=vdd)
    add_mos(module, kit, "vddh_p", "mpeq", size["eq_p"], d=bl, g=pchb, s=blb, b=vdd)

    # WRITE DRIVER
    # The low-threshold pull-downs take the VDDL data and write enable on their gates, so the data
    # needs no converter. WE sits at the bit line, so an idle driver leaves only its drain there.
    inverter(module, kit, "din", size["din_n"], size["din_p"], d, db, vddl, vss)
    add_mos(module, kit, "stack", "mwe1", size["wr_n"], d=bl, g=we, s=wbl, b=vss)
    add_mos(module, kit, "stack", "mwd1", size["wr_n"], d=wbl, g=db, s=vss, b=vss)
    add_mos(module, kit, "stack", "mwe2", size["wr_n"], d=blb, g=we, s=wblb, b=vss)
    add_mos(module, kit, "stack", "mwd2", size["wr_n"], d=wblb, g=d, s=vss, b=vss)

    # READ
    # The bit-line inverter runs at VDDH; the output inverter at VDDL converts down, because a VDDH
    # gate level only turns its PMOS off harder.
    inverter(module, kit, "rd", size["rd_n"], size["rd_p"], bl, rb, vdd, vss, VDDH_ROLES)
    inverter(module, kit, "qo", size["qo_n"], size["qo_p"], rb, q, vddl, vss)
    return module
