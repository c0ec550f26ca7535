import copy
import json
import math
import os
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from .delaymodel import ADDRESS_STAGES, BUDGET_NS, SIGMAS, STAGE_BLOCK, STAGES, Model, ModelError, flat_size, read_fits
from .kits import get_kit
from .sizing import BITS, DECAP_RATIO, SizingError, gate_area, load, mirror_ratio

# CONSTRAINTS
MARGIN_MIN = 1.25  # I_input(V_trip) over I_MPL + I_MPY
SETTLE_BELOW = 0.2  # times VDDH, selected X under INV1's trip
HALVED_ABOVE = 0.1  # V, X of the halved replica over INV1's trip, at ss
MISMATCH_MAX = 25.0  # %
SETUP_MAX = 3.0e-9  # s, address change to every predecoded line settled
# SG13G2 sets its walk's slots from the predicted setup instead, and its decoder is not laid out, so
# neither bound is held there; both are printed.
HELD_ON = {"setup": ("sky130",), "x_halved": ("sky130",)}
SETUP_WEIGHT = 0.05  # of the worst judged setup, so that equal enable delays prefer the faster address path
# At the mismatch cases each converter is also held at the model's SIGMAS of its own spread: the margin,
# X's settled level and, on SKY130, the setup.
MARGIN_SIGMA_MIN = 1.0
SETTLE_BELOW_SIGMA = 0.1  # V, selected X under INV1's trip, as far as the halved replica's X must sit over it
# The word line's rise from EN at the mismatch cases is held to the specification's delay row, which
# leaves half of SKY130's 2.0 ns of EN in the walk for the edge's last 40 % and the model's error. SG13G2
# sets its walk from the sizing instead.
RISE_SIGMA_MAX_NS = {"sky130": 1.0}
K_RANGE = (1.2, 4.0)
HALVED_CORNERS = ("ss_cold", "ss_hot")
HALVED_VDDL = 0.9  # times nominal VDDL, where the halved-replica bound is held

# SEARCH
MAX_EVALUATIONS = 300_000  # model evaluations, one per sizing and case
SECOND_EVALUATIONS = 60_000  # the second method's count
SECOND_SEED = 13
MOVES = (-4, -2, -1, 1, 2, 4)
MIRROR_FACTORS = (0.5, 0.75, 1.25, 1.5, 2.0)
SCALES = (0.5, 0.7, 1.4, 2.0)  # relative moves of one variable
# The array's precharge converter is a copy of enconv, and its row must end left of the tap column
# between bits 7 and 8, where the PRE inverter's VDDL riser climbs. Each MNE finger adds 0.43 um, and
# 26 fingers put the inverter past the riser.
VARIABLES = {  # name: (least, greatest, step)
    "mne": (4, 25, 1), "mple": (2, 96, 1), "mnre": (4, 32, 1), "mpre": (2, 96, 2),
    "einv1n": (1, 32, 1), "einv1p": (1, 32, 1), "buf1n": (1, 32, 1), "buf1p": (1, 48, 1),
    "buf2n": (1, 64, 1), "buf2p": (1, 96, 1),
    "nandn": (1, 32, 1), "nandp": (1, 32, 1), "drvn": (1, 48, 1), "drvp": (1, 64, 1),
    "mna": (8, 48, 1), "mpl": (1, 64, 1), "mnr": (8, 48, 1), "mpr": (4, 96, 4),
    "inv1n": (1, 32, 1), "inv1p": (1, 32, 1), "inv2n": (1, 16, 1), "inv2p": (1, 16, 1),
    "pnand_n": (1, 16, 1), "pnand_p": (1, 16, 1), "pinv_n": (1, 16, 1), "pinv_p": (1, 32, 1),
}
# Pairs scaled together so that k stays: load and diode, and each replica's input device and diode
MIRRORS = (("mple", "mpre"), ("mpl", "mpr"), ("mnre", "mpre"), ("mnr", "mpr"))
# Near threshold a 20 mV mismatch moves the current by about 2 times at ss and -40 C, and one replica
# sets every load of its line, so each replica's input device holds at least this many fingers (at
# least as many as the device it copies). Two of 80 mismatch samples failed with two fingers.
REPLICA_FINGERS_MIN = {"mnr": 8, "mnre": 4}

