import math

TOLERANCE = 0.010  # V, on a 0.10 V shift


class ShiftError(ValueError):
    pass


def _statements(text):
    """SPICE statements with continuation lines joined, comments dropped."""
    statements = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)
    return statements


def _callee(tokens):
    """The subcircuit name of an X line: the last token before the first parameter."""
    names = []
    for token in tokens[1:]:
        if "=" in token:
            break
        names.append(token)
    if len(names) < 2:
        raise ShiftError(f"instance '{tokens[0]}' names no subcircuit")
    return names[-1].lower()


def device_paths(netlist, model, top=None):
    """Flattened ngspice paths (x1.xmna_0) of every instance of a kit device subcircuit.

    Devices are found by model name, not by instance name, because extraction renumbers them.
    With top set, the walk starts inside that subcircuit; otherwise at the top-level X lines.
    """
    model = model.lower()
    subcircuits = {}
    top_lines = []
    current = None
    for statement in _statements(netlist):
        tokens = statement.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ShiftError(f"subcircuit '{tokens[1]}' opens inside '{current}'")
            current = tokens[1].lower()
            subcircuits[current] = []
        elif keyword == ".ends":
            if current is None:
                raise ShiftError(".ends without .subckt")
            current = None
        elif keyword.startswith("x"):
            (subcircuits[current] if current else top_lines).append(tokens)
    if current is not None:
        raise ShiftError(f"subcircuit '{current}' is not closed")
    if top is not None:
        if top.lower() not in subcircuits:
            raise ShiftError(f"no subcircuit '{top}' in the netlist")
        top_lines = subcircuits[top.lower()]

    paths = []

    def walk(lines, prefix, stack):
        for tokens in lines:
            name = tokens[0].lower()
            callee = _callee(tokens)
            path = f"{prefix}{name}"
            if callee == model:
                paths.append(path)
            elif callee in subcircuits:
                if callee in stack:
                    raise ShiftError(f"subcircuit '{callee}' instantiates itself")
                walk(subcircuits[callee], path + ".", stack | {callee})

    walk(top_lines, "", frozenset())
    return paths


def save_commands(kit, paths):
    """Control lines that keep each instance's own delvto, which the kit already sets per size and corner."""
    if kit.shift_param:
        return []
    model = kit.device("stack").model
    return [f"let delvto_base_{index} = @m.{path}.m{model}[delvto]" for index, path in enumerate(paths)]


def apply_commands(kit, paths, shift):
    """Control lines that move V_TH of every shifted device by shift volts from its own value."""
    if kit.shift_param:
        multiplier = 1.0 - shift / kit.shift_vfbo
        return [f"alterparam {kit.shift_param} = {multiplier:.6f}", "reset"]
    model = kit.device("stack").model
    return [
        f"alter @m.{path}.m{model}[delvto] = delvto_base_{index} {'-' if shift < 0 else '+'} {abs(shift):.4f}"
        for index, path in enumerate(paths)
    ]


def check(asked, before, after):
    """Refuse a shift whose measured move is not the asked one within the tolerance, in the asked sense."""
    moved = after - before
    if asked == 0:
        if abs(moved) > TOLERANCE:
            raise ShiftError(f"no shift was asked, yet V_TH moved by {moved * 1000:+.1f} mV")
        return moved
    if moved * asked <= 0:
        raise ShiftError(f"asked for {asked * 1000:+.0f} mV, but V_TH moved by {moved * 1000:+.1f} mV, the other way")
    if abs(moved - asked) > TOLERANCE:
        raise ShiftError(
            f"asked for {asked * 1000:+.0f} mV, but V_TH moved by {moved * 1000:+.1f} mV,"
            f" more than {TOLERANCE * 1000:.0f} mV off"
        )
    return moved


def vth_constant_current(vgs, current, level):
    """Gate voltage where |I_D| first crosses level on a rising sweep, interpolated in log current."""
    for index in range(1, len(vgs)):
        low, high = abs(current[index - 1]), abs(current[index])
        if low < level <= high:
            if low <= 0:
                return float(vgs[index])
            fraction = (math.log(level) - math.log(low)) / (math.log(high) - math.log(low))
            return float(vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1]))
    raise ShiftError(f"the current never crosses {level:.3g} A in the sweep, so V_TH cannot be read")

