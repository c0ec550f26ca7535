import json
import math
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import shift as vshift
from .delaymodel import SHIFTS, Case, Model, flat_size, read_fits
from .kits import get_kit
from .netlist import render
from .sizing import load
from .spice import RUNS_DIR, Run, SpiceError, run_one
from .verify import PATHS, Cells, bench_deck, deck, own_cells, read_bench, shifted_paths
from .wiring import WiringError, net_capacitance, node_wiring

LIMIT_PCT = 30.0  # the specification's bound on a predicted delay
WALK_SHIFTS = (-0.10, 0.10)  # the walk without a shift is the convert bench itself
WALK_BENCH = Path("benches/convert.sp")
WALK_FIGURES = ("walk_slot", "walk_en_rise", "walk_en_fall", "walk_step")
EDGES = ("rise", "fall")
# The variables that signoff sets for a command bench
SIGNOFF_VARS = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDL",
                "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


class AccuracyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    """One compared delay."""

    corner: str
    shift: float
    edge: str
    predicted: float  # s
    simulated: float  # s; infinity where the word line did not cross within the window
    window: float = math.inf  # s that the run gave the edge
    path: str = "enable"

    @property
    def crossed(self):
        return math.isfinite(self.simulated)

    @property
    def error_pct(self):
        """Error of the prediction; where ngspice never crossed, the bound that the window sets."""
        if not (self.predicted > 0 and math.isfinite(self.predicted)):
            raise AccuracyError(f"{self.where}: the predicted delay {self.predicted!r} is not a positive number")
        simulated = self.simulated if self.crossed else self.window
        if not (simulated > 0 and math.isfinite(simulated)):
            raise AccuracyError(f"{self.where}: the simulated delay {self.simulated!r} is not a positive number")
        return 100.0 * (self.predicted - simulated) / simulated

    @property
    def miss(self):
        return abs(self.error_pct) > LIMIT_PCT

    @property
    def where(self):
        return f"{self.corner} shift {self.shift:+.2f} V {self.path} {self.edge}"

    def line(self):
        if self.crossed:
            text = (f"{self.where}: model {self.predicted * 1e9:.3f} ns, ngspice {self.simulated * 1e9:.3f} ns,"
                    f" {self.error_pct:+.1f} %")
        else:
            text = (f"{self.where}: model {self.predicted * 1e9:.3f} ns, ngspice no crossing within"
                    f" {self.window * 1e9:.3f} ns, {self.error_pct:+.1f} % or further")
        return f"miss: {text}, beyond {LIMIT_PCT:g} %" if self.miss else text


def compare(predicted, simulated, corner, shift, windows=None, path="enable"):
    """Points of one corner and shift; predicted and simulated map each edge to its delay in s, windows to the
    time that the run gave each edge (needed only where an edge did not cross).
    """
    for name, edges in (("predicted", predicted), ("simulated", simulated)):
        if set(edges) != set(EDGES):
            raise AccuracyError(f"{corner} shift {shift:+.2f} V: the {name} delays name {sorted(edges)}, not rise and fall")
    windows = windows or {}
    return [Point(corner, shift, edge, float(predicted[edge]), float(simulated[edge]), windows.get(edge, math.inf), path)
            for edge in EDGES]


def simulated_edges(result, last="drv"):
    """Input-to-word-line delays of one timing run, and the window of each edge; last names the word
    line's own crossing (drv on the enable path, rdrv on the address path).

    A word line that does not reach VDDH/2 while its input is high (or, falling, before the run ends) has
    no delay in the window: it is infinity, and the window bounds the error. The fall is taken as not
    crossed too when the rise never came.
    """
    en_rise, en_fall, stop = (result.value(name) for name in ("t_en_rise", "t_en_fall", "t_stop"))
    if not 0 < en_rise < en_fall < stop:
        raise AccuracyError(f"run {result.name}: EN crossed at {en_rise:g} s and {en_fall:g} s in a {stop:g} s run")
    windows = {"rise": en_fall - en_rise, "fall": stop - en_fall}
    rise_at, fall_at = result.values.get(f"t_{last}_rise"), result.values.get(f"t_{last}_fall")
    delays = {"rise": math.inf, "fall": math.inf}
    if rise_at is not None and en_rise < rise_at < en_fall:
        delays["rise"] = rise_at - en_rise
        if fall_at is not None and fall_at <= en_fall:
            raise AccuracyError(f"run {result.name}: the word line fell before its input did")
        if fall_at is not None:
            delays["fall"] = fall_at - en_fall
    elif rise_at is not None and rise_at <= en_rise:
        raise AccuracyError(f"run {result.name}: the word line crossed before its input on the rise edge")
    return delays, windows


