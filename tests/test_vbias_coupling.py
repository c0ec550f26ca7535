import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from orishift import spice
from orishift.kits import get_kit
from orishift.pex import merge_file
from orishift.spice import Run, SpiceError, run_all
from orishift.vbias import LIMIT_MV, corner_deck, judge
from orishift.wiring import WiringError, coupling

KIT = get_kit("sky130")
DECK = Path("tests/cases/vbias/vbias_coupling.sp")
INBUF = Path("netlist/sky130/inbuf.spice")
CORNERS = {"ss_cold": ("ss", -40), "ff_hot": ("ff", 125)}
VDDL = 0.9


def log(low, high):
    return f"vddl_v = 0.9\nvbias_level_v = 0.43\nvbias_move_en_low_mv = {low}\nvbias_move_en_high_mv = {high}\n"


# JUDGING

@pytest.mark.parametrize("low, high, phase", [(10.1, 9.9, "low"), (9.9, 10.1, "high")])
def test_a_movement_just_past_the_limit_fails(low, high, phase):
    name, worst, passed = judge(log(low, high))
    assert not passed
    assert (name, worst) == (f"vbias_move_en_{phase}_mv", 10.1)


@pytest.mark.parametrize("low, high", [(9.9, 5.0), (5.0, 9.9)])
def test_a_movement_just_inside_the_limit_passes(low, high):
    _, worst, passed = judge(log(low, high))
    assert passed and worst == 9.9


def test_the_limit_is_10_mv():
    assert LIMIT_MV == 10.0
    assert not judge(log(10.0, 1.0))[2]


@pytest.mark.parametrize("text", [
    "",
    "vbias_move_en_low_mv = 5.0\n",
    "vbias_move_en_high_mv = 5.0\n",
    "Error: the address or enable input never rose\n",
])
def test_a_missing_figure_fails(text):
    with pytest.raises(SpiceError):
        judge(text)


@pytest.mark.parametrize("text", [
    log("5.0.1", 3.0),
    log("nan", 3.0),
    log(3.0, "-0.5"),
    log(3.0, ""),
    log(3.0, 4.0).replace("vbias_move_en_high_mv =", "vbias_move_en_high_mv :"),
    log(3.0, 4.0) + "vbias_move_en_low_mv = 2.0\n",
    log(3.0, 4.0) + "vbias_move_en_mid_mv = 2.0\n",
])
def test_a_garbled_output_fails(text):
    with pytest.raises(SpiceError):
        judge(text)


# CORNER DECKS

def test_the_corner_deck_sets_models_temperature_supplies_and_netlists(tmp_path):
    netlist = tmp_path / "rowdec.spice"
    text = corner_deck(DECK.read_text(), KIT, "ff", 125, 0.99, netlist, INBUF)
    lines = text.splitlines()
    assert KIT.model_lines("ff")[0] in lines
    assert ".temp 125" in lines
    assert f".param vdd={KIT.vddh} vddl=0.99" in lines
    assert f".include {netlist.resolve()}" in lines
    assert f".include {INBUF.resolve()}" in lines
    assert not any(line.startswith(".include ..") for line in lines)


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".lib ", "* .lib "),
    lambda text: text.replace(".param vdd=", "* .param vdd="),
    lambda text: text.replace("build/pex/rowdec.spice", "build/pex/other.spice"),
    lambda text: text.replace(".include ../../../netlist/sky130/inbuf.spice\n", ""),
    lambda text: text.replace(".param vdd=", ".temp 27\n.param vdd="),
    lambda text: text.replace(".lib ", ".lib x ss\n.lib "),
])
def test_a_deck_that_cannot_be_set_to_a_corner_is_refused(change, tmp_path):
    with pytest.raises(SpiceError):
        corner_deck(change(DECK.read_text()), KIT, "ss", -40, 0.9, tmp_path / "rowdec.spice", INBUF)


# COUPLING READER

CELL = """* rowdec, extracted by Magic
.subckt rowdec A0 VBIAS VSS
C0 A0 vbias 0.5f
C1 VBIAS a0 0.25f
C2 x vbias 1f
C3 x VSS 2f
.ends rowdec
"""


