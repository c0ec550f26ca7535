import copy
import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from orishift import size, spice
from orishift.cli import main
from orishift.delaymodel import Case, Model, ModelError, flat_size, read_fits
from orishift.kits import KitError, get_kit
from orishift.netlist import render
from orishift.size import (CHAINS_MIN, HALVED_ABOVE, K_RANGE, MARGIN_MIN, MISMATCH_MAX, SETTLE_BELOW, halved_case,
                           k_of, pick, row_check, size_kit, summary, violations)
from orishift.sizing import SizingError
from orishift.spice import Run, run_all

KITS = ("sky130", "sg13g2")
CASES = Path("tests/cases/size")
DR1_CASE = "ss_cold VDDL 0.81 V shift +0.10 V"  # sky130's weakest margin
NEAR = 1e-6


def committed(kit_name):
    return json.loads(Path(f"sizing/{kit_name}.json").read_text())


@pytest.fixture(scope="module")
def models():
    built = {}
    for kit_name in KITS:
        fits = read_fits(f"fits/{kit_name}.json", kit_name)
        built[kit_name] = Model(kit_name, fits, fits["capacitance"])
    return built


@pytest.fixture(scope="module")
def results(models):
    return {kit_name: models[kit_name].evaluate(flat_size(committed(kit_name))) for kit_name in KITS}


def nominal_index(model, corner):
    nominal = model.fits["corners"][corner]["vddl"]
    return next(index for index, case in enumerate(model.cases)
                if case.corner == corner and case.shift == 0 and abs(case.vddl - nominal) < 1e-6)


def flagged(model, sizes, result):
    return {(name, label) for name, label, _, _, _ in violations(model, sizes, result)}


def with_value(result, key, index, value):
    changed = {name: array.copy() if isinstance(array, np.ndarray) else array for name, array in result.items()}
    changed[key][index] = value
    return changed


# PICK


def test_pick_greatest_and_least():
    assert pick([1, 3]) == 1
    assert pick([3, 1]) == 0
    assert pick([1, 3], greatest=False) == 0
    assert pick([3, 1], greatest=False) == 1


def test_pick_skips_masked_cases():
    assert pick([1, 3, 2], mask=[True, False, True]) == 2
    assert pick([1, 3, 2], mask=[False, True, True], greatest=False) == 2


def test_pick_counts_infinity_as_greatest():
    assert pick([1, math.inf, 3]) == 1
    assert pick([math.inf, 1], greatest=False) == 1


@pytest.mark.parametrize("values, mask", [([], None), ([1, math.nan], None), ([1, 2], [False, False])],
                         ids=["empty", "nan", "all masked"])
def test_pick_refuses(values, mask):
    with pytest.raises(ModelError):
        pick(values, mask)


def test_pick_least_among_infinite_kept_values():
    assert pick([math.inf, math.inf], mask=[False, True], greatest=False) == 1


# CONSTRAINT LIMITS


LIMITS = {  # result key: (limit at one case, sign of the side past it)
    "margin": (lambda model, result, index: MARGIN_MIN, -1),
    "mismatch_pct": (lambda model, result, index: MISMATCH_MAX, 1),
    "x_low": (lambda model, result, index: result["trip"][index] - SETTLE_BELOW * model.vddh[index], 1),
    "x_halved": (lambda model, result, index: result["trip"][index] + HALVED_ABOVE, -1),
}


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("key", LIMITS)
def test_case_limits(models, results, kit_name, key):
    model, result = models[kit_name], results[kit_name]
    sizes = flat_size(committed(kit_name))
    if key == "x_halved":
        index = next(index for index, case in enumerate(model.cases) if halved_case(model, case))
    else:
        index = nominal_index(model, "tt")
    limit, past = LIMITS[key]
    at = float(limit(model, result, index))
    label = model.cases[index].label

    assert (key, label) in flagged(model, sizes, with_value(result, key, index, at + past * NEAR))
    assert (key, label) not in flagged(model, sizes, with_value(result, key, index, at - past * NEAR))


def test_nan_halved_x_is_flagged(models, results):
    model, result = models["sky130"], results["sky130"]
    index = next(index for index, case in enumerate(model.cases) if halved_case(model, case))
    sizes = flat_size(committed("sky130"))
    assert ("x_halved", model.cases[index].label) in flagged(model, sizes, with_value(result, "x_halved", index, math.nan))


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("bound, past", [(K_RANGE[0], -1), (K_RANGE[1], 1)], ids=["low", "high"])
def test_k_range(models, results, kit_name, bound, past):
    model, result = models[kit_name], results[kit_name]
    sizes = flat_size(committed(kit_name))
    mirror = sizes["stack"] / sizes["chains"] * sizes["mpr"]
    outside = dict(sizes, mpl=mirror / (bound + past * NEAR))
    inside = dict(sizes, mpl=mirror / (bound - past * NEAR))
    assert ("k", "") in flagged(model, outside, result)
    assert ("k", "") not in flagged(model, inside, result)


