import json
import math
from pathlib import Path

import pytest

from orishift import accuracy
from orishift.accuracy import (
    WALK_FIGURES,
    WALK_SHIFTS,
    AccuracyError,
    Point,
    compare,
    corner_cases,
    measure,
    simulated_edges,
    summary,
    walk_deck,
    walk_init,
    worst,
)
from orishift.cli import main
from orishift.delaymodel import SHIFTS, Case, read_fits
from orishift.kits import KitError, get_kit
from orishift.shift import device_paths
from orishift.sizing import load
from orishift.spice import Result, SpiceError
from orishift.verify import PATHS, own_cells

LVT = "sky130_fd_pr__nfet_01v8_lvt"

# Multiples of 2**-33 s (about 0.116 ns), so that 13 or 7 against 10 gives exactly 30.0 % in floating point.
TICK = math.ldexp(1.0, -33)


def point(predicted, simulated, edge="rise", window=math.inf, path="enable"):
    return Point("tt", 0.10, edge, predicted, simulated, window, path)


def timing_result(**values):
    return Result("enable_tt_+0.10", Path("."), values, {})


@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(*args, **kwargs):
        pytest.fail("ngspice was started although the setup is wrong")

    monkeypatch.setattr(accuracy, "run_batch", refuse)


# POINTS AND THE LIMIT

@pytest.mark.parametrize("predicted", [1.3001e-9, 0.6999e-9])
def test_error_just_past_the_limit_is_a_miss(predicted):
    compared = compare({"rise": predicted, "fall": 1e-9}, {"rise": 1e-9, "fall": 1e-9}, "tt", 0.10)
    assert compared[0].error_pct == pytest.approx(100.0 * (predicted - 1e-9) / 1e-9)
    assert compared[0].miss
    assert compared[0].line().startswith("miss:")
    assert not compared[1].miss


@pytest.mark.parametrize("predicted, simulated", [
    (13 * TICK, 10 * TICK),
    (7 * TICK, 10 * TICK),
    (1.2999e-9, 1e-9),
    (0.7001e-9, 1e-9),
])
def test_error_at_or_under_the_limit_is_no_miss(predicted, simulated):
    compared = point(predicted, simulated)
    assert abs(compared.error_pct) <= accuracy.LIMIT_PCT
    assert not compared.miss
    assert not compared.line().startswith("miss:")


def measured_by_hand(failed=()):
    points = [point(1.3001e-9, 1e-9, "rise"), point(0.88e-9, 1e-9, "fall")]
    walks = [{"corner": "tt", "shift": -0.10, "failures": 0}, {"corner": "tt", "shift": 0.10, "failures": 3}]
    return {"kit": "sky130", "points": points, "walks": walks, "failed": list(failed), "runs": 5}


def test_summary_gives_the_figures():
    lines = summary(measured_by_hand())
    assert sum(line.startswith("miss:") for line in lines) == 1
    assert "1 of 2 predicted delays beyond 30 %" in lines
    assert "worst_error_pct = 30.01" in lines
    assert "shift_failures = 3" in lines


def test_summary_leaves_the_figures_out_after_a_failed_run():
    lines = summary(measured_by_hand(failed=["tt VDDL 0.9 V shift +0.10 V walk: no value"]))
    assert any(line.startswith("failed: ") for line in lines)
    assert not any(line.startswith(("worst_error_pct", "shift_failures")) for line in lines)


# WORST POINT

@pytest.mark.parametrize("errors, expected", [
    ([-31, 20], -31),
    ([20, -31], -31),
    ([25, -12], 25),
    ([-12, 25], 25),
])
def test_worst_is_largest_in_magnitude(errors, expected):
    points = [point(1e-9 * (1 + error / 100), 1e-9) for error in errors]
    assert worst(points).error_pct == pytest.approx(expected)


def test_worst_of_nothing_fails():
    with pytest.raises(AccuracyError, match="no delay"):
        worst([])


# REFUSED INPUTS

