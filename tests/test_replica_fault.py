import json
import shutil
import subprocess
from pathlib import Path

import pytest

from orishift import spice
from orishift.accuracy import walk_init
from orishift.delaymodel import Model, flat_size, read_fits
from orishift.kits import get_kit
from orishift.netlist import render
from orishift.size import HALVED_CORNERS, HALVED_VDDL, VARIABLES, violations
from orishift.sizing import SizingError, check_replica, load, ratio_k
from orishift.spice import Run, run_all

PATCH = Path("tests/faults/replica_bias_halved.patch")
WORDS = " ".join(f"wl{word}" for word in range(16))
STEP_NS = 1.0  # every address bit rises here, from word 0 to word 15
STOP_NS = 20.0


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fault")
    (folder / "sizing").mkdir()
    shutil.copy("sizing/sky130.json", folder / "sizing" / "sky130.json")
    subprocess.run(["git", "apply", str(PATCH.resolve())], cwd=folder, check=True)
    return folder / "sizing" / "sky130.json"


@pytest.fixture(scope="module")
def sizings(patched):
    # The halved file is read as it stands, so that the simulations below still run where the loader refuses it.
    return load("sizing/sky130.json", "sky130"), json.loads(patched.read_text())


@pytest.fixture(scope="module")
def corners():
    """The ss corners where the halved replica must fail, at their low VDDL."""
    fits = read_fits("fits/sky130.json", "sky130")["corners"]
    return {name: (fits[name]["process"], fits[name]["temp"], round(HALVED_VDDL * fits[name]["vddl"], 4))
            for name in HALVED_CORNERS}


def test_patch_halves_mpr(sizings):
    clean, halved = sizings
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")
    assert halved["replica"]["mpr"]["fingers"] * 2 == clean["replica"]["mpr"]["fingers"]
    assert ratio_k(halved) == pytest.approx(ratio_k(clean) / 2)
    assert json.dumps({**clean, "replica": None}) == json.dumps({**halved, "replica": None})


def test_halved_sizing_is_accepted(patched):
    """Signoff builds the faulted copy from the patched sizing, so the loader must take it."""
    assert load(patched, "sky130")["replica"]["mpr"]["fingers"] * 2 == load("sizing/sky130.json", "sky130")["replica"]["mpr"]["fingers"]


def test_every_diode_that_the_search_takes_halves_into_one_the_loader_takes():
    fits = read_fits("fits/sky130.json", "sky130")
    model = Model("sky130", fits, fits["capacitance"])
    sizing = load("sizing/sky130.json", "sky130")
    sizes = flat_size(sizing)
    result = model.evaluate(sizes)
    refused = []
    for count in range(1, VARIABLES["mpr"][1] + 1):
        if any(entry[0] == "mpr" for entry in violations(model, dict(sizes, mpr=count), result)):
            continue
        halved = json.loads(json.dumps(sizing))
        halved["replica"]["mpr"]["fingers"] = count // 2
        try:
            check_replica("halved", halved)
        except SizingError:
            refused.append(count)
    assert not refused, f"the halved replica of MPR = {refused} fingers cannot be loaded"


def step_deck(kit, sizing, process, temp, vddl):
    """EN held high and the address stepped from 0 to 15: the converters must turn every bit over."""
    return "\n".join([
        "* address step to word 15",
        *kit.model_lines(process),
        f".temp {temp}",
        render(kit, sizing, "rowdec"),
        f"vh vddh 0 {kit.vddh}",
        f"vl vddl 0 {vddl}",
        *[f"va{bit} a{bit} 0 pulse(0 {vddl} {STEP_NS}n 50p 50p 1 2)" for bit in range(4)],
        f"ven en 0 {vddl}",
        f"xdut a0 a1 a2 a3 en {WORDS} vddh vddl 0 rowdec",
        ".options klu",
        ".control",
        f"tran 10p {STOP_NS}n",
        f"meas tran peak max v(wl15) from={STEP_NS}n to={STOP_NS}n",
        "let wl_peak = peak",
        "print wl_peak",
        f"meas tran wl_end find v(wl15) at={STOP_NS}n",
        f"meas tran ah_end find v(xdut.a0h) at={STOP_NS}n",
        "quit",
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def stepped(sizings, corners, tmp_path_factory):
    kit = get_kit("sky130")
    runs = [Run(f"{corner}_{name}", step_deck(kit, sizing, *corners[corner]))
            for corner in corners for name, sizing in zip(("clean", "halved"), sizings)]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "RUNS_DIR", tmp_path_factory.mktemp("runs"))
        return {result.name: result for result in run_all(runs, "test_replica_fault", limit=len(runs), workers=2)}


@pytest.mark.parametrize("corner", HALVED_CORNERS)
def test_halved_replica_stops_conversion_at_ss(stepped, corner):
    """DR-3 at the sized k and VDDL 10 % low: the clean converters select word 15, and with the halved
    replica X stays above INV1's trip, so the addressed word line never rises."""
    vddh = get_kit("sky130").vddh
    clean, halved = stepped[f"{corner}_clean"], stepped[f"{corner}_halved"]
    assert clean.value("wl_end") > 0.9 * vddh
    assert clean.value("ah_end") > 0.9 * vddh
    assert halved.value("wl_peak") < 0.1 * vddh
    assert halved.value("ah_end") < 0.1 * vddh


@pytest.fixture(scope="module")
def walks(sizings, corners, bench_deck, tmp_path_factory):
    kit = get_kit("sky130")
    runs = []
    for corner, (process, temp, vddl) in corners.items():
        for name, sizing in zip(("clean", "halved"), sizings):
            runs.append(Run(f"{corner}_{name}", bench_deck(kit, sizing, "convert", process, temp, vddl),
                            init=kit.spice_init() + walk_init(kit), keep=("failures",)))
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "RUNS_DIR", tmp_path_factory.mktemp("walks"))
        return {result.name: result for result in run_all(runs, "test_replica_walk", limit=len(runs), workers=2)}


@pytest.mark.parametrize("corner", HALVED_CORNERS)
def test_halved_replica_fails_the_convert_walk_at_ss(walks, corner):
    """DR-3 on the walk with the signoff slots: the clean decoder converts every address, the halved one does not."""
    assert walks[f"{corner}_clean"].value("failures") == 0
    assert walks[f"{corner}_halved"].value("failures") > 0