# START POINT AND FIXED SIZES
START = {"mne": 16, "mple": 16, "mnre": 4, "mpre": 8, "einv1n": 2, "einv1p": 2, "buf1n": 2, "buf1p": 4,
         "buf2n": 8, "buf2p": 16, "nandn": 6, "nandp": 3, "drvn": 6, "drvp": 12,
         "mna": 8, "mpl": 8, "mnr": 8, "mpr": 16, "mpy": 1, "inv1n": 2, "inv1p": 4, "inv2n": 2, "inv2p": 4,
         "pnand_n": 2, "pnand_p": 2, "pinv_n": 2, "pinv_p": 4, "bench_n": 8, "bench_p": 16}
DECAP = (4.0, 4.0)  # um, one bias-line decoupling finger
GEOMETRY = {  # sizing device: fitted device whose finger it uses
    ("bitcell", "pd"): "cell_pd", ("bitcell", "ac"): "cell_access", ("bitcell", "pu"): "cell_pu",
    ("addrconv", "mna"): "stack", ("addrconv", "mpl"): "load", ("addrconv", "mpy"): "keeper",
    **{("addrconv", f"inv{stage}{polarity}"): f"vddh_{polarity}" for stage in (1, 2) for polarity in "np"},
    ("replica", "mnr"): "stack", ("replica", "mpr"): "load",
    ("enconv", "mne"): "stack", ("enconv", "mple"): "load", ("enconv", "mnre"): "stack", ("enconv", "mpre"): "load",
    **{("enconv", f"{stage}{polarity}"): f"vddh_{polarity}" for stage in ("inv1", "buf1", "buf2") for polarity in "np"},
    **{("predecoder", f"{gate}_{polarity}"): f"vddh_{polarity}" for gate in ("nand", "inv") for polarity in "np"},
    **{("lcdrv", f"{gate}{polarity}"): f"vddh_{polarity}" for gate in ("nand", "drv") for polarity in "np"},
    **{("bench", f"inv_{polarity}"): f"vddl_{polarity}" for polarity in "np"},
}
# COLUMN PERIPHERY
# Stated sizes, not searched: device: (fitted device, finger width in its widths, fingers). The hand
# calculation behind them is in doc/array.rst.
PERIPHERY = {
    "pre_p": ("vddh_p", 1, 1), "eq_p": ("vddh_p", 1, 1), "prein_n": ("vddl_n", 1, 4), "prein_p": ("vddl_p", 1, 8),
    "webuf1_n": ("vddl_n", 1, 2), "webuf1_p": ("vddl_p", 1, 4), "webuf2_n": ("vddl_n", 1, 8), "webuf2_p": ("vddl_p", 1, 16),
    "wr_n": ("stack", 8, 1), "din_n": ("vddl_n", 1, 1), "din_p": ("vddl_p", 1, 1),
    "rd_n": ("vddh_n", 1, 1), "rd_p": ("vddh_p", 1, 1), "qo_n": ("vddl_n", 1, 1), "qo_p": ("vddl_p", 1, 1),
}
# Sizing file entries of the flat names
PLACES = {
    **{name: ("addrconv", name) for name in ("mna", "mpl", "mpy", "inv1n", "inv1p", "inv2n", "inv2p")},
    "mnr": ("replica", "mnr"), "mpr": ("replica", "mpr"),
    **{name: ("enconv", name) for name in ("mne", "mple", "mnre", "mpre", "buf1n", "buf1p", "buf2n", "buf2p")},
    "einv1n": ("enconv", "inv1n"), "einv1p": ("enconv", "inv1p"),
    **{f"p{name}": ("predecoder", name) for name in ("nand_n", "nand_p", "inv_n", "inv_p")},
    **{name: ("lcdrv", name) for name in ("nandn", "nandp", "drvn", "drvp")},
    "bench_n": ("bench", "inv_n"), "bench_p": ("bench", "inv_p"),
}
OVERALL_WEIGHT = 0.1  # of the worst delay over every VDDL and shift
AREA_WEIGHT = 1e-4  # ns per finger, so that equal delays prefer the smaller sizing
# The model reads fitted constants of three to four digits and is tens of percent from ngspice, so its
# figures are written to 1 ps, 1 mV and a thousandth of a percent or a margin, no finer.
FIGURE_DECIMALS = 3
SCORE_DECIMALS = 4
INFEASIBLE = 1e3  # ns, added to the objective of a sizing that breaks a constraint
VIOLATION_WEIGHT = 1e3  # ns per unit past a limit, so that the search walks to the feasible side first


