import copy
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from orishift import margins
from orishift.cli import main
from orishift.corners import Corner
from orishift.delaymodel import read_fits
from orishift.kits import KitError
from orishift.sizing import SizingError, load
from orishift.spice import Result

GARBLED = Path("tests/cases/margins/column.spice")
EXTRACTION = Path("tests/cases/margins/rf16x16_pex.spice")
NETLISTS = Path("netlist/sky130")
VDDH, VDDL = 1.8, 0.9
TT = Corner("tt", "tt", VDDH, VDDL, 27.0)
HAND_TOLERANCE = 0.25  # of the simulated node voltage


@pytest.fixture(scope="module")
def tt_point():
    measured = margins.measure("sky130", ["tt"], workers=1, batch="test_margins", factors=(1.0,))
    return measured["points"][0]


# HAND CALCULATION

def test_read_peak_matches_the_fitted_law(tt_point):
    # I_access(Vgs = Vds = VDDH - V) = I_pulldown(Vgs = VDDH, Vds = V), both from the fitted law
    fits = read_fits("fits/sky130.json", "sky130")
    sizing = load("sizing/sky130.json", "sky130")
    hand = margins.hand_read_peak(fits, sizing, "tt", VDDH)
    print(f"read peak at tt, VDDL {VDDL} V: hand {hand:.4f} V, ngspice {tt_point.read_peak_v:.4f} V")
    assert abs(hand - tt_point.read_peak_v) < HAND_TOLERANCE * tt_point.read_peak_v

    # Twice the current of either device must fall outside the tolerance, or the comparison proves nothing.
    for role in ("ac", "pd"):
        doubled = copy.deepcopy(sizing)
        doubled["bitcell"][role]["fingers"] *= 2
        moved = margins.hand_read_peak(fits, doubled, "tt", VDDH)
        assert abs(moved - tt_point.read_peak_v) > HAND_TOLERANCE * tt_point.read_peak_v, role

    assert not tt_point.failures
    assert tt_point.read_margin_v > 0 and tt_point.write_margin_v > 0 and tt_point.write_time_ns > 0


# INPUTS

def netlist_copy(folder, column_text=None):
    folder.mkdir()
    shutil.copy(NETLISTS / "bitcell.spice", folder / "bitcell.spice")
    (folder / "column.spice").write_text(column_text if column_text is not None else (NETLISTS / "column.spice").read_text())
    return folder


def resized_sizing(path):
    data = json.loads(Path("sizing/sky130.json").read_text())
    data["periphery"]["wr_n"]["w"] = round(data["periphery"]["wr_n"]["w"] + 0.1, 3)
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("case, error, words", [
    ("missing sizing", SizingError, "cannot read the sizing file"),
    ("missing netlist", margins.MarginError, "cannot read the netlist"),
    ("garbled netlist", margins.MarginError, "no subcircuit 'column'"),
    ("renamed data gate", margins.MarginError, "no net DB"),
    ("stale netlist", margins.MarginError, "rerun orishift netlist"),
    ("negative wire", margins.MarginError, "is not a capacitance"),
    ("missing extraction", margins.MarginError, "cannot read the array's extraction"),
    ("garbled extraction", margins.MarginError, "not a capacitor between two nets"),
])
def test_bad_inputs_stop_before_any_run(tmp_path, case, error, words):
    options = {}
    if case == "missing sizing":
        options["sizing_path"] = tmp_path / "sky130.json"
    elif case == "missing netlist":
        options["netlist_dir"] = tmp_path
    elif case == "garbled netlist":
        options["netlist_dir"] = netlist_copy(tmp_path / "netlist", GARBLED.read_text())
    elif case == "renamed data gate":
        text = (NETLISTS / "column.spice").read_text().replace(" DB ", " DX ")
        options["netlist_dir"] = netlist_copy(tmp_path / "netlist", text)
    elif case == "stale netlist":
        options["sizing_path"] = resized_sizing(tmp_path / "sky130.json")
    elif case == "negative wire":
        options["wire_ff"] = -1.0
    elif case == "missing extraction":
        options["extraction"] = tmp_path / "rf16x16.spice"
    else:
        options["extraction"] = tmp_path / "rf16x16.spice"
        options["extraction"].write_text(EXTRACTION.read_text().replace("Cw53 bl1 xperiphery_xcol1_db 6.9986e-16", "Cw53 bl1 6.9986e-16"))
    with pytest.raises(error, match=words):
        margins.measure("sky130", ["tt"], batch="test_margins_refused", **options)


