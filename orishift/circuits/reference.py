import hdl21 as h

from .devices import add_mos, ports, signals
from .predecoder import VDDH_ROLES, inverter
from .rowdec import WORDS, decode

PORTS = ["A0", "A1", "A2", "A3", "EN"] + [f"WL{word}" for word in range(WORDS)] + ["VDDH", "VSS"]


def refconv(kit, sizing):
    """The address converter as an inverter pair: its pull-down and an MPL-sized PMOS, both gated by A."""
    size = sizing["addrconv"]
    module = h.Module(name="refconv")
    a, ah, ahb, vdd, vss = ports(module, ["A", "AH", "AHB", "VDDH", "VSS"])
    (x,) = signals(module, ["X"])
    add_mos(module, kit, "stack", "mna", size["mna"], d=x, g=a, s=vss, b=vss)
    add_mos(module, kit, "vddh_p", "mpl", size["mpl"], d=x, g=a, s=vdd, b=vdd)
    inverter(module, kit, "inv1", size["inv1n"], size["inv1p"], x, ah, vdd, vss, VDDH_ROLES)
    inverter(module, kit, "inv2", size["inv2n"], size["inv2p"], ah, ahb, vdd, vss, VDDH_ROLES)
    return module


def refenable(kit, sizing):
    """The enable path with an inverter pair in place of the converter: its pull-down and load, then INV1."""
    size = sizing["enconv"]
    module = h.Module(name="refenable")
    en, enh, vdd, vss = ports(module, ["EN", "ENH", "VDDH", "VSS"])
    x, xb, enhb = signals(module, ["X", "XB", "ENHB"])
    add_mos(module, kit, "stack", "mne", size["mne"], d=x, g=en, s=vss, b=vss)
    add_mos(module, kit, "vddh_p", "mple", size["mple"], d=x, g=en, s=vdd, b=vdd)
    inverter(module, kit, "inv1", size["inv1n"], size["inv1p"], x, xb, vdd, vss, VDDH_ROLES)
    inverter(module, kit, "buf1", size["buf1n"], size["buf1p"], xb, enhb, vdd, vss, VDDH_ROLES)
    inverter(module, kit, "buf2", size["buf2n"], size["buf2p"], enhb, enh, vdd, vss, VDDH_ROLES)
    return module


def reference(kit, sizing):
    """The decoder of the energy comparison, the same widths run wholly at VDDH with no replica."""
    module = h.Module(name="reference")
    named = dict(zip(PORTS, ports(module, PORTS)))
    vdd, vss = named["VDDH"], named["VSS"]
    enh = module.add(h.Signal(name="ENH"))

    # ADDRESS AND ENABLE
    high = [module.add(h.Signal(name=f"A{bit}H")) for bit in range(4)]
    low = [module.add(h.Signal(name=f"A{bit}HB")) for bit in range(4)]
    cell = refconv(kit, sizing)
    for bit in range(4):
        module.add(cell(A=named[f"A{bit}"], AH=high[bit], AHB=low[bit], VDDH=vdd, VSS=vss), name=f"aconv{bit}")
    module.add(refenable(kit, sizing)(EN=named["EN"], ENH=enh, VDDH=vdd, VSS=vss), name="enable")

    # PREDECODERS AND ROW SLICES
    decode(module, kit, sizing, high, low, enh, [named[f"WL{word}"] for word in range(WORDS)], vdd, vss)
    return module
