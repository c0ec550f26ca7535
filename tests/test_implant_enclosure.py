import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout.sky130 import column, floorplan, rf16x16, tech

CHECK = Path("checks/implant_enclosure.py")
CASES = Path(__file__).resolve().parent / "cases" / "implant"
PASS = "implant_enclosure: PASS"
SIDES = ("left", "bottom", "right", "top")


@pytest.fixture
def shapes(monkeypatch):
    monkeypatch.syspath_prepend(str(CASES))
    return __import__("shapes")


def write(layout, folder, name="case"):
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def check(*paths):
    result = subprocess.run([sys.executable, str(CHECK), *map(str, paths)], capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines()


def failures(lines):
    return [line for line in lines if line.startswith("FAIL ")]


# PLANTED CASES
@pytest.mark.parametrize("implant, active", [("psdm", "diff"), ("psdm", "tap"), ("nsdm", "diff"), ("nsdm", "tap")])
def test_enclosure_at_the_rule_passes(tmp_path, shapes, implant, active):
    code, lines = check(write(shapes.enclosed(implant, active), tmp_path))
    assert code == 0 and lines[-1] == PASS
    assert lines[0].endswith("cell enclosed, 0 places")


@pytest.mark.parametrize("implant", ["psdm", "nsdm"])
@pytest.mark.parametrize("side", range(4), ids=SIDES)
def test_one_nanometre_short_fails(tmp_path, shapes, implant, side):
    margins = [shapes.RULE] * 4
    margins[side] = 0.124
    code, lines = check(write(shapes.enclosed(implant, margins=margins), tmp_path))
    assert code == 1 and lines[-1] == "implant_enclosure: FAIL (1 failure)"
    found = failures(lines)[0]
    assert f"{implant} encloses diffusion or tap by less than 0.125 um" in found
    # The strip runs along the side of the grown octagon, which stops 0.125 tan 22.5 deg = 0.052 um outside the
    # diffusion's corners.
    across = "0.001 x 0.606" if side % 2 == 0 else "1.106 x 0.001"
    assert found.endswith(f"{across} um uncovered")


@pytest.mark.parametrize("distance, code", [(0.126, 0), (0.124, 1)])
def test_corner_is_measured_on_the_diagonal(tmp_path, shapes, distance, code):
    found, lines = check(write(shapes.chamfered(distance), tmp_path))
    assert found == code
    assert len(failures(lines)) == code


def test_diffusion_under_no_implant_fails(tmp_path, shapes):
    code, lines = check(write(shapes.bare(), tmp_path))
    assert code == 1
    assert failures(lines) == ["FAIL enclosed: diffusion or tap under neither implant at (3.500, 0.250) um, "
                               "1.000 x 0.500 um uncovered"]


def test_implant_ending_on_the_diffusion_fails_twice(tmp_path, shapes):
    code, lines = check(write(shapes.half(), tmp_path))
    assert code == 1 and len(failures(lines)) == 2
    assert "psdm encloses diffusion or tap by less than 0.125 um" in failures(lines)[1]
    assert "under neither implant at (0.750, 0.250) um" in failures(lines)[0]


def test_butting_edge_is_not_exempt(tmp_path, shapes):
    code, lines = check(write(shapes.butted(), tmp_path))
    assert code == 1
    assert {line.split(" encloses")[0] for line in failures(lines)} == {"FAIL butted: psdm", "FAIL butted: nsdm"}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_every_file_is_judged_in_either_order(tmp_path, shapes, order):
    margins = (shapes.RULE, shapes.RULE, 0.05, shapes.RULE)
    paths = [write(shapes.enclosed(), tmp_path, "good"), write(shapes.enclosed(margins=margins), tmp_path, "short")]
    code, lines = check(*(paths[index] for index in order))
    assert code == 1 and len(failures(lines)) == 1
    assert "0.075 x 0.750 um uncovered" in failures(lines)[0]
    assert sorted(line.split(": ")[0] for line in lines if line.endswith("place") or line.endswith("places")) == [
        str(paths[0]), str(paths[1])]


# INPUTS THE CHECK REFUSES
def test_missing_file_is_refused(tmp_path):
    code, lines = check(tmp_path / "absent.gds")
    assert code == 2 and lines[-1] != PASS
    assert "no such file" in lines[0]


@pytest.mark.parametrize("content", [b"", bytes(range(256)) * 8, b"\x00\x06\x00\x02\x02\x58"])
def test_garbled_file_is_refused(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    code, lines = check(path)
    assert code == 2 and lines[-1] != PASS
    assert "not a readable layout" in lines[0]


def test_no_arguments_are_refused():
    code, lines = check()
    assert code == 2 and lines[-1] != PASS


def test_layout_without_diffusion_is_refused(tmp_path, shapes):
    layout, top = shapes.new("empty")
    shapes.box(top, "psdm", 0, 0, 1, 1)
    code, lines = check(write(layout, tmp_path))
    assert code == 2 and lines[-2] == "FAIL empty: no diffusion or tap"


def test_two_top_cells_are_refused(tmp_path, shapes):
    layout = shapes.enclosed()
    layout.create_cell("other")
    code, lines = check(write(layout, tmp_path))
    assert code == 2 and "2 top cells" in lines[0]


def test_other_database_unit_is_refused(tmp_path, shapes):
    layout = shapes.enclosed()
    layout.dbu = 0.005
    code, lines = check(write(layout, tmp_path))
    assert code == 2 and "database unit" in lines[0]


def test_refusal_after_a_failure_keeps_both(tmp_path, shapes):
    short = write(shapes.enclosed(margins=(0.1, 0.125, 0.125, 0.125)), tmp_path)
    code, lines = check(short, tmp_path / "absent.gds")
    assert code == 2 and lines[-1] == "implant_enclosure: FAIL (2 failures)"


def test_crash_is_a_failure(monkeypatch, tmp_path, shapes, capsys):
    monkeypatch.syspath_prepend(str(CHECK.parent))  # the check's own folder, as when it runs as a script
    spec = importlib.util.spec_from_file_location("implant_enclosure", CHECK)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    def crash(*args):
        raise ZeroDivisionError("planted")

    monkeypatch.setattr(module, "shortfalls", crash)
    with pytest.raises(SystemExit) as stop:
        module.main([str(write(shapes.enclosed(), tmp_path))])
    assert stop.value.code == 2
    assert capsys.readouterr().out.splitlines()[-1] == "implant_enclosure: FAIL (1 failure)"


# GENERATOR GUARDS
def test_column_refuses_a_tap_implant_past_its_edge():
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("guard")
    with pytest.raises(ValueError, match="leaves the column"):
        column.implants(layout, cell, "nsdm", [(0.055, 0.345)], 0, 1)
    with pytest.raises(ValueError, match="leaves the column"):
        column.implants(layout, cell, "psdm", [(column.WIDTH - 0.345, column.WIDTH - 0.055)], 0, 1)


@pytest.mark.parametrize("span", ["PTAP_SPAN", "NTAP_SPAN"])
@pytest.mark.parametrize("side", [0, 1])
def test_tap_column_refuses_a_tap_near_its_sides(monkeypatch, span, side):
    low, high = getattr(rf16x16, span)
    monkeypatch.setattr(rf16x16, span, (0.12, high) if side == 0 else (low, floorplan.TAP_COLUMN - 0.12))
    layout = db.Layout()
    layout.dbu = tech.DBU
    with pytest.raises(ValueError, match="no room for its implant"):
        rf16x16.draw_tap_column(layout)
