import copy
import json
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from orishift import fit, mismatch
from orishift.corners import FitError, corners
from orishift.kits import KitError, get_kit
from orishift.mismatch import MismatchError
from orishift.spice import Run, run_all

CHECK_SAMPLES = 200
CHECK_SEED = 43
CHECK_TOLERANCE = 0.2  # a spread from 200 samples is known to about 5 %


def committed(kit_name):
    return json.loads(Path(f"fits/{kit_name}.json").read_text())


def fit_device(kit, name):
    return next(device for device in kit.fit_devices if device.name == name)


def lognormal(sigma=0.25, seed=7):
    return -2e-5 * np.exp(np.random.default_rng(seed).normal(0.0, sigma, mismatch.SAMPLES))


# COMPOSITION

ENTRY = {"stack_sigma": 0.4, "load_vgs_v": [0.5, 1.0, 1.5], "load_sigma": [0.3, 0.2, 0.1]}


# The load spread at 0.75 V is 0.25 and the mirror term 0.0625 (1/5 + 1/20) = 0.015625 in both orders.
@pytest.mark.parametrize("fingers, expected", [
    ((4, 16, 5, 20), {"input": 0.2, "load": math.sqrt(0.01 + 0.015625), "ratio": math.sqrt(0.05 + 0.015625)}),
    ((16, 4, 20, 5), {"input": 0.1, "load": math.sqrt(0.04 + 0.015625), "ratio": math.sqrt(0.05 + 0.015625)}),
], ids=["input_fewer", "replica_fewer"])
def test_converter_sigmas_by_hand(fingers, expected):
    found = mismatch.converter_sigmas(ENTRY, 0.75, *fingers)
    assert {key: float(value) for key, value in found.items()} == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("corner_name", mismatch.CORNERS)
def test_load_sigma_ends(kit_name, corner_name):
    entry = committed(kit_name)["mismatch"]["corners"][corner_name]
    low, high = entry["load_vgs_v"][0], entry["load_vgs_v"][-1]
    assert np.all(np.isnan(mismatch.load_sigma(entry, [low - 0.01, high + 0.01])))
    inside = mismatch.load_sigma(entry, [low + 0.001, high - 0.001])
    assert np.all(np.isfinite(inside)) and np.all(inside > 0)


# SPREAD AND COLUMNS


def test_spread_of_known_set():
    currents = lognormal()
    expected = round(float(np.std(np.log(np.abs(currents)), ddof=1)), 2)
    assert mismatch.spread(currents, "set") == pytest.approx(expected, abs=1e-12)


def with_sample(value):
    currents = lognormal()
    currents[17] = value
    return currents


