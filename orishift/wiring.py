import re
from collections import defaultdict

from .delaymodel import WIRED_NODES
from .pex import PexError, parse_value, read_statements


class WiringError(ValueError):
    pass


def net_capacitance(text, cell="rowdec"):
    """Wiring capacitance of every net of one subcircuit in F, each C line counted on both its nets.

    A netlist without C lines in the cell (a schematic) gives None.
    """
    inside, found, totals = False, False, defaultdict(float)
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
                value = parse_value(words[3], f"line {statement.number}")
                for net in words[1:3]:
                    totals[net] += value
    except PexError as error:
        raise WiringError(str(error)) from None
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