def worst(points):
    """The point of the largest error in magnitude; the first of equal ones."""
    if not points:
        raise AccuracyError("no delay was compared")
    best = points[0]
    for point in points[1:]:
        if abs(point.error_pct) > abs(best.error_pct):
            best = point
    return best


# CELLS

def signoff_cells(kit, sizing, env):
    """Signoff's header and netlist of the corner, with the Hdl21 row16 as the word line's load.

    The header already includes the benches' input inverters (netlist/KIT/inbuf.spice); that file is read
    here too, so that the search for the shifted devices sees every cell of the deck.
    """
    texts = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = Path(env[name])
        try:
            texts[name] = path.read_text()
        except OSError as error:
            raise AccuracyError(f"{name} {path}: cannot read it ({error.strerror})") from None
    inbuf = Path(f"netlist/{kit.name}/inbuf.spice")
    try:
        inbuf_text = inbuf.read_text()
    except OSError as error:
        raise AccuracyError(f"{inbuf}: cannot read it ({error.strerror})") from None
    row16 = render(kit, sizing, "row16")
    lines = [f".include {Path(env['SIGNOFF_HEADER']).resolve()}", f".include {Path(env['SIGNOFF_NETLIST']).resolve()}",
             "", row16, ""]
    return Cells(lines, "\n".join([texts["SIGNOFF_NETLIST"], inbuf_text, row16]), texts["SIGNOFF_NETLIST"])


# DECKS

def walk_deck(kit, cells, case):
    """The convert bench's walk with every shifted device moved by case.shift before the transient."""
    bench = read_bench(WALK_BENCH)
    paths = shifted_paths(kit, cells, bench)
    shift = [*vshift.save_commands(kit, paths), *vshift.apply_commands(kit, paths, case.shift)]
    text = bench_deck(bench, cells, shift, f", every {kit.device('stack').model} shifted by {case.shift:+.2f} V")
    # The walk prints every sampled level under one name; only its count of failures is read.
    return Run(f"walk_{case.corner}_{case.shift:+.2f}", text, init=kit.spice_init() + walk_init(kit), keep=("failures",))


def timing_run(kit, sizing, cells, case, trip, predicted, stages, path="enable"):
    # A stage that never crosses is a result here: the model predicted a delay that ngspice does not give.
    nodes = PATHS[path][0]
    return deck(kit, sizing, case, trip, predicted, cells=cells, nodes=None if stages else (),
                name=f"{path}_{case.corner}_{case.shift:+.2f}", path=path,
                may_fail=[f"t_{node}_{edge}" for node in nodes if node != "en" for edge in EDGES])


def walk_init(kit):
    """The walk's timing lines of the kit's signoff configuration, which the convert bench reads."""
    path = Path(f"signoff/rowdec_{kit.name}.toml")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AccuracyError(f"{path}: cannot read the walk timing ({error})") from None
    lines = [line for line in data.get("spice", {}).get("init", []) if re.match(r"set\s+walk_\w+\s*=", line)]
    names = sorted(re.match(r"set\s+(walk_\w+)", line).group(1) for line in lines)
    if names != sorted(WALK_FIGURES):
        raise AccuracyError(f"{path}: [spice] init must set each of {', '.join(WALK_FIGURES)} once, not {', '.join(names) or 'none'}")
    return lines


# RUNS

