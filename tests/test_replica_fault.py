import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from orishift import spice
from orishift.accuracy import walk_init
from orishift.delaymodel import Model, flat_size, read_fits
from orishift.kits import get_kit
from orishift.netlist import render
from orishift.size import HALVED_CORNERS, HALVED_VDDL, VARIABLES, violations
from orishift.sizing import SizingError, check_replica, load
from orishift.spice import Run, run_all

PATCH = Path("tests/faults/replica_bias_halved.patch")
WORDS = " ".join(f"wl{word}" for word in range(16))
STEP_NS = 1.0  # every address bit rises here, from word 0 to word 15
STOP_NS = 20.0

# COPIES OF THE TREE
SOURCES = ("orishift", "layout", "sizing", "Makefile")
KITS = ("sky130", "sg13g2")
READ = """
import json
import orishift
from layout.sky130 import tech
from orishift.sizing import load
read = {"package": orishift.__file__, "layout": tech.sizing(),
        "sizing": {kit: load(f"sizing/{kit}.json", kit) for kit in ("sky130", "sg13g2")}}
print(json.dumps(read))
"""


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    """What a copy of the tree generates and reads, clean or patched, with MPR as committed or resized."""
    made = {}

    def generate(patched, mpr=None):
        if (patched, mpr) in made:
            return made[patched, mpr]
        root = tmp_path_factory.mktemp("patched" if patched else "clean")
        for name in SOURCES:
            if Path(name).is_dir():
                shutil.copytree(name, root / name, ignore=shutil.ignore_patterns("__pycache__"))
            else:
                shutil.copy2(name, root / name)
        (root / ".venv").symlink_to(Path(sys.prefix))
        if mpr is not None:
            path = root / "sizing" / "sky130.json"
            sizing = json.loads(path.read_text())
            sizing["replica"]["mpr"]["fingers"] = mpr
            path.write_text(json.dumps(sizing, indent=1) + "\n")
        if patched:
            applied = subprocess.run(["patch", "-p1", "--fuzz=0", "--batch", "-i", str(PATCH.resolve())],
                                     cwd=root, capture_output=True, text=True)
            assert applied.returncode == 0, applied.stdout + applied.stderr

        # The netlists come from signoff's own build step. The venv is taken as built, so make must
        # never reinstall it from the copy.
        built = subprocess.run(["make", "-o", ".venv/.installed", "schematics"], cwd=root, capture_output=True, text=True)
        assert built.returncode == 0, built.stdout + built.stderr
        read = subprocess.run([sys.executable, "-c", READ], cwd=root, capture_output=True, text=True)
        assert read.returncode == 0, read.stderr
        views = json.loads(read.stdout)
        views["root"] = root
        views["netlists"] = {kit: {path.stem: path.read_text() for path in sorted((root / "netlist" / kit).glob("*.spice"))}
                             for kit in KITS}
        made[patched, mpr] = views
        return views

    return generate


def lines(text):
    """The netlist as logical lines, continuations joined, each with the subcircuit it lies in."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip():
            joined.append(line.strip())
    found, cell = [], None
    for line in joined:
        words = line.split()
        if words[0].upper() == ".SUBCKT":
            cell = words[1]
        found.append((cell, line))
        if words[0].upper() == ".ENDS":
            cell = None
    return found


def halve_mpr(text):
    """The netlist with exactly the replica's MPR at half of its multiplier."""
    halved, changed = [], 0
    for cell, line in lines(text):
        if cell == "replica" and line.split()[0] == "xmpr":
            line, count = re.subn(r"\b(mult|m)='(\d+)'", lambda found: f"{found[1]}='{int(found[2]) // 2}'", line)
            changed += count
        halved.append((cell, line))
    return halved, changed


def without_mpr(sizing):
    rest = json.loads(json.dumps(sizing))
    del rest["replica"]["mpr"]["fingers"]
    return rest


def resized_counts():
    """Two other multiples of 4 in the search's range, one of them halving to an odd multiple of 2."""
    greatest = VARIABLES["mpr"][1]
    committed = load("sizing/sky130.json", "sky130")["replica"]["mpr"]["fingers"]
    return [committed + step if committed + step <= greatest else committed - step for step in (4, 8)]


def assert_only_mpr_halved(clean, patched):
    sky130, halved = clean["sizing"]["sky130"], patched["sizing"]["sky130"]
    assert halved["replica"]["mpr"]["fingers"] * 2 == sky130["replica"]["mpr"]["fingers"]
    assert without_mpr(halved) == without_mpr(sky130)
    assert patched["layout"] == halved
    assert patched["sizing"]["sg13g2"] == clean["sizing"]["sg13g2"]

    for kit in KITS:
        assert clean["netlists"][kit].keys() == {path.stem for path in Path("netlist", kit).glob("*.spice")}
    assert patched["netlists"]["sg13g2"] == clean["netlists"]["sg13g2"]
    assert patched["netlists"]["sky130"].keys() == clean["netlists"]["sky130"].keys()
    touched = []
    for cell, text in clean["netlists"]["sky130"].items():
        expected, changed = halve_mpr(text)
        assert lines(patched["netlists"]["sky130"][cell]) == expected, cell
        if changed:
            touched.append(cell)
    assert sorted(touched) == ["replica", "rf16x16", "rowdec", "rowdec_rc"]


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_copies_run_their_own_code(generated):
    for patched in (False, True):
        views = generated(patched)
        assert Path(views["package"]).resolve().is_relative_to(views["root"].resolve())


def test_patch_halves_only_the_replica_diode(generated):
    assert_only_mpr_halved(generated(False), generated(True))


@pytest.mark.parametrize("index", [0, 1])
def test_patch_halves_a_resized_replica_diode(generated, index):
    count = resized_counts()[index]
    clean, patched = generated(False, count), generated(True, count)
    assert clean["sizing"]["sky130"]["replica"]["mpr"]["fingers"] == count
    assert_only_mpr_halved(clean, patched)


def test_resized_counts_differ_from_the_committed_one():
    committed = load("sizing/sky130.json", "sky130")["replica"]["mpr"]["fingers"]
    counts = resized_counts()
    assert committed not in counts and len(set(counts)) == 2
    assert all(count % 4 == 0 for count in counts)
    assert {count // 2 % 4 for count in counts} == {0, 2}


@pytest.fixture(scope="module")
def sizings(generated):
    return generated(False)["sizing"]["sky130"], generated(True)["sizing"]["sky130"]


@pytest.fixture(scope="module")
def corners():
    """The ss corners where the halved replica must fail, at their low VDDL."""
    fits = read_fits("fits/sky130.json", "sky130")["corners"]
    return {name: (fits[name]["process"], fits[name]["temp"], round(HALVED_VDDL * fits[name]["vddl"], 4))
            for name in HALVED_CORNERS}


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
