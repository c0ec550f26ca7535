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


DECODER_STACK = ["xdut.xaconv0.xmna", "xdut.xaconv1.xmna", "xdut.xaconv2.xmna", "xdut.xaconv3.xmna",
                 "xdut.xreplica.xmnr", "xdut.xenconv.xmne", "xdut.xenconv.xmnre"]
DECODER = "xdut a0 a1 a2 a3 en " + " ".join(f"wl{word}" for word in range(16)) + " vddh vddl 0 rowdec"


def test_every_stack_device_of_the_decoder_is_found():
    netlist = Path("netlist/sky130/rowdec.spice").read_text()
    assert sorted(device_paths(netlist + DECODER + "\n", LVT)) == sorted(DECODER_STACK)
    assert device_paths(netlist, LVT, top="lcdrv") == []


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


def delvto_deck(kit, cells, top, paths, shift):
    """An operating point at ss, each instance's own delvto printed, the shift applied, and delvto printed again."""
    return "\n".join([
        "* delvto before and after the shift",
        *kit.model_lines("ss"),
        *cells,
        *top,
        ".control",
        "op",
        *save_commands(kit, paths),
        *[f"let before_{index} = delvto_base_{index}" for index in range(len(paths))],
        *[f"print before_{index}" for index in range(len(paths))],
        *apply_commands(kit, paths, shift),
        "op",
        *[f"let after_{index} = @m.{path}.m{LVT}[delvto]" for index, path in enumerate(paths)],
        *[f"print after_{index}" for index in range(len(paths))],
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def delvto_runs(tmp_path_factory):
    kit = get_kit("sky130")
    single = delvto_deck(kit, [], [kit.instance("m1", "stack", "vdd", "vdd", "0", "0", 0.55, 0.15), "vdd vdd 0 0.9"],
                         ["xm1"], 0.10)
    decoder = delvto_deck(kit, [Path("netlist/sky130/rowdec.spice").read_text()],
                          [DECODER, "vh vddh 0 1.8", "vl vddl 0 0.9", *[f"va{bit} a{bit} 0 0" for bit in range(4)], "ven en 0 0"],
                          DECODER_STACK, -0.10)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "RUNS_DIR", tmp_path_factory.mktemp("runs"))
        single_run, decoder_run = run_all([Run("single", single), Run("decoder", decoder)], "shift", limit=2, workers=2)
    return single_run, decoder_run


def test_delvto_adds_to_the_instance_value_at_ss(delvto_runs):
    """At ss the kit gives nfet_01v8_lvt a delvto of its own, and the shift must land on top of it."""
    single, _ = delvto_runs
    own = single.value("before_0")
    assert abs(own) > 0.005
    assert single.value("after_0") == pytest.approx(own + 0.10, abs=1e-6)


def test_every_stack_device_of_the_decoder_moves_by_the_shift(delvto_runs):
    _, decoder = delvto_runs
    for index in range(len(DECODER_STACK)):
        moved = decoder.value(f"after_{index}") - decoder.value(f"before_{index}")
        assert moved == pytest.approx(-0.10, abs=1e-6), DECODER_STACK[index]
