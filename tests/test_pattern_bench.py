import re
from pathlib import Path

import pytest

from orishift import spice
from orishift.kits import get_kit
from orishift.spice import Run, SpiceError, run_all
from orishift.verify import Cells, bench_deck, read_bench

KIT = get_kit("sky130")
BENCH = Path("benches/pattern.sp")
STAND_IN = Path("tests/cases/pattern/rf16x16.spice")
ECHO = Path("tests/cases/pattern/echo.spice")
INBUF = Path("netlist/sky130/inbuf.spice")

# SKY130 walk, s
SLOT = 6e-9
EN_RISE = 3.5e-9
EN_FALL = 5.5e-9
SAMPLE = EN_FALL + 0.2e-9
WALK = {"walk_slot": SLOT, "walk_en_rise": EN_RISE, "walk_en_fall": EN_FALL, "walk_step": 2e-10}
READING = list(range(16, 32)) + list(range(48, 64))
MISS = re.compile(r"^miss: word (\d+) bit (\d+) read \S+ V for a \w+ in slot (\d+)", re.MULTILINE)
FIGURE = re.compile(r"^\s*bit_errors\s*=", re.MULTILINE)


# WAVEFORMS

def expected(slot, bit):
    word, inverse = slot % 16, slot // 32
    return (word + bit + inverse) % 2


def readback(bit, levels=None):
    """PWL points (s, fraction of VDDL) of one output: the pattern's bit in every reading slot unless
    levels gives that slot's level, settled 1 ns into the slot and held to its end.
    """
    levels = levels or {}
    points, previous = [(0.0, 1.0)], 1.0
    for slot in READING:
        level = levels.get(slot, float(expected(slot, bit)))
        start = slot * SLOT
        points += [(start + 0.5e-9, previous), (start + 1e-9, level)]
        previous = level
    return points


def pwl_line(bit, points):
    text = " ".join(f"{time:.6g} {fraction * KIT.vddl:.6g}" for time, fraction in points)
    return f"vqwave{bit} qwave{bit} 0 pwl({text})"


def deck(levels=None, stuck=None, stand_in=STAND_IN, extra=()):
    """The bench around a stand-in array; levels maps a bit to {slot: level}, stuck maps a bit to a constant level."""
    levels, stuck = levels or {}, stuck or {}
    lines = [*KIT.model_lines("tt"), ".temp 27", f".param vdd={KIT.vddh} vddl={KIT.vddl}", ""]
    cells = [INBUF.read_text(), stand_in.read_text()]
    lines += cells
    if stand_in == STAND_IN:
        for bit in range(16):
            points = [(0.0, stuck[bit])] if bit in stuck else readback(bit, levels.get(bit))
            lines.append(pwl_line(bit, points))
    lines += [*extra, ""]
    return bench_deck(read_bench(BENCH), Cells(lines, "\n".join(cells), cells[1]))


def walk_init(**figures):
    return [*KIT.spice_init(), *[f"set {name} = {value:g}" for name, value in figures.items()]]


def misses(result):
    log = (result.folder / "ngspice.log").read_text()
    return {(int(word), int(bit), int(slot)) for word, bit, slot in MISS.findall(log)}


# CASES

def wrong(slot, bit):
    return (slot % 16, bit, slot)


def stuck_misses(bit, level):
    return {wrong(slot, bit) for slot in READING if expected(slot, bit) != level}


CASES = {
    "clean": deck(),
    "echo": deck(stand_in=ECHO),
    "one_wrong": deck(levels={3: {21: 1.0 - expected(21, 3)}}),
    "stuck_low": deck(stuck={7: 0.0}),
    "stuck_high": deck(stuck={7: 1.0}),
    # just past and just inside the 90 % and 10 % levels, in a one (slot 17, bit 0) and a zero (slot 16, bit 0)
    "one_past": deck(levels={0: {17: 0.89}}),
    "one_inside": deck(levels={0: {17: 0.91}}),
    "zero_past": deck(levels={0: {16: 0.11}}),
    "zero_inside": deck(levels={0: {16: 0.09}}),
    # the weakest one and the strongest zero, met first in one order and then in the other
    "weak_ones_rising": deck(levels={0: {17: 0.93, 48: 0.96}}),
    "weak_ones_falling": deck(levels={0: {17: 0.96, 48: 0.93}}),
    "strong_zeros_rising": deck(levels={0: {16: 0.04, 49: 0.07}}),
    "strong_zeros_falling": deck(levels={0: {16: 0.07, 49: 0.04}}),
}
EXPECTED = {
    "clean": set(),
    "echo": set(),
    "one_wrong": {wrong(21, 3)},
    "stuck_low": stuck_misses(7, 0),
    "stuck_high": stuck_misses(7, 1),
    "one_past": {wrong(17, 0)},
    "one_inside": set(),
    "zero_past": {wrong(16, 0)},
    "zero_inside": set(),
    "weak_ones_rising": set(),
    "weak_ones_falling": set(),
    "strong_zeros_rising": set(),
    "strong_zeros_falling": set(),
}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "RUNS_DIR", tmp_path_factory.mktemp("runs"))
        runs = [Run(name, text, init=walk_init(**WALK)) for name, text in CASES.items()]
        return dict(zip(CASES, run_all(runs, "pattern_bench", limit=len(runs), workers=2)))


@pytest.mark.parametrize("case", CASES)
def test_pattern_counts_each_wrong_bit(results, case):
    result = results[case]
    assert misses(result) == EXPECTED[case]
    assert result.value("bit_errors") == len(EXPECTED[case])


def test_a_stuck_column_counts_sixteen():
    assert len(stuck_misses(7, 0)) == len(stuck_misses(7, 1)) == 16


@pytest.mark.parametrize("case, figure, value", [
    ("weak_ones_rising", "one_lowest_v", 0.93), ("weak_ones_falling", "one_lowest_v", 0.93),
    ("strong_zeros_rising", "zero_highest_v", 0.07), ("strong_zeros_falling", "zero_highest_v", 0.07),
])
def test_worst_levels_are_picked_in_either_order(results, case, figure, value):
    assert results[case].value(figure) == pytest.approx(value * KIT.vddl, abs=1e-4)


def test_a_run_that_stops_early_prints_no_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS_DIR", tmp_path)
    broken = ["bbroken broken 0 v = time > 100n ? sqrt(-1) : 0", "rbroken broken 0 1k"]
    with pytest.raises(SpiceError):
        run_all([Run("early", deck(extra=broken), init=walk_init(**WALK))], "early", limit=1)
    log = (tmp_path / "early" / "early" / "ngspice.log").read_text()
    assert re.search(r"^Error: the transient stopped at", log, re.MULTILINE)
    assert not FIGURE.search(log)


@pytest.mark.parametrize("missing", WALK)
def test_missing_walk_figure_stops_the_run(tmp_path, monkeypatch, missing):
    monkeypatch.setattr(spice, "RUNS_DIR", tmp_path)
    figures = {name: value for name, value in WALK.items() if name != missing}
    with pytest.raises(SpiceError):
        run_all([Run("walk", deck(), init=walk_init(**figures))], "missing", limit=1)
    log = (tmp_path / "missing" / "walk" / "ngspice.log").read_text()
    assert re.search(rf"^Error: {missing}\b", log, re.MULTILINE)
    assert not FIGURE.search(log)


def test_a_garbled_bench_is_refused(tmp_path):
    garbled = tmp_path / "pattern.sp"
    garbled.write_text(BENCH.read_text().replace("\n.control\n", "\n"))
    with pytest.raises(SpiceError):
        bench_deck(read_bench(garbled), Cells([], "", ""))
