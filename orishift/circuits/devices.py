import hdl21 as h


def add_mos(module, kit, role, name, size, d, g, s, b):
    """Add a kit device as one instance per finger, since our netlists never multiply."""
    pdk = kit.hdl21_pdk()
    device = kit.device(role)
    primitive = getattr(pdk.primitives, device.primitive)
    unit = kit.length_unit()
    fingers = size["fingers"]
    for index in range(fingers):
        if kit.name == "sky130":
            params = pdk.Sky130MosParams(w=size["w"] * unit, l=size["l"] * unit, nf=1)
        else:
            params = pdk.IhpMosParams(w=h.prefix.Prefixed.new(size["w"], h.prefix.Prefix.MICRO),
                                      l=h.prefix.Prefixed.new(size["l"], h.prefix.Prefix.MICRO), ng=1)
        label = name if fingers == 1 else f"{name}_{index}"
        module.add(primitive(params)(d=d, g=g, s=s, b=b), name=label)


def ports(module, names):
    return [module.add(h.Port(name=name)) for name in names]


def signals(module, names):
    return [module.add(h.Signal(name=name)) for name in names]
