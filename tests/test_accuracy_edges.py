import copy
import csv
import json
import re
from pathlib import Path

import pytest

from orishift.accuracy import compare, simulated_edges, timing_run
from orishift.delaymodel import Case, Model, flat_size, read_fits
from orishift.kits import get_kit
from orishift.size import k_enable, k_of
from orishift.sizing import check_replica, load, ratio_k, ratio_k_enable
from orishift.spice import run_one
from orishift.verify import PATHS, own_cells

SIGNOFF = Path("build/signoff")
AGREEMENT = 0.05  # the tool's own simulation against signoff's delay bench
KITS = ("sky130", "sg13g2")


# SIGNOFF'S DELAY BENCH

def signoff_delay(kit, corner):
    """wl_rise_ns and wl_fall_ns of signoff's delay bench at a corner, from its values.csv."""
    rows = {}
    with open(SIGNOFF / f"rowdec_{kit}" / "spec" / "values.csv", newline="") as table:
        for row in csv.DictReader(table):
            if row["where"] == corner and row["row"] in ("wl_rise_delay", "wl_fall_delay"):
                rows[row["row"]] = float(row["value"])
    assert set(rows) == {"wl_rise_delay", "wl_fall_delay"}, f"signoff's values.csv of {kit} lacks the delay rows at {corner}"
    return {"rise": rows["wl_rise_delay"], "fall": rows["wl_fall_delay"]}


def tool_delay(kit, corner):
    """The accuracy bench's own simulated enable-path edges at a corner with no shift, in ns."""
    data = json.loads((SIGNOFF / f"rowdec_{kit}" / "spec" / "accuracy" / corner / "accuracy.json").read_text())
    points = {point["edge"]: point for point in data["points"] if point["shift"] == 0 and point.get("path") == "enable"}
    assert set(points) == {"rise", "fall"}
    return {edge: points[edge]["simulated_ns"] for edge in ("rise", "fall")}


@pytest.mark.parametrize("kit", KITS)
def test_tool_agrees_with_the_delay_bench_at_tt(kit):
    report = json.loads((SIGNOFF / f"rowdec_{kit}" / "report.json").read_text())
    assert report["verdict"] in ("PASS", "OPEN", "FAIL"), "report.json of an unfinished signoff run"
    bench, tool = signoff_delay(kit, "tt"), tool_delay(kit, "tt")
    for edge in ("rise", "fall"):
        assert tool[edge] == pytest.approx(bench[edge], rel=AGREEMENT), edge


def test_tool_agrees_with_the_worst_corner_of_report_json():
    """report.json holds each row's worst corner; the tool's edges there must match it too."""
    report = json.loads((SIGNOFF / "rowdec_sky130" / "report.json").read_text())
    items = {item["name"]: item["text"] for item in report["checks"]["spec"]["items"]}
    for row, edge in (("wl_rise_delay", "rise"), ("wl_fall_delay", "fall")):
        corner = re.search(r" at (\w+);", items[row]).group(1)
        value = report["figures"][f"spec.{row}"]
        assert tool_delay("sky130", corner)[edge] == pytest.approx(value, rel=AGREEMENT), (row, corner)


# A SIZING WITH UNEQUAL EDGES

def k3_sizing():
    """The sized SKY130 decoder with one-finger loads and two-finger diodes, k = 3 on both converters,
    and each releasing edge far slower than its selecting one.
    """
    sizing = copy.deepcopy(load("sizing/sky130.json", "sky130"))
    for block, device, count in (("addrconv", "mna", 12), ("addrconv", "mpl", 1), ("replica", "mnr", 8), ("replica", "mpr", 2),
                                 ("enconv", "mne", 18), ("enconv", "mple", 1), ("enconv", "mnre", 12), ("enconv", "mpre", 2)):
        sizing[block][device]["fingers"] = count
    return sizing


@pytest.fixture(scope="module")
def k3_runs(tmp_path_factory):
    kit = get_kit("sky130")
    sizing = k3_sizing()
    check_replica("k3", sizing)
    fits = read_fits("fits/sky130.json", "sky130")
    case = Case("tt", "tt", 27.0, 1.8, 0.9, 0.0)
    model = Model("sky130", fits, fits["capacitance"], cases=[case])
    result = model.evaluate(flat_size(sizing))
    cells = own_cells(kit, sizing, case)
    found = {}
    for path, prefix, trip in (("enable", "", "trip_e"), ("address", "address_", "trip")):
        predicted = {edge: float(result[prefix + edge][0]) for edge in ("rise", "fall")}
        run = timing_run(kit, sizing, cells, case, float(result[trip][0]), (predicted["rise"], predicted["fall"]),
                         stages=False, path=path)
        found[path] = (predicted, run_one(run, tmp_path_factory.mktemp(path)))
    return sizing, found


def test_k3_sizing_has_k_of_3(k3_runs):
    sizing, _ = k3_runs
    assert ratio_k(sizing) == pytest.approx(3.0)
    assert ratio_k_enable(sizing) == pytest.approx(3.0)
    assert k_of(flat_size(sizing)) == k_enable(flat_size(sizing)) == pytest.approx(3.0)


@pytest.mark.parametrize("path", PATHS)
def test_k3_case_is_compared_edge_for_edge(k3_runs, path):
    _, found = k3_runs
    predicted, outcome = found[path]
    assert predicted["fall"] > 1.5 * predicted["rise"]
    last = PATHS[path][1][-1]
    delays, windows = simulated_edges(outcome, last)
    points = {point.edge: point for point in compare(predicted, delays, "tt", 0.0, windows, path)}
    assert {point.path for point in points.values()} == {path}

    # Hand calculation from the crossing times that ngspice printed
    values = outcome.values
    simulated = {"rise": values[f"t_{last}_rise"] - values["t_en_rise"], "fall": values[f"t_{last}_fall"] - values["t_en_fall"]}
    assert simulated["fall"] > 1.5 * simulated["rise"]
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        by_hand = 100 * (predicted[edge] - simulated[edge]) / simulated[edge]
        assert points[edge].error_pct == pytest.approx(by_hand, abs=0.01)
        swapped = 100 * (predicted[edge] - simulated[other]) / simulated[other]
        # A swap moves the error by tens of points, far outside the hand check's 0.01
        assert abs(swapped - points[edge].error_pct) > 10, f"a swapped {edge} edge would pass unseen"
