import copy
import json
import math
import os
from pathlib import Path

import numpy as np

from .delaymodel import BUDGET_NS, STAGE_BLOCK, STAGES, Model, ModelError, flat_size, read_fits
from .kits import get_kit
from .sizing import DECAP_RATIO, WORDS, SizingError, gate_area, load

# CONSTRAINTS
MARGIN_MIN = 1.25  # I_stack(V_trip) over I_MPL + I_MPY
SETTLE_BELOW = 0.2  # times VDDH, selected X under INV1's trip
HALVED_ABOVE = 0.1  # V, X of the halved replica over INV1's trip, at ss
MISMATCH_MAX = 25.0  # %
K_RANGE = (1.5, 4.0)
CHAINS_MIN = 2  # replica chains, which keeps its mismatch at most 1/sqrt(2) of one chain's
HALVED_CORNERS = ("ss_cold", "ss_hot")
HALVED_VDDL = 0.9  # times nominal VDDL, where the halved-replica bound is held

# SEARCH
MAX_EVALUATIONS = 400_000  # model evaluations, one per sizing and case
MOVES = (-4, -2, -1, 1, 2, 4)
MIRROR_FACTORS = (0.5, 0.75, 1.25, 1.5, 2.0)
SCALES = (0.5, 0.7, 1.4, 2.0)  # relative moves of one variable
VARIABLES = {  # name: (least, greatest, step)
    "stack": (1, 16, 1),
    "chains": (CHAINS_MIN, 16, 1),
    "mpl": (1, 64, 1),
    "mpr": (2, 64, 2),
    "inv1n": (1, 48, 1),
    "inv1p": (1, 24, 1),
    "inv2n": (1, 24, 1),
    "inv2p": (1, 32, 1),
    "inv3n": (1, 32, 1),
    "inv3p": (1, 48, 1),
    "pre.nand_n": (1, 24, 1),
    "pre.nand_p": (1, 24, 1),
    "pre.inv_n": (1, 32, 1),
    "pre.inv_p": (1, 64, 1),
}

# START POINT AND FIXED SIZES
START = {"stack": 4, "chains": 2, "mpl": 2, "mpr": 4, "mpy": 1, "inv1n": 2, "inv1p": 1, "inv2n": 2, "inv2p": 4,
         "inv3n": 4, "inv3p": 8, "pre": {"nand_n": 4, "nand_p": 2, "inv_n": 4, "inv_p": 8}}
ADDRESS_INVERTER = {"ainv_n": 1, "ainv_p": 2}  # off the timed path, because the address is set up before EN
BENCH_INVERTER = {"inv_n": 8, "inv_p": 16}  # the benches' input inverters
DECAP = (4.0, 4.0)  # um, one VBIAS decoupling finger
GEOMETRY = {  # sizing device: fitted device whose finger it uses
    ("bitcell", "pd"): "cell_pd", ("bitcell", "ac"): "cell_access", ("bitcell", "pu"): "cell_pu",
    ("lcdrv", "mna"): "stack", ("lcdrv", "mnb"): "stack", ("lcdrv", "mpl"): "load", ("lcdrv", "mpy"): "keeper",
    **{("lcdrv", f"inv{stage}{polarity}"): f"vddh_{polarity}" for stage in (1, 2, 3) for polarity in "np"},
    **{("predecoder", f"{gate}_{polarity}"): f"vddl_{polarity}" for gate in ("ainv", "nand", "inv") for polarity in "np"},
    ("replica", "mpr"): "load",
    **{("bench", f"inv_{polarity}"): f"vddl_{polarity}" for polarity in "np"},
}
OVERALL_WEIGHT = 0.1  # of the worst delay over every VDDL and shift
AREA_WEIGHT = 1e-4  # ns per finger, so that equal delays prefer the smaller sizing
INFEASIBLE = 1e3  # ns, added to the objective of a sizing that breaks a constraint
VIOLATION_WEIGHT = 1e3  # ns per unit past a limit, so that the search walks to the feasible side first


def k_of(size):
    return size["stack"] / size["chains"] * size["mpr"] / size["mpl"]


def get(size, name):
    if name.startswith("pre."):
        return size["pre"][name[4:]]
    return size[name]


def put(size, name, value):
    changed = copy.deepcopy(size)
    if name.startswith("pre."):
        changed["pre"][name[4:]] = value
    else:
        changed[name] = value
    return changed