@pytest.mark.parametrize("predicted, simulated", [
    ({"rise": 1e-9, "up": 1e-9}, {"rise": 1e-9, "fall": 1e-9}),
    ({"rise": 1e-9, "fall": 1e-9}, {"rise": 1e-9}),
    ({"rise": 1e-9, "fall": 1e-9}, {"rise": 1e-9, "fall": 1e-9, "glitch": 1e-9}),
])
def test_compare_wants_rise_and_fall(predicted, simulated):
    with pytest.raises(AccuracyError, match="not rise and fall"):
        compare(predicted, simulated, "tt", 0.0)


@pytest.mark.parametrize("predicted, simulated", [
    (1e-9, 0.0),
    (1e-9, -1e-9),
    (1e-9, math.nan),
    (0.0, 1e-9),
    (-1e-9, 1e-9),
    (math.nan, 1e-9),
])
def test_error_of_a_non_positive_delay_fails(predicted, simulated):
    with pytest.raises(AccuracyError, match="not a positive number"):
        point(predicted, simulated).error_pct


# SIMULATED EDGES

@pytest.mark.parametrize("path", PATHS)
def test_edges_are_taken_from_the_input(path):
    last = PATHS[path][1][-1]
    values = {"t_en_rise": 1e-9, "t_en_fall": 4e-9, "t_stop": 8e-9, f"t_{last}_rise": 1.5e-9, f"t_{last}_fall": 4.8e-9}
    delays, windows = simulated_edges(timing_result(**values), last)
    assert delays["rise"] == pytest.approx(0.5e-9)
    assert delays["fall"] == pytest.approx(0.8e-9)
    assert windows["rise"] == pytest.approx(3e-9)
    assert windows["fall"] == pytest.approx(4e-9)


def test_address_edges_ignore_the_enable_word_line():
    """The address run's own word line is WL1 (rdrv); a crossing under the enable path's name is not it."""
    values = dict(t_en_rise=1e-9, t_en_fall=4e-9, t_stop=8e-9, t_drv_rise=1.5e-9, t_drv_fall=4.8e-9)
    delays, _ = simulated_edges(timing_result(**values), "rdrv")
    assert delays == {"rise": math.inf, "fall": math.inf}
    delays, _ = simulated_edges(timing_result(**values, t_rdrv_rise=1.7e-9, t_rdrv_fall=5.1e-9), "rdrv")
    assert delays["rise"] == pytest.approx(0.7e-9)
    assert delays["fall"] == pytest.approx(1.1e-9)


def test_word_line_that_never_rises_is_bounded_by_the_window():
    delays, windows = simulated_edges(timing_result(t_en_rise=1e-9, t_en_fall=4e-9, t_stop=8e-9))
    assert delays == {"rise": math.inf, "fall": math.inf}
    assert windows["rise"] == pytest.approx(3e-9)
    assert windows["fall"] == pytest.approx(4e-9)

    rise, fall = compare({"rise": 1e-9, "fall": 2e-9}, delays, "tt", 0.10, windows)
    assert not rise.crossed
    assert "no crossing within 3.000 ns" in rise.line()
    assert rise.error_pct == pytest.approx(100.0 * (1e-9 - 3e-9) / 3e-9)
    assert fall.error_pct == pytest.approx(100.0 * (2e-9 - 4e-9) / 4e-9)


def test_word_line_before_en_fails():
    with pytest.raises(AccuracyError, match="before its input"):
        simulated_edges(timing_result(
            t_en_rise=1e-9, t_en_fall=4e-9, t_stop=8e-9, t_drv_rise=0.9e-9, t_drv_fall=4.8e-9))


def test_word_line_falling_before_en_fails():
    with pytest.raises(AccuracyError, match="fell before its input"):
        simulated_edges(timing_result(
            t_en_rise=1e-9, t_en_fall=4e-9, t_stop=8e-9, t_drv_rise=1.5e-9, t_drv_fall=3.5e-9))


