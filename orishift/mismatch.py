import math

import numpy as np

from .corners import FitError, corners
from . import fit
from .kits import get_kit
from .spice import Run, run_all

# Each finger of a run is an instance of its own and draws its own mismatch, so one run holds every
# sample of a corner. The draws follow .option seed, which the run folder's rndseed does not set.
SAMPLES = 400
SEED = 21
CORNERS = ("ss_cold", "ss_hot")
VDDL_SHARE = 0.9  # VDDL 10 % low, where the specification judges mismatch
DRAIN_SHARE = 0.5  # of VDDH across both devices, about INV1's trip
LOAD_GATES = tuple(round(0.30 + 0.05 * index, 2) for index in range(15))  # load |Vgs| over VDDH
DIGITS = 2  # a spread from 400 samples is known to about 3.5 %
RUNS_PER_CORNER = 1


class MismatchError(ValueError):
    pass


def deck(kit, corner):
    """Input and load fingers of the converters, SAMPLES of each, in the kit's mismatch library."""
    stack = next(device for device in kit.fit_devices if device.name == "stack")
    load = next(device for device in kit.fit_devices if device.name == "load")
    drain = DRAIN_SHARE * corner.vddh
    lines = [f"* orishift mismatch {kit.name} {corner.name}", *kit.mismatch_lines(corner.process),
             f".option seed={SEED}", f".temp {corner.temp}", ""]

    # SOURCES
    # The load's source and bulk sit at 0 with gate and drain below it, as in the fit's decks.
    lines += [f"vgn gn 0 {VDDL_SHARE * corner.vddl:.6g}", f"vdn dn 0 {drain:.6g}",
              f"vgp gp 0 {-LOAD_GATES[0] * corner.vddh:.6g}", f"vdp dp 0 {-drain:.6g}", ""]

    # FINGERS
    for index in range(SAMPLES):
        lines.append(f"vin{index} dn dn{index} 0")
        lines.append(kit.instance(f"n{index}", stack.role, f"dn{index}", "gn", "0", "0", stack.w, stack.l))
        lines.append(f"vip{index} dp dp{index} 0")
        lines.append(kit.instance(f"p{index}", load.role, f"dp{index}", "gp", "0", "0", load.w, load.l))
    lines.append("")

    gates = [-level * corner.vddh for level in LOAD_GATES]
    step = gates[1] - gates[0]
    control = [".control", f"dc vgp {gates[0]:.6g} {gates[-1]:.6g} {step:.6g}",
               "wrdata stack.txt " + " ".join(f"i(vin{index})" for index in range(SAMPLES)),
               "wrdata load.txt " + " ".join(f"i(vip{index})" for index in range(SAMPLES)),
               "quit", ".endc", ".end", ""]
    return Run(f"mismatch_{corner.name}", "\n".join(lines + control), init=kit.spice_init(), data=["stack.txt", "load.txt"])


def spread(currents, what):
    """Standard deviation of ln |I| over the samples, refused where a sample is missing or not a current."""
    values = np.abs(np.asarray(currents, dtype=float))
    if values.size != SAMPLES:
        raise MismatchError(f"{what}: {values.size} samples where {SAMPLES} were run")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MismatchError(f"{what}: a sample carries no current or is not a number")
    logs = np.log(values)
    # A set of equal samples can still give a spread of about 1e-15 from the rounding of its mean.
    if np.all(logs == logs[0]):
        raise MismatchError(f"{what}: every sample is alike, so the run drew no mismatch")
    sigma = float(np.std(logs, ddof=1))
    return fit.snap(sigma, fit.significant_step(sigma, DIGITS))


def columns(data, what):
    """The sample columns of a wrdata table, in sample order, one row per sweep point."""
    names = [name for name in data if name != "v-sweep"]
    if len(names) != SAMPLES or "v-sweep" not in data:
        raise MismatchError(f"{what}: {len(names)} current columns and {'a' if 'v-sweep' in data else 'no'} sweep column")
    return np.array([data[name] for name in names], dtype=float).T


