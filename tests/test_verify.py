import re
from pathlib import Path

import pytest

from orishift.delaymodel import ADDRESS_STAGES, STAGES, WORD_LINE_WIRE_FF, Case
from orishift.kits import get_kit
from orishift.sizing import load
from orishift.spice import Result, Run, SpiceError, run_all
from orishift.verify import (ADDRESS_NODES, NODES, PATHS, Cells, bench_deck, deck, own_cells, read_bench, simulate,
                             stage_times)

TT = Case("tt", "tt", 27.0, 1.8, 0.9, 0.0)
TRIP = 0.8
AGREEMENT = 0.02  # the tool's deck against the delay bench, same circuit and load


def result_with(times, path="enable"):
    nodes = PATHS[path][0]
    values = {f"t_{node}_{edge}": times[edge][node] for edge in ("rise", "fall") for node in nodes}
    return Result("probe", Path("."), values, {})


def crossings(step, path="enable"):
    return {node: 1e-9 + index * step for index, node in enumerate(PATHS[path][0])}


# STAGE TIMES


def test_paths_name_every_stage_once():
    assert list(NODES)[1:] == list(STAGES)
    assert list(ADDRESS_NODES)[1:] == list(ADDRESS_STAGES)
    assert PATHS["enable"][2] == NODES["drv"] == "wl0"
    assert PATHS["address"][2] == ADDRESS_NODES["rdrv"] == "wl1"


@pytest.mark.parametrize("path", PATHS)
def test_stage_times_are_differences_of_crossings(path):
    times = stage_times(result_with({"rise": crossings(1e-10, path), "fall": crossings(2e-10, path)}, path), path)
    stages = PATHS[path][1]
    assert list(times["rise"]) == list(stages)
    assert times["rise"][stages[0]] == pytest.approx(1e-10)
    assert times["fall"][stages[-1]] == pytest.approx(2e-10)
    assert sum(times["fall"].values()) == pytest.approx(1.2e-9)


@pytest.mark.parametrize("path", PATHS)
def test_missing_crossing_fails(path):
    last = PATHS[path][1][-1]
    result = result_with({"rise": crossings(1e-10, path), "fall": crossings(1e-10, path)}, path)
    del result.values[f"t_{last}_fall"]
    with pytest.raises(SpiceError, match=f"t_{last}_fall"):
        stage_times(result, path)


@pytest.mark.parametrize("path", PATHS)
def test_word_line_before_its_input_fails(path):
    last = PATHS[path][1][-1]
    fall = crossings(1e-10, path)
    fall[last] = fall["en"] - 1e-12
    with pytest.raises(SpiceError, match="crossed before its input"):
        stage_times(result_with({"rise": crossings(1e-10, path), "fall": fall}, path), path)


# DECKS


@pytest.fixture(scope="module")
def sky130():
    return get_kit("sky130"), load("sizing/sky130.json", "sky130")


def measured_nodes(run):
    """(key, edge): (net, level, sense) of every crossing that a deck measures."""
    found = {}
    for key, edge, net, level, sense in re.findall(r"^meas tran t_(\w+)_(rise|fall) when v\(([\w.]+)\)=([\d.]+) (rise|fall)=1$",
                                                   run.deck, re.MULTILINE):
        found[(key, edge)] = (net, float(level), sense)
    return found


@pytest.mark.parametrize("path, pulsed, held, word", [
    ("enable", "ven en_n 0 pulse(", "va0 a0_n 0 0.9", "wl0"),
    ("address", "va0 a0_n 0 pulse(", "ven en_n 0 0", "wl1"),
])
def test_deck_pulses_the_input_of_its_path(sky130, path, pulsed, held, word):
    kit, sizing = sky130
    lines = deck(kit, sizing, TT, TRIP, path=path).deck.splitlines()
    assert sum(line.startswith(pulsed) for line in lines) == 1
    assert held in lines
    assert [line.split()[1] for line in lines if line.startswith(("xrow ", "cwire "))] == [word, word]


@pytest.mark.parametrize("path", PATHS)
def test_deck_times_each_node_at_its_level_and_sense(sky130, path):
    """The input at VDDL/2, the converter node at the trip point, the rest at VDDH/2, each in the sense it
    takes as the word line rises, and the other sense for the fall."""
    kit, sizing = sky130
    nodes = PATHS[path][0]
    found = measured_nodes(deck(kit, sizing, TT, TRIP, path=path))
    assert set(found) == {(key, edge) for key in nodes for edge in ("rise", "fall")}
    keys = list(nodes)
    for index, key in enumerate(keys):
        level = TT.vddl / 2 if index == 0 else TRIP if index == 1 else TT.vddh / 2
        rising = "rise" if index % 2 == 0 else "fall"
        falling = "fall" if rising == "rise" else "rise"
        assert found[(key, "rise")] == (nodes[key], pytest.approx(level), rising), key
        assert found[(key, "fall")] == (nodes[key], pytest.approx(level), falling), key