def k_of(size):
    return mirror_ratio(size["mna"], size["mnr"], size["mpr"], size["mpl"])


def k_enable(size):
    return mirror_ratio(size["mne"], size["mnre"], size["mpre"], size["mple"])


def fingers(size):
    return sum(size.values())


def nominal_vddl(model, case):
    return abs(case.vddl - model.fits["corners"][case.corner]["vddl"]) < 1e-6


def judged(model):
    """The cases that the specification judges: any VDDL without a shift, or nominal VDDL with a shift.

    VDDL 10 % low together with a shift is printed, never held.
    """
    return np.array([case.shift == 0 or nominal_vddl(model, case) for case in model.cases])


def halved_case(model, case):
    nominal = model.fits["corners"][case.corner]["vddl"]
    return case.corner in HALVED_CORNERS and case.shift == 0 and abs(case.vddl - HALVED_VDDL * nominal) < 1e-6


def violations(model, size, result):
    """Every broken constraint as (name, case label or '', amount past the limit, limit, value)."""
    found = []
    held = judged(model)

    def each(name, values, limit, above, mask=held):
        for case, keep, value in zip(model.cases, mask, values):
            if not keep:
                continue
            value = float(value)
            past = (value - limit) if above else (limit - value)
            if not math.isfinite(value) or past > 0:
                found.append((name, case.label, past if math.isfinite(past) else math.inf, limit, value))

    for suffix in ("", "_e"):
        trip = result["trip" + suffix]
        each("margin" + suffix, result["margin" + suffix], MARGIN_MIN, above=False)
        each("x_low" + suffix, result["x_low" + suffix] - (trip - SETTLE_BELOW * model.vddh), 0.0, above=True)
        each("margin" + suffix + "_sigma", result["margin" + suffix + "_sigma"], MARGIN_SIGMA_MIN, above=False,
             mask=model.sigma_cases)
        each("x_low" + suffix + "_sigma", result["x_low" + suffix + "_sigma"] - (trip - SETTLE_BELOW_SIGMA), 0.0,
             above=True, mask=model.sigma_cases)
    each("mismatch_pct", result["mismatch_pct"], MISMATCH_MAX, above=True)
    if model.kit.name in HELD_ON["setup"]:
        each("setup", result["setup"] * 1e9, SETUP_MAX * 1e9, above=True)
        each("setup_sigma", result["setup_sigma"] * 1e9, SETUP_MAX * 1e9, above=True, mask=model.sigma_cases)
    if model.kit.name in RISE_SIGMA_MAX_NS:
        each("rise_sigma", result["rise_sigma"] * 1e9, RISE_SIGMA_MAX_NS[model.kit.name], above=True, mask=model.sigma_cases)
    for edge in ("rise", "fall"):
        for case, value in zip(model.cases, result[edge]):
            if not math.isfinite(float(value)):
                found.append((f"wl_{edge}", case.label, math.inf, 0.0, math.inf))
    for index, case in enumerate(model.cases):
        if halved_case(model, case) and model.kit.name in HELD_ON["x_halved"]:
            above = float(result["x_halved"][index] - result["trip"][index])
            if not above >= HALVED_ABOVE:
                found.append(("x_halved", case.label, HALVED_ABOVE - above, HALVED_ABOVE, above))
    for name, k in (("k", k_of(size)), ("k_e", k_enable(size))):
        if not K_RANGE[0] <= k <= K_RANGE[1]:
            found.append((name, "", min(abs(k - K_RANGE[0]), abs(k - K_RANGE[1])), K_RANGE, k))
    # MPR comes in fours, so that the halved replica of the planted fault is still an even count.
    for name, diode, input_name, replica_name in (("mpr", "mpr", "mna", "mnr"), ("mpre", "mpre", "mne", "mnre")):
        unit = VARIABLES[diode][2]
        if size[diode] % unit or size[diode] < unit:
            found.append((name, "", 1.0, unit, size[diode]))
        if size[replica_name] > size[input_name]:
            found.append((replica_name, "", 1.0, size[input_name], size[replica_name]))
        if size[replica_name] < REPLICA_FINGERS_MIN[replica_name]:
            found.append((replica_name, "", 1.0, REPLICA_FINGERS_MIN[replica_name], size[replica_name]))
    return found