def fingers(size):
    return sum(value for key, value in size.items() if isinstance(value, int)) + sum(size["pre"].values())


def halved_case(model, case):
    nominal = model.fits["corners"][case.corner]["vddl"]
    return case.corner in HALVED_CORNERS and case.shift == 0 and abs(case.vddl - HALVED_VDDL * nominal) < 1e-6


def violations(model, size, result):
    """Every broken constraint as (name, case label or '', amount past the limit, limit, value)."""
    found = []
    cases = model.cases

    def each(name, values, limit, above):
        for case, value in zip(cases, values):
            value = float(value)
            past = (value - limit) if above else (limit - value)
            if not math.isfinite(value) or past > 0:
                found.append((name, case.label, past if math.isfinite(past) else math.inf, limit, value))

    each("margin", result["margin"], MARGIN_MIN, above=False)
    each("x_low", result["x_low"] - (result["trip"] - SETTLE_BELOW * model.vddh), 0.0, above=True)
    each("mismatch_pct", result["mismatch_pct"], MISMATCH_MAX, above=True)
    for edge in ("rise", "fall"):
        for case, value in zip(cases, result[edge]):
            if not math.isfinite(float(value)):
                found.append((f"wl_{edge}", case.label, math.inf, 0.0, math.inf))
    halved = [index for index, case in enumerate(cases) if halved_case(model, case)]
    for index in halved:
        above = float(result["x_halved"][index] - result["trip"][index])
        if not above >= HALVED_ABOVE:
            found.append(("x_halved", cases[index].label, HALVED_ABOVE - above, HALVED_ABOVE, above))
    k = k_of(size)
    if not K_RANGE[0] <= k <= K_RANGE[1]:
        found.append(("k", "", min(abs(k - K_RANGE[0]), abs(k - K_RANGE[1])), K_RANGE, k))
    if size["chains"] > size["stack"] or size["chains"] < CHAINS_MIN:
        found.append(("chains", "", 1.0, CHAINS_MIN, size["chains"]))
    if size["mpr"] % 2 or size["mpr"] < 2:
        found.append(("mpr", "", 1.0, 2, size["mpr"]))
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
    return np.array([case.shift == 0 and abs(case.vddl - model.fits["corners"][case.corner]["vddl"]) < 1e-6
                     for case in model.cases])


def objective(model, size):
    """Worst delay at nominal VDDL and no shift, a tenth of the worst over every case, and penalties."""
    result = model.evaluate(size)
    slowest = np.maximum(result["rise"], result["fall"]) * 1e9
    finite = np.isfinite(slowest)
    # A case that never switches is a violation of its own, so the delay terms take the finite cases
    # and keep steering the search while some case is still stuck.
    bound = float(slowest[pick(slowest, nominal_cases(model) & finite)]) if (nominal_cases(model) & finite).any() else 100.0
    overall = float(slowest[pick(slowest, finite)]) if finite.any() else 100.0
    delay = bound + OVERALL_WEIGHT * overall
    broken = violations(model, size, result)
    score = delay + AREA_WEIGHT * fingers(size)
    if broken:
        score += INFEASIBLE + VIOLATION_WEIGHT * sum(min(amount, 10.0) for _, _, amount, _, _ in broken)
    return score, result, broken


# CONVERTER CORES
# The halved-replica bound couples k, the mirror's current density and INV1's trip, which one finger
# at a time cannot reach, so the search first walks a grid of cores and descends from the best few.
CORE_GRID = {"stack": (4, 8, 12, 16), "mpl": (8, 16, 32, 48, 64), "k": (2.0, 2.5, 3.0),
             "inv1n": (4, 8, 16, 24, 32), "inv1p": (1, 2)}
CORE_STARTS = 3


def cores(start):
    for stack in CORE_GRID["stack"]:
        for mpl in CORE_GRID["mpl"]:
            for k in CORE_GRID["k"]:
                chains = CHAINS_MIN
                mpr = max(2, 2 * round(k * mpl * chains / stack / 2))
                for inv1n in CORE_GRID["inv1n"]:
                    for inv1p in CORE_GRID["inv1p"]:
                        size = copy.deepcopy(start)
                        size.update(stack=stack, chains=chains, mpl=mpl, mpr=mpr, inv1n=inv1n, inv1p=inv1p)
                        yield size


