import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import mismatch
from .fit import drain_current
from .kits import get_kit
from .sizing import WORDS, SizingError


class ModelError(ValueError):
    pass


SHIFTS = (-0.10, 0.0, 0.10)  # V_TH,LOW shifts, V
VDDL_FACTORS = (0.9, 1.0, 1.1)  # VDDL of nominal and plus or minus 10 %
GRID = 61  # points of a node's voltage range
# Wiring of a 16-cell word line, fF, from the extracted SKY130 row16. SG13G2 has no layout yet and
# borrows the figure.
WORD_LINE_WIRE_FF = {"sky130": 19.95, "sg13g2": 19.95}
FIT_FIELDS = ("vth", "alpha", "k_sat", "m", "p_v", "eta", "vds_ref")

WORD_LINE_UM = 47.68  # length of the extracted row16
BUS_WIRE_UM_PER_WORD = 2.0  # ENH and PA run one row pitch per word
SETTLE_SHARE = 0.4  # of a line's transition, from its half swing to 90 %
# The load's gate is held, so while X is high and the load is in its linear region half of its channel
# charge moves with X. It is counted as a quarter of the load's gate capacitance over the selecting
# swing. Releasing, X rises from low with the load saturated, so the share is left out.
LOAD_CHANNEL_SHARE = 0.25
BLOCK_CACHE = 50_000  # converter results kept between evaluations
OVERLAP_SHARE = 0.3  # of a finger's gate capacitance that lies between gate and drain
RAMP_STEPS = 12  # time steps of a converter's input ramp
RAMP_WINDOW = 3.0  # driver transitions that the time steps cover
SLICES_PER_LINE = {"enh": 16, "pa": 4}
# Each converter is held at this many standard deviations of its own mismatch at the cases that the
# fit's mismatch section measures (ss, VDDL 10 % low, no shift); doc/sizing.rst gives the arithmetic.
SIGMAS = 4.5

# Nodes of the model and the extracted nets that load them (the worst of the nets matching each pattern).
# The word line's row16 wiring stays in wire_ff, and the decoder's own share of WL is added to it.
WIRED_NODES = {
    "en": r"EN", "a": r"A[0-3]",
    "enconv": r"xenconv_x", "enconv_up": r"xenconv_x", "inv1": r"xenconv_xb", "buf1": r"xenconv_enhb", "buf2": r"enh",
    "nand": r"xslice\d+_wlb", "nand_up": r"xslice\d+_wlb", "drv": r"WL\d+",
    "aconv": r"xaconv\d_x", "aconv_up": r"xaconv\d_x", "ainv1": r"a\dh", "ainv2": r"a\dhb",
    "pnand": r"xpredec[ab]_n\d", "pnand_up": r"xpredec[ab]_n\d", "pinv": r"p[ab]\d",
}

# Budget of the timed path at the worst corner, ns
BUDGET_NS = {"converter": 0.3, "buffer": 0.2, "slice": 0.3}
STAGES = ("enconv", "inv1", "buf1", "buf2", "nand", "drv")
STAGE_BLOCK = {"enconv": "converter", "inv1": "converter", "buf1": "buffer", "buf2": "buffer",
               "nand": "slice", "drv": "slice"}
ADDRESS_STAGES = ("aconv", "ainv1", "pnand", "pinv", "rnand", "rdrv")

# Fitted devices that the model reads
FIT_OF = {name: name for name in ("stack", "load", "keeper", "vddh_n", "vddh_p", "vddl_n", "vddl_p", "cell_access")}