def test_missing_en_crossing_fails():
    with pytest.raises(SpiceError, match="t_en_rise"):
        simulated_edges(timing_result(t_en_fall=4e-9, t_stop=8e-9, t_drv_rise=1.5e-9, t_drv_fall=4.8e-9))


# GARBLED NGSPICE OUTPUT

GARBLED = 'echo "t_en_rise = 1.0e-9x"\necho "t_drv_rise = abc"\necho "t_rdrv_rise = abc"\necho "failures ="\nexit 0\n'


def test_garbled_output_fails_every_run(tmp_path, fake_ngspice):
    fake_ngspice(tmp_path / "bin", GARBLED)
    measured = measure("sky130", corners=["tt"], workers=1, folder=tmp_path / "runs")
    assert measured["runs"] == len(SHIFTS) * len(PATHS) + len(WALK_SHIFTS)
    assert len(measured["failed"]) == measured["runs"]
    assert measured["points"] == [] and measured["walks"] == []
    assert not any(line.startswith("worst_error_pct") for line in summary(measured))


def test_cli_returns_an_error_on_garbled_output(tmp_path, monkeypatch, capsys, fake_ngspice):
    fake_ngspice(tmp_path / "bin", GARBLED)
    monkeypatch.setattr(accuracy, "RUNS_DIR", tmp_path / "runs")
    code = main(["accuracy", "--kit", "sky130", "--corner", "tt", "--workers", "1", "--out", str(tmp_path / "a.json")])
    assert code != 0
    assert "worst_error_pct" not in capsys.readouterr().out
    assert (tmp_path / "runs" / "accuracy_sky130").is_dir()


# SIGNOFF SETUP

