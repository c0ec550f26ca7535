import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .fit import drain_current
from .kits import get_kit
from .sizing import WORDS, SizingError


class ModelError(ValueError):
    pass


SHIFTS = (-0.10, 0.0, 0.10)  # V_TH,LOW shifts, V
VDDL_FACTORS = (0.9, 1.0, 1.1)  # VDDL of nominal and plus or minus 10 %
GRID = 121  # points of a node's voltage range
BISECTIONS = 40
# Wiring of a 16-cell word line, fF, from the extracted SKY130 row16. SG13G2 has no layout yet and
# borrows the figure.
WORD_LINE_WIRE_FF = {"sky130": 19.95, "sg13g2": 19.95}
FIT_FIELDS = ("vth", "alpha", "k_sat", "m", "p_v", "eta", "vds_ref")

# Budget of the selecting path at the worst corner, ns
BUDGET_NS = {"predecoder": 0.3, "converter": 0.3, "driver": 0.3}
STAGES = ("nand", "predecoded", "converter", "inv1", "inv2", "inv3")
STAGE_BLOCK = {"nand": "predecoder", "predecoded": "predecoder", "converter": "converter",
               "inv1": "driver", "inv2": "driver", "inv3": "driver"}

# Fitted device of every sized role
FIT_OF = {
    "stack": "stack", "mpl": "load", "mpr": "load", "mpy": "keeper",
    "inv1n": "vddh_n", "inv2n": "vddh_n", "inv3n": "vddh_n",
    "inv1p": "vddh_p", "inv2p": "vddh_p", "inv3p": "vddh_p",
    "nand_n": "vddl_n", "inv_n": "vddl_n", "bench_n": "vddl_n",
    "nand_p": "vddl_p", "inv_p": "vddl_p", "bench_p": "vddl_p",
    "access": "cell_access",
}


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
    return data


