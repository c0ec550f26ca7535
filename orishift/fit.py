import json
import math
import os
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import capacitance
from . import shift as vshift
from .corners import FitError, corners
from .kits import get_kit
from .spice import Run, run_all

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
DIGITS = 5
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


def fit_saturation(sweeps, ratio, temp, vth_guess=None):
    """Fit V_TH, alpha, k and m to transfer curves; returns the constants and the worst error.

    sweeps is a list of (vgs, current, dvth): gate voltages and drain currents inside the device's
    window, and the threshold shift applied during that sweep. Errors are taken in log current, so
    every point weighs alike whatever its current. The search starts from a few thresholds around
    vth_guess, or across the window without one, because alpha and V_TH trade against each other.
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

    if vth_guess is None:
        starts = np.linspace(0.0, float(vgs.max()), 7)
    else:
        starts = vth_guess + np.array([-0.1, 0.0, 0.1, 0.2])
    best = None
    for vth0 in starts:
        for alpha0 in (1.2, 2.0):
            vov0 = float(overdrive(vgs.max() - vth0, 0.0, alpha0, 1.5, temp))
            log_k0 = float(target.max() - math.log(ratio) - alpha0 * math.log(vov0))
            solution = least_squares(
                residual,
                [vth0, alpha0, log_k0, 1.5],
                bounds=([-0.5, 0.5, -80.0, M_RANGE[0]], [2.0, 3.5, 10.0, M_RANGE[1]]),
                x_scale=[0.1, 0.2, 1.0, 0.2],
                max_nfev=400,
            )
            if best is None or solution.cost < best.cost:
                best = solution
    vth, alpha, log_k, m = (float(value) for value in best.x)
    params = {"vth": vth, "alpha": alpha, "k_sat": math.exp(log_k) * 1e6, "m": m}
    model = saturation_current(vgs - dvth, params, ratio, temp)
    error = float(np.max(np.abs(model / current - 1.0)))
    return params, error


def fit_linear(curves, params, ratio, temp, vds_ref, floor):
    """Fit P_v and eta to output curves, a list of (vgs, vds, current), with the transfer constants held.

    The error is taken where Vds is at least floor, because both currents vanish at Vds = 0.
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
        return drain_current(vgs, vds, {**params, "p_v": math.exp(x[0]), "eta": x[1], "vds_ref": vds_ref}, ratio, temp)

    best = None
    for guess in (-1.0, 0.0, 1.0):
        for eta in (0.0, 0.05):
            solution = least_squares(lambda x: np.log(model(x)) - target, [guess, eta], bounds=([-6.0, 0.0], [4.0, 0.5]))
            if best is None or solution.cost < best.cost:
                best = solution
    p_v, eta = math.exp(float(best.x[0])), float(best.x[1])
    return p_v, eta, float(np.max(np.abs(model(best.x) / current - 1.0)))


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
        return np.abs(np.array(data[file][f"i(vi_{name})"], dtype=float))
    except KeyError:
        raise FitError(f"{file}: no current of {name}") from None


def sweep_scale(data, file):
    """The swept voltage in the device's own sense, positive where it turns the device on."""
    sign = -1.0 if file.split("_")[1] == "p" else 1.0
    if file not in data:
        raise FitError(f"{file}: not among the run's data")
    for key in ("v-sweep", "v(v-sweep)"):
        if key in data[file]:
            return sign * np.array(data[file][key], dtype=float)
    raise FitError(f"{file}: no sweep column")


def fit_corner(kit, corner, result):
    data = result.data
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
    shift = {"vth_probe": round(before, DIGITS), "plus": round(moved[0.10], DIGITS), "minus": round(moved[-0.10], DIGITS)}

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
            params, error = fit_saturation(sweeps, ratio, temp, vth_cc)
            curves = []
            for gate, drain, members, level_v in output_sets(corner, [device]):
                file = output_file(polarity, gate, drain, level_v)
                curves.append((level_v, sweep_scale(data, file), current_column(data, file, device.name)))
            supply = corner.supply(device.drain)
            p_v, eta, linear_error = fit_linear(curves, params, ratio, temp, supply, LINEAR_FLOOR * supply)
        except (FitError, vshift.ShiftError) as error:
            raise FitError(f"{kit.name} {corner.name} {device.name}: {error}") from None
        fits[device.name] = {
            "vth": round(params["vth"], DIGITS),
            "alpha": round(params["alpha"], DIGITS),
            "k_sat": float(f"{params['k_sat']:.{DIGITS}g}"),
            "m": round(params["m"], DIGITS),
            "p_v": float(f"{p_v:.{DIGITS}g}"),
            "eta": round(eta, DIGITS),
            "vds_ref": supply,
            "vth_cc": round(vth_cc, DIGITS),
            "error_pct": round(100 * error, 2),
            "linear_error_pct": round(100 * linear_error, 2),
        }
    return shift, fits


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

    # CAPACITANCE
    table["capacitance"] = capacitance.measure(kit.name, limits, workers)

    document = {
        "generated": f"orishift fit --kit {kit.name} wrote this file; rerun it rather than editing",
        "kit": kit.name,
        "law": (
            "I = k_sat (W/L) Vov^alpha with k_sat in uA/V^alpha, Vov = n phi_t ln(1 + exp((Vgs - V_TH) / n phi_t)), n = alpha m;"
            " below V_D0 = p_v Vov^(alpha/2), I is (2 - v) v of that, v = Vds / V_D0;"
            " V_TH = vth + eta (vds_ref - Vds); error_pct is the worst error in the window at Vds = vds_ref"
        ),
        "corners": {corner.name: {"process": corner.process, "vddh": corner.vddh, "vddl": corner.vddl, "temp": corner.temp} for corner in corner_list},
        "ngspice_runs": len(runs) + capacitance.RUNS_PER_CORNER * len(corner_list),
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

