from pathlib import Path

import pytest

from orishift.delaymodel import STAGES, Case
from orishift.kits import get_kit
from orishift.sizing import load
from orishift.spice import Result, Run, SpiceError, run_all
from orishift.verify import NODES, Cells, bench_deck, deck, own_cells, read_bench, simulate, stage_times

TT = Case("tt", "tt", 27.0, 1.8, 0.9, 0.0)


def result_with(times):
    values = {f"t_{node}_{edge}": times[edge][node] for edge in ("rise", "fall") for node in NODES}
    return Result("probe", Path("."), values, {})


def crossings(step):
    return {node: 1e-9 + index * step for index, node in enumerate(NODES)}


def test_stage_times_are_differences_of_crossings():
    times = stage_times(result_with({"rise": crossings(1e-10), "fall": crossings(2e-10)}))
    assert list(times["rise"]) == list(STAGES)
    assert times["rise"]["converter"] == pytest.approx(1e-10)
    assert sum(times["fall"].values()) == pytest.approx(1.2e-9)


def test_missing_crossing_fails():
    result = result_with({"rise": crossings(1e-10), "fall": crossings(1e-10)})
    del result.values["t_inv3_fall"]
    with pytest.raises(SpiceError, match="t_inv3_fall"):
        stage_times(result)


def test_word_line_before_enable_fails():
    fall = crossings(1e-10)
    fall["inv3"] = fall["en"] - 1e-12
    with pytest.raises(SpiceError, match="crossed before EN"):
        stage_times(result_with({"rise": crossings(1e-10), "fall": fall}))


def test_deck_without_stack_devices_fails():
    """The bench's input inverters still hold low-threshold devices, so the decoder itself is searched."""
    kit, sizing = get_kit("sky130"), load("sizing/sky130.json", "sky130")
    cells = own_cells(kit, sizing, TT)
    lvt = kit.device("stack").model
    plain = cells.dut.replace(lvt, "sky130_fd_pr__nfet_01v8")
    swapped = Cells([line.replace(cells.dut, plain) for line in cells.lines], cells.text.replace(cells.dut, plain), plain)
    with pytest.raises(SpiceError, match=f"holds no {lvt}"):
        deck(kit, sizing, TT, 0.8, cells=swapped)


def test_deck_with_an_unreadable_netlist_fails():
    kit, sizing = get_kit("sky130"), load("sizing/sky130.json", "sky130")
    cells = own_cells(kit, sizing, TT)
    broken = Cells(cells.lines, cells.text + "\n.subckt open a b\n", cells.dut)
    with pytest.raises(SpiceError, match="cannot be read"):
        deck(kit, sizing, TT, 0.8, cells=broken)


def test_stage_sum_matches_the_delay_bench(bench_deck):
    """The tool's own EN-to-word-line sum at tt, against the delay bench run as a second simulation."""
    kit = get_kit("sky130")
    sizing = load("sizing/sky130.json", "sky130")
    bench = bench_deck(kit, sizing, "delay", "tt", 27, kit.vddl)
    measured = run_all([Run("bench", bench)], "test_verify_bench", limit=1)[0]
    stages = simulate(kit, sizing, [TT], [0.8], limit=1, batch="test_verify_stages")[0]
    assert sum(stages["rise"].values()) * 1e9 == pytest.approx(measured.value("wl_rise_ns"), rel=0.05)
    assert sum(stages["fall"].values()) * 1e9 == pytest.approx(measured.value("wl_fall_ns"), rel=0.05)


def test_bench_splice_puts_cells_after_the_title_and_control_first():
    cells = Cells(["* models", "* cells"], "", "")
    text = bench_deck("* title\nv1 a 0 1\n.control\ntran 1n 2n\n.endc\n.end\n", cells, ["alter x = 1"], ", shifted")
    assert text.splitlines()[:6] == ["* title, shifted", "* models", "* cells", "v1 a 0 1", ".control", "alter x = 1"]


def test_bench_without_control_or_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="no .control"):
        bench_deck("* title\nv1 a 0 1\n.end\n", Cells([], "", ""))
    with pytest.raises(SpiceError, match="cannot read the bench"):
        read_bench(tmp_path / "missing.sp")