@dataclass(frozen=True)
class Case:
    corner: str
    process: str
    temp: float
    vddh: float
    vddl: float
    shift: float  # V_TH,LOW shift asked, V

    @property
    def label(self):
        return f"{self.corner} VDDL {self.vddl:.3g} V shift {self.shift:+.2f} V"


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_fits(path, kit_name):
    """Read a fit file and check that every device and corner carries every constant."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"{path}: cannot read the fit file ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not valid JSON ({error.msg}, line {error.lineno})") from None
    except UnicodeDecodeError:
        raise ModelError(f"{path}: not a text file") from None
    if not isinstance(data, dict) or data.get("kit") != kit_name:
        raise ModelError(f"{path}: not a fit file of kit '{kit_name}'")
    corners, devices, shifts = data.get("corners"), data.get("devices"), data.get("shift")
    if not isinstance(corners, dict) or not corners or not isinstance(devices, dict) or not isinstance(shifts, dict):
        raise ModelError(f"{path}: the corners, shift or devices section is missing")
    for corner, entry in corners.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("process"), str) or \
                not all(number(entry.get(key)) for key in ("vddh", "vddl", "temp")):
            raise ModelError(f"{path}: corner '{corner}' lacks a process, vddh, vddl or temp")
    for name in sorted(set(FIT_OF.values())):
        device = devices.get(name)
        if not isinstance(device, dict) or not isinstance(device.get("corners"), dict):
            raise ModelError(f"{path}: device '{name}' is missing")
        if not (number(device.get("w")) and number(device.get("l")) and isinstance(device.get("shifted"), bool)):
            raise ModelError(f"{path}: device '{name}' lacks its w, l or shifted field")
        for corner in corners:
            params = device["corners"].get(corner)
            if not isinstance(params, dict):
                raise ModelError(f"{path}: device '{name}' has no fit at corner '{corner}'")
            for key in FIT_FIELDS:
                if not number(params.get(key)):
                    raise ModelError(f"{path}: {name}.{corner}.{key} is not a number")
    capacitance = data.get("capacitance")
    if not isinstance(capacitance, dict):
        raise ModelError(f"{path}: the capacitance section is missing")
    for name in sorted(set(FIT_OF.values())):
        for corner in corners:
            entry = capacitance.get(name, {}).get(corner) if isinstance(capacitance.get(name), dict) else None
            for key in ("cg_ff", "cd_ff"):
                value = entry.get(key) if isinstance(entry, dict) else None
                if not number(value) or not value > 0:
                    raise ModelError(f"{path}: capacitance {name}.{corner}.{key} is not a positive number")
    for corner in corners:
        entry = shifts.get(corner)
        if not isinstance(entry, dict) or not all(number(entry.get(key)) for key in ("plus", "minus")):
            raise ModelError(f"{path}: the measured shift at corner '{corner}' is missing")
    try:
        mismatch.read_section(data, kit_name)
    except mismatch.MismatchError as error:
        raise ModelError(f"{path}: {error}") from None
    return data


class Model:
    """The alpha-power delay model of the decoder on one kit, from its fit file and capacitances.

    Every quantity is an array over the cases (corner, VDDL and shift), so one call covers them all.
    """

    def __init__(self, kit_name, fits, capacitance, wire_ff=None, cases=None, wiring=None):
        self.kit = get_kit(kit_name)
        self.fits = fits
        self.capacitance = capacitance
        self.wire_ff = WORD_LINE_WIRE_FF[kit_name] if wire_ff is None else wire_ff
        self.wiring = dict(wiring or {})  # extracted wiring of the decoder's own nodes, in F
        unknown = set(self.wiring) - set(WIRED_NODES)
        if unknown:
            raise ValueError(f"wiring given for nodes the model does not have: {', '.join(sorted(unknown))}")
        self.cases = cases or [
            Case(name, corner["process"], corner["temp"], corner["vddh"], round(corner["vddl"] * factor, 4), shift)
            for name, corner in fits["corners"].items()
            for factor in VDDL_FACTORS
            for shift in SHIFTS
        ]
        self.temp = np.array([case.temp for case in self.cases])
        self.vddh = np.array([case.vddh for case in self.cases])
        self.vddl = np.array([case.vddl for case in self.cases])
        if np.ptp(self.vddh) > 0:
            raise ModelError("every case of one model must share VDDH")
        self.evaluations = 0
        self._params = {role: self._role_params(role) for role in FIT_OF}
        self._shaped = {}
        for role, (params, ratio) in self._params.items():
            for ndim in (1, 2):
                tail = (1,) * (ndim - 1)
                self._shaped[(role, ndim)] = ({key: value.reshape(value.shape + tail) for key, value in params.items()},
                                              ratio, self.temp.reshape(self.temp.shape + tail))
        self._blocks = {}
        self._caps = {(role, kind): self._role_caps(role, kind) for role in FIT_OF for kind in ("cg", "cd")}

        # MISMATCH CASES
        measured = fits.get("mismatch", {}).get("corners", {})
        self.sigma_cases = np.array([case.corner in measured and case.shift == 0
                                     and abs(case.vddl - measured[case.corner]["vddl_v"]) < 1e-6 for case in self.cases])
        self._mismatch = [measured.get(case.corner) if held else None for case, held in zip(self.cases, self.sigma_cases)]

    # DEVICES

    def _role_params(self, role):
        device = self.fits["devices"][FIT_OF[role]]
        params = {key: np.array([device["corners"][case.corner][key] for case in self.cases], dtype=float) for key in FIT_FIELDS}
        if device["shifted"]:
            moved = []
            for case in self.cases:
                measured = self.fits["shift"][case.corner]["plus" if case.shift > 0 else "minus"]
                moved.append(measured * abs(case.shift) / 0.10)
            params["vth"] = params["vth"] + np.array(moved)
        return params, device["w"] / device["l"]

    def _role_caps(self, role, kind):
        name = FIT_OF[role]
        try:
            return np.array([self.capacitance[name][case.corner][f"{kind}_ff"] for case in self.cases]) * 1e-15
        except (KeyError, TypeError):
            raise ModelError(f"no {kind} capacitance for {name} at every corner") from None

    def current(self, role, vgs, vds, fingers=1):
        """Magnitude of the drain current of the role's fingers in A, for every case; Vgs and Vds as magnitudes."""
        vgs, vds = np.asarray(vgs, dtype=float), np.maximum(np.asarray(vds, dtype=float), 1e-6)
        ndim = max(vgs.ndim, vds.ndim)
        shaped, ratio, temp = self._shaped[(role, ndim)]
        return fingers * drain_current(vgs, vds, shaped, ratio, temp)

    def cap(self, role, kind):
        return self._caps[(role, kind)]

    # BIAS POINTS

    def solve(self, excess):
        """The root in [0, VDDH] of every case, where excess(v) falls through zero; v comes as (cases, points).

        The excess is taken on a grid and the crossing interpolated, which is exact to well under a
        millivolt for these smooth currents and far cheaper than a bisection per case.
        """
        voltage = self.grid(np.zeros(len(self.cases)), self.vddh)
        values = excess(voltage)
        above = values > 0
        # First grid point at or past the root; a case positive everywhere has its root at VDDH.
        index = np.where(above.all(axis=-1), GRID - 1, np.argmin(above, axis=-1))
        rows = np.arange(len(self.cases))
        before = np.maximum(index - 1, 0)
        low_v, high_v = voltage[rows, before], voltage[rows, index]
        low_f, high_f = values[rows, before], values[rows, index]
        span = np.where(high_f != low_f, low_f - high_f, 1.0)
        fraction = np.clip(np.where(index > 0, low_f / span, 0.0), 0.0, 1.0)
        root = low_v + fraction * (high_v - low_v)
        return np.where(above.all(axis=-1), self.vddh, root)

    def bias(self, input_fingers, diode_fingers):
        """The bias line where the diode carries the replica input device's current at VDDL."""
        vddh, vddl = self.vddh[:, None], self.vddl[:, None]
        return self.solve(lambda v: self.current("load", vddh - v, vddh - v, diode_fingers)
                          - self.current("stack", vddl, v, input_fingers))

    def trip(self, fingers_n, fingers_p):
        """An inverter's switching point, where both devices carry the same current at half VDDH out."""
        vddh = self.vddh[:, None]
        return self.solve(lambda v: self.current("vddh_p", vddh - v, vddh / 2, fingers_p)
                          - self.current("vddh_n", v, vddh / 2, fingers_n))

    def settle(self, down, up):
        """The X voltage where the pull-down current down(x) meets the pull-up current up(x)."""
        return self.solve(lambda v: up(v) - down(v))

    def sigmas(self, bias, input_fingers, replica_fingers, load_fingers, diode_fingers):
        """Spreads of ln I of a converter's input, load and their ratio at each mismatch case, 0 elsewhere."""
        found = {key: np.zeros(len(self.cases)) for key in ("input", "load", "ratio")}
        for index, entry in enumerate(self._mismatch):
            if entry is None:
                continue
            vgs = float(self.vddh[index] - bias[index])
            for key, value in mismatch.converter_sigmas(entry, vgs, input_fingers, replica_fingers, load_fingers,
                                                        diode_fingers).items():
                found[key][index] = float(value)
        return found

    # TRANSITIONS

    @staticmethod
    def grid(start, stop):
        """GRID voltages from start to stop for every case, shape (cases, GRID)."""
        return np.linspace(np.asarray(start, dtype=float), np.asarray(stop, dtype=float), GRID, axis=-1)

    @staticmethod
    def ramp(capacitance, voltage, current):
        """Time for nodes of fixed capacitance to cross the voltage grid under the current that drives
        them that way. Infinity where that current does not keep a node moving.
        """
        integral = np.abs(np.trapezoid(1.0 / np.maximum(current, 1e-30), voltage, axis=-1))
        return np.where(np.all(current > 0, axis=-1), capacitance * integral, np.inf)

    def slope_term(self, role, supply, transition, turning_off=False):
        """Input-slope term of the alpha-power delay from the driving device's own constants.

        A device that turns on starts its output once the input has passed V_TH (Sakurai's term). A
        device that turns off against a load that is always on releases the node where its input
        drops below V_TH, which comes before the input's half-swing point when V_TH is above it.
        """
        params, _ = self._params[role]
        ratio = np.minimum(params["vth"] / supply, 1.0)
        if turning_off:
            return (0.5 - ratio) * transition
        return np.maximum(0.0, 0.5 - (1.0 - ratio) / (1.0 + params["alpha"])) * transition

    def gate(self, load, edge, role, fingers, supply, transition, series=1):
        """One static gate: its output moves from its rail to half supply once the input has switched.

        Returns the delay from the input's crossing and the output's transition time.
        """

        def net(voltage):
            across = voltage if edge == "fall" else supply[:, None] - voltage
            return self.current(role, supply[:, None], across, fingers) / series

        voltage = self.grid(supply, supply / 2) if edge == "fall" else self.grid(0.0 * supply, supply / 2)
        charge = self.ramp(load, voltage, net(voltage))
        half = net((supply / 2)[:, None])[:, 0]
        delay = self.slope_term(role, supply, transition) + charge
        return delay, load * supply / half

    def vddh_gate(self, load, edge, fingers_n, fingers_p, transition, series=1, load_up=None):
        """A VDDH gate whose output moves by edge: pulled down by its NMOS (series of them) or lifted by one
        PMOS, with load_up in place of load where rising also lifts inner nodes.
        """
        if edge == "fall":
            return self.gate(load, "fall", "vddh_n", fingers_n, self.vddh, transition, series=series)
        return self.gate(load if load_up is None else load_up, "rise", "vddh_p", fingers_p, self.vddh, transition)

    # STAGES

    def loads(self, size):
        """Capacitance of every node of both paths, in F."""
        cg, cd = (lambda role: self.cap(role, "cg")), (lambda role: self.cap(role, "cd"))

        def inverter_in(n, p):
            return size[n] * cg("vddh_n") + size[p] * cg("vddh_p")

        def inverter_out(n, p, parallel_p=1):
            return size[n] * cd("vddh_n") + parallel_p * size[p] * cd("vddh_p")

        per_um = self.wire_ff / WORD_LINE_UM * 1e-15
        bench = size["bench_n"] * cd("vddl_n") + size["bench_p"] * cd("vddl_p")
        slice_in = inverter_in("nandn", "nandp")
        predecoder_in = inverter_in("pnand_n", "pnand_p")
        # ENH and the predecoded lines carry an estimate of their wire until the layout is extracted
        bus = SLICES_PER_LINE["enh"] * BUS_WIRE_UM_PER_WORD * per_um
        wire = {node: self.wiring.get(node, bus if node in ("buf2", "pinv") else 0.0) for node in WIRED_NODES}
        loads = {
            "en": size["mne"] * cg("stack") + bench,
            "a": size["mna"] * cg("stack") + bench,
            "enconv": size["mne"] * cd("stack") + size["mple"] * (cd("load") + LOAD_CHANNEL_SHARE * cg("load"))
            + inverter_in("einv1n", "einv1p"),
            "enconv_up": size["mne"] * cd("stack") + size["mple"] * cd("load") + inverter_in("einv1n", "einv1p"),
            "inv1": inverter_out("einv1n", "einv1p") + inverter_in("buf1n", "buf1p"),
            "buf1": inverter_out("buf1n", "buf1p") + inverter_in("buf2n", "buf2p"),
            "buf2": inverter_out("buf2n", "buf2p") + SLICES_PER_LINE["enh"] * slice_in,
            "nand": inverter_out("nandn", "nandp", parallel_p=3) + inverter_in("drvn", "drvp"),
            # Rising, WLB also lifts the stack's inner nodes through the devices still on, to about VDDH - V_TH.
            "nand_up": inverter_out("nandn", "nandp", parallel_p=3) + inverter_in("drvn", "drvp") + 2 * size["nandn"] * cd("vddh_n"),
            "drv": inverter_out("drvn", "drvp") + 2 * WORDS * cg("cell_access") + self.wire_ff * 1e-15,
            "aconv_up": size["mna"] * cd("stack") + size["mpl"] * cd("load") + size["mpy"] * cd("keeper")
            + inverter_in("inv1n", "inv1p"),
            "aconv": size["mna"] * cd("stack") + size["mpl"] * (cd("load") + LOAD_CHANNEL_SHARE * cg("load"))
            + size["mpy"] * cd("keeper")
            + inverter_in("inv1n", "inv1p"),
            "ainv1": inverter_out("inv1n", "inv1p") + inverter_in("inv2n", "inv2p") + size["mpy"] * cg("keeper")
            + 2 * predecoder_in,
            "ainv2": inverter_out("inv2n", "inv2p") + 2 * predecoder_in,
            "pnand": inverter_out("pnand_n", "pnand_p", parallel_p=2) + inverter_in("pinv_n", "pinv_p"),
            "pnand_up": inverter_out("pnand_n", "pnand_p", parallel_p=2) + inverter_in("pinv_n", "pinv_p") + size["pnand_n"] * cd("vddh_n"),
            "pinv": inverter_out("pinv_n", "pinv_p") + SLICES_PER_LINE["pa"] * slice_in,
        }
        return {node: load + wire[node] for node, load in loads.items()}

    def converter(self, load, input_fingers, load_fingers, bias, keeper_fingers, trip, driver, edges=("select", "release"),
                  input_scale=1.0, load_scale=1.0):
        """Both edges of a single-device converter node X, from its input's half swing to INV1's trip.

        Selecting, the input device pulls X down against the load and the keeper, which stays on until
        INV1 has tripped. Releasing, the load alone lifts X from its low level. The scales multiply the
        input's and the load's currents, for a converter under mismatch.
        """
        vddh, vddl = self.vddh, self.vddl

        def column(value, like):
            value = np.asarray(value, dtype=float)
            return value.reshape(value.shape + (1,) * (np.ndim(like) - value.ndim))

        def down(x):
            return column(input_scale, x) * self.current("stack", column(vddl, x), x, input_fingers)

        def up(x):
            return column(load_scale, x) * self.current("load", column(vddh - bias, x), column(vddh, x) - x, load_fingers)

        def keeper(x):
            if not keeper_fingers:
                return np.zeros_like(x)
            return self.current("keeper", column(vddh, x), column(vddh, x) - x, keeper_fingers)

        out = {"margin": down(trip) / (up(trip) + keeper(trip)), "x_low": self.settle(down, up)}

        # GATE RAMP
        # The input device's gate follows its driving inverter, whose current falls away as its output
        # nears the rail, so the gate and X are stepped in time together over three of the driver's
        # transitions. Near threshold the last tenth of the gate swing doubles the input device's
        # current, which a linear ramp would hand over too early. From the end of the window the gate
        # is steady and X is integrated over its voltage to INV1's trip. Times count from the gate's
        # half swing.
        role, driver_fingers, gate_load = driver
        swing = gate_load * vddl / self.current(role, vddl, vddl / 2, driver_fingers)
        step = RAMP_WINDOW * swing / RAMP_STEPS
        for edge, start, sign in (("select", vddh, -1.0), ("release", np.minimum(out["x_low"], trip), 1.0)):
            if edge not in edges:
                continue
            x, gate, t = start.copy(), np.zeros(len(self.cases)), np.zeros(len(self.cases))
            half_at, crossed = np.full(len(self.cases), np.nan), np.full(len(self.cases), np.nan)
            rate = np.zeros(len(self.cases))
            for _ in range(RAMP_STEPS):
                level = gate if sign < 0 else vddl - gate
                pull = input_scale * self.current("stack", level, x, input_fingers)
                rate = (up(x) + (keeper(x) if sign < 0 else 0.0) - pull) / load
                moved = x + rate * step
                with np.errstate(divide="ignore", invalid="ignore"):
                    share = np.clip(np.where(rate != 0, (trip - x) / (rate * step), 0.0), 0.0, 1.0)
                past = ((sign < 0) & (moved <= trip)) | ((sign > 0) & (moved >= trip))
                crossed = np.where(past & np.isnan(crossed), t + step * share, crossed)
                x = np.where(np.isnan(crossed), np.clip(moved, 0.0, vddh), x)
                # The input device's gate-drain overlap couples X's swing back onto its gate, so the
                # driver also carries that charge.
                miller = OVERLAP_SHARE * self.cap("stack", "cg") * input_fingers * np.abs(rate)
                drive = np.maximum(self.current(role, vddl, vddl - gate, driver_fingers) - miller, 0.0)
                raised = np.minimum(gate + step * drive / gate_load, vddl)
                with np.errstate(divide="ignore", invalid="ignore"):
                    share = np.clip((vddl / 2 - gate) / (raised - gate), 0.0, 1.0)
                half_at = np.where((raised >= vddl / 2) & np.isnan(half_at), t + step * share, half_at)
                gate, t = raised, t + step
            if sign < 0:
                voltage = self.grid(np.maximum(x, trip), trip)
                net = down(voltage) - up(voltage) - keeper(voltage)
                at_trip = down(trip) - up(trip) - keeper(trip)
            else:
                voltage = self.grid(np.minimum(x, trip), trip)
                net = up(voltage)
                at_trip = up(trip)
            rest = t + self.ramp(load, voltage, net)
            half_at = np.where(np.isnan(half_at), 0.0, half_at)
            out[edge] = np.maximum(0.0, np.where(np.isnan(crossed), rest, crossed) - half_at)
            rate_at_trip = np.where(np.isnan(crossed), at_trip / load, np.abs(rate))
            out[edge + "_slope"] = vddh / np.maximum(rate_at_trip, 1e-30)
        out["halved_low"] = lambda halved: self.settle(
            down, lambda x: self.current("load", column(vddh - halved, x), column(vddh, x) - x, load_fingers) + keeper(x))
        return out

    def evaluate(self, size):
        """Bias points, margins, stage delays of both paths and the address setup time, over the cases."""
        self.evaluations += len(self.cases)
        loads = self.loads(size)
        vddh, vddl = self.vddh, self.vddl
        result = {}

        # INPUTS
        drive_rise = lambda load: ("vddl_p", size["bench_p"], load)
        drive_fall = lambda load: ("vddl_n", size["bench_n"], load)

        # ENABLE CONVERTER
        # Both converters are kept by their own finger counts, because a search step changes one count
        # and most steps leave a converter as it was.
        key = ("enable", *(size[name] for name in ("mne", "mple", "mnre", "mpre", "einv1n", "einv1p", "bench_n", "bench_p")))
        if key not in self._blocks:
            vbiase = self.bias(size["mnre"], size["mpre"])
            trip_e = self.trip(size["einv1n"], size["einv1p"])
            spread = self.sigmas(vbiase, size["mne"], size["mnre"], size["mple"], size["mpre"])
            self._blocks[key] = (vbiase, trip_e, self.converter(loads["enconv"], size["mne"], size["mple"], vbiase, 0, trip_e,
                                                                drive_rise(loads["en"]), ("select",)),
                                 self.converter(loads["enconv_up"], size["mne"], size["mple"], vbiase, 0, trip_e,
                                               drive_fall(loads["en"]), ("release",)),
                                 spread,
                                 self.converter(loads["enconv"], size["mne"], size["mple"], vbiase, 0, trip_e,
                                                drive_rise(loads["en"]), ("select",), input_scale=np.exp(-SIGMAS * spread["ratio"])))
        vbiase, trip_e, enable, enable_fall, spread_e, enable_sigma = self._blocks[key]
        result.update(vbiase=vbiase, trip_e=trip_e, margin_e=enable["margin"], x_low_e=enable["x_low"],
                      sigma_ratio_e=spread_e["ratio"], margin_e_sigma=enable_sigma["margin"], x_low_e_sigma=enable_sigma["x_low"])

        # TIMED PATH
        rise, fall = self.enable_rise(size, loads, enable), {"enconv": enable_fall["release"]}
        fall["inv1"], slope = self.gate(loads["inv1"], "fall", "vddh_n", size["einv1n"], vddh, enable_fall["release_slope"])
        fall["buf1"], slope = self.gate(loads["buf1"], "rise", "vddh_p", size["buf1p"], vddh, slope)
        fall["buf2"], slope = self.gate(loads["buf2"], "fall", "vddh_n", size["buf2n"], vddh, slope)
        fall["nand"], slope = self.gate(loads["nand_up"], "rise", "vddh_p", size["nandp"], vddh, slope)
        fall["drv"], _ = self.gate(loads["drv"], "fall", "vddh_n", size["drvn"], vddh, slope)
        result["stages"] = {"rise": rise, "fall": fall}
        result["rise"] = sum(rise.values())
        result["fall"] = sum(fall.values())
        result["rise_sigma"] = sum(self.enable_rise(size, loads, enable_sigma).values())
        shorter = np.minimum(result["rise"], result["fall"])
        with np.errstate(invalid="ignore"):
            result["mismatch_pct"] = np.where(np.isfinite(shorter), 100 * np.abs(result["rise"] - result["fall"]) / shorter, np.inf)

        # ADDRESS CONVERTER
        key = ("address", *(size[name] for name in ("mna", "mpl", "mnr", "mpr", "mpy", "inv1n", "inv1p", "inv2n", "inv2p",
                                                    "pnand_n", "pnand_p", "bench_n", "bench_p")))
        if key not in self._blocks:
            vbias = self.bias(size["mnr"], size["mpr"])
            halved = self.bias(size["mnr"], size["mpr"] // 2)
            trip = self.trip(size["inv1n"], size["inv1p"])
            spread = self.sigmas(vbias, size["mna"], size["mnr"], size["mpl"], size["mpr"])
            block = {}
            # Under mismatch the selecting edge takes the whole spread of the ratio on its input, which
            # leaves it a smaller net current than the same ratio taken on the load, and the releasing
            # edge takes the load's own spread.
            for tag, input_scale, load_scale in (("", 1.0, 1.0),
                                                 ("_sigma", np.exp(-SIGMAS * spread["ratio"]), np.exp(-SIGMAS * spread["load"]))):
                block["select" + tag] = self.converter(loads["aconv"], size["mna"], size["mpl"], vbias, size["mpy"], trip,
                                                       drive_rise(loads["a"]), ("select",), input_scale=input_scale)
                block["release" + tag] = self.converter(loads["aconv_up"], size["mna"], size["mpl"], vbias, size["mpy"], trip,
                                                        drive_fall(loads["a"]), ("release",), load_scale=load_scale)
            self._blocks[key] = (vbias, halved, trip, block, spread, block["select"]["halved_low"](halved))
        vbias, halved, trip, block, spread, x_halved = self._blocks[key]
        select, release = block["select"], block["release"]
        if len(self._blocks) > BLOCK_CACHE:
            self._blocks.clear()
        result.update(vbias=vbias, trip=trip, vbias_halved=halved, margin=select["margin"], x_low=select["x_low"],
                      x_halved=x_halved, sigma_ratio=spread["ratio"], sigma_load=spread["load"],
                      margin_sigma=block["select_sigma"]["margin"], x_low_sigma=block["select_sigma"]["x_low"])

        # ADDRESS PATH
        # Word 1 follows A0 through AH0: selected as A0 rises, released as it falls, with EN held high.
        # The complement lines take one stage more, through INV2, so the setup also follows AHB to its
        # predecoded line. Each line has settled at its half swing plus 0.4 of its transition.
        address, result["setup"] = self.address_path(size, loads, select, release)
        result["address_stages"] = address
        result["address_rise"] = sum(address["rise"].values())
        result["address_fall"] = sum(address["fall"].values())
        _, result["setup_sigma"] = self.address_path(size, loads, block["select_sigma"], block["release_sigma"])
        return result

    def enable_rise(self, size, loads, enable):
        """Stage delays of the rising word line from EN, after the enable converter's selecting edge."""
        vddh = self.vddh
        rise = {"enconv": enable["select"]}
        rise["inv1"], slope = self.gate(loads["inv1"], "rise", "vddh_p", size["einv1p"], vddh, enable["select_slope"])
        rise["buf1"], slope = self.gate(loads["buf1"], "fall", "vddh_n", size["buf1n"], vddh, slope)
        rise["buf2"], slope = self.gate(loads["buf2"], "rise", "vddh_p", size["buf2p"], vddh, slope)
        rise["nand"], slope = self.gate(loads["nand"], "fall", "vddh_n", size["nandn"], vddh, slope, series=3)
        rise["drv"], _ = self.gate(loads["drv"], "rise", "vddh_p", size["drvp"], vddh, slope)
        return rise

    def address_path(self, size, loads, select, release):
        """Stage delays of both address edges to a word line, and the setup to every predecoded line settled."""
        late = []
        address = {}
        for edge, other, converter in (("rise", "fall", select), ("fall", "rise", release)):
            stages = {"aconv": converter[edge_name(edge)]}
            stages["ainv1"], ah = self.vddh_gate(loads["ainv1"], edge, size["inv1n"], size["inv1p"],
                                                 converter[edge_name(edge) + "_slope"])
            stages["pnand"], line = self.vddh_gate(loads["pnand"], other, size["pnand_n"], size["pnand_p"], ah,
                                                   series=2, load_up=loads["pnand_up"])
            stages["pinv"], pa = self.vddh_gate(loads["pinv"], edge, size["pinv_n"], size["pinv_p"], line)
            late.append(sum(stages.values()) + SETTLE_SHARE * pa)
            stages["rnand"], line = self.vddh_gate(loads["nand"], other, size["nandn"], size["nandp"], pa,
                                                   series=3, load_up=loads["nand_up"])
            stages["rdrv"], _ = self.vddh_gate(loads["drv"], edge, size["drvn"], size["drvp"], line)
            address[edge] = stages

            ahb_delay, ahb = self.vddh_gate(loads["ainv2"], other, size["inv2n"], size["inv2p"], ah)
            nand_delay, line = self.vddh_gate(loads["pnand"], edge, size["pnand_n"], size["pnand_p"], ahb,
                                              series=2, load_up=loads["pnand_up"])
            inv_delay, pa = self.vddh_gate(loads["pinv"], other, size["pinv_n"], size["pinv_p"], line)
            late.append(stages["aconv"] + stages["ainv1"] + ahb_delay + nand_delay + inv_delay + SETTLE_SHARE * pa)
        return address, np.max(np.stack(late), axis=0)


def edge_name(edge):
    """The converter edge that moves a word line by edge: a rising word line is a selecting X."""
    return "select" if edge == "rise" else "release"


def flat_size(sizing):
    """Finger counts of a sizing file in the model's terms."""
    try:
        size = {name: sizing["addrconv"][name]["fingers"]
                for name in ("mna", "mpl", "mpy", "inv1n", "inv1p", "inv2n", "inv2p")}
        size.update(mnr=sizing["replica"]["mnr"]["fingers"], mpr=sizing["replica"]["mpr"]["fingers"])
        enable = sizing["enconv"]
        size.update({name: enable[name]["fingers"] for name in ("mne", "mple", "mnre", "mpre")})
        size.update({f"e{name}": enable[name]["fingers"] for name in ("inv1n", "inv1p")})
        size.update({name: enable[name]["fingers"] for name in ("buf1n", "buf1p", "buf2n", "buf2p")})
        size.update({f"p{name}": sizing["predecoder"][name]["fingers"] for name in ("nand_n", "nand_p", "inv_n", "inv_p")})
        size.update({name: sizing["lcdrv"][name]["fingers"] for name in ("nandn", "nandp", "drvn", "drvp")})
        size.update(bench_n=sizing["bench"]["inv_n"]["fingers"], bench_p=sizing["bench"]["inv_p"]["fingers"])
    except (KeyError, TypeError):
        raise SizingError("the sizing lacks a finger count that the delay model needs") from None
    return size
