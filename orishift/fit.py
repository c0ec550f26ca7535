import json
import math
import os
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import capacitance, mismatch
from . import shift as vshift
from .corners import FitError, corners
from .kits import get_kit
from .spice import Result, Run, read_wrdata, run_all

BOLTZMANN_Q = 8.617333e-5  # k/q, V/K
SHIFTS = (0.0, 0.10, -0.10)  # V_TH,LOW shifts, V
SHIFT_TAGS = {0.0: "s0", 0.10: "sp", -0.10: "sm"}
VDDL_SPREAD = 0.10  # VDDL of nominal and plus or minus 10 %
VDDH_WINDOW = 0.5  # a VDDH gate is fitted from half swing to full swing
OUTPUT_LEVELS = {"vddl": (0.9, 1.1), "vddh": (0.75, 1.0)}  # gate levels of the output curves, times the supply
STEP = 0.005  # V, gate sweep
DRAIN_STEP = 0.01  # V, drain sweep
PROBE = "vth_probe"
PROBE_W = 1.0  # um, the threshold probe of the shift check
PROBE_VDS = 0.05  # V
PROBE_CURRENT = 1e-7  # A per square, constant-current V_TH
RUNS_PER_CORNER = 1
# WRITTEN PRECISION
STEPS = {"vth": 1e-3, "alpha": 1e-3, "m": 1e-3, "eta": 1e-4, "p_v": 1e-3}
K_DIGITS = 4  # significant digits of k_sat
SHIFT_STEP = 1e-4  # V, the measured shift and V_TH probes
ERROR_STEP = 0.1  # %, the fit's own error figures
TOLERANCE = 1e-12  # least_squares ftol, xtol and gtol
MAX_NFEV = 2000  # least_squares evaluations of one run
M_RANGE = (1.0, 3.0)  # bounds of the subthreshold factor
SWEEP_START = -0.3  # V, gate sweeps start below zero, because some low-threshold devices conduct at zero
LINEAR_FLOOR = 0.05  # output-curve error is taken above this fraction of the drain supply


# MODEL


def overdrive(vgs, vth, alpha, m, temp):
    """Gate overdrive continued smoothly below threshold, n phi_t ln(1 + exp((Vgs - V_TH) / n phi_t)).

    n is alpha times the device's own subthreshold factor m, so that below threshold the current
    falls by one decade per m phi_t ln 10 of gate voltage, as the device's does.
    """
    slope = alpha * m * BOLTZMANN_Q * (temp + 273.15)
    return slope * np.logaddexp(0.0, (np.asarray(vgs, dtype=float) - vth) / slope)


def saturation_current(vgs, params, ratio, temp):
    """Eq. (1.3)'s alpha-power current, I = k (W/L) Vov^alpha, magnitudes in A and V."""
    vov = overdrive(vgs, params["vth"], params["alpha"], params["m"], temp)
    return params["k_sat"] * 1e-6 * ratio * vov ** params["alpha"]


def drain_current(vgs, vds, params, ratio, temp):
    """Saturation current above V_D0 = P_v Vov^(alpha/2), and (2 - v) v of it below, v = Vds / V_D0.

    V_TH rises by eta per volt that Vds falls below vds_ref, the drain voltage of the transfer fit (DIBL).
    """
    vds = np.asarray(vds, dtype=float)
    lowered = {**params, "vth": params["vth"] + params["eta"] * (params["vds_ref"] - vds)}
    knee = params["p_v"] * overdrive(vgs, lowered["vth"], params["alpha"], params["m"], temp) ** (params["alpha"] / 2)
    v = np.minimum(vds / knee, 1.0)
    return saturation_current(vgs, lowered, ratio, temp) * (2.0 - v) * v


def _solve(residual, start, low, high, scale):
    """least_squares run to tolerances far below the written steps, so that its answer depends on the
    data alone and not on where the solver gave up. A run that ends on its count is refused.
    """
    solution = least_squares(residual, start, bounds=(low, high), x_scale=scale,
                             ftol=TOLERANCE, xtol=TOLERANCE, gtol=TOLERANCE, max_nfev=MAX_NFEV)
    if solution.status <= 0:
        raise FitError(f"the fit did not converge in {MAX_NFEV} evaluations ({solution.message})")
    return solution