def pick(values, mask=None, greatest=True):
    """Index of the greatest (or least) value, among the cases that mask keeps; infinity counts as greatest."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(np.isnan(values)):
        raise ModelError("no values to pick from, or a value that is not a number")
    keep = np.ones(values.shape, dtype=bool) if mask is None else np.asarray(mask, dtype=bool)
    kept = np.flatnonzero(keep)
    if kept.size == 0:
        raise ModelError("no case is left to pick from")
    chosen = np.argmax(values[kept]) if greatest else np.argmin(values[kept])
    return int(kept[chosen])


def nominal_cases(model):
    """Cases at nominal VDDL and no shift, where the specification binds the word-line delay."""
    return np.array([case.shift == 0 and nominal_vddl(model, case) for case in model.cases])


def objective(model, size):
    """Worst delay at nominal VDDL and no shift, a tenth of the worst over every case, and penalties."""
    result = model.evaluate(size)
    slowest = np.maximum(result["rise"], result["fall"]) * 1e9
    finite = np.isfinite(slowest)
    # A case that never switches is a violation of its own, so the delay terms take the finite cases
    # and keep steering the search while some case is still stuck.
    bound = float(slowest[pick(slowest, nominal_cases(model) & finite)]) if (nominal_cases(model) & finite).any() else 100.0
    overall = float(slowest[pick(slowest, finite)]) if finite.any() else 100.0
    setup = result["setup"][judged(model)] * 1e9
    delay = bound + OVERALL_WEIGHT * overall + SETUP_WEIGHT * (float(np.max(setup)) if np.all(np.isfinite(setup)) else 100.0)
    broken = violations(model, size, result)
    score = delay + AREA_WEIGHT * fingers(size)
    if broken:
        score += INFEASIBLE + VIOLATION_WEIGHT * sum(min(amount, 10.0) for _, _, amount, _, _ in broken)
    return score, result, broken


# SEARCH
# The halved-replica bound couples k, the mirror's current density and INV1's trip, which one finger
# at a time cannot reach, so the search first walks a grid of converter cores and descends from the
# best few.
# The replica's input device is the smallest allowed or as large as the input device, because its
# mismatch moves every load of the line.
CORE_GRID = {"mna": (8, 16, 32), "mpl": (8, 16, 32), "k": (1.25, 1.5, 2.0, 2.5), "inv1n": (2, 4, 8, 16)}
CORE_STARTS = 3


def cores(start):
    for mna in CORE_GRID["mna"]:
        for mnr in sorted({REPLICA_FINGERS_MIN["mnr"], mna}):
            for mpl in CORE_GRID["mpl"]:
                for k in CORE_GRID["k"]:
                    for inv1n in CORE_GRID["inv1n"]:
                        mpr = max(4, 4 * round(k * mpl * mnr / mna / 4))
                        size = dict(start)
                        size.update(mna=mna, mpl=mpl, mnr=mnr, mpr=mpr, inv1n=inv1n)
                        yield size


def search(model, start, max_evaluations=MAX_EVALUATIONS):
    """Grid of converter cores, then steepest descent from the best of them, bounded by a count of model
    evaluations. Returns the best sizing, its result, its broken constraints, the descent steps and the score.
    """
    ranked = []
    for core in cores(start):
        if model.evaluations + len(model.cases) > max_evaluations:
            break
        score, _, _ = objective(model, core)
        ranked.append((score, len(ranked), core))
    ranked.sort(key=lambda entry: entry[:2])
    best = None
    steps = 0
    for _, _, core in ranked[:CORE_STARTS] or [(0, 0, start)]:
        found = descend(model, core, max_evaluations)
        steps += found[3]
        if best is None or found[4] < best[4]:
            best = found
    return best[0], best[1], best[2], steps, best[4]


def moves(size):
    """Every neighbour of a sizing: each variable stepped and scaled, and each load with its diode scaled together."""
    for name, (least, greatest, step) in VARIABLES.items():
        current = size[name]
        values = {current + move * step for move in MOVES}
        values |= {step * round(current * factor / step) for factor in SCALES}
        for value in sorted(values):
            if value != current and least <= value <= greatest:
                yield {**size, name: value}
    for load_name, diode in MIRRORS:
        for factor in MIRROR_FACTORS:
            load_fingers = round(size[load_name] * factor)
            unit = VARIABLES[diode][2]
            diode_fingers = max(unit, unit * round(size[diode] * factor / unit))
            if (load_fingers, diode_fingers) != (size[load_name], size[diode]) and \
                    VARIABLES[load_name][0] <= load_fingers <= VARIABLES[load_name][1] and diode_fingers <= VARIABLES[diode][1]:
                yield {**size, load_name: load_fingers, diode: diode_fingers}


def descend(model, start, max_evaluations):
    """Steepest descent over finger counts from start."""
    best = dict(start)
    best_score, best_result, best_broken = objective(model, best)
    steps = 0
    while True:
        moved = None
        for candidate in moves(best):
            if model.evaluations + len(model.cases) > max_evaluations:
                return best, best_result, best_broken, steps, best_score
            score, result, broken = objective(model, candidate)
            if score < best_score - 1e-9 and (moved is None or score < moved[0]):
                moved = (score, candidate, result, broken)
        if moved is None:
            return best, best_result, best_broken, steps, best_score
        best_score, best, best_result, best_broken = moved
        steps += 1


def second_search(model, start, evaluations=SECOND_EVALUATIONS, seed=SECOND_SEED):
    """Differential evolution over the same variables, rounded to their steps, with a fixed seed and a
    count of model evaluations. Returns its best sizing and score.
    """
    names = list(VARIABLES)
    bounds = [(VARIABLES[name][0], VARIABLES[name][1]) for name in names]
    population = 10
    generations = max(1, evaluations // (len(model.cases) * population * len(names)) - 1)

    def sizing(vector):
        size = dict(start)
        for name, value in zip(names, vector):
            step = VARIABLES[name][2]
            size[name] = int(min(VARIABLES[name][1], max(VARIABLES[name][0], step * round(value / step))))
        return size

    found = differential_evolution(lambda vector: objective(model, sizing(vector))[0], bounds, seed=seed,
                                   popsize=population, maxiter=generations, tol=0, polish=False,
                                   x0=[start[name] for name in names], updating="immediate")
    best = sizing(found.x)
    return best, objective(model, best)[0]


ROW_CELLS = ("lcdrv", "addrconv")  # drawn to the bit cell's row pitch


def row_check(kit, sizing):
    """Every finger must fit the row pitch shared with the bit cell; width then costs length only."""
    widest = kit.row_widest
    if widest <= 0:
        raise SizingError(f"{kit.name}: the row pitch of {kit.row_pitch} um leaves no diffusion height for a finger")
    for cell in ROW_CELLS:
        for name, entry in sizing[cell].items():
            if entry["w"] > widest + 1e-9:
                raise SizingError(f"{kit.name}: {cell}.{name} needs a {entry['w']} um finger, but the "
                                  f"{kit.row_pitch} um row pitch fits at most {widest:.3f} um")


def initial(kit):
    """A sizing file of the start point, every finger taken from a fitted geometry."""
    fitted = {device.name: device for device in kit.fit_devices}
    out = {"source": "", "kit": kit.name}
    for (cell, name), device in GEOMETRY.items():
        out.setdefault(cell, {})[name] = {"w": fitted[device].w, "l": fitted[device].l, "fingers": 1}
    out["periphery"] = {name: {"w": round(fitted[device].w * width, 4), "l": fitted[device].l, "fingers": count}
                        for name, (device, width, count) in PERIPHERY.items()}
    out["replica"]["decap"] = {"w": DECAP[0], "l": DECAP[1], "fingers": 1}
    out["enconv"]["decap"] = {"w": DECAP[0], "l": DECAP[1], "fingers": 1}
    return written(out, START)


def decap_fingers(decap, loads, load):
    need = DECAP_RATIO * loads * gate_area(load)
    return max(1, math.ceil(need / (decap["w"] * decap["l"]) - 1e-9))


def written(sizing, size):
    """The sizing file with the searched finger counts put in."""
    out = copy.deepcopy(sizing)
    for name, (cell, device) in PLACES.items():
        out[cell][device]["fingers"] = size[name]
    out["replica"]["decap"]["fingers"] = decap_fingers(out["replica"]["decap"], BITS, out["addrconv"]["mpl"])
    out["enconv"]["decap"]["fingers"] = decap_fingers(out["enconv"]["decap"], 1, out["enconv"]["mple"])
    return out


def stage_table(result, index, stages=STAGES, key="stages"):
    return {edge: {stage: round(float(result[key][edge][stage][index]) * 1e9, FIGURE_DECIMALS) for stage in stages}
            for edge in ("rise", "fall")}


def summary(model, size, result):
    """Figures of the chosen sizing for the sizing file: both k, and the worst case of each figure."""
    cases = model.cases
    held = judged(model)
    sigma = model.sigma_cases

    def figure(values, greatest=True, mask=None):
        index = pick(values, mask=mask, greatest=greatest)
        return {"value": round(float(values[index]), FIGURE_DECIMALS), "case": cases[index].label}

    worst_index = pick(np.maximum(result["rise"], result["fall"]))
    halved = np.array([float(result["x_halved"][index] - result["trip"][index]) if halved_case(model, case)
                       else math.inf for index, case in enumerate(cases)])
    setup_index = pick(result["setup"], mask=held)
    figures = {
        "k": round(k_of(size), 4),
        "k_enable": round(k_enable(size), 4),
        "wl_rise_ns": figure(result["rise"] * 1e9),
        "wl_fall_ns": figure(result["fall"] * 1e9),
        "mismatch_pct": figure(result["mismatch_pct"], mask=held),
        "margin": figure(result["margin"], greatest=False, mask=held),
        "margin_enable": figure(result["margin_e"], greatest=False, mask=held),
        "x_low_below_trip_v": figure(result["trip"] - result["x_low"], greatest=False, mask=held),
        "x_halved_above_trip_v": figure(halved, greatest=False),
        "setup_ns": figure(result["setup"] * 1e9, mask=held),
        "setup_not_judged_ns": figure(result["setup"] * 1e9, mask=~held),
        "address_rise_ns": figure(result["address_rise"] * 1e9),
        "address_fall_ns": figure(result["address_fall"] * 1e9),
        "worst_case": cases[worst_index].label,
        "worst_stages_ns": stage_table(result, worst_index),
        "setup_case_address_stages_ns": stage_table(result, setup_index, ADDRESS_STAGES, "address_stages"),
    }
    # A model of chosen cases may hold no mismatch case.
    if sigma.any():
        figures.update({
            "sigmas": SIGMAS,
            "sigma_ratio": figure(result["sigma_ratio"], mask=sigma),
            "sigma_ratio_enable": figure(result["sigma_ratio_e"], mask=sigma),
            "margin_sigma": figure(result["margin_sigma"], greatest=False, mask=sigma),
            "margin_enable_sigma": figure(result["margin_e_sigma"], greatest=False, mask=sigma),
            "x_low_below_trip_sigma_v": figure(result["trip"] - result["x_low_sigma"], greatest=False, mask=sigma),
            "x_low_enable_below_trip_sigma_v": figure(result["trip_e"] - result["x_low_e_sigma"], greatest=False, mask=sigma),
            "setup_sigma_ns": figure(result["setup_sigma"] * 1e9, mask=sigma),
            "wl_rise_sigma_ns": figure(result["rise_sigma"] * 1e9, mask=sigma),
        })
    return figures


def budget_lines(stages_ns):
    """Each block's share of a case's stage delays against its budget."""
    lines = []
    for edge, stages in stages_ns.items():
        totals = {}
        for stage, delay in stages.items():
            totals[STAGE_BLOCK[stage]] = totals.get(STAGE_BLOCK[stage], 0.0) + delay
        for block, total in totals.items():
            state = "within" if total <= BUDGET_NS[block] else "over"
            lines.append(f"{edge} {block}: {total:.3f} ns predicted, {state} its {BUDGET_NS[block]:.1f} ns budget")
    return lines


def size_kit(kit_name, fits_path=None, out=None, max_evaluations=MAX_EVALUATIONS, second=False):
    kit = get_kit(kit_name)
    fits = read_fits(fits_path or f"fits/{kit.name}.json", kit.name)
    start_file = initial(kit)
    row_check(kit, start_file)
    model = Model(kit.name, fits, fits["capacitance"])
    best, result, broken, steps, score = search(model, flat_size(start_file), max_evaluations)
    descent_evaluations = model.evaluations
    document = written(start_file, best)
    document["source"] = f"orishift size --kit {kit.name} wrote this file from fits/{kit.name}.json; rerun it rather than editing"
    document["predicted"] = summary(model, best, result)
    document["predicted"]["budget_case"], document["predicted"]["budget_stages_ns"] = budget_case(model, result)
    document["search"] = {"model_evaluations": descent_evaluations, "steps": steps, "score": round(score, SCORE_DECIMALS),
                          "broken": [f"{name} {label}: {value:.4g} against {limit}" for name, label, _, limit, value in broken]}
    if second:
        other, other_score = second_search(Model(kit.name, fits, fits["capacitance"]), flat_size(start_file))
        document["search"]["second"] = {"method": "differential evolution", "seed": SECOND_SEED,
                                        "model_evaluations": SECOND_EVALUATIONS, "score": round(other_score, SCORE_DECIMALS),
                                        "better_by_pct": round(100 * (score - other_score) / score, 3)}
    path = Path(out or f"sizing/{kit.name}.json")
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(finite_only(document), indent=1, allow_nan=False)
    text = "{" + text[1:].lstrip()
    temporary = path.with_suffix(".tmp")
    temporary.write_text(text + "\n")
    try:
        load(temporary, kit.name)
    except SizingError:
        temporary.unlink()
        raise
    os.replace(temporary, path)
    return path, document, model, best, result, broken


def finite_only(value):
    """A copy with every infinite or undefined number as null, which JSON can carry."""
    if isinstance(value, dict):
        return {key: finite_only(item) for key, item in value.items()}
    if isinstance(value, list):
        return [finite_only(item) for item in value]
    if isinstance(value, float) and not math.isfinite(value):
        return None
    return value


def budget_case(model, result):
    """Stage delays at the budget's own case: the slowest corner at nominal VDDL and no shift."""
    index = pick(np.maximum(result["rise"], result["fall"]), nominal_cases(model))
    return model.cases[index].label, stage_table(result, index)


