import itertools
import math

import pytest

from orishift import capacitance, spice
from orishift.capacitance import CapacitanceError, measure
from orishift.corners import FitError, corners
from orishift.kits import KITS, KitError, get_kit
from orishift.spice import Run, run_all

STEP_AT = 100.5e-12  # s, middle of the 1 ps step
GATE_R = 100e3  # ohm
DRAIN_R = 1e6  # ohm


@pytest.fixture(autouse=True)
def runs_in_tmp(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS_DIR", tmp_path / "runs")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "RUNS_DIR", tmp_path_factory.mktemp("caps"))
        return {kit: measure(kit) for kit in KITS}


# AGAINST RC CHARGING


def test_figures_match_rc_charging(measured):
    kit = get_kit("sky130")
    corner = next(entry for entry in corners(kit.name) if entry.name == "tt")
    stack, pmos = (next(device for device in kit.fit_devices if device.name == name) for name in ("stack", "vddh_p"))
    vddl, vddh = corner.vddl, corner.vddh
    deck = [
        "* rc check",
        *kit.model_lines(corner.process),
        f".temp {corner.temp}",
        f"vg in_g 0 pwl(0 0 100p 0 101p {vddl})",
        f"rg in_g g {GATE_R}",
        kit.instance("g", "stack", "0", "g", "0", "0", stack.w, stack.l, junctions=True),
        f"vrail rail 0 {vddh}",
        f"vd in_d 0 pwl(0 {vddh} 100p {vddh} 101p 0)",
        f"rd in_d d {DRAIN_R}",
        kit.instance("d", "vddh_p", "d", "rail", "rail", "rail", pmos.w, pmos.l, junctions=True),
        ".control",
        "tran 0.5p 2n 0 0.5p",
        f"meas tran t_gate when v(g)={(1 - math.exp(-1)) * vddl:.6f} rise=1",
        f"meas tran t_drain when v(d)={math.exp(-1) * vddh:.6f} fall=1",
        "let drop = integ(v(in_g) - v(g))",
        "meas tran area_gate find drop at=2n",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    result = run_all([Run("rc", "\n".join(deck), init=kit.spice_init())], "rc", limit=1)[0]
    table = measured["sky130"]
    gate, drain = table["stack"]["tt"]["cg_ff"], table["vddh_p"]["tt"]["cd_ff"]

    # The 63 % point weighs the upper part of the swing, so it only roughly matches the mean.
    assert (result.value("t_gate") - STEP_AT) / GATE_R * 1e15 == pytest.approx(gate, rel=0.2)
    assert (result.value("t_drain") - STEP_AT) / DRAIN_R * 1e15 == pytest.approx(drain, rel=0.2)
    assert result.value("area_gate") / (vddl * GATE_R) * 1e15 == pytest.approx(gate, rel=0.02)


# FAULTS


@pytest.mark.parametrize("old, new", [("print cd_keeper\n", ""), ("let cg_stack = (qg2_stack - qg1_stack)", "let cg_stack = (qg1_stack - qg2_stack)")])
def test_missing_or_negative_value_fails(monkeypatch, old, new):
    original = capacitance.deck

    def broken(kit, corner):
        run = original(kit, corner)
        assert old in run.deck
        run.deck = run.deck.replace(old, new)
        return run

    monkeypatch.setattr(capacitance, "deck", broken)
    with pytest.raises(CapacitanceError):
        measure("sg13g2")


@pytest.mark.parametrize("text", [None, "[[corner]\nname = ", '[[corner]]\nname = "tt"\n'])
def test_bad_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FitError):
        measure("sg13g2", limits=path)


def test_nokit_fails():
    with pytest.raises(KitError):
        measure("nokit")


# TABLE


@pytest.mark.parametrize("kit_name", sorted(KITS))
def test_values_are_positive_and_follow_gate_area(measured, kit_name):
    kit = get_kit(kit_name)
    table = measured[kit_name]
    corner_names = [corner.name for corner in corners(kit_name)]
    assert set(table) == {device.name for device in kit.fit_devices}
    for device in kit.fit_devices:
        assert set(table[device.name]) == set(corner_names)
        assert all(value > 0 for row in table[device.name].values() for value in row.values())

    # Pairs close in area are skipped, because narrow-width overlap can then outweigh the area.
    for first, second in itertools.permutations(kit.fit_devices, 2):
        same = kit.device(first.role).model == kit.device(second.role).model and first.gate == second.gate
        if same and second.w * second.l > 1.5 * first.w * first.l:
            for corner in corner_names:
                assert table[second.name][corner]["cg_ff"] > table[first.name][corner]["cg_ff"], (first.name, second.name, corner)
    assert table["keeper"]["tt"]["cg_ff"] > 2 * table["vddh_p"]["tt"]["cg_ff"]