def snap(value, step):
    """value on the nearest multiple of a decimal step, with no binary residue in its digits."""
    return round(round(value / step) * step, max(0, -math.floor(math.log10(step) + 1e-9)))


def significant_step(value, digits):
    """The step of a value written to a count of significant digits."""
    return 10.0 ** (math.floor(math.log10(abs(value))) - digits + 1)


def quantised(residual, x, steps, low, high, scale, raw=None):
    """Round the constants of x to their steps in turn, refitting the rest with the rounded ones held.

    steps holds (index, step) in the order of rounding. A constant left out of steps is fitted again
    once the others are held, and returned unrounded. raw, if given, gets each rounded constant as it
    stood just before its rounding.
    """
    x = np.array(x, dtype=float)
    low, high, scale = (np.array(values, dtype=float) for values in (low, high, scale))
    held = []

    def refit():
        free = [position for position in range(len(x)) if position not in held]
        if not free:
            return

        def partial(values):
            full = x.copy()
            full[free] = values
            return residual(full)

        x[free] = _solve(partial, np.clip(x[free], low[free], high[free]), low[free], high[free], scale[free]).x

    for index, step in steps:
        refit()
        if raw is not None:
            raw.append(float(x[index]))
        x[index] = min(max(snap(x[index], step), low[index]), high[index])
        held.append(index)
    refit()
    return x


def fit_saturation(sweeps, ratio, temp, vth_guess=None, raw=None):
    """Fit V_TH, alpha, k and m to transfer curves; returns the constants and the worst error.

    sweeps is a list of (vgs, current, dvth): gate voltages and drain currents inside the device's
    window, and the threshold shift applied during that sweep. Errors are taken in log current, so
    every point weighs alike whatever its current. The search starts from a few thresholds around
    vth_guess, or across the window without one, because alpha and V_TH trade against each other.
    The constants come back rounded to their written steps (see quantised).
    """
    vgs = np.concatenate([np.asarray(sweep[0], dtype=float) for sweep in sweeps])
    current = np.concatenate([np.asarray(sweep[1], dtype=float) for sweep in sweeps])
    dvth = np.concatenate([np.full(len(sweep[0]), sweep[2]) for sweep in sweeps])
    if len(vgs) < 5:
        raise FitError(f"only {len(vgs)} points in the fit window")
    if np.any(current <= 0) or not np.all(np.isfinite(current)):
        raise FitError("a current in the fit window is zero, negative or not a number")
    target = np.log(current)

    def residual(x):
        vth, alpha, log_k, m = x
        return log_k + math.log(ratio) + alpha * np.log(overdrive(vgs - dvth, vth, alpha, m, temp)) - target

    low, high, scale = [-0.5, 0.5, -80.0, M_RANGE[0]], [2.0, 3.5, 10.0, M_RANGE[1]], [0.1, 0.2, 1.0, 0.2]
    if vth_guess is None:
        starts = np.linspace(0.0, float(vgs.max()), 7)
    else:
        starts = vth_guess + np.array([-0.1, 0.0, 0.1, 0.2])
    best = None
    for vth0 in starts:
        for alpha0 in (1.2, 2.0):
            vov0 = float(overdrive(vgs.max() - vth0, 0.0, alpha0, 1.5, temp))
            log_k0 = float(target.max() - math.log(ratio) - alpha0 * math.log(vov0))
            solution = _solve(residual, [vth0, alpha0, log_k0, 1.5], low, high, scale)
            if best is None or solution.cost < best.cost:
                best = solution

    # k_sat is rounded last, on its own significant digits rather than a step of log k.
    x = quantised(residual, best.x, [(0, STEPS["vth"]), (1, STEPS["alpha"]), (3, STEPS["m"])], low, high, scale, raw)
    k_sat = math.exp(x[2]) * 1e6
    if raw is not None:
        raw.append(k_sat)
    params = {"vth": float(x[0]), "alpha": float(x[1]), "k_sat": snap(k_sat, significant_step(k_sat, K_DIGITS)), "m": float(x[3])}
    model = saturation_current(vgs - dvth, params, ratio, temp)
    error = float(np.max(np.abs(model / current - 1.0)))
    return params, error