def search(model, start, max_evaluations=MAX_EVALUATIONS):
    """Grid of converter cores, then steepest descent from the best of them, bounded by a count of model
    evaluations. Returns the best sizing, its result, its broken constraints and the descent steps.
    """
    ranked = []
    for core in cores(start):
        if model.evaluations + len(model.cases) > max_evaluations:
            break
        score, result, broken = objective(model, core)
        ranked.append((score, len(ranked), core))
    ranked.sort(key=lambda entry: entry[:2])
    best = None
    steps = 0
    for _, _, core in ranked[:CORE_STARTS] or [(0, 0, start)]:
        found = descend(model, core, max_evaluations)
        steps += found[3]
        if best is None or found[4] < best[4]:
            best = found
    return best[0], best[1], best[2], steps


def moves(size):
    """Every neighbour of a sizing: each variable stepped and scaled, and MPL with MPR scaled together."""
    for name, (least, greatest, step) in VARIABLES.items():
        current = get(size, name)
        values = {current + move * step for move in MOVES}
        values |= {step * round(current * factor / step) for factor in SCALES}
        for value in sorted(values):
            if value != current and least <= value <= greatest:
                yield put(size, name, value)
    # MPL and MPR scale together, which moves VBIAS while k stays
    for factor in MIRROR_FACTORS:
        mpl = round(size["mpl"] * factor)
        mpr = max(2, 2 * round(size["mpr"] * factor / 2))
        if (mpl, mpr) != (size["mpl"], size["mpr"]) and 1 <= mpl <= VARIABLES["mpl"][1] and mpr <= VARIABLES["mpr"][1]:
            yield put(put(size, "mpl", mpl), "mpr", mpr)


def descend(model, start, max_evaluations):
    """Steepest descent over finger counts from start."""
    best = copy.deepcopy(start)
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


def row_check(kit, sizing):
    """Every finger must fit the row pitch shared with the bit cell; width then costs length only."""
    widest = kit.row_widest
    if widest <= 0:
        raise SizingError(f"{kit.name}: the row pitch of {kit.row_pitch} um leaves no diffusion height for a finger")
    for name, entry in sizing["lcdrv"].items():
        if entry["w"] > widest + 1e-9:
            raise SizingError(f"{kit.name}: lcdrv.{name} needs a {entry['w']} um finger, but the "
                              f"{kit.row_pitch} um row pitch fits at most {widest:.3f} um")


def initial(kit):
    """A sizing file of the start point, every finger taken from a fitted geometry."""
    fitted = {device.name: device for device in kit.fit_devices}
    out = {"source": "", "kit": kit.name}
    for (cell, name), device in GEOMETRY.items():
        out.setdefault(cell, {})[name] = {"w": fitted[device].w, "l": fitted[device].l, "fingers": 1}
    out["replica"]["chains"] = 1
    out["replica"]["decap"] = {"w": DECAP[0], "l": DECAP[1], "fingers": 1}
    for name, value in ADDRESS_INVERTER.items():
        out["predecoder"][name]["fingers"] = value
    for name, value in BENCH_INVERTER.items():
        out["bench"][name]["fingers"] = value
    return written(out, START)


def written(sizing, size):
    """The sizing file with the searched finger counts put in."""
    out = copy.deepcopy(sizing)
    lcdrv = out["lcdrv"]
    for name in ("mpl", "mpy", "inv1n", "inv1p", "inv2n", "inv2p", "inv3n", "inv3p"):
        lcdrv[name]["fingers"] = size[name]
    lcdrv["mna"]["fingers"] = lcdrv["mnb"]["fingers"] = size["stack"]
    out["replica"]["chains"] = size["chains"]
    out["replica"]["mpr"]["fingers"] = size["mpr"]
    decap = out["replica"]["decap"]
    need = DECAP_RATIO * WORDS * gate_area(lcdrv["mpl"])
    decap["fingers"] = max(1, math.ceil(need / (decap["w"] * decap["l"]) - 1e-9))
    for name, value in size["pre"].items():
        out["predecoder"][name]["fingers"] = value
    return out


