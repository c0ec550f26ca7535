import json
from pathlib import Path

import numpy as np
import pytest

from orishift import fit
from orishift.corners import FitError, corners
from orishift.kits import get_kit
from orishift.spice import Result

CASES = {"sky130": "ff_cold", "sg13g2": "ss_cold"}  # the corners whose written digits moved between two hosts
SEEDS = (1, 2, 3, 4)
NUDGE = 1e-7


def recorded(kit_name):
    corner_name = CASES[kit_name]
    case = json.loads(Path(f"tests/cases/fit/{kit_name}_{corner_name}.json").read_text())
    assert (case["kit"], case["corner"]) == (kit_name, corner_name)
    kit = get_kit(kit_name)
    corner = next(corner for corner in corners(kit_name) if corner.name == corner_name)
    return kit, corner, case["data"]


def fitted(kit, corner, data, raw=None):
    return fit.section(*fit.fit_corner(kit, corner, Result(corner.name, Path("."), {}, data), raw))


@pytest.fixture(scope="module", params=list(CASES))
def case(request):
    kit, corner, data = recorded(request.param)
    return kit, corner, data, fitted(kit, corner, data)


# BYTES


def test_recorded_run_gives_the_committed_section(case):
    kit, corner, _, text = case
    committed = json.loads(Path(f"fits/{kit.name}.json").read_text())
    assert text == fit.written_section(committed, corner.name)


@pytest.mark.parametrize("seed", SEEDS)
def test_currents_nudged_by_1e_7_give_the_same_bytes(case, seed):
    kit, corner, data, text = case
    assert fitted(kit, corner, fit.perturbed(data, NUDGE, seed)) == text


def test_a_nudge_of_1e_3_changes_the_bytes(case):
    """The nudge reaches the fit, so the test above could fail."""
    kit, corner, data, text = case
    assert fitted(kit, corner, fit.perturbed(data, 1e-3, SEEDS[0])) != text


def test_every_written_value_has_its_unrounded_figure(case):
    kit, corner, data, text = case
    raw = {}
    fitted(kit, corner, data, raw)
    written = json.loads(text)
    paths = {f"shift/{corner.name}/{key}" for key in written["shift"]}
    paths |= {f"devices/{name}/corners/{corner.name}/{key}" for name, values in written["devices"].items()
              for key in values if key != "vds_ref"}
    assert set(raw) == paths
    for path, (value, step) in raw.items():
        assert step > 0
        assert abs(value - fit.snap(value, step)) <= step / 2 + 1e-12, path


# NUDGE AND CHANCE


def test_nudge_moves_every_current_by_exactly_the_relative_amount():
    data = {"transfer_n_s0.txt": {"v-sweep": [0.0, 0.5, 1.0], "i(vi_stack)": [1e-9, 2e-6, 3e-5]}}
    nudged = fit.perturbed(data, 1e-7, 5)
    assert list(nudged["transfer_n_s0.txt"]["v-sweep"]) == [0.0, 0.5, 1.0]
    ratio = np.asarray(nudged["transfer_n_s0.txt"]["i(vi_stack)"]) / np.asarray(data["transfer_n_s0.txt"]["i(vi_stack)"])
    assert np.allclose(np.abs(ratio - 1.0), 1e-7, rtol=1e-6)
    assert list(fit.perturbed(data, 1e-7, 5)["transfer_n_s0.txt"]["i(vi_stack)"]) == list(nudged["transfer_n_s0.txt"]["i(vi_stack)"])


def test_flip_chance_by_hand():
    # moves of 0.1 and 0.05 steps: each can carry the value over a rounding edge in either direction
    assert fit.flip_chance({"a": 0.1, "b": 0.05}) == pytest.approx(0.3)
    assert fit.flip_chance({}) == 0.0


def test_snap_writes_no_binary_residue():
    assert fit.snap(0.7425, 1e-3) in (0.742, 0.743)
    assert repr(fit.snap(1.2345678, 1e-3)) == "1.235"
    assert repr(fit.snap(72.62, fit.significant_step(72.62, 3))) == "72.6"
    assert repr(fit.snap(0.0431925, 1e-4)) == "0.0432"


# INPUTS


def test_recorded_run_without_a_file_fails(case):
    kit, corner, data, _ = case
    broken = {name: columns for name, columns in data.items() if name != "transfer_n_sp.txt"}
    with pytest.raises(FitError, match="transfer_n_sp.txt"):
        fitted(kit, corner, broken)


def test_recorded_run_with_a_garbled_current_fails(case):
    kit, corner, data, _ = case
    broken = json.loads(json.dumps(data))
    column = broken["transfer_n_s0.txt"]["i(vi_stack)"]
    column[len(column) * 3 // 4] = float("nan")
    with pytest.raises(FitError, match="stack"):
        fitted(kit, corner, broken)


def test_written_section_of_a_missing_corner_fails():
    committed = json.loads(Path("fits/sky130.json").read_text())
    with pytest.raises(FitError, match="nokit_corner"):
        fit.written_section(committed, "nokit_corner")