def fit_linear(curves, params, ratio, temp, vds_ref, floor, raw=None):
    """Fit P_v and eta to output curves, a list of (vgs, vds, current), with the transfer constants held.

    The error is taken where Vds is at least floor, because both currents vanish at Vds = 0. Both
    constants come back rounded to their written steps, eta first.
    """
    points = []
    for vgs, vds, current in curves:
        for drain, value in zip(vds, current):
            if drain >= floor and value > 0:
                points.append((vgs, drain, value))
    if len(points) < 5:
        raise FitError("too few points on the output curves")
    vgs, vds, current = (np.array(column, dtype=float) for column in zip(*points))
    target = np.log(current)

    def model(x):
        return drain_current(vgs, vds, {**params, "p_v": x[0], "eta": x[1], "vds_ref": vds_ref}, ratio, temp)

    def residual(x):
        return np.log(model(x)) - target

    low, high, scale = [math.exp(-6.0), 0.0], [math.exp(4.0), 0.5], [0.1, 0.01]
    best = None
    for guess in (-1.0, 0.0, 1.0):
        for eta in (0.0, 0.05):
            solution = _solve(residual, [math.exp(guess), eta], low, high, scale)
            if best is None or solution.cost < best.cost:
                best = solution
    x = quantised(residual, best.x, [(1, STEPS["eta"]), (0, STEPS["p_v"])], low, high, scale, raw)
    p_v, eta = float(x[0]), float(x[1])
    return p_v, eta, float(np.max(np.abs(model([p_v, eta]) / current - 1.0)))


# DECK


def window(corner, device):
    """Gate window of a device, as magnitudes, before any shift."""
    if device.gate == "vddl":
        return (1 - VDDL_SPREAD) * corner.vddl, (1 + VDDL_SPREAD) * corner.vddl
    return VDDH_WINDOW * corner.vddh, corner.vddh


def deck(kit, corner):
    """One ngspice run per corner: transfer curves at every shift, output curves, and the threshold probe."""
    devices = kit.fit_devices
    sign = {"n": 1, "p": -1}
    lines = [f"* orishift fit {kit.name} {corner.name}", *kit.model_lines(corner.process), f".temp {corner.temp}", ""]

    # SOURCES
    for polarity in "np":
        lines.append(f"vg{polarity} g{polarity} 0 0")
        for domain in ("vddl", "vddh"):
            lines.append(f"vd{polarity}_{domain} d{polarity}_{domain} 0 {sign[polarity] * corner.supply(domain)}")
    lines.append(f"vdn_probe dn_probe 0 {PROBE_VDS}")
    lines.append("")

    # DEVICES
    for device in devices:
        polarity = kit.device(device.role).polarity
        lines.append(f"vi_{device.name} d{polarity}_{device.drain} d_{device.name} 0")
        lines.append(kit.instance(device.name, device.role, f"d_{device.name}", f"g{polarity}", "0", "0", device.w, device.l))
    lines.append(f"vi_{PROBE} dn_probe d_{PROBE} 0")
    lines.append(kit.instance(PROBE, "stack", f"d_{PROBE}", "gn", "0", "0", PROBE_W, kit.device("stack").min_l))
    lines.append("")

    nmos = [device for device in devices if kit.device(device.role).polarity == "n"]
    pmos = [device for device in devices if kit.device(device.role).polarity == "p"]
    shifted = [device for device in nmos if kit.shifted(device.role)]
    paths = vshift.device_paths("\n".join(lines), kit.device("stack").model)

    def currents(group, extra=()):
        return " ".join([f"i(vi_{device.name})" for device in group] + [f"i(vi_{name})" for name in extra])

    control = [".control", *vshift.save_commands(kit, paths)]
    for amount in SHIFTS:
        tag = SHIFT_TAGS[amount]
        control += vshift.apply_commands(kit, paths, amount)
        group = nmos if amount == 0 else shifted
        control += [f"dc vgn {SWEEP_START} {corner.vddh} {STEP}", f"wrdata transfer_n_{tag}.txt {currents(group, [PROBE])}"]
    control += vshift.apply_commands(kit, paths, 0.0)
    control += [f"dc vgp {-SWEEP_START} {-corner.vddh} {-STEP}", f"wrdata transfer_p_s0.txt {currents(pmos)}"]

    # OUTPUT CURVES
    for polarity, group in (("n", nmos), ("p", pmos)):
        for gate, drain, members, level in output_sets(corner, group):
            control.append(f"alter vg{polarity} dc = {sign[polarity] * level:.4f}")
            stop = sign[polarity] * corner.supply(drain)
            control.append(f"dc vd{polarity}_{drain} 0 {stop} {sign[polarity] * DRAIN_STEP}")
            control.append(f"wrdata {output_file(polarity, gate, drain, level)} {currents(members)}")
        control.append(f"alter vg{polarity} dc = 0")
    control += ["quit", ".endc", ".end", ""]
    data = [f"transfer_n_{SHIFT_TAGS[amount]}.txt" for amount in SHIFTS] + ["transfer_p_s0.txt"]
    for polarity, group in (("n", nmos), ("p", pmos)):
        data += [output_file(polarity, gate, drain, level) for gate, drain, _, level in output_sets(corner, group)]
    return Run(corner.name, "\n".join(lines + control), init=kit.spice_init(), data=data)


