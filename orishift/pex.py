import re
from dataclasses import dataclass, field
from pathlib import Path

from .kits import KITS
from .spice import NUMBER, SpiceError

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(rf"({NUMBER})(meg|[tgkmunpf])?", re.IGNORECASE)
EQUALS = re.compile(r"\s*=\s*")
SIDES = (("ad", "as"), ("pd", "ps"))  # drain side, source side
DIFFUSION = {name for pair in SIDES for name in pair}
MOS_MODELS = frozenset(device.model.lower() for kit in KITS.values() for device in kit.devices.values())


class PexError(SpiceError):
    pass


@dataclass
class Statement:
    number: int  # first line, counted from 1
    lines: list  # as written, continuation lines included
    text: str  # continuation lines joined


@dataclass
class Device:
    statement: Statement
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: dict  # lower-case name -> (text, value)
    written: list  # (name, text) as written

    def key(self):
        # Fingers with a one-sided diffusion cannot be turned round, so their order of drain and source counts.
        turnable = all((drain in self.params) == (source in self.params) for drain, source in SIDES)
        ends = (self.drain.lower(), self.source.lower())
        others = tuple(sorted((name, value) for name, (_, value) in self.params.items() if name not in DIFFUSION))
        present = frozenset(name for name in self.params if name in DIFFUSION)
        return (
            self.model.lower(),
            self.gate.lower(),
            self.body.lower(),
            frozenset(ends) if turnable else ends,
            others,
            present,
        )


@dataclass
class Group:
    fingers: list = field(default_factory=list)

    def lines(self):
        first = self.fingers[0]
        if len(self.fingers) == 1:
            return first.statement.lines
        count = len(self.fingers)
        means = {}
        for finger in self.fingers:
            turned = finger.drain.lower() != first.drain.lower()
            for drain_side, source_side in SIDES:
                for name, other in ((drain_side, source_side), (source_side, drain_side)):
                    if name in first.params:
                        means[name] = means.get(name, 0.0) + finger.params[other if turned else name][1] / count
        params = " ".join(
            f"{name}={format_value(means[name.lower()]) if name.lower() in means else text}"
            for name, text in first.written
        )
        nodes = " ".join((first.name, first.drain, first.gate, first.source, first.body, first.model))
        return [f"{nodes} {params} m={count} mult={count}"]


def format_value(value):
    return f"{value:.10g}"


def parse_value(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise PexError(f"{where}: '{text}' is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_statements(text, source):
    statements = []
    joinable = False
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joinable:
                raise PexError(f"{source}:{number}: continuation line with nothing to continue")
            statements[-1].lines.append(line)
            statements[-1].text += " " + stripped[1:]
            continue
        statements.append(Statement(number, [line], stripped))
        joinable = bool(stripped) and not stripped.startswith("*")
    return statements


def positional(tokens):
    names = []
    for token in tokens:
        if "=" in token:
            break
        names.append(token)
    return names


def is_device(tokens):
    return any(token.lower() in MOS_MODELS for token in positional(tokens)[1:])


def read_device(statement, source):
    where = f"{source}:{statement.number}"
    tokens = EQUALS.sub("=", statement.text).split()
    names = positional(tokens)
    if len(names) != 6 or names[-1].lower() not in MOS_MODELS:
        raise PexError(f"{where}: a device line must read NAME DRAIN GATE SOURCE BODY MODEL, then parameters")
    params = {}
    order = []
    for token in tokens[6:]:
        name, equals, text = token.partition("=")
        if not equals or not name or not text:
            raise PexError(f"{where}: '{token}' is not a name=value parameter")
        lower = name.lower()
        if lower in params:
            raise PexError(f"{where}: parameter '{name}' given twice")
        params[lower] = (text, parse_value(text, where))
        order.append((name, text))
    for required in ("w", "l"):
        if required not in params:
            raise PexError(f"{where}: device '{names[0]}' has no {required}")
    # Extraction never writes a multiplier, so one here means the file was merged or edited already.
    for multiplier in ("m", "mult"):
        if multiplier in params:
            raise PexError(f"{where}: device '{names[0]}' already carries {multiplier}")
    return Device(statement, *names, params, order)


def merge_fingers(text, source="netlist"):
    """Merge the parallel fingers of every subcircuit; returns the lines and the device counts before and after."""
    if not text.strip():
        raise PexError(f"{source}: the netlist is empty")

    output = []  # original lines, or a Group that renders itself
    groups = None  # key -> Group, inside a subcircuit only
    subcircuit = None
    subcircuits = 0
    devices = 0
    for statement in read_statements(text, source):
        where = f"{source}:{statement.number}"
        tokens = statement.text.split()
        keyword = tokens[0].lower() if tokens else ""

        # BLANKS, COMMENTS AND BLOCKS
        if not tokens or keyword.startswith("*"):
            output.append(statement.lines)
        elif keyword == ".subckt":
            if subcircuit is not None:
                raise PexError(f"{where}: .subckt inside subcircuit '{subcircuit}'")
            if len(tokens) < 2:
                raise PexError(f"{where}: .subckt without a name")
            subcircuit = tokens[1]
            subcircuits += 1
            groups = {}
            output.append(statement.lines)
        elif keyword == ".ends":
            if subcircuit is None:
                raise PexError(f"{where}: .ends outside a subcircuit")
            subcircuit = None
            groups = None
            output.append(statement.lines)

        # OUTSIDE A SUBCIRCUIT
        elif subcircuit is None:
            if keyword.startswith("."):
                output.append(statement.lines)
            elif keyword.startswith("x") and not is_device(tokens):
                output.append(statement.lines)
            else:
                raise PexError(f"{where}: '{tokens[0]}' stands outside every subcircuit")

        # INSIDE A SUBCIRCUIT
        elif keyword.startswith("x") and is_device(tokens):
            device = read_device(statement, source)
            devices += 1
            key = device.key()
            if key not in groups:
                groups[key] = Group()
                output.append(groups[key])
            groups[key].fingers.append(device)
        elif keyword[0] in "xcr":
            if len(tokens) < (3 if keyword[0] == "x" else 4):
                raise PexError(f"{where}: '{tokens[0]}' is too short to read")
            output.append(statement.lines)
        else:
            raise PexError(f"{where}: cannot read '{statement.text}' inside subcircuit '{subcircuit}'")

    if subcircuit is not None:
        raise PexError(f"{source}: subcircuit '{subcircuit}' has no .ends")
    if not subcircuits:
        raise PexError(f"{source}: no .subckt")

    lines = []
    merged = 0
    for item in output:
        if isinstance(item, Group):
            merged += 1
            lines.extend(item.lines())
        else:
            lines.extend(item)
    return lines, devices, merged


def merge_file(source, target):
    """Write target from source with parallel fingers merged; returns the device counts before and after."""
    source, target = Path(source), Path(target)
    try:
        text = source.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PexError(f"{source}: cannot read it ({getattr(error, 'strerror', None) or error})") from None
    lines, before, after = merge_fingers(text, str(source))
    header = f"* generated by orishift merge-fingers from {source}; do not edit, extract and merge again"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([header, *lines]) + "\n")
    return before, after
