import hdl21 as h


def add_mos(module, kit, role, name, size, d, g, s, b):
    """Add a kit device as one instance of single-finger devices in parallel.

    The fingers are carried by the instance multiplier m of the kit's own device rather than by
    repeated instances, because every flattened kit instance costs ngspice about 30 ms to expand.
    The kit's multi-finger parameter is not used, because it moves the device to another model bin.
    """
    primitive = getattr(kit.hdl21_pdk().primitives, kit.device(role).primitive)
    params = kit.mos_params(size["w"], size["l"], size["fingers"])
    module.add(primitive(params)(d=d, g=g, s=s, b=b), name=name)


def ports(module, names):
    return [module.add(h.Port(name=name)) for name in names]


def signals(module, names):
    return [module.add(h.Signal(name=name)) for name in names]

