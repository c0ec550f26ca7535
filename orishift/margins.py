import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .corners import corners as limit_corners
from .delaymodel import ModelError, read_fits
from .fit import drain_current
from .kits import KitError, get_kit
from .pex import PexError, read_statements
from .sizing import load as load_sizing
from .spice import Run, run_all
from .wiring import WiringError, bit_line_wiring, net_capacitance

KIT = "sky130"
ROWS = 16
VDDL_FACTORS = (1.0, 0.9)
HAND_CORNER = "tt"

# The bit lines' wiring comes from the merged extraction of the drawn array (make pex). Every coupling of a
# bit line, to the rails, the word lines, its neighbours and the cells' and column's own nodes, is taken as
# load to ground, because the bench's column and cells are schematics without wiring.
EXTRACTION = "build/pex/rf16x16.spice"
ARRAY = "rf16x16"

COLUMN_PORTS = ("BL", "BLB", "D", "Q", "WE", "PCHB", "VDDH", "VDDL", "VSS")
BITCELL_PORTS = ("BL", "BLB", "WL", "VDDH", "VSS")
# Instances checked against the sizing, from which the report and the hand calculation take their sizes
SIZED = {
    "bitcell": ("bitcell", {"xmpd1": "pd", "xmpd2": "pd", "xmpu1": "pu", "xmpu2": "pu", "xmac1": "ac", "xmac2": "ac"}),
    "column": ("periphery", {"xmwe1": "wr_n", "xmwd1": "wr_n", "xmwe2": "wr_n", "xmwd2": "wr_n"}),
}

# STIMULUS TIMING (ns)
EDGE = 0.05
PRECHARGE_OFF = 1.0
READ_WL_ON = 1.2
READ_WL_OFF = 3.2
WRITE_WE_ON = 1.1  # 0.4 ns ahead of WL, so the write time includes the end of the bit line's fall
WRITE_WL_ON = 1.5
WRITE_WL_OFF = 4.5
STOP = 5.5
TRAN_STEP = 0.02
RAMP_START = 2.0
RAMP_NS = 2000.0  # flips within about 2 mV of the DC fold at tt; 200 ns lagged it by 12 mV
RAMP_STOP = RAMP_START + RAMP_NS + 1.0
RAMP_STEP = 1.0
TRIP_STEP = 0.005  # V, DC sweep of the trip cell


class MarginError(RuntimeError):
    pass


# NETLISTS

@dataclass
class Subcircuit:
    name: str
    ports: list
    nets: set
    sizes: dict  # instance -> (w, l, m)
    text: str


SIZE_FIELD = {key: re.compile(rf"\b{key}\s*=\s*'?([-+0-9.eE]+)'?") for key in ("w", "l", "m")}


def subcircuit(path, name):
    path = Path(path)
    try:
        text = path.read_text()
        statements = read_statements(text, str(path))
    except OSError as error:
        raise MarginError(f"{path}: cannot read the netlist ({error.strerror})") from None
    except PexError as error:
        raise MarginError(str(error)) from None

    found = None
    for statement in statements:
        words = statement.text.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            found = Subcircuit(name, [word.upper() for word in words[2:]], set(), {}, text)
        elif keyword == ".ends" and found is not None:
            return found
        elif found is not None and keyword.startswith("x") and len(words) > 5:
            found.nets.update(word.upper() for word in words[1:5])
            sizes = {}
            for key, pattern in SIZE_FIELD.items():
                match = pattern.search(statement.text)
                if match:
                    sizes[key] = float(match.group(1))
            found.sizes[keyword] = (sizes.get("w"), sizes.get("l"), sizes.get("m", 1.0))
    if found is None:
        raise MarginError(f"{path}: no subcircuit '{name}'")
    raise MarginError(f"{path}: subcircuit '{name}' has no .ENDS")