def summary(model, size, result):
    """Figures of the chosen sizing for the sizing file: k, s, and the worst case of each figure."""
    cases = model.cases

    def figure(values, greatest=True):
        index = pick(values, greatest=greatest)
        return {"value": round(float(values[index]), 4), "case": cases[index].label}

    worst_index = pick(np.maximum(result["rise"], result["fall"]))
    stages = {edge: {stage: round(float(result["stages"][edge][stage][worst_index]) * 1e9, 4) for stage in STAGES}
              for edge in ("rise", "fall")}
    return {
        "k": round(k_of(size), 4),
        "s": round(size["stack"] / size["chains"], 4),
        "wl_rise_ns": figure(result["rise"] * 1e9),
        "wl_fall_ns": figure(result["fall"] * 1e9),
        "mismatch_pct": figure(result["mismatch_pct"]),
        "margin": figure(result["margin"], greatest=False),
        "x_low_below_trip_v": figure(result["trip"] - result["x_low"], greatest=False),
        "x_halved_above_trip_v": figure(np.array(
            [float(result["x_halved"][index] - result["trip"][index]) if halved_case(model, case)
             else math.inf for index, case in enumerate(cases)]), greatest=False),
        "worst_case": cases[worst_index].label,
        "worst_stages_ns": stages,
    }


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


def size_kit(kit_name, fits_path=None, out=None, max_evaluations=MAX_EVALUATIONS):
    kit = get_kit(kit_name)
    fits = read_fits(fits_path or f"fits/{kit.name}.json", kit.name)
    start_file = initial(kit)
    row_check(kit, start_file)
    model = Model(kit.name, fits, fits["capacitance"])
    best, result, broken, steps = search(model, flat_size(start_file), max_evaluations)
    document = written(start_file, best)
    document["source"] = f"orishift size --kit {kit.name} wrote this file from fits/{kit.name}.json; rerun it rather than editing"
    document["predicted"] = summary(model, best, result)
    document["predicted"]["budget_case"], document["predicted"]["budget_stages_ns"] = budget_case(model, result)
    document["search"] = {"model_evaluations": model.evaluations, "steps": steps,
                          "broken": [f"{name} {label}: {value:.4g} against {limit}" for name, label, _, limit, value in broken]}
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
    stages = {edge: {stage: round(float(result["stages"][edge][stage][index]) * 1e9, 4) for stage in STAGES}
              for edge in ("rise", "fall")}
    return model.cases[index].label, stages


def report_lines(document):
    predicted = document["predicted"]
    lines = [f"k = {predicted['k']}, s = {predicted['s']}"]
    for key in ("wl_rise_ns", "wl_fall_ns", "mismatch_pct", "margin", "x_low_below_trip_v", "x_halved_above_trip_v"):
        lines.append(f"{key}: {predicted[key]['value']} at {predicted[key]['case']}")
    lines.append(f"stages at {predicted['budget_case']}:")
    lines += ["  " + line for line in budget_lines(predicted["budget_stages_ns"])]
    for line in document["search"]["broken"]:
        lines.append(f"constraint not met: {line}")
    return lines


def verify_lines(kit_name, document, model, result, count, workers=None):
    """Simulate the count slowest cases and print every stage, predicted against ngspice."""
    from .verify import simulate

    kit = get_kit(kit_name)
    slowest = np.maximum(result["rise"], result["fall"])
    finite = np.isfinite(slowest)
    order = [pick(slowest, nominal_cases(model) & finite)]
    order += [int(index) for index in np.argsort(-slowest, kind="stable")
              if finite[index] and int(index) not in order][:count - 1]
    cases = [model.cases[index] for index in order]
    edges = [(float(result["rise"][index]), float(result["fall"][index])) for index in order]
    if not all(math.isfinite(value) for pair in edges for value in pair):
        raise ModelError("a case to simulate has no finite predicted delay, so its run length is unknown")
    simulated = simulate(kit, document, cases, [float(result["trip"][index]) for index in order], limit=count,
                         workers=workers, predicted=edges)
    lines = [f"{len(cases)} ngspice runs"]
    for index, case, stages in zip(order, cases, simulated):
        for edge in ("rise", "fall"):
            predicted = sum(float(result["stages"][edge][stage][index]) for stage in STAGES)
            measured = sum(stages[edge].values())
            parts = " ".join(f"{stage} {float(result['stages'][edge][stage][index]) * 1e9:.3f}/{stages[edge][stage] * 1e9:.3f}"
                             for stage in STAGES)
            lines.append(f"{case.label} {edge}: {parts}; word line {predicted * 1e9:.3f}/{measured * 1e9:.3f} ns "
                         f"(model/ngspice, {100 * (predicted / measured - 1):+.1f} %)")
    return lines
