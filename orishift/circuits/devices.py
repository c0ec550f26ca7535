import hdl21 as h


def add_mos(module, kit, role, name, size, d, g, s, b):
    """Add a kit device as one instance per finger, since our netlists never multiply."""
    primitive = getattr(kit.hdl21_pdk().primitives, kit.device(role).primitive)
    fingers = size["fingers"]
    for index in range(fingers):
        params = kit.mos_params(size["w"], size["l"])
        label = name if fingers == 1 else f"{name}_{index}"
        module.add(primitive(params)(d=d, g=g, s=s, b=b), name=label)


def ports(module, names):
    return [module.add(h.Port(name=name)) for name in names]


def signals(module, names):
    return [module.add(h.Signal(name=name)) for name in names]