class Model:
    """The alpha-power delay model of the decoder on one kit, from its fit file and capacitances.

    Every quantity is an array over the cases (corner, VDDL and shift), so one call covers them all.
    """

    def __init__(self, kit_name, fits, capacitance, wire_ff=None, cases=None):
        self.kit = get_kit(kit_name)
        self.fits = fits
        self.capacitance = capacitance
        self.wire_ff = WORD_LINE_WIRE_FF[kit_name] if wire_ff is None else wire_ff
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
        self._caps = {(role, kind): self._role_caps(role, kind) for role in FIT_OF for kind in ("cg", "cd")}
        self._chain = self._chain_table()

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
        params, ratio = self._params[role]
        vgs, vds = np.asarray(vgs, dtype=float), np.maximum(np.asarray(vds, dtype=float), 1e-6)
        ndim = max(vgs.ndim, vds.ndim)
        shaped = {key: value.reshape(value.shape + (1,) * (ndim - 1)) for key, value in params.items()}
        temp = self.temp.reshape(self.temp.shape + (1,) * (ndim - 1))
        return fingers * drain_current(vgs, vds, shaped, ratio, temp)

    def cap(self, role, kind):
        return self._caps[(role, kind)]

    def _chain_table(self):
        """Current of one stack chain, both gates at VDDL, tabulated over its drain voltage.

        The middle node is solved by bisection, with the upper device's body effect left out.
        """
        drain = np.linspace(0.0, self.vddh[0], GRID)
        drains = np.broadcast_to(drain, (len(self.cases), GRID))
        gate = self.vddl[:, None]
        low, high = np.zeros_like(drains), drains.copy()
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            upper = self.current("stack", gate - middle, drains - middle)
            lower = self.current("stack", np.broadcast_to(gate, drains.shape), middle)
            below = lower < upper
            low, high = np.where(below, middle, low), np.where(below, high, middle)
        return self.current("stack", np.broadcast_to(gate, drains.shape), (low + high) / 2)

    def stack(self, chains, x):
        """Current of chains parallel chains at drain voltage x, an array over the cases or (cases, points)."""
        x = np.asarray(x, dtype=float)
        position = np.clip(x / self.vddh[0] * (GRID - 1), 0, GRID - 1 - 1e-9)
        index = position.astype(int)
        fraction = position - index
        rows = np.arange(len(self.cases)).reshape((-1,) + (1,) * (x.ndim - 1))
        table = self._chain
        return chains * (table[rows, index] * (1 - fraction) + table[rows, index + 1] * fraction)

    # BIAS POINTS

    def solve(self, rising):
        """Bisection over [0, VDDH] for every case: rising(v) is true below the root."""
        low, high = np.zeros(len(self.cases)), self.vddh.copy()
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            below = rising(middle)
            low, high = np.where(below, middle, low), np.where(below, high, middle)
        return (low + high) / 2

    def vbias(self, size, mpr_fingers):
        """VBIAS where the diode MPR carries the replica's current."""
        return self.solve(lambda v: self.current("mpr", self.vddh - v, self.vddh - v, mpr_fingers)
                          > self.stack(size["chains"], v))

    def trip(self, size):
        """INV1's switching point, where both devices carry the same current at half VDDH out."""
        half = self.vddh / 2
        return self.solve(lambda v: self.current("inv1n", v, half, size["inv1n"])
                          < self.current("inv1p", self.vddh - v, half, size["inv1p"]))

    def settle(self, down, up):
        """The X voltage where the pull-down current down(x) meets the pull-up current up(x)."""
        return self.solve(lambda v: down(v) < up(v))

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

    # STAGES

    def loads(self, size):
        """Capacitance of every node of the timed path, in F."""
        cg, cd = (lambda role: self.cap(role, "cg")), (lambda role: self.cap(role, "cd"))
        pre = size["pre"]
        nands = 8  # EN reaches every NAND3 of both predecoders
        return {
            "en": nands * (pre["nand_n"] * cg("nand_n") + pre["nand_p"] * cg("nand_p"))
            + size["bench_n"] * cd("bench_n") + size["bench_p"] * cd("bench_p"),
            "nand": pre["inv_n"] * cg("inv_n") + pre["inv_p"] * cg("inv_p")
            + pre["nand_n"] * cd("nand_n") + 3 * pre["nand_p"] * cd("nand_p"),
            "predecoded": 4 * size["stack"] * cg("stack") + pre["inv_n"] * cd("inv_n") + pre["inv_p"] * cd("inv_p"),
            "converter": size["stack"] * cd("stack") + size["mpl"] * cd("mpl") + size["mpy"] * cd("mpy")
            + size["inv1n"] * cg("inv1n") + size["inv1p"] * cg("inv1p"),
            "inv1": size["inv2n"] * cg("inv2n") + size["inv2p"] * cg("inv2p") + size["mpy"] * cg("mpy")
            + size["inv1n"] * cd("inv1n") + size["inv1p"] * cd("inv1p"),
            "inv2": size["inv3n"] * cg("inv3n") + size["inv3p"] * cg("inv3p")
            + size["inv2n"] * cd("inv2n") + size["inv2p"] * cd("inv2p"),
            "inv3": 2 * WORDS * cg("access") + self.wire_ff * 1e-15
            + size["inv3n"] * cd("inv3n") + size["inv3p"] * cd("inv3p"),
        }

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

    def evaluate(self, size):
        """Bias points, margins and stage delays of one sizing, arrays over the cases."""
        self.evaluations += len(self.cases)
        loads = self.loads(size)
        vddh, vddl = self.vddh, self.vddl
        result = {}

        # BIAS
        vbias = self.vbias(size, size["mpr"])
        halved = self.vbias(size, size["mpr"] // 2)
        trip = self.trip(size)

        def column(value, like):
            value = np.asarray(value, dtype=float)
            return value.reshape(value.shape + (1,) * (np.ndim(like) - value.ndim))

        def stack(x):
            return self.stack(size["stack"], x)

        def load(x, bias=vbias, fingers=size["mpl"]):
            return self.current("mpl", column(vddh - bias, x), column(vddh, x) - x, fingers)

        def keeper(x):
            return self.current("mpy", column(vddh, x), column(vddh, x) - x, size["mpy"])

        result.update(vbias=vbias, trip=trip, vbias_halved=halved)
        result["margin"] = stack(trip) / (load(trip) + keeper(trip))
        result["x_low"] = self.settle(stack, load)
        result["x_halved"] = self.settle(stack, lambda x: load(x, halved) + keeper(x))

        # SELECTING EDGE
        pre = size["pre"]
        rise, fall = {}, {}
        en_rise = loads["en"] * vddl / self.current("bench_p", vddl, vddl / 2, size["bench_p"])
        en_fall = loads["en"] * vddl / self.current("bench_n", vddl, vddl / 2, size["bench_n"])
        rise["nand"], slope = self.gate(loads["nand"], "fall", "nand_n", pre["nand_n"], vddl, en_rise, series=3)
        rise["predecoded"], slope = self.gate(loads["predecoded"], "rise", "inv_p", pre["inv_p"], vddl, slope)
        converter = loads["converter"]
        voltage = self.grid(vddh, trip)
        pull_down = stack(voltage) - load(voltage) - keeper(voltage)
        rise["converter"] = self.slope_term("stack", vddl, slope) + self.ramp(converter, voltage, pull_down)
        x_slope = converter * vddh / np.maximum(stack(trip) - load(trip) - keeper(trip), 1e-30)
        rise["inv1"], slope = self.gate(loads["inv1"], "rise", "inv1p", size["inv1p"], vddh, x_slope)
        rise["inv2"], slope = self.gate(loads["inv2"], "fall", "inv2n", size["inv2n"], vddh, slope)
        rise["inv3"], _ = self.gate(loads["inv3"], "rise", "inv3p", size["inv3p"], vddh, slope)

        # RELEASING EDGE
        fall["nand"], slope = self.gate(loads["nand"], "rise", "nand_p", pre["nand_p"], vddl, en_fall)
        fall["predecoded"], slope = self.gate(loads["predecoded"], "fall", "inv_n", pre["inv_n"], vddl, slope)
        # Once the predecoded line has dropped below V_TH the stack is taken as off, so MPL alone lifts X.
        voltage = self.grid(np.minimum(result["x_low"], trip), trip)
        fall["converter"] = np.maximum(0.0, self.slope_term("stack", vddl, slope, turning_off=True)
                                       + self.ramp(converter, voltage, load(voltage)))
        x_slope = converter * vddh / load(trip)
        fall["inv1"], slope = self.gate(loads["inv1"], "fall", "inv1n", size["inv1n"], vddh, x_slope)
        fall["inv2"], slope = self.gate(loads["inv2"], "rise", "inv2p", size["inv2p"], vddh, slope)
        fall["inv3"], _ = self.gate(loads["inv3"], "fall", "inv3n", size["inv3n"], vddh, slope)

        result["stages"] = {"rise": rise, "fall": fall}
        result["rise"] = sum(rise.values())
        result["fall"] = sum(fall.values())
        shorter = np.minimum(result["rise"], result["fall"])
        with np.errstate(invalid="ignore"):
            result["mismatch_pct"] = np.where(np.isfinite(shorter), 100 * np.abs(result["rise"] - result["fall"]) / shorter, np.inf)
        return result


def flat_size(sizing):
    """Finger counts of a sizing file in the model's terms."""
    try:
        lcdrv, replica, pre, bench = sizing["lcdrv"], sizing["replica"], sizing["predecoder"], sizing["bench"]
        size = {name: lcdrv[name]["fingers"] for name in ("mpl", "mpy", "inv1n", "inv1p", "inv2n", "inv2p", "inv3n", "inv3p")}
        size.update(stack=lcdrv["mna"]["fingers"], chains=replica["chains"], mpr=replica["mpr"]["fingers"],
                    bench_n=bench["inv_n"]["fingers"], bench_p=bench["inv_p"]["fingers"],
                    pre={name: pre[name]["fingers"] for name in ("nand_n", "nand_p", "inv_n", "inv_p")})
    except (KeyError, TypeError):
        raise SizingError("the sizing lacks a finger count that the delay model needs") from None
    return size