@pytest.fixture
def signoff_env(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* stand-in header\n")
    return {
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_VDDL": "0.9",
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(tmp_path / "rowdec.spice"),
        "SIGNOFF_DIR": str(tmp_path),
    }


@pytest.mark.parametrize("name", ["SIGNOFF_VDDL", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_signoff_without_a_variable_fails(signoff_env, no_ngspice, name):
    del signoff_env[name]
    with pytest.raises(AccuracyError, match=name):
        measure("sky130", env=signoff_env)


def test_signoff_netlist_that_is_not_there_fails(signoff_env, no_ngspice):
    with pytest.raises(AccuracyError, match="SIGNOFF_NETLIST .*cannot read"):
        measure("sky130", env=signoff_env)


def test_signoff_netlist_without_shifted_devices_fails(signoff_env, no_ngspice):
    text = Path("netlist/sky130/rowdec.spice").read_text()
    assert LVT in text
    Path(signoff_env["SIGNOFF_NETLIST"]).write_text(text.replace(LVT, "sky130_fd_pr__nfet_01v8"))
    with pytest.raises(SpiceError, match=f"holds no {LVT}"):
        measure("sky130", env=signoff_env)


def test_corner_missing_from_the_fit_file_fails(signoff_env, no_ngspice):
    with pytest.raises(AccuracyError, match="no corner 'nocorner'"):
        measure("sky130", corners=["nocorner"])
    signoff_env["SIGNOFF_CORNER"] = "nocorner"
    with pytest.raises(AccuracyError, match="no corner 'nocorner'"):
        measure("sky130", env=signoff_env)


def test_unknown_kit_fails(no_ngspice):
    with pytest.raises(KitError, match="nokit"):
        measure("nokit")


@pytest.mark.parametrize("asked", [("ss", 27.0, 1.8, 0.9), ("tt", 125.0, 1.8, 0.9)])
def test_signoff_corner_unlike_the_fit_file_fails(asked):
    fits = read_fits("fits/sky130.json", "sky130")
    with pytest.raises(AccuracyError, match="no constants"):
        corner_cases(fits, ["tt"], {"tt": asked})


def test_signoff_supplies_replace_the_fit_file_supplies():
    fits = read_fits("fits/sky130.json", "sky130")
    cases = corner_cases(fits, ["tt"], {"tt": ("tt", 27.0, 1.62, 0.81)})
    assert [case.shift for case in cases] == list(SHIFTS)
    assert all((case.vddh, case.vddl) == (1.62, 0.81) for case in cases)


# WALK DECK

@pytest.fixture(scope="module")
def sky130_cells():
    kit = get_kit("sky130")
    sizing = load("sizing/sky130.json", "sky130")
    return kit, own_cells(kit, sizing, Case("tt", "tt", 27.0, 1.8, 0.9, 0.10))


@pytest.mark.parametrize("shift, sign", [(0.10, "+"), (-0.10, "-")])
def test_walk_deck_shifts_every_device(sky130_cells, shift, sign):
    kit, cells = sky130_cells
    run = walk_deck(kit, cells, Case("tt", "tt", 27.0, 1.8, 0.9, shift))
    lines = run.deck.splitlines()
    alters = [index for index, line in enumerate(lines) if line.startswith("alter @m.")]

    expected = device_paths(cells.text + "\n" + Path("benches/convert.sp").read_text(), LVT)
    inside = device_paths(cells.dut, LVT, top="rowdec")
    assert len(alters) == len(expected) >= len(inside) > 0
    assert all(lines[index].endswith(f"{sign} 0.1000") for index in alters)

    transient = next(index for index, line in enumerate(lines) if line.strip().startswith("tran "))
    assert max(alters) < transient
    assert run.keep == ("failures",)
    assert run.init == [*kit.spice_init(), *walk_init(kit)]


# WALK TIMING

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_walk_timing_comes_from_the_signoff_configuration(kit_name):
    lines = walk_init(get_kit(kit_name))
    assert sorted(line.split()[1] for line in lines) == sorted(WALK_FIGURES)
    assert all(line in Path(f"signoff/rowdec_{kit_name}.toml").read_text() for line in lines)


def walk_config(folder, text):
    (folder / "signoff").mkdir(exist_ok=True)
    (folder / "signoff" / "rowdec_sky130.toml").write_text(text)


TIMING = ["set walk_slot = 6e-9", "set walk_en_rise = 3.5e-9", "set walk_en_fall = 5.5e-9", "set walk_step = 2e-10"]


@pytest.mark.parametrize("lines, words", [
    (TIMING[1:], "walk_slot"),
    (TIMING + ["set walk_slot = 7e-9"], "walk_slot"),
    ([], "none"),
], ids=["one missing", "one twice", "none"])
def test_walk_timing_that_is_incomplete_fails(tmp_path, monkeypatch, lines, words):
    monkeypatch.chdir(tmp_path)
    walk_config(tmp_path, "[spice]\ninit = [" + ", ".join(f'"{line}"' for line in ["set other = 1", *lines]) + "]\n")
    with pytest.raises(AccuracyError, match=words):
        walk_init(get_kit("sky130"))


def test_walk_timing_that_is_complete_is_taken(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    walk_config(tmp_path, "[spice]\ninit = [" + ", ".join(f'"{line}"' for line in ["set other = 1", *TIMING]) + "]\n")
    assert walk_init(get_kit("sky130")) == TIMING


@pytest.mark.parametrize("text", [None, "[spice\ninit = 3\n"], ids=["missing", "garbled"])
def test_walk_timing_without_a_readable_configuration_fails(tmp_path, monkeypatch, text):
    monkeypatch.chdir(tmp_path)
    if text is not None:
        walk_config(tmp_path, text)
    with pytest.raises(AccuracyError, match="cannot read"):
        walk_init(get_kit("sky130"))


# REPORT

def signoff_run(folder, corners):
    """A signoff build folder with report.json and one accuracy.json per corner; corners maps each corner
    to the rise error of each path, and every fall error is half of its rise error."""
    (folder / "spec" / "accuracy").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {"netlist/sky130/rowdec.spice": "ab" * 32}}))
    for corner, errors in corners.items():
        points = []
        for path, error in errors.items():
            for edge, share in (("rise", 1.0), ("fall", 0.5)):
                points.append({"shift": 0.0, "path": path, "edge": edge, "predicted_ns": 1.0,
                               "simulated_ns": 1.0 / (1 + share * error / 100), "window_ns": 3.0,
                               "error_pct": share * error, "miss": abs(share * error) > 30})
        data = {"kit": "sky130", "points": points, "walks": [{"shift": 0.1, "failures": 2}], "failed": []}
        (folder / "spec" / "accuracy" / corner).mkdir()
        (folder / "spec" / "accuracy" / corner / "accuracy.json").write_text(json.dumps(data))
    return folder


@pytest.mark.parametrize("errors, worst_text", [
    ({"tt": {"enable": -31.0, "address": 5.0}, "ss_cold": {"enable": 20.0, "address": 5.0}}, "-31.0 % at tt, shift +0.00 V, enable rise"),
    ({"tt": {"enable": 20.0, "address": 5.0}, "ss_cold": {"enable": -31.0, "address": 5.0}}, "-31.0 % at ss_cold, shift +0.00 V, enable rise"),
    ({"tt": {"enable": 5.0, "address": 20.0}, "ss_cold": {"enable": 5.0, "address": -31.0}}, "-31.0 % at ss_cold, shift +0.00 V, address rise"),
    ({"tt": {"enable": 5.0, "address": -31.0}, "ss_cold": {"enable": 5.0, "address": 20.0}}, "-31.0 % at tt, shift +0.00 V, address rise"),
])
def test_report_names_the_worst_corner_and_path(tmp_path, errors, worst_text):
    text = accuracy.markdown({"signoff/rowdec_sky130.toml": signoff_run(tmp_path / "run", errors)})
    assert f"Worst error: {worst_text}" in text
    assert "abababababab" in text
    assert text.count("**") == 2  # the one miss
    for corner in errors:
        assert sum(line.startswith(f"| {corner} | +0.00 | {path} |") for line in text.splitlines()
                   for path in ("enable", "address")) == 2


def test_report_without_accuracy_runs_fails(tmp_path):
    folder = signoff_run(tmp_path / "run", {})
    with pytest.raises(AccuracyError, match="no accuracy.json"):
        accuracy.markdown({"signoff/rowdec_sky130.toml": folder})


def test_report_with_garbled_json_fails(tmp_path):
    folder = signoff_run(tmp_path / "run", {"tt": {"enable": 10.0, "address": 10.0}})
    (folder / "spec" / "accuracy" / "tt" / "accuracy.json").write_text("{\"kit\": ")
    with pytest.raises(AccuracyError, match="cannot read"):
        accuracy.markdown({"signoff/rowdec_sky130.toml": folder})


def test_report_with_a_path_missing_fails(tmp_path):
    """An accuracy.json without the address points, as a run from before the address path wrote it."""
    folder = signoff_run(tmp_path / "run", {"tt": {"enable": 10.0}})
    with pytest.raises(AccuracyError):
        accuracy.markdown({"signoff/rowdec_sky130.toml": folder})


@pytest.mark.parametrize("change, message", [
    (lambda point: point.pop("path"), "no path field"),
    (lambda point: point.update(path="enabel"), "unknown path 'enabel'"),
], ids=["missing", "unknown"])
def test_report_with_a_point_of_no_known_path_fails(tmp_path, change, message):
    """A point is never read as the enable path by default."""
    folder = signoff_run(tmp_path / "run", {"tt": {"enable": 10.0, "address": 10.0}})
    path = folder / "spec" / "accuracy" / "tt" / "accuracy.json"
    data = json.loads(path.read_text())
    change(data["points"][0])
    path.write_text(json.dumps(data))
    with pytest.raises(AccuracyError, match=message):
        accuracy.markdown({"signoff/rowdec_sky130.toml": folder})


def test_report_without_report_json_fails(tmp_path):
    folder = signoff_run(tmp_path / "run", {"tt": {"enable": 10.0, "address": 10.0}})
    (folder / "report.json").unlink()
    with pytest.raises(AccuracyError, match="report.json"):
        accuracy.markdown({"signoff/rowdec_sky130.toml": folder})