@pytest.mark.parametrize("kit_name", KITS)
def test_chains_and_mirror_fingers(models, results, kit_name):
    model, result = models[kit_name], results[kit_name]
    sizes = flat_size(committed(kit_name))
    assert ("chains", "") in flagged(model, dict(sizes, chains=CHAINS_MIN - 1), result)
    assert ("chains", "") not in flagged(model, dict(sizes, chains=CHAINS_MIN), result)
    assert ("mpr", "") in flagged(model, dict(sizes, mpr=7), result)
    assert ("mpr", "") not in flagged(model, dict(sizes, mpr=8), result)


# DR-1: A STRONG BYPASS IS REFUSED


def test_strong_bypass_breaks_the_margin(models, results):
    model = models["sky130"]
    sizes = flat_size(committed("sky130"))
    assert ("margin", DR1_CASE) not in flagged(model, sizes, results["sky130"])

    strong = dict(sizes, mpy=20)
    broken = [entry for entry in violations(model, strong, model.evaluate(strong)) if entry[:2] == ("margin", DR1_CASE)]
    assert broken and broken[0][4] < MARGIN_MIN


# ROW HEIGHT


@pytest.mark.parametrize("kit_name", KITS)
def test_row_pitch_fits_the_widest_finger(kit_name):
    kit, sizing = get_kit(kit_name), committed(kit_name)
    widest = max(entry["w"] for entry in sizing["lcdrv"].values())
    exact = round(kit.row_overhead + widest, 4)
    row_check(dataclasses.replace(kit, row_pitch=exact), sizing)

    short = round(exact - 0.001, 4)
    with pytest.raises(SizingError, match=re.escape(f"{short} um row pitch")):
        row_check(dataclasses.replace(kit, row_pitch=short), sizing)


def test_size_stops_at_the_row_check(monkeypatch, tmp_path):
    kit = get_kit("sky130")
    narrow = dataclasses.replace(kit, row_pitch=round(kit.row_pitch - 0.1, 4))
    started = []
    monkeypatch.setattr(size, "get_kit", lambda name: narrow)
    monkeypatch.setattr(size, "search", lambda *args: started.append(args))
    out = tmp_path / "sizing.json"
    with pytest.raises(SizingError, match="row pitch"):
        size_kit("sky130", out=out, max_evaluations=0)
    assert not started
    assert not out.exists()


# BAD FIT FILES


def edited(tmp_path, name, edit, source="fits/sky130.json"):
    data = json.loads(Path(source).read_text())
    edit(data)
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(data))
    return path


BAD_FITS = {
    "no capacitance": lambda data: data.pop("capacitance"),
    "no keeper": lambda data: data["devices"].pop("keeper"),
    "vth is text": lambda data: data["devices"]["stack"]["corners"]["tt"].__setitem__("vth", "0.4"),
    "cg is zero": lambda data: data["capacitance"]["load"]["ss_cold"].__setitem__("cg_ff", 0),
}


def test_garbled_fit_file():
    with pytest.raises(ModelError, match="not valid JSON"):
        read_fits(CASES / "garbled.json", "sky130")