def output_sets(corner, group):
    sets = []
    for gate in ("vddl", "vddh"):
        for drain in ("vddl", "vddh"):
            members = [device for device in group if device.gate == gate and device.drain == drain]
            if members:
                for factor in OUTPUT_LEVELS[gate]:
                    sets.append((gate, drain, members, factor * corner.supply(gate)))
    return sets


def output_file(polarity, gate, drain, level):
    return f"output_{polarity}_{gate}_{drain}_{round(level * 1000)}.txt"


# FIT OF ONE CORNER


def current_column(data, file, name):
    try:
        values = np.abs(np.array(data[file][f"i(vi_{name})"], dtype=float))
    except KeyError:
        raise FitError(f"{file}: no current of {name}") from None
    if not np.all(np.isfinite(values)):
        raise FitError(f"{file}: a current of {name} is not a number")
    return values


def sweep_scale(data, file):
    """The swept voltage in the device's own sense, positive where it turns the device on."""
    sign = -1.0 if file.split("_")[1] == "p" else 1.0
    if file not in data:
        raise FitError(f"{file}: not among the run's data")
    for key in ("v-sweep", "v(v-sweep)"):
        if key in data[file]:
            return sign * np.array(data[file][key], dtype=float)
    raise FitError(f"{file}: no sweep column")