def read_cells(netlist_dir, sizing):
    folder = Path(netlist_dir)
    column = subcircuit(folder / "column.spice", "column")
    bitcell = subcircuit(folder / "bitcell.spice", "bitcell")
    for cell, ports in ((column, COLUMN_PORTS), (bitcell, BITCELL_PORTS)):
        if sorted(cell.ports) != sorted(ports):
            raise MarginError(f"{folder / cell.name}.spice: ports {' '.join(cell.ports)}, expected {' '.join(ports)}")

    # The bench forces these nets by their hierarchical names, and ngspice would take a missing one as a new,
    # unconnected node without a word.
    for cell, nets in ((column, ("DB",)), (bitcell, ("Q", "QB"))):
        missing = [net for net in nets if net not in cell.nets]
        if missing:
            raise MarginError(f"{folder / cell.name}.spice: no net {', '.join(missing)} inside '{cell.name}'")

    for cell in (column, bitcell):
        section, instances = SIZED[cell.name]
        for instance, device in instances.items():
            entry = sizing[section][device]
            asked = (entry["w"], entry["l"], float(entry["fingers"]))
            drawn = cell.sizes.get(instance)
            if drawn is None or any(value is None or abs(value - want) > 1e-9 for value, want in zip(drawn, asked)):
                raise MarginError(f"{folder / cell.name}.spice: {instance} is {drawn} (w, l, m) where the sizing asks"
                                  f" {section}.{device} = {asked}; rerun orishift netlist")
    return column, bitcell


