import re
from collections import defaultdict

from .delaymodel import WIRED_NODES

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)f?$", re.IGNORECASE)


class WiringError(ValueError):
    pass


def net_capacitance(text, cell="rowdec"):
    """Wiring capacitance of every net of one subcircuit in F, each C line counted on both its nets.

    A netlist without C lines in the cell (a schematic) gives None.
    """
    inside, found, totals = False, False, defaultdict(float)
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found |= inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        match = VALUE.match(words[3]) if len(words) == 4 else None
        if match is None:
            raise WiringError(f"line {number}: {line!r} is not a capacitor between two nets")
        value = float(match.group(1)) * SCALE[match.group(2).lower()]
        for net in words[1:3]:
            totals[net] += value
    if not found:
        raise WiringError(f"no subcircuit {cell} in the netlist")
    return dict(totals) or None


def node_wiring(totals):
    """The model's node loads from an extraction: for each node, the worst of the nets that load it."""
    wiring = {}
    for node, pattern in WIRED_NODES.items():
        nets = [value for net, value in totals.items() if re.fullmatch(pattern, net, re.IGNORECASE)]
        if not nets:
            raise WiringError(f"the extraction has no net for the model's node {node} ({pattern})")
        wiring[node] = max(nets)
    return wiring
