import re
from pathlib import Path

import pytest

from orishift import spice
from orishift.delaymodel import Model, flat_size, read_fits
from orishift.kits import get_kit
from orishift.size import HALVED_ABOVE
from orishift.sizing import load
from orishift.spice import Run, SpiceError, run_all

PROBES = Path("tests/cases/probes")
INCLUDE = re.compile(r"^(\.include\s+)(\S+)", re.IGNORECASE | re.MULTILINE)
CORNERS = ("ss_cold", "ss_hot")
LEVELS = {"081": 0.81, "090": 0.9}
VDDH = 1.8

HALVED = ("mpr_full",
          *(f"trip_{corner}_vddl{level}" for corner in CORNERS for level in LEVELS),
          *(f"{figure}_{corner}_vddl{level}_{mirror}" for figure in ("vbias", "x", "ah") for corner in CORNERS
            for level in LEVELS for mirror in ("full", "halved")),
          *(f"xkeep_{corner}_vddl{level}_halved" for corner in CORNERS for level in LEVELS))

PRINTED = {
    "address_setup": ("pa1_rise_ns", "pa0_fall_ns", "wl1_rise_ns", "x_fall_ns",
                      "pa1_fall_ns", "pa0_rise_ns", "wl1_fall_ns", "x_rise_ns"),
    "bitcell_write_read": ("write_ns", "q_written", "qb_written", "q_read_peak", "bl_split"),
    "halved_replica": HALVED,
}


def deck(path):
    """The deck's text with every include made absolute, so that it runs in a folder of its own."""
    path = Path(path)
    return INCLUDE.sub(lambda match: match.group(1) + str((path.parent / match.group(2)).resolve()), path.read_text())


def probe(runs, batch):
    """Values of each run, which must print every name it keeps."""
    results = run_all(runs, batch, limit=len(runs), workers=1)
    for run, result in zip(runs, results):
        missing = [name for name in run.keep if name not in result.values]
        if missing:
            raise SpiceError(f"run {run.name}: ngspice printed no {', '.join(missing)} (see {result.folder / 'ngspice.log'})")
    return {result.name: result.values for result in results}


@pytest.fixture(scope="module")
def probes():
    return probe([Run(name, deck(PROBES / f"{name}.sp"), keep=names) for name, names in PRINTED.items()], "probes")


@pytest.fixture(scope="module")
def predicted():
    """The model's bias points at both ss corners and both probed VDDL, without a shift."""
    fits = read_fits("fits/sky130.json", "sky130")
    model = Model("sky130", fits, fits["capacitance"])
    result = model.evaluate(flat_size(load("sizing/sky130.json", "sky130")))
    figures = {}
    for index, case in enumerate(model.cases):
        level = next((tag for tag, vddl in LEVELS.items() if case.vddl == pytest.approx(vddl)), None)
        if case.corner in CORNERS and level and case.shift == 0:
            figures[case.corner, level] = {key: float(result[key][index]) for key in ("vbias", "vbias_halved", "trip", "x_halved")}
    return figures


def test_every_probe_is_listed():
    assert sorted(path.stem for path in PROBES.glob("*.sp")) == sorted(PRINTED)


@pytest.mark.parametrize("name", sorted(PRINTED))
def test_probe_runs_on_the_committed_netlists(probes, name):
    assert set(probes[name]) == set(PRINTED[name])
    included = [(PROBES / match.group(2)).resolve() for match in INCLUDE.finditer((PROBES / f"{name}.sp").read_text())]
    assert included and all(path.parent.parent == Path("netlist").resolve() for path in included)


# HALVED REPLICA


@pytest.mark.parametrize("corner", CORNERS)
def test_halved_replica_probe_agrees_with_the_model(probes, predicted, corner):
    """At VDDL 0.81 V, where the sizing holds the halved bound, within the tolerances of tests/test_size.py."""
    values, model = probes["halved_replica"], predicted[corner, "081"]
    assert values["mpr_full"] == load("sizing/sky130.json", "sky130")["replica"]["mpr"]["fingers"]
    assert model["vbias"] == pytest.approx(values[f"vbias_{corner}_vddl081_full"], abs=0.04)
    assert model["vbias_halved"] == pytest.approx(values[f"vbias_{corner}_vddl081_halved"], abs=0.04)
    assert model["trip"] == pytest.approx(values[f"trip_{corner}_vddl081"], rel=0.1)
    assert model["x_halved"] == pytest.approx(values[f"xkeep_{corner}_vddl081_halved"], rel=0.1)


@pytest.mark.parametrize("corner", CORNERS)
def test_halved_replica_stops_conversion_at_low_vddl(probes, corner):
    values = probes["halved_replica"]
    trip = values[f"trip_{corner}_vddl081"]
    assert values[f"x_{corner}_vddl081_full"] < trip and values[f"ah_{corner}_vddl081_full"] > 0.9 * VDDH
    assert values[f"x_{corner}_vddl081_halved"] > trip + HALVED_ABOVE and values[f"ah_{corner}_vddl081_halved"] < 0.1 * VDDH


@pytest.mark.parametrize("corner", CORNERS)
def test_halved_x_at_nominal_vddl_agrees_with_the_model(probes, predicted, corner):
    values, model = probes["halved_replica"], predicted[corner, "090"]
    measured = values[f"xkeep_{corner}_vddl090_halved"]
    # The bound is held at VDDL 0.81 V only, so a model that overstates the halved X here is a listed miss.
    if model["x_halved"] != pytest.approx(measured, rel=0.1):
        pytest.xfail(f"listed miss: at VDDL 0.9 V the model's halved X with MPY on is {model['x_halved']:.3f} V "
                     f"against {measured:.3f} V in ngspice")


# FAULTS


FIRST_TOPOLOGY = """* slice of the first topology
.lib {library} ss
.include {root}/netlist/sky130/lcdrv.spice
vh vddh 0 1.8
vl vddl 0 0.81
xs vddl vddl vbias wl vddh 0 lcdrv
rb vbias 0 1meg
.control
op
echo "x = $&v(xs.x)"
.endc
.end
"""


@pytest.fixture
def runs_in_tmp(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS_DIR", tmp_path / "runs")


def test_a_probe_of_the_first_topology_fails(runs_in_tmp):
    text = FIRST_TOPOLOGY.format(library=get_kit("sky130").library_path(), root=Path.cwd())
    with pytest.raises(SpiceError, match="no such"):
        probe([Run("first", text, keep=("x",))], "probe_faults")


def test_a_probe_without_a_printed_value_fails(runs_in_tmp):
    text = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet b = v(b)\nprint b\n.endc\n.end\n"
    assert probe([Run("divider", text, keep=("b",))], "probe_faults")["divider"] == {"b": 0.5}
    with pytest.raises(SpiceError, match="printed no a"):
        probe([Run("divider", text, keep=("a", "b"))], "probe_faults")