def fit_corner(kit, corner, result, raw=None):
    """The shift check and the fitted constants of one corner's run, rounded as written.

    raw, if given, gets every written value as it stood before its rounding, with its step, keyed by
    the value's path in the fit file.
    """
    data = result.data
    unrounded = {} if raw is None else raw
    temp = corner.temp
    level = PROBE_CURRENT * PROBE_W / kit.device("stack").min_l

    # SHIFT CHECK
    def probe_vth(amount):
        file = f"transfer_n_{SHIFT_TAGS[amount]}.txt"
        return vshift.vth_constant_current(sweep_scale(data, file), current_column(data, file, PROBE), level)

    moved = {}
    try:
        before = probe_vth(0.0)
        for amount in SHIFTS[1:]:
            moved[amount] = vshift.check(amount, before, probe_vth(amount))
    except vshift.ShiftError as error:
        raise FitError(f"{kit.name} {corner.name}: threshold shift refused: {error}") from None
    shift = {}
    for key, value in (("vth_probe", before), ("plus", moved[0.10]), ("minus", moved[-0.10])):
        unrounded[f"shift/{corner.name}/{key}"] = (value, SHIFT_STEP)
        shift[key] = snap(value, SHIFT_STEP)

    fits = {}
    for device in kit.fit_devices:
        polarity = kit.device(device.role).polarity
        ratio = device.w / device.l
        low, high = window(corner, device)
        amounts = SHIFTS if kit.shifted(device.role) else (0.0,)
        try:
            file = f"transfer_{polarity}_s0.txt"
            vth_cc = vshift.vth_constant_current(sweep_scale(data, file), current_column(data, file, device.name), PROBE_CURRENT * ratio)
            sweeps = []
            for amount in amounts:
                file = f"transfer_{polarity}_{SHIFT_TAGS[amount]}.txt"
                vgs = sweep_scale(data, file)
                current = current_column(data, file, device.name)
                dvth = moved[amount] if amount else 0.0
                inside = (vgs >= low - 1e-9) & (vgs <= high + 1e-9)
                sweeps.append((vgs[inside], current[inside], dvth))
            saturation_raw = []
            params, error = fit_saturation(sweeps, ratio, temp, vth_cc, saturation_raw)
            curves = []
            for gate, drain, members, level_v in output_sets(corner, [device]):
                file = output_file(polarity, gate, drain, level_v)
                curves.append((level_v, sweep_scale(data, file), current_column(data, file, device.name)))
            supply = corner.supply(device.drain)
            linear_raw = []
            p_v, eta, linear_error = fit_linear(curves, params, ratio, temp, supply, LINEAR_FLOOR * supply, linear_raw)
        except (FitError, vshift.ShiftError) as error:
            raise FitError(f"{kit.name} {corner.name} {device.name}: {error}") from None
        path = f"devices/{device.name}/corners/{corner.name}"
        before_rounding = dict(zip(("vth", "alpha", "m", "k_sat", "eta", "p_v"), saturation_raw + linear_raw))
        before_rounding.update(vth_cc=vth_cc, error_pct=100 * error, linear_error_pct=100 * linear_error)
        steps = {**STEPS, "k_sat": significant_step(params["k_sat"], K_DIGITS), "vth_cc": SHIFT_STEP,
                 "error_pct": ERROR_STEP, "linear_error_pct": ERROR_STEP}
        for key, value in before_rounding.items():
            unrounded[f"{path}/{key}"] = (value, steps[key])
        fits[device.name] = {
            **params,
            "p_v": p_v,
            "eta": eta,
            "vds_ref": supply,
            "vth_cc": snap(vth_cc, SHIFT_STEP),
            "error_pct": snap(100 * error, ERROR_STEP),
            "linear_error_pct": snap(100 * linear_error, ERROR_STEP),
        }
    return shift, fits


# REPRODUCIBILITY
# Another host's ngspice and BLAS round the last bits differently, so the written fit is checked
# against the same run's currents nudged by a small relative amount.


def read_run(kit, corner, folder):
    """The data of one corner's fit run from its run folder."""
    return {name: read_wrdata(Path(folder) / name) for name in deck(kit, corner).data}


def perturbed(data, relative, seed):
    """A copy of a run's data with every current scaled by 1 + relative or 1 - relative, the sign drawn
    from a fixed seed. Swept voltages are left alone.
    """
    generator = np.random.default_rng(seed)
    copy = {}
    for file, columns in data.items():
        copy[file] = {}
        for name, values in columns.items():
            values = np.asarray(values, dtype=float)
            if name.startswith("i("):
                values = values * (1.0 + relative * generator.choice((-1.0, 1.0), size=values.shape))
            copy[file][name] = values
    return copy


def section(shift, fits):
    """One corner's part of the fit file as text, the shift check and every device's constants."""
    return json.dumps({"shift": shift, "devices": fits}, indent=1)


def written_section(document, corner_name):
    """The same part of a written fit file."""
    try:
        return section(document["shift"][corner_name],
                       {name: device["corners"][corner_name] for name, device in document["devices"].items()})
    except (KeyError, TypeError):
        raise FitError(f"the fit file has no corner '{corner_name}' in its shift or device tables") from None


