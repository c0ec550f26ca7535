import hdl21 as h

from .devices import add_mos, ports

PORTS = ["A0", "A0B", "A1", "A1B", "P0", "P1", "P2", "P3", "VDDH", "VSS"]
VDDH_ROLES = ("vddh_n", "vddh_p")


def inverter(module, kit, name, size_n, size_p, inp, out, vdd, vss, roles=("vddl_n", "vddl_p")):
    add_mos(module, kit, roles[0], f"{name}n", size_n, d=out, g=inp, s=vss, b=vss)
    add_mos(module, kit, roles[1], f"{name}p", size_p, d=out, g=inp, s=vdd, b=vdd)


def nand(module, kit, name, size_n, size_p, inputs, out, vdd, vss, roles=("vddl_n", "vddl_p")):
    """Static NAND with the series NMOS in input order from the output down, so inputs[-1] sits at VSS."""
    upper = out
    for index, inp in enumerate(inputs):
        lower = vss if index == len(inputs) - 1 else module.add(h.Signal(name=f"{name}_s{index}"))
        add_mos(module, kit, roles[0], f"{name}n{index}", size_n, d=upper, g=inp, s=lower, b=vss)
        add_mos(module, kit, roles[1], f"{name}p{index}", size_p, d=out, g=inp, s=vdd, b=vdd)
        upper = lower


def predecoder(kit, sizing, name="predecoder"):
    size = sizing["predecoder"]
    module = h.Module(name=name)
    a0, a0b, a1, a1b, *outputs, vdd, vss = ports(module, PORTS)

    # DECODE
    for index, out in enumerate(outputs):
        high = a1 if index & 2 else a1b
        low = a0 if index & 1 else a0b
        node = module.add(h.Signal(name=f"N{index}"))
        nand(module, kit, f"nand{index}", size["nand_n"], size["nand_p"], [high, low], node, vdd, vss, VDDH_ROLES)
        inverter(module, kit, f"inv{index}", size["inv_n"], size["inv_p"], node, out, vdd, vss, VDDH_ROLES)
    return module