@pytest.mark.parametrize("currents, message", [
    (lognormal()[:-1], "399 samples"),
    (with_sample(0.0), "no current"),
    (with_sample(float("nan")), "no current"),
    (np.full(mismatch.SAMPLES, 1e-6), "alike"),
    (np.full(mismatch.SAMPLES, 3.3e-5), "alike"),
], ids=["short", "zero", "nan", "alike_1uA", "alike_33uA"])
def test_spread_refuses(currents, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.spread(currents, "set")


def table(samples=mismatch.SAMPLES, sweep=True):
    data = {f"i(vin{index})": [index, index + 1.0] for index in range(samples)}
    if sweep:
        data["v-sweep"] = [0.5, 0.6]
    return data


def test_columns_by_sample():
    found = mismatch.columns(table(), "table")
    assert found.shape == (2, mismatch.SAMPLES)
    assert list(found[:, 5]) == [5.0, 6.0]


@pytest.mark.parametrize("data", [table(sweep=False), table(mismatch.SAMPLES - 1)], ids=["no_sweep", "short"])
def test_columns_refuse(data):
    with pytest.raises(MismatchError, match="current columns"):
        mismatch.columns(data, "table")


# FIT SECTION


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_committed_section_reads(kit_name):
    section = mismatch.read_section(committed(kit_name), kit_name)
    assert set(mismatch.CORNERS) <= set(section["corners"])


def test_missing_section_refused():
    document = committed("sky130")
    del document["mismatch"]
    with pytest.raises(MismatchError, match="no mismatch section"):
        mismatch.read_section(document, "sky130")


@pytest.mark.parametrize("damage, message", [
    (lambda found: found.pop("ss_hot"), "no corner ss_hot"),
    (lambda found: found["ss_cold"]["load_sigma"].pop(), "incomplete"),
    (lambda found: found["ss_cold"]["load_vgs_v"].reverse(), "not in order"),
    (lambda found: found["ss_cold"].update(stack_sigma="0.31"), "incomplete"),
    (lambda found: found["ss_hot"]["load_sigma"].__setitem__(3, float("nan")), "incomplete"),
], ids=["corner", "lengths", "order", "text", "nan"])
def test_damaged_section_refused(damage, message):
    document = copy.deepcopy(committed("sky130"))
    damage(document["mismatch"]["corners"])
    with pytest.raises(MismatchError, match=message):
        mismatch.read_section(document, "sky130")


# MEASURE FAULTS


def test_measure_refuses_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        mismatch.measure("nokit")


def test_measure_needs_both_slow_corners(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.8\ntemp = -40\nparams = {vddl = 0.9}\n')
    with pytest.raises(FitError, match="lack a corner"):
        mismatch.measure("sky130", limits)


# PELGROM ESTIMATE


def pelgrom_coefficient(kit, model):
    path = kit.library_path().parent / "continuous" / "models_global.spice"
    match = re.search(rf"\bsw_mm_vth0_{model}\s*=\s*([-+0-9.eE]+)", path.read_text())
    if not match:
        pytest.fail(f"{path.name} sets no sw_mm_vth0_{model}")
    return float(match.group(1))


def test_stack_sigma_near_pelgrom():
    kit = get_kit("sky130")
    document = committed("sky130")
    entry = document["mismatch"]["corners"]["ss_cold"]
    stack = fit_device(kit, "stack")
    params = document["devices"]["stack"]["corners"]["ss_cold"]
    temp = document["corners"]["ss_cold"]["temp"]

    # gm/I at the measured drain voltage, where the fit's DIBL term lifts V_TH by about 40 mV
    step = 1e-4
    gates = np.array([entry["vddl_v"] - step, entry["vddl_v"] + step])
    currents = fit.drain_current(gates, entry["vds_v"], params, stack.w / stack.l, temp)
    gm_over_i = math.log(currents[1] / currents[0]) / (2 * step)
    sigma_vth = pelgrom_coefficient(kit, kit.device("stack").model) / math.sqrt(stack.w * stack.l)
    estimate = gm_over_i * sigma_vth

    # 16.3 /V times 19.0 mV gives 0.31, against 0.31 measured
    assert 0.7 < entry["stack_sigma"] / estimate < 1.4, f"measured {entry['stack_sigma']}, Pelgrom estimate {estimate:.3g}"


# CONVERTER MONTE CARLO


def converter_deck(kit, corner, counts):
    stack, load = fit_device(kit, "stack"), fit_device(kit, "load")

    def device(name, fitted, drain, gate, source, count):
        line = kit.instance(name, fitted.role, drain, gate, source, source, fitted.w, fitted.l, junctions=True)
        return f"{line} mult={count} m={count}"

    # The draws follow .option seed, which the rndseed of the run folder leaves alone.
    lines = [f"* converter mismatch check {kit.name} {corner.name}", *kit.mismatch_lines(corner.process),
             f".option seed={CHECK_SEED}", f".temp {corner.temp}", "",
             f"vdh vddh 0 {corner.vddh}", f"vdl vddl 0 {corner.vddl}", f"vx x 0 {corner.vddh / 2}", ""]
    for index in range(CHECK_SAMPLES):
        lines += [
            device(f"mnr{index}", stack, f"b{index}", "vddl", "0", counts["mnr"]),
            device(f"mpr{index}", load, f"b{index}", f"b{index}", "vddh", counts["mpr"]),
            f"vna{index} x a{index} 0",
            device(f"mna{index}", stack, f"a{index}", "vddl", "0", counts["mna"]),
            f"vpl{index} l{index} x 0",
            device(f"mpl{index}", load, f"l{index}", f"b{index}", "vddh", counts["mpl"]),
        ]

    def vectors(pattern):
        return " ".join(pattern.format(index) for index in range(CHECK_SAMPLES))

    control = [".control", f"dc vx {corner.vddh / 2} {corner.vddh / 2} 0.1",
               f"wrdata input.txt {vectors('i(vna{})')}", f"wrdata load.txt {vectors('i(vpl{})')}",
               f"wrdata bias.txt {vectors('v(b{})')}", "quit", ".endc", ".end", ""]
    return Run("converter", "\n".join(lines + [""] + control), init=kit.spice_init(),
               data=["input.txt", "load.txt", "bias.txt"])


def test_converter_spread_matches_composition(sizing_data):
    kit = get_kit("sky130")
    entry = committed("sky130")["mismatch"]["corners"]["ss_cold"]
    corner = replace(next(found for found in corners("sky130") if found.name == "ss_cold"), vddl=entry["vddl_v"])
    sizing = sizing_data("sky130")
    counts = {name: sizing[block][name]["fingers"] for block, name in
              (("addrconv", "mna"), ("addrconv", "mpl"), ("replica", "mnr"), ("replica", "mpr"))}

    (result,) = run_all([converter_deck(kit, corner, counts)], "mismatch_converter", limit=1, workers=1)

    def samples(file, pattern):
        return np.array([result.data[file][pattern.format(index)][0] for index in range(CHECK_SAMPLES)])

    input_current, load_current = samples("input.txt", "i(vna{})"), samples("load.txt", "i(vpl{})")
    assert np.all(input_current > 0) and np.all(load_current > 0), "a converter carries no current"
    vgs = corner.vddh - float(np.mean(samples("bias.txt", "v(b{})")))

    composed = mismatch.converter_sigmas(entry, vgs, counts["mna"], counts["mnr"], counts["mpl"], counts["mpr"])
    measured = {"ratio": float(np.std(np.log(input_current / load_current), ddof=1)),
                "load": float(np.std(np.log(load_current), ddof=1))}

    # Seed 43 gives |Vgs| 1.318 V, ratio 0.0685 against 0.0791 composed and load 0.0526 against 0.0571
    for key, value in measured.items():
        assert abs(value / float(composed[key]) - 1) < CHECK_TOLERANCE, \
            f"{key}: {value:.3g} over {CHECK_SAMPLES} samples, {float(composed[key]):.3g} composed at |Vgs| {vgs:.3f} V"