@pytest.mark.parametrize("kit, words", [("nokit", "unknown kit 'nokit'"), ("sg13g2", "sky130 only")])
def test_other_kits_are_refused(kit, words, capsys):
    with pytest.raises(KitError, match=words):
        margins.measure(kit)
    assert main(["margins", "--kit", kit]) == 2
    assert words in capsys.readouterr().err


# BIT-LINE WIRE

def test_wire_is_the_hand_sum_of_the_most_loaded_bit_line():
    # bl1 of the case: VSS 5.5, BLB1 1.19, VDDH 1.30915, WL0 0.10833, WL1 0.10329, DB 0.69986,
    # the cell's Q 0.05165, BL0 and BL2 0.02333 each; every other bit line is 6.09 to 6.71 fF.
    hand = 5.5 + 1.19 + 1.30915 + 0.10833 + 0.10329 + 0.69986 + 0.05165 + 2 * 0.02333
    assert margins.extracted_wire(EXTRACTION) == (pytest.approx(hand, abs=1e-9), "bl1")
    wire, source = margins.bit_line_wire(extraction=EXTRACTION)
    assert wire == pytest.approx(9.00894, abs=1e-9) and source == f"bl1 of {EXTRACTION}"


@pytest.mark.parametrize("old, new, words", [
    ("Cw53 bl1 xperiphery_xcol1_db 6.9986e-16", "Cw53 bl1 6.9986e-16", "not a capacitor between two nets"),
    ("Cw53 bl1 xperiphery_xcol1_db 6.9986e-16", "Cw53 bl1 xperiphery_xcol1_db 6.9986e-16x", "is not a number"),
    (".subckt rf16x16 ", "* .subckt rf16x16 ", "no subcircuit rf16x16"),
    ("blb2 ", "blbx ", "no bit line blb2$"),
    ("Cw55 VSS blb15\n", "Cw55 VSS blb15\n* cut here\n", "continuation line with nothing to continue"),
])
def test_garbled_extraction_is_refused(tmp_path, old, new, words):
    text = EXTRACTION.read_text()
    assert old in text
    garbled = tmp_path / "rf16x16.spice"
    garbled.write_text(text.replace(old, new))
    with pytest.raises(margins.MarginError, match=words):
        margins.extracted_wire(garbled)


def test_a_schematic_is_not_an_extraction():
    with pytest.raises(margins.MarginError, match="not an extraction"):
        margins.extracted_wire(NETLISTS / "rf16x16.spice")


def test_missing_extraction_stops_the_command(tmp_path, capsys):
    missing = tmp_path / "rf16x16.spice"
    assert main(["margins", "--kit", "sky130", "--corner", "tt", "--extraction", str(missing)]) == 2
    assert f"{missing}: cannot read the array's extraction" in capsys.readouterr().err


def test_a_given_wire_overrides_the_extraction(tmp_path):
    assert margins.bit_line_wire(3.5, tmp_path / "rf16x16.spice") == (3.5, "given with --wire-ff")


# WORST VALUES

def test_peak_is_the_highest_sample_in_either_order():
    times = [0.0, 1.0, 2.0, 3.0]
    assert margins.peak(times, [0.0, 0.3, 0.1, 0.0], 0.5, 3.0) == (0.3, 1.0)
    assert margins.peak(times, [0.0, 0.1, 0.3, 0.0], 0.5, 3.0) == (0.3, 2.0)
    assert margins.peak(times, [0.9, 0.1, 0.3, 0.0], 0.5, 3.0) == (0.3, 2.0)  # before the window


def make_point(corner, read_peak=0.3, gate=0.7, time_ns=0.1, flipped=False):
    return margins.Point(corner, "tt", 27.0, VDDH, VDDL, read_peak, 0.75, flipped, gate, time_ns)


@pytest.mark.parametrize("figure, largest, worse, better", [
    ("read_margin_v", False, dict(read_peak=0.4), dict(read_peak=0.2)),
    ("write_margin_v", False, dict(gate=0.8), dict(gate=0.6)),
    ("write_time_ns", True, dict(time_ns=0.2), dict(time_ns=0.05)),
])
def test_worst_point_in_either_order(figure, largest, worse, better):
    bad, good = make_point("a", **worse), make_point("b", **better)
    assert margins.worst([bad, good], figure, largest) is bad
    assert margins.worst([good, bad], figure, largest) is bad


def test_a_failure_is_worse_than_any_margin():
    failed, held = make_point("a", flipped=True, gate=None, time_ns=None), make_point("b")
    for figure, largest in (("read_margin_v", False), ("write_margin_v", False), ("write_time_ns", True)):
        assert margins.worst([failed, held], figure, largest) is failed
        assert margins.worst([held, failed], figure, largest) is failed


