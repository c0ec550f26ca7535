import re
from collections import defaultdict

from .delaymodel import WIRED_NODES
from .pex import PexError, parse_value, read_statements


class WiringError(ValueError):
    pass


def capacitors(text, cell="rowdec"):
    """(net, net, F) of every C line of one subcircuit."""
    inside, found, lines = False, False, []
    try:
        statements = read_statements(text, "netlist")
        for statement in statements:
            words = statement.text.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                inside = len(words) > 1 and words[1].lower() == cell.lower()
                found |= inside
            elif keyword == ".ends":
                inside = False
            elif inside and keyword.startswith("c"):
                if len(words) != 4:
                    raise WiringError(f"line {statement.number}: {statement.text!r} is not a capacitor between two nets")
                lines.append((words[1], words[2], parse_value(words[3], f"line {statement.number}")))
    except PexError as error:
        raise WiringError(str(error)) from None
    if not found:
        raise WiringError(f"no subcircuit {cell} in the netlist")
    return lines


def net_capacitance(text, cell="rowdec"):
    """Wiring capacitance of every net of one subcircuit in F, each C line counted on both its nets.

    A netlist without C lines in the cell (a schematic) gives None.
    """
    totals = defaultdict(float)
    for first, second, value in capacitors(text, cell):
        totals[first] += value
        totals[second] += value
    return dict(totals) or None


def coupling(text, net, cell="rowdec"):
    """Capacitance in F from one net to each net that it couples to, names compared without case."""
    totals = defaultdict(float)
    for first, second, value in capacitors(text, cell):
        ends = [first.lower(), second.lower()]
        if net.lower() in ends and ends[0] != ends[1]:
            ends.remove(net.lower())
            totals[ends[0]] += value
    if not totals:
        raise WiringError(f"no capacitor of {cell} touches {net}")
    return dict(totals)


def node_wiring(totals):
    """The model's node loads from an extraction: for each node, the worst of the nets that load it."""
    wiring = {}
    for node, pattern in WIRED_NODES.items():
        nets = [value for net, value in totals.items() if re.fullmatch(pattern, net, re.IGNORECASE)]
        if not nets:
            raise WiringError(f"the extraction has no net for the model's node {node} ({pattern})")
        wiring[node] = max(nets)
    return wiring


def bit_line_wiring(totals, columns=16):
    """The array's most loaded bit line in an extraction, as (net, F); BL and BLB of every column must be there."""
    by_name = {net.lower(): (net, value) for net, value in totals.items()}
    names = [f"{side}{bit}" for side in ("bl", "blb") for bit in range(columns)]
    missing = [name for name in names if name not in by_name]
    if missing:
        raise WiringError(f"the extraction has no bit line {', '.join(missing)}")
    worst = by_name[names[0]]
    for name in names[1:]:
        if by_name[name][1] > worst[1]:
            worst = by_name[name]
    return worst