def report_lines(document):
    predicted = document["predicted"]
    lines = [f"k = {predicted['k']} (address), {predicted['k_enable']} (enable)"]
    for key in ("wl_rise_ns", "wl_fall_ns", "mismatch_pct", "margin", "margin_enable", "x_low_below_trip_v",
                "x_halved_above_trip_v", "setup_ns", "address_rise_ns", "address_fall_ns", "sigma_ratio", "sigma_ratio_enable",
                "margin_sigma", "margin_enable_sigma", "x_low_below_trip_sigma_v", "x_low_enable_below_trip_sigma_v",
                "setup_sigma_ns", "wl_rise_sigma_ns"):
        if key in predicted:
            lines.append(f"{key}: {predicted[key]['value']} at {predicted[key]['case']}")
    lines.append(f"setup_ns, not judged: {predicted['setup_not_judged_ns']['value']} at {predicted['setup_not_judged_ns']['case']}")
    lines.append(f"stages at {predicted['budget_case']}:")
    lines += ["  " + line for line in budget_lines(predicted["budget_stages_ns"])]
    second = document["search"].get("second")
    if second:
        lines.append(f"second search ({second['method']}, seed {second['seed']}, {second['model_evaluations']} evaluations):"
                     f" score {second['score']} against {document['search']['score']}, better by {second['better_by_pct']} %")
    for line in document["search"]["broken"]:
        lines.append(f"constraint not met: {line}")
    return lines


