import pytest

from orishift.corners import FitError, corners

TT = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# COMMITTED LIMITS


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_committed_corners_carry_both_supplies(kit_name):
    found = corners(kit_name)
    assert found
    assert len({corner.name for corner in found}) == len(found)
    for corner in found:
        assert 0 < corner.vddl < corner.vddh
        assert (corner.supply("vddl"), corner.supply("vddh")) == (corner.vddl, corner.vddh)


def test_own_limits_file(tmp_path):
    (corner,) = corners("sky130", limits(tmp_path, TT + "params = {vddl = 0.9}\n"))
    assert (corner.name, corner.process, corner.vddh, corner.vddl, corner.temp) == ("tt", "tt", 1.8, 0.9, 27.0)


# FAULTS


def test_missing_limits_fail(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        corners("sky130", tmp_path / "absent.toml")


def test_unknown_kit_has_no_limits():
    with pytest.raises(FitError, match="rowdec_nokit.limits.toml: cannot read"):
        corners("nokit")


def test_garbled_toml_fails(tmp_path):
    with pytest.raises(FitError, match="not valid TOML"):
        corners("sky130", limits(tmp_path, TT + "params = {vddl = \n"))


@pytest.mark.parametrize("params", ["", "params = {}\n", "params = {vddl = 'low'}\n"])
def test_corner_without_vddl_fails(tmp_path, params):
    with pytest.raises(FitError, match="corner tt lacks"):
        corners("sky130", limits(tmp_path, TT + params))


@pytest.mark.parametrize("text", ["", "kind = 'analog'\n", "[[corner]]\nname = 'tt'\n"])
def test_limits_without_usable_corners_fail(tmp_path, text):
    with pytest.raises(FitError):
        corners("sky130", limits(tmp_path, text))
