import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from layout.sky130 import rowdec, tech
from layout_helpers import labels, ports, region

FAULT = Path("tests/faults/vddl_strap_open.patch")


@pytest.fixture(scope="module")
def drawn():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, rowdec.draw(layout)


def column(layout, cell, name, x, y0, y1):
    """Whether met2 of this layer covers x from y0 to y1 in one piece."""
    probe = db.Region(db.DBox(x - 0.01, y0, x + 0.01, y1).to_itype(layout.dbu))
    return (probe - region(layout, cell, name)).is_empty()


def test_every_port_is_labelled_in_the_top_cell(drawn):
    layout, cell = drawn
    assert set(labels(layout, cell)) == ports("rowdec")


def test_sixteen_slices_on_the_row_pitch_above_the_blocks(drawn):
    layout, cell = drawn
    slices = sorted(round(instance.dcplx_trans.disp.y, 3) for instance in cell.each_inst()
                    if instance.cell.name == "lcdrv")
    assert len(slices) == rowdec.WORDS
    assert [b - a for a, b in zip(slices, slices[1:])] == [tech.ROW_PITCH] * (rowdec.WORDS - 1)
    assert slices[-1] + tech.ROW_PITCH == pytest.approx(cell.dbbox().top)


def test_every_shape_lies_inside_the_outline(drawn):
    layout, cell = drawn
    outline = db.Region(db.DBox(rowdec.LEFT, 0, cell.dbbox().right, cell.dbbox().top).to_itype(layout.dbu))
    for name in tech.LAYERS:
        assert (region(layout, cell, name) - outline).is_empty(), name


def test_bias_line_has_vss_on_both_sides(drawn):
    layout, cell = drawn
    top = cell.dbbox().top
    replica = next(instance for instance in cell.each_inst() if instance.cell.name == "replica")
    first = replica.dbbox().top - tech.ROW_PITCH
    assert first < top
    for x in (rowdec.SHIELD_INNER, rowdec.VBIAS_X, rowdec.SHIELD_OUTER):
        assert column(layout, cell, "met2", x, first + 0.5, first + 4 * tech.ROW_PITCH + 1.5)
    # nothing else between the shields and the bias line
    gap = db.Region(db.DBox(rowdec.SHIELD_OUTER + 0.15, 0, rowdec.SHIELD_INNER - 0.15, top).to_itype(layout.dbu))
    inside = (region(layout, cell, "met2") & gap).merged()
    assert inside.count() == 1


def test_vddl_fault_patch_applies_and_opens_the_strap(tmp_path):
    copy = tmp_path / "layout" / "sky130"
    copy.mkdir(parents=True)
    (copy / "rowdec.py").write_text(Path("layout/sky130/rowdec.py").read_text())
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT.resolve())], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert FAULT.read_text().splitlines()[0].startswith("Deliberate test bug")
    patched = (copy / "rowdec.py").read_text()
    assert "line(layout, top, VDDL_X, replica_base, max(vddl_ys) + 0.3)" not in patched