def extracted_wire(path=EXTRACTION):
    """The wiring of the array's most loaded bit line in fF, and its net."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MarginError(f"{path}: cannot read the array's extraction ({error.strerror}); run make layout pex,"
                          " or give the wire with --wire-ff") from None
    try:
        totals = net_capacitance(text, ARRAY)
        if totals is None:
            raise WiringError(f"{ARRAY} holds no capacitor, so it is not an extraction")
        net, farads = bit_line_wiring(totals)
    except WiringError as error:
        raise MarginError(f"{path}: {error}") from None
    return farads * 1e15, net


def bit_line_wire(wire_ff=None, extraction=None):
    """The wire of each bit line in fF and where it came from; a given figure overrides the extraction."""
    if wire_ff is None:
        path = extraction or EXTRACTION
        wire_ff, net = extracted_wire(path)
        source = f"{net} of {path}"
    else:
        source = "given with --wire-ff"
    if not (isinstance(wire_ff, (int, float)) and math.isfinite(wire_ff) and wire_ff >= 0):
        raise MarginError(f"bit-line wire of {wire_ff!r} fF is not a capacitance")
    return wire_ff, source


# DECK

def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {value:.6g}" for time, value in points) + ")"


def connect(name, cell, nets):
    return f"{name} " + " ".join(nets[port] for port in cell.ports) + f" {cell.name}"


def column_block(tag, column, bitcell, wire_ff, selected_q, vddh, sources):
    """One column with its sixteen cells and wire load; row 0 is selected and every other row holds 1 on BL.

    sources gives the source value of PCHB, WE and WL, and of DB where the bench drives it.
    """
    lines = [f"vpchb_{tag} pchb_{tag} 0 {sources['pchb']}", f"vwe_{tag} we_{tag} 0 {sources['we']}",
             f"vwl_{tag} wl_{tag} 0 {sources['wl']}",
             connect(f"xcol{tag}", column, dict(BL=f"bl_{tag}", BLB=f"blb_{tag}", D="0", Q=f"q_{tag}", WE=f"we_{tag}",
                                               PCHB=f"pchb_{tag}", VDDH="vddh", VDDL="vddl", VSS="0"))]
    for row in range(ROWS):
        lines.append(connect(f"x{tag}{row}", bitcell, dict(BL=f"bl_{tag}", BLB=f"blb_{tag}", WL=f"wl_{tag}" if row == 0 else "0",
                                                          VDDH="vddh", VSS="0")))
    lines += [f"cwire_bl_{tag} bl_{tag} 0 {wire_ff:.4g}f", f"cwire_blb_{tag} blb_{tag} 0 {wire_ff:.4g}f"]
    if "db" in sources:
        # DB is driven over the column's own inverter, because ramping D instead would also turn on
        # the BLB side's driver and hold QB low against the write.
        lines.append(f"vdb_{tag} xcol{tag}.db 0 {sources['db']}")

    states = " ".join(f"v(x{tag}{row}.q)={q:g} v(x{tag}{row}.qb)={vddh - q:g}"
                      for row, q in enumerate([selected_q] + [vddh] * (ROWS - 1)))
    return lines + [f".ic {states}"]


def wave_names():
    return {"q_read": "v(xread0.q)", "qb_read": "v(xread0.qb)",
            "wl_time": "v(wl_time)", "q_time": "v(xtime0.q)", "qb_time": "v(xtime0.qb)"}


def deck(kit, corner, vddl, column, bitcell, wire_ff):
    vddh = corner.vddh
    lines = [f"* orishift margins {kit.name} {corner.name} VDDL {vddl:g} V, bit-line wire {wire_ff:.4g} fF",
             *kit.model_lines(corner.process), f".temp {corner.temp:g}", "", column.text, bitcell.text,
             f"vh vddh 0 {vddh:g}", f"vl vddl 0 {vddl:g}", ""]
    precharge = pwl([(0, 0), (PRECHARGE_OFF, 0), (PRECHARGE_OFF + EDGE, vddh)])

    # READ
    lines += ["* read: precharge, release, then select a cell holding 0 on BL"]
    word_line = pwl([(0, 0), (READ_WL_ON, 0), (READ_WL_ON + EDGE, vddh), (READ_WL_OFF, vddh), (READ_WL_OFF + EDGE, 0)])
    lines += column_block("read", column, bitcell, wire_ff, 0.0, vddh, dict(pchb=precharge, we=0, wl=word_line))
    lines.append("")

    # WRITE TIME
    lines += ["* write time: the driver pulls BL low with its data gate at VDDL, then the word line rises"]
    word_line = pwl([(0, 0), (WRITE_WL_ON, 0), (WRITE_WL_ON + EDGE, vddh), (WRITE_WL_OFF, vddh), (WRITE_WL_OFF + EDGE, 0)])
    enable = pwl([(0, 0), (WRITE_WE_ON, 0), (WRITE_WE_ON + EDGE, vddl)])
    lines += column_block("time", column, bitcell, wire_ff, vddh, vddh, dict(pchb=precharge, we=enable, wl=word_line))
    lines.append("")

    # WRITE TRIP
    # The data gate is ramped in a transient of its own rather than swept in DC, because ngspice's DC sweep of
    # the bistable column can jump to the flipped state at its second point and back at its third.
    lines += ["* write trip: precharge off, word line and write enable high, the data gate ramped slowly from 0 to VDDL"]
    rise = pwl([(0, 0), (WRITE_WL_ON, 0), (WRITE_WL_ON + EDGE, vddh)])
    enable = pwl([(0, 0), (WRITE_WL_ON, 0), (WRITE_WL_ON + EDGE, vddl)])
    gate = pwl([(0, 0), (RAMP_START, 0), (RAMP_START + RAMP_NS, vddl)])
    lines += column_block("ramp", column, bitcell, wire_ff, vddh, vddh, dict(pchb=precharge, we=enable, wl=rise, db=gate))
    lines.append("")

    # INVERTER TRIP
    lines += ["* trip of the inverter that the 0 node drives, with that node forced",
              connect("xtrip", bitcell, dict(BL="vddh", BLB="vddh", WL="0", VDDH="vddh", VSS="0")), "vtrip xtrip.q 0 0", ""]

    lines.append(".options klu")
    control = [".control", "set num_threads=1",
               f"dc vtrip 0 {vddh:g} {TRIP_STEP:g}", "wrdata trip.txt v(xtrip.q) v(xtrip.qb)",
               f"tran {TRAN_STEP:g}n {STOP:g}n", "wrdata wave.txt " + " ".join(wave_names().values()),
               f"tran {RAMP_STEP:g}n {RAMP_STOP:g}n", "wrdata ramp.txt v(xcolramp.db) v(xramp0.q) v(xramp0.qb)",
               "quit", ".endc", ".end", ""]
    return "\n".join(lines + control)


# FIGURES

def column_of(data, file, name):
    try:
        return np.asarray(data[file][name], dtype=float)
    except KeyError:
        raise MarginError(f"{file}: no vector {name}") from None


def peak(times, values, start, stop):
    """Highest value in [start, stop] and its time; the first of equal ones."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    inside = np.flatnonzero((times >= start) & (times <= stop))
    if not len(inside):
        raise MarginError(f"no sample between {start:g} and {stop:g} s")
    best = inside[np.argmax(values[inside])]
    return float(values[best]), float(times[best])