def verify_lines(kit_name, document, model, result, count, workers=None):
    """Simulate the count slowest cases on both paths and print every stage, predicted against ngspice."""
    from .verify import simulate

    kit = get_kit(kit_name)
    slowest = np.maximum(result["rise"], result["fall"])
    finite = np.isfinite(slowest)
    order = [pick(slowest, nominal_cases(model) & finite)]
    order += [int(index) for index in np.argsort(-slowest, kind="stable")
              if finite[index] and int(index) not in order][:count - 1]
    cases = [model.cases[index] for index in order]
    lines = []
    for path, stages, key, prefix, trip in (("enable", STAGES, "stages", "", "trip_e"),
                                            ("address", ADDRESS_STAGES, "address_stages", "address_", "trip")):
        edges = [(float(result[prefix + "rise"][index]), float(result[prefix + "fall"][index])) for index in order]
        if not all(math.isfinite(value) for pair in edges for value in pair):
            raise ModelError("a case to simulate has no finite predicted delay, so its run length is unknown")
        simulated = simulate(kit, document, cases, [float(result[trip][index]) for index in order], limit=count,
                             workers=workers, predicted=edges, path=path)
        lines.append(f"{len(cases)} ngspice runs of the {path} path")
        for index, case, measured_stages in zip(order, cases, simulated):
            for edge in ("rise", "fall"):
                predicted = sum(float(result[key][edge][stage][index]) for stage in stages)
                measured = sum(measured_stages[edge].values())
                parts = " ".join(f"{stage} {float(result[key][edge][stage][index]) * 1e9:.3f}/{measured_stages[edge][stage] * 1e9:.3f}"
                                 for stage in stages)
                lines.append(f"{case.label} {path} {edge}: {parts}; word line {predicted * 1e9:.3f}/{measured * 1e9:.3f} ns "
                             f"(model/ngspice, {100 * (predicted / measured - 1):+.1f} %)")
    return lines