def moves(kit, corner, data, relative, seeds):
    """How far each written value moves, in its own steps, when the currents are nudged by relative.

    Returns the largest move of each value over the seeds before its rounding, and the seeds whose
    written section changed. A value is left out of a seed where a value rounded before it in the same
    device came out different, because its move there follows from that change and is no chance of its own.
    """
    base_raw = {}
    base = section(*fit_corner(kit, corner, Result(corner.name, Path("."), {}, data), base_raw))
    largest = {key: 0.0 for key in base_raw}
    changed = []
    for seed in seeds:
        raw = {}
        if section(*fit_corner(kit, corner, Result(corner.name, Path("."), {}, perturbed(data, relative, seed)), raw)) != base:
            changed.append(seed)
        flipped = set()
        for key, (value, step) in raw.items():
            device = key.rsplit("/", 1)[0]
            if device in flipped:
                continue
            largest[key] = max(largest[key], abs(value - base_raw[key][0]) / step)
            if snap(value, step) != snap(base_raw[key][0], step):
                flipped.add(device)
    return largest, changed


def flip_chance(largest):
    """The chance that two hosts write different bytes: twice each value's move over its step, summed."""
    return sum(2.0 * move for move in largest.values())


# COMMAND


def fit_kit(kit_name, out=None, limits=None, workers=None, plots=None):
    kit = get_kit(kit_name)
    corner_list = corners(kit.name, limits)
    runs = [deck(kit, corner) for corner in corner_list]
    results = run_all(runs, f"fit_{kit.name}", limit=RUNS_PER_CORNER * len(corner_list), workers=workers)

    table = {"shift": {}, "devices": {}}
    for device in kit.fit_devices:
        table["devices"][device.name] = {
            "model": kit.device(device.role).model,
            "polarity": kit.device(device.role).polarity,
            "w": device.w,
            "l": device.l,
            "gate": device.gate,
            "drain": device.drain,
            "shifted": kit.shifted(device.role),
            "corners": {},
        }
    for corner, result in zip(corner_list, results):
        shift, fits = fit_corner(kit, corner, result)
        table["shift"][corner.name] = shift
        for name, values in fits.items():
            table["devices"][name]["corners"][corner.name] = values

    # CAPACITANCE AND MISMATCH
    table["capacitance"] = capacitance.measure(kit.name, limits, workers)
    table["mismatch"] = mismatch.measure(kit.name, limits, workers)

    document = {
        "generated": f"orishift fit --kit {kit.name} wrote this file; rerun it rather than editing",
        "kit": kit.name,
        "law": (
            "I = k_sat (W/L) Vov^alpha with k_sat in uA/V^alpha, Vov = n phi_t ln(1 + exp((Vgs - V_TH) / n phi_t)), n = alpha m;"
            " below V_D0 = p_v Vov^(alpha/2), I is (2 - v) v of that, v = Vds / V_D0;"
            " V_TH = vth + eta (vds_ref - Vds); error_pct is the worst error in the window at Vds = vds_ref"
        ),
        "corners": {corner.name: {"process": corner.process, "vddh": corner.vddh, "vddl": corner.vddl, "temp": corner.temp} for corner in corner_list},
        "ngspice_runs": len(runs) + capacitance.RUNS_PER_CORNER * len(corner_list) + mismatch.RUNS_PER_CORNER * len(mismatch.CORNERS),
        **table,
    }
    path = Path(out or f"fits/{kit.name}.json")
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(document, indent=1)
    # The generator line is put first, on the opening line, so that the file says what wrote it.
    text = "{" + text[1:].lstrip()
    temporary = path.with_suffix(".tmp")
    temporary.write_text(text + "\n")
    os.replace(temporary, path)
    if plots:
        from .plots import plot_fits

        plot_fits(kit, corner_list, results, document, plots)
    return path, document


def quality_lines(document):
    lines = []
    corner_names = list(document["corners"])
    lines.append("device        " + " ".join(f"{name:>9}" for name in corner_names) + "   worst error of I_D in the window, %")
    for name, device in document["devices"].items():
        lines.append(f"{name:<14}" + " ".join(f"{device['corners'][corner]['error_pct']:9.2f}" for corner in corner_names))
    worst = max(
        (device["corners"][corner]["error_pct"], name, corner)
        for name, device in document["devices"].items()
        for corner in corner_names
    )
    lines.append(f"worst fit error {worst[0]:.2f} % ({worst[1]}, {worst[2]})")
    return lines

