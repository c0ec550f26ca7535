from dataclasses import dataclass
from pathlib import Path

from . import shift as vshift
from .delaymodel import ADDRESS_STAGES, STAGES, WORD_LINE_WIRE_FF
from .netlist import render
from .spice import Run, SpiceError, run_all

EN_RISE_NS = 1.0
EN_HIGH_NS = 2.95  # at least; longer where the model predicts a slower word line
SETTLE = 3.0  # times the predicted word-line delay that each edge is given
POINTS = 1400  # the run's length over this is its print step and step ceiling, 5 ps at the shortest run
LOAD_PINS = " ".join(["vddh"] * 32)

# Output node of every stage: word 0 from EN with the address held at 0, and word 1 from A0 with EN high
NODES = {
    "en": "en",
    "enconv": "xdut.xenconv.x",
    "inv1": "xdut.xenconv.xb",
    "buf1": "xdut.xenconv.enhb",
    "buf2": "xdut.enh",
    "nand": "xdut.xslice0.wlb",
    "drv": "wl0",
}
ADDRESS_NODES = {
    "en": "a0",
    "aconv": "xdut.xaconv0.x",
    "ainv1": "xdut.a0h",
    "pnand": "xdut.xpredeca.n1",
    "pinv": "xdut.pa1",
    "rnand": "xdut.xslice1.wlb",
    "rdrv": "wl1",
}
PATHS = {"enable": (NODES, STAGES, "wl0"), "address": (ADDRESS_NODES, ADDRESS_STAGES, "wl1")}
SENSES = ("rise", "fall", "rise", "fall", "rise", "fall", "rise")  # of each node as its word line rises


@dataclass
class Cells:
    """What a deck puts before its own lines: models, temperature and cells, or includes of them."""

    lines: list
    text: str  # every cell that the deck instantiates, searched for the shifted devices
    dut: str  # the decoder's own netlist


def own_cells(kit, sizing, case, rendered=None):
    """The kit's models at the case's process and the Hdl21 netlists of the sized cells (rendered, if given)."""
    rendered = rendered or {cell: render(kit, sizing, cell) for cell in ("rowdec", "row16", "inbuf")}
    lines = [*kit.model_lines(case.process), f".temp {case.temp}", f".param vdd={case.vddh} vddl={case.vddl}", ""]
    lines += [*rendered.values(), ""]
    return Cells(lines, "\n".join(rendered.values()), rendered.get("rowdec", ""))


def shifted_paths(kit, cells, own_lines):
    """Paths of every shifted device of a deck, its cells and its own lines together.

    The decoder itself must hold some, because the bench's input inverters alone would let a decoder
    without any low-threshold device pass as shifted.
    """
    model = kit.device("stack").model
    try:
        inside = vshift.device_paths(cells.dut, model, top="rowdec")
        paths = vshift.device_paths(cells.text + "\n" + own_lines, model)
    except vshift.ShiftError as error:
        raise SpiceError(f"{kit.name}: the deck's netlists cannot be read ({error})") from None
    if not inside:
        raise SpiceError(f"{kit.name}: the rowdec netlist holds no {model} instance, so no shift would reach it")
    return paths