def corner_cases(fits, corners, supplies=None):
    """Cases of the corners at every shift; supplies maps a corner to its (process, temp, vddh, vddl)."""
    cases = []
    for corner in corners:
        entry = fits["corners"].get(corner)
        if entry is None:
            raise AccuracyError(f"the fit file has no corner '{corner}'")
        process, temp, vddh, vddl = entry["process"], entry["temp"], entry["vddh"], entry["vddl"]
        if supplies and corner in supplies:
            asked = supplies[corner]
            if asked[0] != process or abs(asked[1] - temp) > 1e-9:
                raise AccuracyError(f"corner '{corner}' is {asked[0]} at {asked[1]:g} C here but {process} at {temp:g} C"
                                    " in the fit file, so the model has no constants for it")
            vddh, vddl = asked[2], asked[3]
        cases += [Case(corner, process, temp, vddh, vddl, shift) for shift in SHIFTS]
    return cases


def run_batch(runs, folder, workers):
    """Every run to its end; a failed run is kept as its error, so the others still report."""
    folder = Path(folder)

    def one(run):
        try:
            return run_one(run, folder)
        except SpiceError as error:
            return error

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(one, runs))


def measure(kit_name, corners=None, fits_path=None, sizing_path=None, env=None, workers=None, folder=None):
    """Predicted and simulated delays and walk failures; env set means a signoff bench at its corner."""
    kit = get_kit(kit_name)
    fits = read_fits(fits_path or f"fits/{kit.name}.json", kit.name)
    sizing = load(sizing_path or f"sizing/{kit.name}.json", kit.name)
    supplies = None
    if env is not None:
        missing = [name for name in SIGNOFF_VARS if not env.get(name)]
        if missing:
            raise AccuracyError(f"signoff did not set {', '.join(missing)}")
        try:
            supplies = {env["SIGNOFF_CORNER"]: (env["SIGNOFF_PROCESS"], float(env["SIGNOFF_TEMP"]),
                                                float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDL"]))}
        except ValueError:
            raise AccuracyError("signoff's temperature or supplies are not numbers") from None
        corners = [env["SIGNOFF_CORNER"]]
        folder = folder or Path(env["SIGNOFF_DIR"]) / "runs"
        workers = 1
    corners = list(corners or fits["corners"])
    cases = corner_cases(fits, corners, supplies)

    # On a decoder with extracted wiring, the model takes each node's wire from it in place of its estimates.
    wiring = None
    if env is not None:
        try:
            totals = net_capacitance(Path(env["SIGNOFF_NETLIST"]).read_text())
            wiring = node_wiring(totals) if totals else None
        except OSError as error:
            raise AccuracyError(f"SIGNOFF_NETLIST {env['SIGNOFF_NETLIST']}: cannot read it ({error.strerror})") from None
        except WiringError as error:
            raise AccuracyError(f"SIGNOFF_NETLIST: {error}") from None
    model = Model(kit.name, fits, fits["capacitance"], cases=cases, wiring=wiring)
    result = model.evaluate(flat_size(sizing))
    predicted = {path: [{edge: float(result[prefix + edge][index]) for edge in EDGES} for index in range(len(cases))]
                 for path, prefix in (("enable", ""), ("address", "address_"))}
    for path, edges_of in predicted.items():
        for case, edges in zip(cases, edges_of):
            if not all(math.isfinite(value) for value in edges.values()):
                raise AccuracyError(f"{case.label}: the model predicts no switching on the {path} path, so no run length can be set")

    runs, kinds = [], []
    rendered = None if env is not None else {cell: render(kit, sizing, cell) for cell in ("rowdec", "row16", "inbuf")}
    for index, case in enumerate(cases):
        cells = signoff_cells(kit, sizing, env) if env is not None else own_cells(kit, sizing, case, rendered)
        for path, trip in (("enable", "trip_e"), ("address", "trip")):
            edges = (predicted[path][index]["rise"], predicted[path][index]["fall"])
            runs.append(timing_run(kit, sizing, cells, case, float(result[trip][index]), edges, stages=env is None, path=path))
            kinds.append((path, index))
        if case.shift in WALK_SHIFTS:
            runs.append(walk_deck(kit, cells, case))
            kinds.append(("walk", index))
    folder = folder or RUNS_DIR / f"accuracy_{kit.name}"
    outcomes = run_batch(runs, folder, workers or os.cpu_count() or 1)

    points, walks, failed = [], [], []
    for (kind, index), outcome in zip(kinds, outcomes):
        case = cases[index]
        try:
            if isinstance(outcome, Exception):
                raise outcome
            if kind in predicted:
                delays, windows = simulated_edges(outcome, PATHS[kind][1][-1])
                points += compare(predicted[kind][index], delays, case.corner, case.shift, windows, kind)
            else:
                failures = outcome.value("failures")
                if failures < 0 or failures != int(failures):
                    raise AccuracyError(f"run {outcome.name}: failures = {failures:g} is not a count")
                walks.append({"corner": case.corner, "shift": case.shift, "failures": int(failures)})
        except (SpiceError, AccuracyError) as error:
            failed.append(f"{case.label} {kind}: {error}")
    return {"kit": kit.name, "cases": [case.__dict__ for case in cases], "points": points, "walks": walks,
            "failed": failed, "runs": len(runs),
            "wiring_ff": {node: round(value * 1e15, 2) for node, value in (wiring or {}).items()}}


def summary(measured):
    """The report's lines, ending with the two figures; the figures are left out when a run failed."""
    wiring = measured.get("wiring_ff")
    lines = [("model wiring from the extraction (fF): " + ", ".join(f"{node} {value:g}" for node, value in wiring.items()))
             if wiring else "model wiring: the estimates (the netlist has no extracted capacitance)"]
    lines += [point.line() for point in measured["points"]]
    lines += [f"walk {walk['corner']} shift {walk['shift']:+.2f} V: {walk['failures']} failures" for walk in measured["walks"]]
    lines += [f"failed: {text}" for text in measured["failed"]]
    misses = [point for point in measured["points"] if point.miss]
    lines.append(f"{len(misses)} of {len(measured['points'])} predicted delays beyond {LIMIT_PCT:g} %")
    if measured["points"] and not measured["failed"]:
        top = worst(measured["points"])
        lines.append(f"worst: {top.where}, {top.error_pct:+.1f} %")
        lines.append(f"worst_error_pct = {abs(top.error_pct):.2f}")
        lines.append(f"shift_failures = {sum(walk['failures'] for walk in measured['walks'])}")
    return lines


def document(measured):
    points = [dict(corner=p.corner, shift=p.shift, path=p.path, edge=p.edge, predicted_ns=round(p.predicted * 1e9, 4),
                   simulated_ns=round(p.simulated * 1e9, 4) if p.crossed else None,
                   window_ns=round(p.window * 1e9, 4) if math.isfinite(p.window) else None,
                   error_pct=round(p.error_pct, 2), miss=p.miss)
              for p in measured["points"]]
    top = worst(measured["points"]) if measured["points"] else None
    return {"source": f"orishift accuracy --kit {measured['kit']} wrote this file", "kit": measured["kit"],
            "limit_pct": LIMIT_PCT, "points": points, "walks": measured["walks"], "failed": measured["failed"],
            "worst": None if top is None else {"where": top.where, "error_pct": round(top.error_pct, 2)},
            "shift_failures": sum(walk["failures"] for walk in measured["walks"]), "ngspice_runs": measured["runs"],
            "wiring_ff": measured.get("wiring_ff", {})}


def write(path, measured):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(document(measured), indent=1) + "\n")
    return path


# REPORT

def signoff_points(folder):
    """The accuracy.json of every corner of one signoff run, by corner."""
    found = {}
    for path in sorted(Path(folder).glob("*/accuracy.json")):
        try:
            found[path.parent.name] = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise AccuracyError(f"{path}: cannot read it ({error})") from None
    if not found:
        raise AccuracyError(f"{folder}: no accuracy.json of any corner, so signoff ran no accuracy bench there")
    return found


def markdown(runs):
    """doc/accuracy.md from signoff runs; runs maps a configuration to its build folder."""
    lines = ["<!-- generated by orishift accuracy-doc from the signoff runs named below; rerun it rather than editing -->",
             "# Prediction accuracy", "",
             "The sizing tool's predicted word-line delays are compared with ngspice on signoff's netlist of the decoder"
             " at every corner and V_TH,LOW shift, with one schematic row16 and the model's 19.95 fF of word-line wiring"
             " as the load. The enable path runs from EN at VDDL/2 to word line 0 at VDDH/2 with the address held at 0."
             " The address path runs from A0 at VDDL/2 to word line 1 at VDDH/2 with EN held high, which times the"
             " address converter and the predecoder. The error is (model - ngspice) / ngspice."
             f" A miss is an error beyond {LIMIT_PCT:g} %. The walk is the convert bench under each nonzero shift,"
             " with the slots of the kit's signoff configuration, and its failures are counted as that bench counts them.", ""]
    for config, folder in runs.items():
        folder = Path(folder)
        try:
            report = json.loads((folder / "report.json").read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise AccuracyError(f"{folder / 'report.json'}: cannot read it ({error})") from None
        corners = signoff_points(folder / "spec" / "accuracy")
        kit = next(iter(corners.values()))["kit"]
        netlist = f"netlist/{kit}/rowdec.spice"
        netlist_hash = report.get("inputs", {}).get(netlist, "")[:12] or "not listed"
        lines += [f"## {kit}", "",
                  f"From `signoff run {config}` (verdict {report.get('verdict', 'not given')}), whose inputs hold"
                  f" {netlist} with sha256 {netlist_hash}. Delays in ns, model / ngspice, and the error.", "",
                  "| corner | shift (V) | path | rise | fall | walk failures |", "|---|---|---|---|---|---|"]
        order = list(read_fits(f"fits/{kit}.json", kit)["corners"])
        points, walks = [], []
        for corner in sorted(corners, key=lambda name: order.index(name) if name in order else len(order)):
            data = corners[corner]
            for point in data["points"]:
                where = f"{corner}: the {point.get('edge', '?')} point at shift {point.get('shift', '?')}"
                if "path" not in point:
                    raise AccuracyError(f"{where} has no path field, so its path is not known")
                if point["path"] not in PATHS:
                    raise AccuracyError(f"{where} has the unknown path '{point['path']}' (known: {', '.join(PATHS)})")
            failures = {walk["shift"]: walk["failures"] for walk in data["walks"]}
            walks += data["walks"]
            for shift in sorted({point["shift"] for point in data["points"]}):
                for path in PATHS:
                    cells = []
                    for edge in EDGES:
                        point = next((item for item in data["points"]
                                      if item["shift"] == shift and item["edge"] == edge and item["path"] == path), None)
                        if point is None:
                            # A run that stopped leaves its reason in the corner's failed lines; a point
                            # missing without one is a file this version did not write.
                            if not data["failed"]:
                                raise AccuracyError(f"{corner}: no {path} {edge} point at shift {shift:+.2f} V and no failed run")
                            cells.append("no figure")
                            continue
                        points.append((abs(point["error_pct"]), corner, point))
                        simulated = f"none in {point['window_ns']:.0f}" if point["simulated_ns"] is None else f"{point['simulated_ns']:.3f}"
                        text = f"{point['predicted_ns']:.3f} / {simulated}, {point['error_pct']:+.1f} %"
                        cells.append(f"**{text}**" if point["miss"] else text)
                    walk = str(failures[shift]) if shift in failures and path == "enable" else "-"
                    lines.append(f"| {corner} | {shift:+.2f} | {path} | {cells[0]} | {cells[1]} | {walk} |")
            lines += [f"| {corner} | | | failed: {text} | | |" for text in data["failed"]]
        top = max(points, key=lambda item: item[0])
        lines += ["", f"Worst error: {top[2]['error_pct']:+.1f} % at {top[1]}, shift {top[2]['shift']:+.2f} V,"
                  f" {top[2]['path']} {top[2]['edge']}. Misses are in bold. Walk failures under the two shifts:"
                  f" {sum(walk['failures'] for walk in walks)}.", ""]
    return "\n".join(lines)
