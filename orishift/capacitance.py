import math

from .corners import corners
from .kits import get_kit
from .spice import Run, run_all

DELAY = 0.1e-9  # s, before the first ramp
RAMP = 1e-9  # s, each ramp
HOLD = 1e-9  # s, between the two ramps
STEP = 2e-12  # s, transient step and its ceiling
DIGITS = 3  # significant digits, see doc/fits.rst
RESOLUTION = 4  # decimal places of fF
RUNS_PER_CORNER = 1


class CapacitanceError(ValueError):
    pass


def _times():
    rise_start = DELAY
    rise_end = rise_start + RAMP
    return rise_start, rise_end, rise_end + HOLD, rise_end + HOLD + RAMP


def _pwl(rest, active):
    """A source that leaves rest, holds at active, and comes back to rest."""
    first, second, third, fourth = _times()
    points = [(0, rest), (first, rest), (second, active), (third, active), (fourth, rest)]
    return "pwl(" + " ".join(f"{time:.4g} {level:.6g}" for time, level in points) + ")"


def bias(kit, corner, device):
    """Rest and active levels of the gate and drain ramps, with the held rail of source and bulk."""
    gate_swing = corner.supply(device.gate)
    drain_swing = corner.supply(device.drain)
    if kit.device(device.role).polarity == "n":
        return {"rail": 0.0, "gate": (0.0, gate_swing), "drain": (0.0, drain_swing)}
    return {"rail": drain_swing, "gate": (drain_swing, drain_swing - gate_swing), "drain": (drain_swing, 0.0)}


def deck(kit, corner):
    """One ngspice run per corner with two copies of every fit device, one for each capacitance."""
    lines = [f"* orishift caps {kit.name} {corner.name}", *kit.model_lines(corner.process), f".temp {corner.temp}", ""]

    # RAILS
    rails = {}
    for device in kit.fit_devices:
        level = bias(kit, corner, device)["rail"]
        if level and device.drain not in rails:
            rails[device.drain] = f"rail_{device.drain}"
            lines.append(f"v{rails[device.drain]} {rails[device.drain]} 0 {level}")
    lines.append("")

    # DEVICES
    for device in kit.fit_devices:
        levels = bias(kit, corner, device)
        rail = rails[device.drain] if levels["rail"] else "0"
        gate_node, drain_node = f"cg_{device.name}", f"cd_{device.name}"
        lines.append(f"vg_{device.name} {gate_node} 0 {_pwl(*levels['gate'])}")
        lines.append(kit.instance(f"g_{device.name}", device.role, rail, gate_node, rail, rail, device.w, device.l, junctions=True))
        lines.append(f"vd_{device.name} {drain_node} 0 {_pwl(*levels['drain'])}")
        lines.append(kit.instance(f"d_{device.name}", device.role, drain_node, rail, rail, rail, device.w, device.l, junctions=True))
    lines.append("")

    # The charge of the return ramp is subtracted from that of the first ramp, because leakage
    # through the channel, the junctions and the gate oxide then cancels and only the stored charge
    # is left. Each ramp is integrated over exactly its own span for the same reason.
    first, second, third, fourth = _times()
    control = [".control", f"tran {STEP:.4g} {fourth + DELAY:.4g} 0 {STEP:.4g}"]
    for device in kit.fit_devices:
        levels = bias(kit, corner, device)
        for kind in ("gate", "drain"):
            source = f"v{kind[0]}_{device.name}"
            rest, active = levels[kind]
            swing = abs(active - rest)
            out, back = f"q{kind[0]}1_{device.name}", f"q{kind[0]}2_{device.name}"
            control.append(f"meas tran {out} integ i({source}) from={first:.4g} to={second:.4g}")
            control.append(f"meas tran {back} integ i({source}) from={third:.4g} to={fourth:.4g}")
            # A source that raises its node draws negative current, so the falling ramp's charge comes first.
            falling, rising = (back, out) if active > rest else (out, back)
            name = f"c{kind[0]}_{device.name}"
            control.append(f"let {name} = ({falling} - {rising}) / {2 * swing:.6g} * 1e15")
            control.append(f"print {name}")
    control += ["quit", ".endc", ".end", ""]
    return Run(corner.name, "\n".join(lines + control), init=kit.spice_init())


def _rounded(value):
    return round(float(f"{value:.{DIGITS}g}"), RESOLUTION)


def measure(kit_name, limits=None, workers=None):
    """Gate and drain capacitance of one finger of every fit device, in fF, at every corner."""
    kit = get_kit(kit_name)
    corner_list = corners(kit.name, limits)
    runs = [deck(kit, corner) for corner in corner_list]
    results = run_all(runs, f"caps_{kit.name}", limit=RUNS_PER_CORNER * len(corner_list), workers=workers)

    table = {device.name: {} for device in kit.fit_devices}
    for corner, result in zip(corner_list, results):
        for device in kit.fit_devices:
            values = {}
            for kind in ("cg", "cd"):
                name = f"{kind}_{device.name}"
                value = result.values.get(name)
                if value is None:
                    raise CapacitanceError(f"{kit.name} {corner.name}: ngspice printed no {name} (see {result.folder / 'ngspice.log'})")
                if not math.isfinite(value) or _rounded(value) <= 0:
                    raise CapacitanceError(f"{kit.name} {corner.name}: {name} = {value} fF is not a positive capacitance")
                values[f"{kind}_ff"] = _rounded(value)
            table[device.name][corner.name] = values
    return table