def read_bench(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SpiceError(f"{path}: cannot read the bench ({error.strerror})") from None


def bench_deck(bench, cells, control=(), title=""):
    """The text of a bench of benches/ with the cells put in after its title line, and control lines put
    first in its .control section.
    """
    first, _, body = bench.partition("\n")
    if "\n.control\n" not in body:
        raise SpiceError(f"bench '{first}' has no .control section")
    before, after = body.split("\n.control\n", 1)
    return "\n".join([first + title, *cells.lines, before, ".control", *control, after])


def deck(kit, sizing, case, trip, predicted=(1e-9, 1e-9), cells=None, nodes=None, name=None, may_fail=(), path="enable"):
    """A plain transient deck around the sized netlists: one word line selected and released, and the
    crossing of every node of the path timed on both edges (nodes narrows them; the input and the word
    line always stay). The enable path pulses EN with the address at 0; the address path pulses A0 with
    EN held high, which selects word 1.
    """
    cells = cells or own_cells(kit, sizing, case)
    path_nodes, stages, word = PATHS[path]
    last = stages[-1]
    nodes = path_nodes if nodes is None else {key: path_nodes[key] for key in path_nodes if key in {"en", last, *nodes}}
    high_ns = max(EN_HIGH_NS, SETTLE * predicted[0] * 1e9)
    stop_ns = EN_RISE_NS + high_ns + max(EN_HIGH_NS, SETTLE * predicted[1] * 1e9)
    pulse = f"pulse({case.vddl} 0 {EN_RISE_NS}n 50p 50p {high_ns:.3f}n {2 * stop_ns:.3f}n)"
    lines = [f"* orishift stage timing {kit.name} {case.label}, {path} path", *cells.lines]
    wire_ff = WORD_LINE_WIRE_FF[kit.name]
    lines += [
        f"vh vddh 0 {case.vddh}",
        f"vl vddl 0 {case.vddl}",
        f"va0 a0_n 0 {pulse if path == 'address' else case.vddl}",
        *[f"va{bit} a{bit}_n 0 {case.vddl}" for bit in range(1, 4)],
        f"ven en_n 0 {pulse if path == 'enable' else 0}",
        *[f"xia{bit} a{bit}_n a{bit} vddl 0 inbuf" for bit in range(4)],
        "xien en_n en vddl 0 inbuf",
        "xdut a0 a1 a2 a3 en " + " ".join(f"wl{index}" for index in range(16)) + " vddh vddl 0 rowdec",
        f"xrow {word} {LOAD_PINS} vddh 0 row16",
        "* The schematic row holds no wiring; this is the word line's share of the extracted row, as the model takes it.",
        f"cwire {word} 0 {wire_ff}f",
        "",
    ]
    paths = shifted_paths(kit, cells, "\n".join(lines))
    half_low, half_high = case.vddl / 2, case.vddh / 2
    keys = list(path_nodes)
    levels = {key: half_high for key in keys}
    levels[keys[0]], levels[keys[1]] = half_low, trip
    senses = dict(zip(keys, SENSES))
    lines.append(".options klu")
    control = [".control", *vshift.save_commands(kit, paths), *vshift.apply_commands(kit, paths, case.shift)]
    control.append(f"tran {stop_ns / POINTS * 1e3:.3f}p {stop_ns:.3f}n")
    for key, net in nodes.items():
        for edge in ("rise", "fall"):
            sense = senses[key] if edge == "rise" else ("fall" if senses[key] == "rise" else "rise")
            control.append(f"meas tran t_{key}_{edge} when v({net})={levels[key]:.5f} {sense}=1")
    control += [f'echo "t_stop = {stop_ns * 1e-9:.6g}"', "quit", ".endc", ".end", ""]
    return Run(name or f"{path}_{case.corner}_{case.vddl:g}_{case.shift:+.2f}", "\n".join(lines + control),
               init=kit.spice_init(), may_fail=tuple(may_fail))


def stage_times(result, path="enable"):
    """Stage delays in s of both word-line edges, from the crossing times of one run."""
    path_nodes, stages, _ = PATHS[path]
    times = {}
    for edge in ("rise", "fall"):
        crossing = {key: result.value(f"t_{key}_{edge}") for key in path_nodes}
        order = ["en", *stages]
        times[edge] = {stage: crossing[stage] - crossing[previous] for previous, stage in zip(order, order[1:])}
        if sum(times[edge].values()) <= 0:
            raise SpiceError(f"run {result.name}: the word line crossed before its input on the {edge} edge")
    return times


def simulate(kit, sizing, cases, trips, limit, workers=None, batch=None, predicted=None, path="enable"):
    predicted = predicted or [(1e-9, 1e-9)] * len(cases)
    runs = [deck(kit, sizing, case, trip, edges, path=path) for case, trip, edges in zip(cases, trips, predicted)]
    results = run_all(runs, batch or f"stages_{path}_{kit.name}", limit, workers)
    return [stage_times(result, path) for result in results]