def first_fall(times, values, start, stop):
    """First time in [start, stop] where values pass from above zero to zero or below, interpolated; None if never."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    first = max(int(np.searchsorted(times, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(times, stop, side="left")), len(times) - 1)
    for index in range(first, last):
        now, later = values[index], values[index + 1]
        if now > 0 >= later:
            moment = float(times[index] + now / (now - later) * (times[index + 1] - times[index]))
            if moment > stop:
                return None
            if moment >= start:
                return moment
    return None


def inverter_trip(inputs, outputs):
    """Input at which the inverter's output falls through its input."""
    inputs = np.asarray(inputs, dtype=float)
    crossing = first_fall(inputs, np.asarray(outputs, dtype=float) - inputs, inputs[0], inputs[-1])
    if crossing is None:
        raise MarginError("the cell's inverter output never fell through its input over the sweep")
    return crossing


def read_figures(times, q, qb):
    """Peak of the cell's 0 node while its word line is up, and whether the read left the cell flipped."""
    times, q, qb = (np.asarray(values, dtype=float) for values in (times, q, qb))
    start = READ_WL_ON * 1e-9
    if not np.interp(start, times, q) < np.interp(start, times, qb):
        raise MarginError("the read cell did not hold 0 on BL before its word line rose")
    peak_v, _ = peak(times, q, start, (READ_WL_OFF + EDGE) * 1e-9)
    return peak_v, not q[-1] < qb[-1]


def write_time(times, wl, q, qb, vddh):
    """WL at VDDH/2 to the flip in s, or a failure."""
    times = np.asarray(times, dtype=float)
    rise = first_fall(times, vddh / 2 - np.asarray(wl, dtype=float), 0.0, times[-1])
    if rise is None:
        raise MarginError("the write word line never rose")
    if not np.interp(rise, times, q) > np.interp(rise, times, qb):
        return None, "the cell flipped before its word line rose"
    flip = first_fall(times, np.asarray(q) - np.asarray(qb), rise, WRITE_WL_OFF * 1e-9)
    if flip is None:
        return None, f"no flip within {(WRITE_WL_OFF * 1e-9 - rise) * 1e9:.2f} ns of the word line"
    return flip - rise, None


def write_trip(times, gate, q, qb):
    """The data gate's voltage at the flip, or a failure."""
    times = np.asarray(times, dtype=float)
    start, stop = RAMP_START * 1e-9, (RAMP_START + RAMP_NS) * 1e-9
    if not np.interp(start, times, q) > np.interp(start, times, qb):
        return None, "the cell flipped before the data gate rose"
    flip = first_fall(times, np.asarray(q, dtype=float) - np.asarray(qb, dtype=float), start, stop)
    if flip is None:
        return None, "no flip with the data gate at VDDL"
    return float(np.interp(flip, times, gate)), None


@dataclass
class Point:
    corner: str
    process: str
    temp: float
    vddh: float
    vddl: float
    read_peak_v: float
    read_trip_v: float
    read_flipped: bool
    write_gate_trip_v: float | None
    write_time_ns: float | None
    failures: list = field(default_factory=list)
    run_s: float | None = None

    @property
    def read_margin_v(self):
        return None if self.read_flipped else self.read_trip_v - self.read_peak_v

    @property
    def write_margin_v(self):
        return None if self.write_gate_trip_v is None else self.vddl - self.write_gate_trip_v

    @property
    def where(self):
        return f"{self.corner} VDDL {self.vddl:g} V"


def point(corner, vddl, result):
    data = result.data
    try:
        trip = inverter_trip(*(column_of(data, "trip.txt", name) for name in ("v(xtrip.q)", "v(xtrip.qb)")))
        wave = {key: column_of(data, "wave.txt", name) for key, name in wave_names().items()}
        times = column_of(data, "wave.txt", "time")
        peak_v, flipped = read_figures(times, wave["q_read"], wave["qb_read"])
        time_s, time_failure = write_time(times, wave["wl_time"], wave["q_time"], wave["qb_time"], corner.vddh)
        gate_v, gate_failure = write_trip(*(column_of(data, "ramp.txt", name)
                                            for name in ("time", "v(xcolramp.db)", "v(xramp0.q)", "v(xramp0.qb)")))
    except MarginError as error:
        raise MarginError(f"run {result.name}: {error}") from None

    failures = []
    if flipped:
        failures.append("read flipped the cell")
    elif peak_v >= trip:
        failures.append(f"read peak {peak_v:.3f} V at or above the trip {trip:.3f} V")
    failures += [f"write: {text}" for text in (gate_failure, time_failure) if text]
    return Point(corner.name, corner.process, corner.temp, corner.vddh, vddl, peak_v, trip, flipped, gate_v,
                 None if time_s is None else time_s * 1e9, failures, run_seconds(result.folder))