def corner_entry(kit, corner, result):
    """Per-finger spreads of one corner: the input device at VDDL 10 % low and the load over its gate."""
    stack = columns(result.data["stack.txt"], f"{corner.name} stack")
    load = columns(result.data["load.txt"], f"{corner.name} load")
    if len(stack) != len(LOAD_GATES) or len(load) != len(LOAD_GATES):
        raise MismatchError(f"{corner.name}: {len(load)} sweep points where {len(LOAD_GATES)} were run")
    return {
        "vddl_v": round(VDDL_SHARE * corner.vddl, 4),
        "vds_v": round(DRAIN_SHARE * corner.vddh, 4),
        "stack_sigma": spread(stack[0], f"{corner.name} stack"),
        "load_vgs_v": [round(level * corner.vddh, 4) for level in LOAD_GATES],
        "load_sigma": [spread(row, f"{corner.name} load at |Vgs| {level * corner.vddh:.3g} V") for row, level in zip(load, LOAD_GATES)],
    }


def measure(kit_name, limits=None, workers=None):
    """The mismatch section of a fit file: per-finger spreads of ln I at the slow corners."""
    kit = get_kit(kit_name)
    chosen = [corner for corner in corners(kit.name, limits) if corner.name in CORNERS]
    if [corner.name for corner in chosen] != list(CORNERS):
        raise FitError(f"the limits of kit {kit.name} lack a corner of {', '.join(CORNERS)}")
    runs = [deck(kit, corner) for corner in chosen]
    results = run_all(runs, f"mismatch_{kit.name}", limit=RUNS_PER_CORNER * len(chosen), workers=workers)
    return {
        "samples": SAMPLES,
        "seed": SEED,
        "about": "standard deviation of ln I_D over one-finger samples of the fit's stack and load geometries,"
                 " each its own mismatch draw; stack at Vgs = vddl_v, load over load_vgs_v, |Vds| = vds_v",
        "corners": {corner.name: corner_entry(kit, corner, result) for corner, result in zip(chosen, results)},
    }


# COMPOSITION
# One finger's spread falls as 1 / sqrt(fingers). The diode passes its input device's current and its
# own spread on to the mirrored load, so the load spreads with MNR, MPR and MPL, and the ratio of the
# input's current to the load's with all four.
def load_sigma(entry, vgs):
    """The load finger's spread at a load |Vgs|, interpolated over the measured gates.

    A bias outside them has no spread (NaN), which the sizing counts as a broken constraint.
    """
    gates, sigmas = np.asarray(entry["load_vgs_v"]), np.asarray(entry["load_sigma"])
    vgs = np.asarray(vgs, dtype=float)
    inside = (vgs >= gates[0] - 1e-9) & (vgs <= gates[-1] + 1e-9)
    return np.where(inside, np.interp(vgs, gates, sigmas), np.nan)


def converter_sigmas(entry, vgs, input_fingers, replica_fingers, load_fingers, diode_fingers):
    """Spreads of ln I of the input device, of the mirrored load, and of their ratio."""
    stack = entry["stack_sigma"]
    load = load_sigma(entry, vgs)
    mirror = load ** 2 * (1 / load_fingers + 1 / diode_fingers)
    return {
        "input": stack / math.sqrt(input_fingers),
        "load": np.sqrt(stack ** 2 / replica_fingers + mirror),
        "ratio": np.sqrt(stack ** 2 * (1 / input_fingers + 1 / replica_fingers) + mirror),
    }


def read_section(document, kit_name):
    """The mismatch section of a fit document, with each of its corners checked."""
    section = document.get("mismatch")
    if not isinstance(section, dict) or not isinstance(section.get("corners"), dict):
        raise MismatchError(f"the fit of kit {kit_name} has no mismatch section")
    for name in CORNERS:
        entry = section["corners"].get(name)
        if not isinstance(entry, dict):
            raise MismatchError(f"the mismatch section of kit {kit_name} has no corner {name}")
        gates, sigmas = entry.get("load_vgs_v"), entry.get("load_sigma")
        numbers = [entry.get("stack_sigma"), entry.get("vddl_v"), *(gates or []), *(sigmas or [])]
        if not isinstance(gates, list) or not isinstance(sigmas, list) or len(gates) != len(sigmas) or len(gates) < 2 \
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0
                           for value in numbers) or any(high <= low for low, high in zip(gates, gates[1:])):
            raise MismatchError(f"the mismatch entry of kit {kit_name} at {name} is incomplete or not in order")
    return section