WALK_MARGIN = 1.5  # on each predicted figure that sets a walk of the kit's own
WALK_TAIL_NS = 0.5  # least time from EN's fall to the slot's end, as on SKY130


def walk_window(setup, rise, fall):
    """EN's rise and fall and the slot's length, in ns, from the worst setup and word-line edges.

    EN rises after the setup and stays high for the rising edge. The slot ends once the falling edge is
    done, less the setup of the next slot, before whose EN rise the last word line must be low.
    """
    en_rise = round(WALK_MARGIN * setup, 1)
    en_fall = round(en_rise + WALK_MARGIN * rise, 1)
    slot = round(max(en_fall + WALK_MARGIN * fall - en_rise, en_fall + WALK_TAIL_NS), 1)
    return en_rise, en_fall, slot


def walk_timing(kit_name, fits_path=None, sizing_path=None):
    """A kit's walk from the committed sizing's worst predictions over the judged cases."""
    kit = get_kit(kit_name)
    fits = read_fits(fits_path or f"fits/{kit.name}.json", kit.name)
    model = Model(kit.name, fits, fits["capacitance"])
    result = model.evaluate(flat_size(load(sizing_path or f"sizing/{kit.name}.json", kit.name)))
    held = judged(model)
    worst = {key: float(np.max(result[key][held])) * 1e9 for key in ("setup", "rise", "fall")}
    # The walk also covers a converter at the model's sigmas of its own mismatch.
    for key in ("setup", "rise"):
        worst[key] = max(worst[key], float(np.max(result[key + "_sigma"][model.sigma_cases])) * 1e9)
    if not all(math.isfinite(value) for value in worst.values()):
        raise ModelError(f"{kit.name}: a judged case never switches, so no walk can be set")
    en_rise, en_fall, slot = walk_window(worst["setup"], worst["rise"], worst["fall"])
    return {"predicted_ns": {key: round(value, 2) for key, value in worst.items()},
            "en_rise_ns": en_rise, "en_fall_ns": en_fall, "slot_ns": slot}