def run_seconds(folder):
    # run_one writes the deck just before ngspice starts and the log once it has ended.
    folder = Path(folder)
    try:
        return round((folder / "ngspice.log").stat().st_mtime - (folder / "deck.sp").stat().st_mtime, 2)
    except OSError:
        return None


def worst(points, figure, largest=False):
    """The point of the worst figure, the least or with largest the greatest; a missing figure (a failure)
    is worse than any number, and the first of equal ones is kept.
    """
    if not points:
        raise MarginError("no point to compare")

    def badness(item):
        value = getattr(item, figure)
        if value is None:
            return math.inf
        return value if largest else -value

    best = points[0]
    for item in points[1:]:
        if badness(item) > badness(best):
            best = item
    return best


WORST = (("read_margin_v", False), ("write_margin_v", False), ("write_time_ns", True))  # figure, worst is largest


def worst_figures(points):
    return {figure: worst(points, figure, largest) for figure, largest in WORST}


# HAND CALCULATION

def hand_read_peak(fits, sizing, corner, vddh=None):
    """The 0 node's level during a read, from the fitted law of the cell's devices.

    The node settles where the access device, saturated with its gate at VDDH, its source on the node and
    its drain on the bit line at VDDH, carries what the pull-down passes in its linear region:
        k_a (W/L)_a Vov(VDDH - V)^alpha_a = k_d (W/L)_d Vov(VDDH)^alpha_d (2 - v) v,  v = V / V_D0,d
    with Vov, V_D0 and the DIBL term as orishift.fit.drain_current takes them. The fit has no body
    effect, so the access device comes out a little strong.
    """
    entry = fits["corners"].get(corner)
    if entry is None:
        raise ModelError(f"the fit file has no corner '{corner}'")
    vddh = entry["vddh"] if vddh is None else vddh
    cell = sizing["bitcell"]
    devices = {}
    for role, fit_name in (("ac", "cell_access"), ("pd", "cell_pd")):
        device = fits["devices"].get(fit_name)
        if not isinstance(device, dict) or corner not in device.get("corners", {}):
            raise ModelError(f"the fit file has no {fit_name} at corner '{corner}'")
        if abs(device["l"] - cell[role]["l"]) > 1e-9:
            raise ModelError(f"{fit_name} is fitted at L = {device['l']} um but the cell's {role} is {cell[role]['l']} um")
        devices[role] = (device["corners"][corner], cell[role]["w"] * cell[role]["fingers"] / cell[role]["l"])

    temp = entry["temp"]

    def excess(v):
        access, ratio_a = devices["ac"]
        pull_down, ratio_d = devices["pd"]
        return float(drain_current(vddh - v, vddh - v, access, ratio_a, temp)
                     - drain_current(vddh, v, pull_down, ratio_d, temp))

    low, high = 0.0, vddh / 2
    if not excess(1e-4) > 0 > excess(high):
        raise ModelError(f"the access and pull-down currents do not balance below VDDH/2 at {corner}")
    for _ in range(60):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# RUNS