def test_couplings_of_a_net_are_summed_over_both_orders():
    assert coupling(CELL, "VBIAS") == pytest.approx({"a0": 0.75e-15, "x": 1e-15})


def test_a_net_without_couplings_or_a_missing_cell_is_refused():
    with pytest.raises(WiringError):
        coupling(CELL, "VDDH")
    with pytest.raises(WiringError):
        coupling(CELL.replace("rowdec", "other"), "VBIAS")


# EXTRACTED DECODER

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH")
    subprocess.run([sys.executable, "-m", "layout.sky130.rowdec"], check=True, capture_output=True)
    folder = tmp_path_factory.mktemp("rowdec")
    subprocess.run(
        ["signoff", "extract", "signoff/rowdec_sky130.toml", "rowdec", "-D", "merged=", "-D", "merged_array=",
         "--to", str(folder), "--out", str(folder / "signoff")],
        check=True, capture_output=True,
    )
    flat = folder / "rowdec.spice"
    merged = folder / "merged.spice"
    merge_file(flat, merged)
    return flat, merged


def test_vbias_moves_less_than_10_mv_when_every_address_bit_switches(extracted, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS_DIR", tmp_path / "runs")
    _, merged = extracted
    runs = [
        Run(corner, corner_deck(DECK.read_text(), KIT, process, temp, VDDL, merged, INBUF), init=KIT.spice_init())
        for corner, (process, temp) in CORNERS.items()
    ]
    for result in run_all(runs, "vbias", limit=2, workers=2):
        text = (result.folder / "ngspice.log").read_text()
        assert result.value("vddl_v") == pytest.approx(VDDL)
        name, worst, passed = judge(text)
        assert passed, f"{result.name}: {name} = {worst} mV, {LIMIT_MV} mV at most"


# HAND CALCULATION
# A meets VBIAS in each converter in five places (um, from the generators):
#   the two met2 stubs, side by side over the row, 1.86 long and 0.14 apart
#   A's met1 input on the upper track beside VBIAS's met1 jumper on the lower one, 0.54 apart, x -3.01 to 1.61
#   VBIAS's met2 strap over A's met1 gate strap, 0.26 wide, x 1.45 to 16.055 (MNA of 32 fingers)
#   A's input (met1, 0.26) under the VBIAS channel line (met2, 0.28)
#   VBIAS's jumper (met1, 0.26) under A's stub (met2, 0.26)

def kit_rule(text, *words):
    """The figures of the first line of the kit's extraction rules that begins with words (the nominal style)."""
    for line in text.splitlines():
        fields = line.split()
        if fields[:len(words)] == list(words):
            return [float(value) for value in fields[len(words):]]
    raise AssertionError(f"no rule {' '.join(words)} in the kit's Magic tech file")


def hand_coupling_af():
    rules = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.tech").read_text()
    m1_side, m1_offset = kit_rule(rules, "defaultsidewall", "allm1", "metal1")
    m2_side, m2_offset = kit_rule(rules, "defaultsidewall", "allm2", "metal2")
    [m2_over_m1] = kit_rule(rules, "defaultoverlap", "allm2", "metal2", "allm1", "metal1")
    [m2_edge] = kit_rule(rules, "defaultsideoverlap", "allm2", "metal2", "allm1", "metal1")
    [m1_edge] = kit_rule(rules, "defaultsideoverlap", "allm1", "metal1", "allm2", "metal2")

    def crossing(m1_width, m2_width):
        return m2_over_m1 * m1_width * m2_width + 2 * m1_width * m2_edge + 2 * m2_width * m1_edge

    return (m2_side * 1.86 / (0.14 + m2_offset)
            + m1_side * (1.61 + 3.01) / (0.54 + m1_offset)
            + m2_over_m1 * 0.26 * (16.055 - 1.45)
            + crossing(0.26, 0.28)
            + crossing(0.26, 0.26))


def test_address_coupling_agrees_with_the_hand_calculation(extracted):
    flat, _ = extracted
    found = coupling(flat.read_text(), "vbias")
    hand = hand_coupling_af()
    assert hand == pytest.approx(1118, abs=1)
    for bit in range(4):
        assert found[f"a{bit}"] * 1e18 == pytest.approx(hand, rel=0.25), f"A{bit}"
