import pytest

from orishift.cli import main
from orishift.kits import KITS, KitError, get_kit


def test_unknown_kit_names_the_known_ones():
    with pytest.raises(KitError) as error:
        get_kit("nokit")
    assert "nokit" in str(error.value)
    for name in KITS:
        assert name in str(error.value)


def test_unknown_kit_on_the_command_line(tmp_path, capsys):
    out = tmp_path / "out"
    assert main(["netlist", "--kit", "nokit", "--out", str(out)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not out.exists()


def test_stack_devices():
    assert get_kit("sky130").device("stack").model == "sky130_fd_pr__nfet_01v8_lvt"
    assert get_kit("sg13g2").device("stack").model == "sg13_lv_nmos"


def test_sg13g2_assumes_no_low_threshold_device():
    kit = get_kit("sg13g2")
    assert {device.model for device in kit.devices.values()} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_sky130_vddl_logic_is_low_threshold():
    kit = get_kit("sky130")
    assert kit.device("vddl_p").model == "sky130_fd_pr__pfet_01v8_lvt"
    assert kit.device("vddl_p").min_l == 0.35


def test_supplies_are_in_the_thesis_ratio():
    for kit in KITS.values():
        assert kit.vddl == pytest.approx(kit.vddh / 2)


def test_unknown_role_and_process():
    kit = get_kit("sky130")
    with pytest.raises(KitError):
        kit.device("nosuchrole")
    with pytest.raises(KitError):
        kit.model_lines("xx")
    assert kit.model_lines("ss")[0].endswith("sky130.lib.spice ss")
    assert get_kit("sg13g2").model_lines("ff")[0].endswith("cornerMOSlv.lib mos_ff")


def test_models_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        get_kit("sky130").model_lines("tt")