def measure(kit_name, corner_names=None, wire_ff=None, workers=None, sizing_path=None, netlist_dir=None,
            fits_path=None, limits=None, batch=None, factors=VDDL_FACTORS, extraction=None):
    kit = get_kit(kit_name)
    if kit.name != KIT:
        raise KitError(f"the margins bench covers {KIT} only, not '{kit.name}'")
    sizing = load_sizing(sizing_path or f"sizing/{kit.name}.json", kit.name)
    column, bitcell = read_cells(netlist_dir or f"netlist/{kit.name}", sizing)
    fits = read_fits(fits_path or f"fits/{kit.name}.json", kit.name)
    wire_ff, wire_source = bit_line_wire(wire_ff, extraction)

    known = limit_corners(kit.name, limits)
    if corner_names:
        unknown = [name for name in corner_names if name not in {corner.name for corner in known}]
        if unknown:
            raise MarginError(f"no corner {', '.join(unknown)} in the limits; known: {', '.join(c.name for c in known)}")
        known = [corner for corner in known if corner.name in corner_names]

    cases = [(corner, round(corner.vddl * factor, 4)) for corner in known for factor in factors]
    runs = []
    for corner, vddl in cases:
        runs.append(Run(f"{corner.name}_vddl{vddl:g}", deck(kit, corner, vddl, column, bitcell, wire_ff),
                        init=kit.spice_init(), data=["trip.txt", "ramp.txt", "wave.txt"]))
    results = run_all(runs, batch or f"margins_{kit.name}", len(runs), workers)
    points = [point(corner, vddl, result) for (corner, vddl), result in zip(cases, results)]

    hand = None
    nominal = [item for item in points if item.corner == HAND_CORNER and abs(item.vddl - kit.vddl) < 1e-9]
    if nominal:
        figure = hand_read_peak(fits, sizing, HAND_CORNER, nominal[0].vddh)
        hand = {"where": nominal[0].where, "hand_read_peak_v": figure, "read_peak_v": nominal[0].read_peak_v,
                "error_pct": 100 * (figure - nominal[0].read_peak_v) / nominal[0].read_peak_v}
    return {"kit": kit.name, "wire_ff": wire_ff, "wire_source": wire_source, "points": points, "hand": hand,
            "write_driver": dict(sizing["periphery"]["wr_n"]), "runs": len(runs)}


# REPORT

def failing(measured):
    return [item for item in measured["points"] if item.failures]


def cell(value, digits=3):
    return "fails" if value is None else f"{value:.{digits}f}"


def summary(measured):
    points = measured["points"]
    driver = measured["write_driver"]
    lines = [f"bit-line load: {ROWS} cells, the column periphery and {measured['wire_ff']:.2f} fF of wire each"
             f" ({measured['wire_source']}); write driver {driver['w']}/{driver['l']} um x{driver['fingers']}",
             f"{'corner':<9}{'VDDL':>6}{'peak':>8}{'trip':>8}{'read m':>9}{'gate':>8}{'write m':>9}{'write ns':>10}{'run s':>7}"]
    for item in points:
        lines.append(f"{item.corner:<9}{item.vddl:>6.3f}{item.read_peak_v:>8.3f}{item.read_trip_v:>8.3f}"
                     f"{cell(item.read_margin_v):>9}{cell(item.write_gate_trip_v):>8}{cell(item.write_margin_v):>9}"
                     f"{cell(item.write_time_ns):>10}{item.run_s if item.run_s is not None else float('nan'):>7.1f}")
    lines += [f"fails: {item.where}: {text}" for item in points for text in item.failures]
    for figure, top in worst_figures(points).items():
        lines.append(f"worst {figure}: {cell(getattr(top, figure))} ({top.where})")
    hand = measured["hand"]
    if hand:
        lines.append(f"read peak at {hand['where']}: {hand['hand_read_peak_v']:.3f} V by hand from the fits,"
                     f" {hand['read_peak_v']:.3f} V in ngspice ({hand['error_pct']:+.1f} %)")
    return lines


def document(measured):
    def rounded(value):
        return None if value is None else round(value, 4)

    points = [{"corner": item.corner, "process": item.process, "temp": item.temp, "vddh": item.vddh, "vddl": item.vddl,
               **{name: rounded(getattr(item, name)) for name in
                  ("read_peak_v", "read_trip_v", "read_margin_v", "write_gate_trip_v", "write_margin_v", "write_time_ns")},
               "read_flipped": item.read_flipped, "failures": item.failures, "run_s": item.run_s}
              for item in measured["points"]]
    worst_of = {figure: {"where": top.where, "value": rounded(getattr(top, figure))}
                for figure, top in worst_figures(measured["points"]).items()}
    hand = measured["hand"]
    return {"source": f"orishift margins --kit {measured['kit']} wrote this file", "kit": measured["kit"],
            "wire_ff": round(measured["wire_ff"], 4), "wire_source": measured["wire_source"],
            "write_driver": measured["write_driver"], "points": points, "worst": worst_of,
            "hand": None if hand is None else {key: rounded(value) if isinstance(value, float) else value
                                                for key, value in hand.items()},
            "failures": sum(len(item.failures) for item in measured["points"]), "ngspice_runs": measured["runs"]}


def write(path, measured):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(document(measured), indent=1) + "\n")
    return path
