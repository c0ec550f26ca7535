import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout.sky130 import addrconv, lcdrv, rowdec, tech

CHECK = Path("checks/nwell_split.py")
CASES = Path(__file__).resolve().parent / "cases" / "nwell"
PASS = "nwell_split: PASS"


@pytest.fixture
def planted(monkeypatch, tmp_path):
    """Draw a planted case with the options given and write it as GDS."""
    monkeypatch.syspath_prepend(str(CASES))

    def write(name, change=None, **options):
        layout = db.Layout()
        layout.dbu = 0.001
        __import__(name).draw(layout, **options)
        if change:
            change(layout)
        path = tmp_path / f"{name}.gds"
        layout.write(str(path))
        return path

    return write


def check(path, *options):
    result = subprocess.run([sys.executable, str(CHECK), str(path), *options], capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines()


def failures(lines):
    return [line for line in lines if line.startswith("FAIL ")]


def project_cell(tmp_path, module):
    layout = db.Layout()
    layout.dbu = tech.DBU
    module.draw(layout)
    return tech.write(layout, tmp_path / f"{module.NAME}.gds")


def without(*numbers):
    def change(layout):
        for number in numbers:
            layout.clear_layer(layout.layer(*number))

    return change


# PLANTED CASES
def test_wells_kept_apart_pass(planted):
    code, lines = check(planted("apart"))
    assert code == 0 and lines[-1] == PASS
    assert not failures(lines)
    wells = [line for line in lines if line.startswith("nwell ")]
    assert len(wells) == 2
    assert "tap nets VDDH, 1 PMOS, sources and drains VDDH 1" in wells[0]
    assert "tap nets VDDL, 1 PMOS, sources and drains VDDL 1" in wells[1]


def test_merged_wells_fail(planted):
    code, lines = check(planted("merged"))
    assert code == 1 and lines[-1] == "nwell_split: FAIL (1 failure)"
    assert failures(lines)[0].endswith("taps reach VDDH and VDDL")


@pytest.mark.parametrize("well, source", [("VDDH", "VDDL"), ("VDDL", "VDDH")])
def test_pmos_on_the_other_supply_fails(planted, well, source):
    code, lines = check(planted("foreign", well=well, source=source))
    assert code == 1
    assert failures(lines)[0].endswith(f"PMOS source or drain reaches {source} in a well tied to {well}")


def test_well_without_tap_fails(planted):
    code, lines = check(planted("no_tap"))
    assert code == 1
    assert [line.split(": ")[-1] for line in failures(lines)] == ["no n-well tap"]


def test_untapped_well_with_both_supplies_fails_twice(planted):
    code, lines = check(planted("no_tap", sources=("VDDH", "VDDL")))
    assert code == 1 and lines[-1] == "nwell_split: FAIL (2 failures)"
    assert failures(lines)[1].endswith("PMOS sources and drains reach VDDH and VDDL")


@pytest.mark.parametrize("stray", [False, True])
def test_unlabelled_tap_fails(planted, stray):
    code, lines = check(planted("unlabelled", stray=stray))
    assert code == 1
    assert "on net <unnamed> reaches no supply" in failures(lines)[0]


def test_label_on_met4_is_reached_through_the_via_stack(planted):
    code, lines = check(planted("deep"))
    assert code == 0 and lines[-1] == PASS
    assert "tap nets VDDL" in lines[1]


@pytest.mark.parametrize("cut", [(67, 44), (68, 44), (69, 44), (70, 44)])
def test_broken_via_stack_is_not_followed(planted, cut):
    code, lines = check(planted("deep", change=without(cut)))
    assert code == 1
    assert "reaches no supply" in failures(lines)[0]


@pytest.mark.parametrize("left, right", [("VDDH", "VDDL"), ("VDDL", "VDDH")])
def test_two_taps_on_two_supplies_fail_in_either_order(planted, left, right):
    code, lines = check(planted("two_taps", left=left, right=right))
    assert code == 1 and lines[-1] == "nwell_split: FAIL (1 failure)"
    assert failures(lines)[0].endswith("taps reach VDDH and VDDL")


def test_supply_list_is_taken_from_the_option(planted):
    path = planted("apart")
    code, lines = check(path, "--supplies", "VDDH")
    assert code == 1
    assert "on net VDDL reaches no supply of VDDH" in failures(lines)[0]
    assert check(path, "--supplies", "VDDL,VDDH")[0] == 0


# INPUTS THE CHECK REFUSES
def test_missing_file_is_refused(tmp_path):
    code, lines = check(tmp_path / "absent.gds")
    assert code == 2 and lines[-1] == "nwell_split: FAIL (1 failure)"
    assert "no such file" in lines[0]


@pytest.mark.parametrize("content", [bytes(range(256)) * 8, b"", b"\x00\x06\x00\x02\x02\x58"])
def test_garbled_file_is_refused(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    code, lines = check(path)
    assert code == 2 and lines[-1] != PASS
    assert "not a readable layout" in lines[0]


def test_truncated_file_is_refused(tmp_path):
    whole = project_cell(tmp_path, lcdrv).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, lines = check(path)
    assert code == 2 and lines[-1] != PASS


def test_layout_without_nwell_is_refused(planted):
    code, lines = check(planted("no_nwell"))
    assert code == 2 and lines[-1] != PASS
    assert lines[0].endswith("no n-well")


def test_layout_without_cells_is_refused(tmp_path):
    path = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.write(str(path))
    code, lines = check(path)
    assert code == 2 and "no top cell" in lines[0]


def test_top_cell_is_chosen_by_name(planted):
    def second_cell(layout):
        __import__("deep").draw(layout)

    path = planted("apart", change=second_cell)
    code, lines = check(path)
    assert code == 2 and "2 top cells (apart, deep)" in lines[0]
    assert check(path, "--top", "deep")[0] == 0
    code, lines = check(path, "--top", "absent")
    assert code == 2 and "no cell named absent" in lines[0]


def test_bad_supply_list_is_refused(planted):
    code, lines = check(planted("apart"), "--supplies", "VDDH,,VDDH")
    assert code == 2 and lines[-1] != PASS


def test_crash_is_a_failure(monkeypatch, planted, capsys):
    monkeypatch.syspath_prepend(str(CHECK.parent))  # the check's own folder, as when it runs as a script
    spec = importlib.util.spec_from_file_location("nwell_split", CHECK)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    def crash(*args):
        raise ZeroDivisionError("planted")

    monkeypatch.setattr(module, "trace", crash)
    with pytest.raises(SystemExit) as stop:
        module.main([str(planted("apart"))])
    assert stop.value.code == 2
    assert capsys.readouterr().out.splitlines()[-1] == "nwell_split: FAIL (1 failure)"


# PROJECT CELLS
# Their supply labels sit on met2 bus pins (met3 straps in the decoder), so every tap reaches VDDH
# through li, met1, via and met2.
@pytest.mark.parametrize("module", [lcdrv, addrconv, rowdec])
def test_project_cell_passes(tmp_path, module):
    code, lines = check(project_cell(tmp_path, module))
    assert code == 0 and lines[-1] == PASS
    wells = [line for line in lines if line.startswith("nwell ")]
    assert wells and all("tap nets VDDH," in line for line in wells)


def test_project_cell_without_via_fails(tmp_path):
    path = project_cell(tmp_path, lcdrv)
    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.layer(68, 44))
    layout.write(str(path))
    code, lines = check(path)
    assert code == 1
    assert "reaches no supply" in failures(lines)[0]