# LIMITS

TIMES = np.linspace(0.0, margins.STOP * 1e-9, 5501)  # 1 ps steps
RAMP_TIMES = np.linspace(0.0, margins.RAMP_STOP * 1e-9, round(margins.RAMP_STOP * 10) + 1)  # 0.1 ns steps
RAMP_END = (margins.RAMP_START + margins.RAMP_NS) * 1e-9


def fall_at(moment, times=TIMES):
    """A node at VDDH that drops to 0 over 1 ps at the given time."""
    return np.interp(times, [0.0, moment, moment + 1e-12, 1.0], [VDDH, VDDH, 0.0, 0.0])


def run_result(tmp_path, trip=0.75, read_peak=0.3, read_end=0.0, gate_flip=0.7, write_flip=1.6e-9):
    """A run's data as ngspice would write it, with the figures placed where the test asks."""
    node = np.linspace(0.0, VDDH, 361)
    read_q = np.interp(TIMES, [0.0, 1.2e-9, 1.3e-9, 3.3e-9, TIMES[-1]], [0.0, 0.0, read_peak, 0.05, read_end])
    gate = np.interp(RAMP_TIMES, [0.0, margins.RAMP_START * 1e-9, RAMP_END, 1.0], [0.0, 0.0, VDDL, VDDL])
    ramp_q = fall_at((margins.RAMP_START + gate_flip / VDDL * margins.RAMP_NS) * 1e-9, RAMP_TIMES)
    time_q = fall_at(write_flip)
    data = {
        "trip.txt": {"v(xtrip.q)": list(node), "v(xtrip.qb)": list(np.clip(trip - 10 * (node - trip), 0.0, VDDH))},
        "ramp.txt": {"time": list(RAMP_TIMES), "v(xcolramp.db)": list(gate), "v(xramp0.q)": list(ramp_q),
                     "v(xramp0.qb)": list(VDDH - ramp_q)},
        "wave.txt": {"time": list(TIMES), "v(xread0.q)": list(read_q), "v(xread0.qb)": list(VDDH - read_q),
                     "v(wl_time)": list(VDDH - fall_at(1.5e-9)), "v(xtime0.q)": list(time_q),
                     "v(xtime0.qb)": list(VDDH - time_q)},
    }
    return margins.point(TT, VDDL, Result("synthetic", tmp_path, {}, data))


def test_synthetic_run_gives_its_figures(tmp_path):
    held = run_result(tmp_path)
    assert held.read_trip_v == pytest.approx(0.75) and held.read_margin_v == pytest.approx(0.45)
    assert held.write_margin_v == pytest.approx(0.2, abs=0.001)
    assert held.write_time_ns == pytest.approx(0.1, abs=0.002)
    assert not held.failures


def test_write_that_never_flips_is_a_failed_write(tmp_path):
    just_in = run_result(tmp_path, gate_flip=VDDL - 0.002)
    assert just_in.write_margin_v == pytest.approx(0.002, abs=0.001) and not just_in.failures
    past = run_result(tmp_path, gate_flip=VDDL + 0.0002)
    assert past.write_gate_trip_v is None and past.write_margin_v is None
    assert any("no flip with the data gate at VDDL" in text for text in past.failures)


def test_slow_write_past_its_window_fails(tmp_path):
    end = margins.WRITE_WL_OFF * 1e-9
    assert run_result(tmp_path, write_flip=end - 0.01e-9).write_time_ns == pytest.approx(2.99, abs=0.002)
    late = run_result(tmp_path, write_flip=end + 0.01e-9)
    assert late.write_time_ns is None and any("no flip within" in text for text in late.failures)


def test_read_that_flips_the_cell_is_a_read_failure(tmp_path):
    held = run_result(tmp_path, read_end=VDDH / 2 - 0.001)
    assert not held.read_flipped and not held.failures
    flipped = run_result(tmp_path, read_end=VDDH / 2 + 0.001)
    assert flipped.read_flipped and flipped.read_margin_v is None
    assert "read flipped the cell" in flipped.failures


def test_read_peak_past_the_trip_fails(tmp_path):
    below = run_result(tmp_path, read_peak=0.749)
    assert below.read_margin_v == pytest.approx(0.001) and not below.failures
    above = run_result(tmp_path, read_peak=0.751)
    assert above.read_margin_v == pytest.approx(-0.001) and any("at or above the trip" in text for text in above.failures)
