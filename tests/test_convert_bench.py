import re
from pathlib import Path

import pytest

from orishift import spice
from orishift.kits import get_kit
from orishift.spice import Run, SpiceError, run_all
from orishift.verify import Cells, bench_deck, read_bench

KIT = get_kit("sky130")
BENCH = Path("benches/convert.sp")
STAND_IN = Path("tests/cases/convert/rowdec.spice")
INBUF = Path("netlist/sky130/inbuf.spice")

# SKY130 walk, s
SLOT = 6e-9
EN_RISE = 3.5e-9
EN_FALL = 5.5e-9

# Stand-in word line edges, s. The 1 ns fall ends 0.5 ns into the next slot, well before its enable rise.
WORD_RISE = 0.3e-9
WORD_FALL = 1e-9

WALK = {"walk_slot": SLOT, "walk_en_rise": EN_RISE, "walk_en_fall": EN_FALL, "walk_step": 2e-10}
MISS = re.compile(r"^miss: word (\d+) at \S+ V .*?slot (\d+)", re.MULTILINE)
FAILURES = re.compile(r"^\s*failures\s*=", re.MULTILINE)


# WAVEFORMS

def pulse(word, top=1.0, release=None):
    """Points (s, fraction of VDDH) of a word line selected in its own slot and released at release."""
    start = word * SLOT
    release = start + EN_FALL if release is None else release
    return [(start + EN_RISE, 0.0), (start + EN_RISE + WORD_RISE, top), (release, top), (release + WORD_FALL, 0.0)]


def bump(slot, peak, at=3e-9, width=1e-9):
    """A glitch on an unselected word line, centred at time at into the slot."""
    centre = slot * SLOT + at
    return [(centre - width / 2, 0.0), (centre, peak), (centre + width / 2, 0.0)]


def pwl_line(word, points):
    points = sorted(points)
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise ValueError(f"word {word}: PWL times must rise")
    text = " ".join(f"{time:.4g} {fraction * KIT.vddh:.4g}" for time, fraction in [(0.0, 0.0), *points])
    return f"vwave{word} wave{word} 0 pwl({text})"


def deck(waves):
    """The bench around the stand-in decoder, with every word line following the walk unless waves says otherwise."""
    waves = {word: waves.get(word, pulse(word)) for word in range(16)}
    lines = [*KIT.model_lines("tt"), ".temp 27", f".param vdd={KIT.vddh} vddl={KIT.vddl}", ""]
    cells = [INBUF.read_text(), STAND_IN.read_text()]
    lines += [*cells, *[pwl_line(word, points) for word, points in waves.items()], ""]
    return bench_deck(read_bench(BENCH), Cells(lines, "\n".join(cells), cells[1]))


def walk_init(**figures):
    return [*KIT.spice_init(), *[f"set {name} = {value:g}" for name, value in figures.items()]]


def misses(result):
    log = (result.folder / "ngspice.log").read_text()
    return {(int(word), int(slot)) for word, slot in MISS.findall(log)}


# CASES

CASES = {
    "clean": {},
    # word 4 is still high in slot 5 when that slot's enable rises
    "double": {4: pulse(4, release=5 * SLOT + EN_RISE + 0.5e-9)},
    "weak": {7: pulse(7, top=0.8)},
    "glitch": {12: pulse(12) + bump(9, 0.2)},
    # just past and just inside the 90 % and 10 % levels
    "weak_just": {7: pulse(7, top=0.89)},
    "strong_just": {7: pulse(7, top=0.91)},
    "glitch_just": {12: pulse(12) + bump(9, 0.11)},
    "glitch_under": {12: pulse(12) + bump(9, 0.09)},
}
EXPECTED = {
    "clean": set(),
    "double": {(4, 5)},
    "weak": {(7, 7)},
    "glitch": {(12, 9)},
    "weak_just": {(7, 7)},
    "strong_just": set(),
    "glitch_just": {(12, 9)},
    "glitch_under": set(),
}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "RUNS_DIR", tmp_path_factory.mktemp("runs"))
        runs = [Run(name, deck(waves), init=walk_init(**WALK)) for name, waves in CASES.items()]
        return dict(zip(CASES, run_all(runs, "convert_bench", limit=len(runs), workers=2)))


@pytest.mark.parametrize("case", CASES)
def test_walk_counts_each_miss(results, case):
    result = results[case]
    assert misses(result) == EXPECTED[case]
    assert result.value("failures") == len(EXPECTED[case])


@pytest.mark.parametrize("missing", WALK)
def test_missing_walk_figure_stops_the_run(tmp_path, monkeypatch, missing):
    monkeypatch.setattr(spice, "RUNS_DIR", tmp_path)
    figures = {name: value for name, value in WALK.items() if name != missing}
    with pytest.raises(SpiceError):
        run_all([Run("walk", deck({}), init=walk_init(**figures))], "missing", limit=1)
    log = (tmp_path / "missing" / "walk" / "ngspice.log").read_text()
    assert re.search(rf"^Error: {missing}\b", log, re.MULTILINE)
    assert not FAILURES.search(log)