def test_deck_without_stack_devices_fails(sky130):
    """The bench's input inverters still hold low-threshold devices, so the decoder itself is searched."""
    kit, sizing = sky130
    cells = own_cells(kit, sizing, TT)
    lvt = kit.device("stack").model
    plain = cells.dut.replace(lvt, "sky130_fd_pr__nfet_01v8")
    swapped = Cells([line.replace(cells.dut, plain) for line in cells.lines], cells.text.replace(cells.dut, plain), plain)
    with pytest.raises(SpiceError, match=f"holds no {lvt}"):
        deck(kit, sizing, TT, TRIP, cells=swapped)


def test_deck_with_an_unreadable_netlist_fails(sky130):
    kit, sizing = sky130
    cells = own_cells(kit, sizing, TT)
    broken = Cells(cells.lines, cells.text + "\n.subckt open a b\n", cells.dut)
    with pytest.raises(SpiceError, match="cannot be read"):
        deck(kit, sizing, TT, TRIP, cells=broken)


# AGAINST THE DELAY BENCH


def with_wiring(text, word="wl0"):
    """The delay bench with the word line's wiring that the tool's deck adds."""
    load = "xrow wl0 "
    assert text.count(load) == 1
    return text.replace(load, f"cwire {word} 0 {WORD_LINE_WIRE_FF['sky130']}f\n{load}")


def address_bench(text):
    """The delay bench with EN held high and A0 pulsed instead, timed from A0 to word line 1."""
    swaps = [
        ("va0 a0_n 0 {vddl}", "va0 a0_n 0 pulse({vddl} 0 1n 50p 50p 29.95n 100n)"),
        ("ven en_n 0 pulse({vddl} 0 1n 50p 50p 29.95n 100n)", "ven en_n 0 0"),
        ("xrow wl0 ", "xrow wl1 "),
        ("trig v(en) val=$&enhalf rise=1 targ v(wl0)", "trig v(a0) val=$&enhalf rise=1 targ v(wl1)"),
        ("trig v(en) val=$&enhalf fall=1 targ v(wl0)", "trig v(a0) val=$&enhalf fall=1 targ v(wl1)"),
    ]
    for old, new in swaps:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


@pytest.fixture(scope="module")
def benches(sky130, tmp_path_factory):
    """The tool's stage sums of both paths at tt, and the delay bench run as a second simulation of each."""
    from orishift import spice
    from orishift.verify import bench_deck as splice

    kit, sizing = sky130
    cells = own_cells(kit, sizing, TT)
    text = read_bench(Path("benches/delay.sp"))
    runs = [Run("enable", splice(with_wiring(text), cells)), Run("address", splice(address_bench(with_wiring(text, "wl1")), cells))]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "RUNS_DIR", tmp_path_factory.mktemp("runs"))
        measured = dict(zip(PATHS, run_all(runs, "test_verify_bench", limit=2, workers=2)))
        stages = {path: simulate(kit, sizing, [TT], [TRIP], limit=1, batch=f"test_verify_{path}", path=path)[0]
                  for path in PATHS}
    return measured, stages


@pytest.mark.parametrize("path", PATHS)
def test_stage_sum_matches_the_delay_bench(benches, path):
    """The tool's input-to-word-line sum at tt against the delay bench with the same load."""
    measured, stages = benches
    bench = {edge: measured[path].value(f"wl_{edge}_ns") for edge in ("rise", "fall")}
    tool = {edge: sum(stages[path][edge].values()) * 1e9 for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        assert tool[edge] == pytest.approx(bench[edge], rel=AGREEMENT), edge


def test_bench_splice_puts_cells_after_the_title_and_control_first():
    cells = Cells(["* models", "* cells"], "", "")
    text = bench_deck("* title\nv1 a 0 1\n.control\ntran 1n 2n\n.endc\n.end\n", cells, ["alter x = 1"], ", shifted")
    assert text.splitlines()[:6] == ["* title, shifted", "* models", "* cells", "v1 a 0 1", ".control", "alter x = 1"]


def test_bench_without_control_or_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="no .control"):
        bench_deck("* title\nv1 a 0 1\n.end\n", Cells([], "", ""))
    with pytest.raises(SpiceError, match="cannot read the bench"):
        read_bench(tmp_path / "missing.sp")
