import json
from pathlib import Path

import pytest

from orishift import shift, spice
from orishift.kits import get_kit
from orishift.shift import ShiftError, apply_commands, check, device_paths, save_commands
from orishift.spice import Run, run_all

LVT = "sky130_fd_pr__nfet_01v8_lvt"


# SIZE AND SENSE


@pytest.mark.parametrize("asked, moved", [(0.10, 0.10), (0.10, 0.091), (0.10, 0.109), (-0.10, -0.091), (-0.10, -0.109)])
def test_shift_within_tolerance_is_taken(asked, moved):
    assert check(asked, 0.5, 0.5 + moved) == pytest.approx(moved)


@pytest.mark.parametrize(
    "asked, moved",
    [
        (0.10, 0.0895),  # just short
        (0.10, 0.1105),  # just over
        (-0.10, -0.0895),
        (-0.10, -0.1105),
        (0.10, -0.10),  # wrong sense
        (-0.10, 0.10),
        (0.10, 0.0),
        (0.0, 0.02),  # moved without being asked
    ],
)
def test_shift_of_wrong_size_or_sense_is_refused(asked, moved):
    with pytest.raises(ShiftError):
        check(asked, 0.5, 0.5 + moved)


def test_threshold_read_at_constant_current():
    vgs = [0.0, 0.1, 0.2, 0.3]
    current = [1e-10, 1e-9, 1e-8, 1e-7]
    assert shift.vth_constant_current(vgs, current, 1e-8) == pytest.approx(0.2)
    assert shift.vth_constant_current(vgs, current, 10 ** -8.5) == pytest.approx(0.15)
    with pytest.raises(ShiftError, match="never crosses"):
        shift.vth_constant_current(vgs, current, 1e-6)


# INSTANCES BY MODEL NAME


def test_every_stack_device_of_the_slice_is_found():
    netlist = Path("netlist/sky130/lcdrv.spice").read_text() + "xdut pa pb vb wl vdd 0 lcdrv\n"
    paths = device_paths(netlist, LVT)
    chains = json.loads(Path("sizing/sky130.json").read_text())["lcdrv"]["mna"]["fingers"]
    assert sorted(paths) == sorted([f"xdut.xmna_{i}" for i in range(chains)] + [f"xdut.xmnb_{i}" for i in range(chains)])


def test_standard_devices_are_not_shifted():
    row = Path("netlist/sky130/row16.spice").read_text()
    assert device_paths(row, LVT, top="row16") == []
    assert len(device_paths(row, "sky130_fd_pr__nfet_01v8", top="row16")) == 64


def test_renumbered_instances_are_still_found():
    netlist = (
        ".subckt lcdrv a b x vss\n"
        "X0 x a m vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15\n"
        "X17 m b vss vss\n+ sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15\n"
        "X3 x a vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15\n"
        ".ends\n"
        "x5 a b x 0 lcdrv\n"
    )
    assert device_paths(netlist, LVT) == ["x5.x0", "x5.x17"]


@pytest.mark.parametrize(
    "netlist",
    [
        ".subckt a p\nx1 p a\n.ends\nx0 n a\n",  # calls itself
        ".subckt a p\nx1 p q nfet\n",  # not closed
        ".ends\n",
        "x1 nfet\n",  # names no subcircuit
    ],
)
def test_malformed_netlists_fail(netlist):
    with pytest.raises(ShiftError):
        device_paths(netlist, "nfet")


def test_unknown_top_fails():
    with pytest.raises(ShiftError, match="no subcircuit"):
        device_paths(".subckt a p\n.ends\n", "nfet", top="b")


# COMMANDS


def test_sg13g2_multiplier():
    kit = get_kit("sg13g2")
    assert save_commands(kit, ["x1"]) == []
    assert apply_commands(kit, ["x1"], 0.10) == ["alterparam sg13g2_lv_nmos_vfbo = 0.893969", "reset"]
    assert apply_commands(kit, ["x1"], -0.10)[0] == "alterparam sg13g2_lv_nmos_vfbo = 1.106031"


def test_delvto_adds_to_the_kit_value_in_ngspice(tmp_path, monkeypatch):
    """Every stack device of a slice moves by exactly the asked amount from the value the kit gave it."""
    monkeypatch.setattr(spice, "RUNS_DIR", tmp_path)
    kit = get_kit("sky130")
    netlist = Path("netlist/sky130/lcdrv.spice").read_text()
    paths = device_paths(netlist + "xdut pa pb vb wl vdd 0 lcdrv\n", LVT)
    deck = "\n".join(
        [
            "* delvto on every stack device",
            *kit.model_lines("ss"),
            netlist,
            "xdut vdd vdd 0 wl vdd 0 lcdrv",
            "vdd vdd 0 1.8",
            ".control",
            "op",
            *save_commands(kit, paths),
            *[f"let before_{index} = delvto_base_{index}" for index in range(len(paths))],
            *[f"print before_{index}" for index in range(len(paths))],
            *apply_commands(kit, paths, -0.10),
            "op",
            *[f"let after_{index} = @m.{path}.m{LVT}[delvto]" for index, path in enumerate(paths)],
            *[f"print after_{index}" for index in range(len(paths))],
            ".endc",
            ".end",
            "",
        ]
    )
    assert len(paths) == 2 * json.loads(Path("sizing/sky130.json").read_text())["lcdrv"]["mna"]["fingers"]
    result = run_all([Run("delvto", deck)], "shift", limit=1)[0]
    for index in range(len(paths)):
        assert result.value(f"after_{index}") - result.value(f"before_{index}") == pytest.approx(-0.10, abs=1e-6)
