import re
from pathlib import Path

from .spice import NUMBER, SpiceError

LIMIT_MV = 10.0
MOVES = ("vbias_move_en_low_mv", "vbias_move_en_high_mv")
FIGURE = re.compile(r"^\s*(vbias_move_\w*)(.*)$")

# Lines of the probe deck that a corner run replaces
LIB = re.compile(r"^\.lib\s", re.IGNORECASE)
PARAM = re.compile(r"^\.param\s+vdd\s*=", re.IGNORECASE)
TEMP = re.compile(r"^\.temp\b", re.IGNORECASE)


def include_pattern(name):
    return re.compile(rf"^\.include\s+\S*/{re.escape(name)}\s*$", re.IGNORECASE)


def replace_once(lines, pattern, new, what):
    hits = [index for index, line in enumerate(lines) if pattern.match(line)]
    if len(hits) != 1:
        raise SpiceError(f"the VBIAS probe deck has {len(hits)} {what} lines where one was expected")
    lines[hits[0]:hits[0] + 1] = new


def corner_deck(text, kit, process, temp, vddl, netlist, inbuf):
    """The probe deck at one corner, on the netlists given (absolute paths, as the run folder is elsewhere)."""
    lines = text.splitlines()
    if any(TEMP.match(line) for line in lines):
        raise SpiceError("the VBIAS probe deck sets its own temperature")
    replace_once(lines, LIB, [*kit.model_lines(process), f".temp {temp}"], "model library")
    replace_once(lines, PARAM, [f".param vdd={kit.vddh} vddl={vddl}"], "supply .param")
    replace_once(lines, include_pattern("rowdec.spice"), [f".include {Path(netlist).resolve()}"], "decoder include")
    replace_once(lines, include_pattern("inbuf.spice"), [f".include {Path(inbuf).resolve()}"], "input inverter include")
    return "\n".join(lines) + "\n"


def read_moves(log):
    """VBIAS's peak movement in each phase, mV, from the deck's output. A figure that is missing, printed
    twice or not a finite, non-negative number stops the reading.
    """
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        value_text = rest.strip().removeprefix("=").strip()
        if name not in MOVES or not rest.strip().startswith("="):
            raise SpiceError(f"unread line '{line.strip()}'")
        if name in found:
            raise SpiceError(f"{name} is printed twice")
        if not re.fullmatch(NUMBER, value_text):
            raise SpiceError(f"{name}: '{value_text}' is not a number")
        value = float(value_text)
        if value < 0:
            raise SpiceError(f"{name}: {value_text} is not a movement in mV")
        found[name] = value
    missing = [name for name in MOVES if name not in found]
    if missing:
        raise SpiceError(f"the probe printed no {', '.join(missing)}")
    return found


def judge(log, limit=LIMIT_MV):
    """The greater movement and whether it stays under the limit."""
    moves = read_moves(log)
    worst = max(MOVES, key=moves.get)
    return worst, moves[worst], moves[worst] < limit