def test_missing_fit_file(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        read_fits(tmp_path / "absent.json", "sky130")


def test_fit_file_of_another_kit():
    with pytest.raises(ModelError, match="sky130"):
        read_fits("fits/sg13g2.json", "sky130")


@pytest.mark.parametrize("name", BAD_FITS)
def test_incomplete_fit_file(tmp_path, name):
    with pytest.raises(ModelError):
        read_fits(edited(tmp_path, name.replace(" ", "_"), BAD_FITS[name]), "sky130")


# Each of these passes read_fits and then stops Model with a KeyError or NaN, which the CLI does not catch.
UNCHECKED_FITS = {
    "load without w": lambda data: data["devices"]["load"].pop("w"),
    "stack without shifted": lambda data: data["devices"]["stack"].pop("shifted"),
    "tt without vddh": lambda data: data["corners"]["tt"].pop("vddh"),
    "shift is nan": lambda data: data["shift"]["tt"].__setitem__("plus", math.nan),
}


@pytest.mark.parametrize("name", UNCHECKED_FITS)
def test_unchecked_fit_fields(tmp_path, name):
    with pytest.raises(ModelError):
        read_fits(edited(tmp_path, name.replace(" ", "_"), UNCHECKED_FITS[name]), "sky130")


def test_fit_file_that_is_not_text(tmp_path):
    path = tmp_path / "binary.json"
    path.write_bytes(b'{"kit": "sky130", \xff\xfe}')
    with pytest.raises(ModelError):
        read_fits(path, "sky130")


def test_cli_refuses_a_garbled_fit_file(tmp_path, capsys):
    out = tmp_path / "sizing.json"
    assert main(["size", "--kit", "sky130", "--fits", str(CASES / "garbled.json"), "--out", str(out)]) == 2
    assert capsys.readouterr().err.startswith("orishift: ")
    assert not out.exists()


# UNKNOWN KIT


def test_unknown_kit(tmp_path):
    fits = read_fits("fits/sky130.json", "sky130")
    with pytest.raises(KitError):
        Model("nokit", fits, fits["capacitance"])
    with pytest.raises(KitError):
        size_kit("nokit", out=tmp_path / "sizing.json", max_evaluations=0)
    assert not (tmp_path / "sizing.json").exists()


# AGAINST NGSPICE


def replica_deck(kit, sizing, corner, name):
    return "\n".join([
        f"* replica bias {kit.name} {name}",
        *kit.model_lines(corner["process"]),
        f".temp {corner['temp']}",
        render(kit, sizing, "replica"),
        f"vh vddh 0 {corner['vddh']}",
        f"vl vddl 0 {corner['vddl']}",
        "xreplica vbias vddl vddh 0 replica",
        ".control", "op", "let vbias = v(vbias)", "print vbias", "quit", ".endc", ".end", "",
    ])


def inverter_deck(kit, sizing, corner):
    lines = [f"* inv1 trip {kit.name}", *kit.model_lines(corner["process"]), f".temp {corner['temp']}",
             f"vh vddh 0 {corner['vddh']}", "vin in 0 0"]
    for polarity, rail in (("n", "0"), ("p", "vddh")):
        entry = sizing["lcdrv"][f"inv1{polarity}"]
        for finger in range(entry["fingers"]):
            lines.append(kit.instance(f"inv1{polarity}_{finger}", f"vddh_{polarity}", "out", "in", rail, rail,
                                      entry["w"], entry["l"], junctions=True))
    lines += [".control", f"dc vin 0 {corner['vddh']} 1m", f"meas dc trip when v(out)={corner['vddh'] / 2} fall=1",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def simulated(models, tmp_path_factory):
    runs = []
    for kit_name in KITS:
        kit, sizing, corners = get_kit(kit_name), committed(kit_name), models[kit_name].fits["corners"]
        for name in ("tt", "ss_cold"):
            runs.append(Run(f"{kit_name}_replica_{name}", replica_deck(kit, sizing, corners[name], name), kit.spice_init()))
        runs.append(Run(f"{kit_name}_inv1_tt", inverter_deck(kit, sizing, corners["tt"]), kit.spice_init()))
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "RUNS_DIR", tmp_path_factory.mktemp("runs"))
        return {result.name: result for result in run_all(runs, "test_size_vbias", limit=len(runs))}


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_replica_bias_against_ngspice(models, results, simulated, kit_name, corner):
    index = nominal_index(models[kit_name], corner)
    measured = simulated[f"{kit_name}_replica_{corner}"].value("vbias")
    assert float(results[kit_name]["vbias"][index]) == pytest.approx(measured, rel=0.1)


@pytest.mark.parametrize("kit_name", KITS)
def test_inverter_trip_against_ngspice(models, results, simulated, kit_name):
    index = nominal_index(models[kit_name], "tt")
    measured = simulated[f"{kit_name}_inv1_tt"].value("trip")
    assert float(results[kit_name]["trip"][index]) == pytest.approx(measured, rel=0.1)


@pytest.mark.parametrize("kit_name", KITS)
def test_k_by_hand(kit_name):
    sizing = committed(kit_name)
    stack, mpl = sizing["lcdrv"]["mna"]["fingers"], sizing["lcdrv"]["mpl"]["fingers"]
    chains, mpr = sizing["replica"]["chains"], sizing["replica"]["mpr"]["fingers"]
    assert k_of(flat_size(sizing)) == pytest.approx(stack / chains * mpr / mpl, rel=1e-12)
    assert sizing["predicted"]["k"] == pytest.approx(stack / chains * mpr / mpl, abs=1e-4)


# SUMMARY


def test_summary_names_the_slower_case(models):
    fits = models["sky130"].fits
    sizes = flat_size(committed("sky130"))
    pair = []
    for name in ("tt", "ss_cold"):
        corner = fits["corners"][name]
        pair.append(Case(name, corner["process"], corner["temp"], corner["vddh"], corner["vddl"], 0.0))

    for cases in (pair, pair[::-1]):
        model = Model("sky130", fits, fits["capacitance"], cases=list(cases))
        result = model.evaluate(sizes)
        assert result["rise"][0] != pytest.approx(result["rise"][1], rel=1e-3)
        slower = cases[int(np.argmax(result["rise"]))].label
        assert slower == "ss_cold VDDL 0.9 V shift +0.00 V"
        assert summary(model, sizes, result)["wl_rise_ns"]["case"] == slower


# STAGE BUDGET
def test_budget_sums_stages_into_blocks_and_flags_just_past():
    """DR-7: each block's share of the path is held against its 0.3 ns budget."""
    from orishift.size import budget_lines

    stages = {"rise": {"nand": 0.1, "predecoded": 0.2000001, "converter": 0.3, "inv1": 0.1, "inv2": 0.1, "inv3": 0.0999999}}
    lines = budget_lines(stages)
    assert lines == [
        "rise predecoder: 0.300 ns predicted, over its 0.3 ns budget",
        "rise converter: 0.300 ns predicted, within its 0.3 ns budget",
        "rise driver: 0.300 ns predicted, within its 0.3 ns budget",
    ]
