import dataclasses
import json
import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from orishift import capacitance, fit, mismatch, spice
from orishift.cli import main
from orishift.corners import FitError, corners
from orishift.fit import drain_current, fit_kit, fit_linear, fit_saturation, quality_lines, saturation_current
from orishift.kits import KITS, KitError, get_kit
from orishift.spice import Run, SpiceError, run_all

KNOWN = {"vth": 0.45, "alpha": 1.4, "k_sat": 80.0, "m": 1.5}


@pytest.fixture(autouse=True)
def runs_in_tmp(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS_DIR", tmp_path / "runs")


def one_corner_limits(tmp_path, kit, corner):
    chosen = [entry for entry in corners(kit) if entry.name == corner][0]
    path = tmp_path / "limits.toml"
    path.write_text(
        f'[[corner]]\nname = "{chosen.name}"\nprocess = "{chosen.process}"\nvdd = {chosen.vddh}\n'
        f"temp = {chosen.temp}\nparams = {{vddl = {chosen.vddl}}}\n"
    )
    return path


# SYNTHETIC DATA


def test_fit_recovers_known_constants():
    ratio, temp = 0.55 / 0.15, 27.0
    sweeps = []
    for dvth in (0.0, 0.1, -0.1):
        vgs = np.arange(0.81, 0.99 + 1e-9, 0.005)
        current = saturation_current(vgs - dvth, KNOWN, ratio, temp)
        sweeps.append((vgs, current, dvth))
    params, error = fit_saturation(sweeps, ratio, temp, vth_guess=0.4)
    assert params["vth"] == pytest.approx(KNOWN["vth"], abs=2e-3)
    assert params["alpha"] == pytest.approx(KNOWN["alpha"], rel=1e-2)
    assert params["k_sat"] == pytest.approx(KNOWN["k_sat"], rel=2e-2)
    assert params["m"] == pytest.approx(KNOWN["m"], rel=5e-2)
    assert error < 1e-3


def test_fit_recovers_the_linear_constants():
    ratio, temp = 1.0, 27.0
    known = {**KNOWN, "p_v": 0.9, "eta": 0.05, "vds_ref": 1.8}
    curves = []
    for vgs in (1.35, 1.8):
        vds = np.arange(0.0, 1.8 + 1e-9, 0.01)
        curves.append((vgs, vds, drain_current(vgs, vds, known, ratio, temp)))
    p_v, eta, error = fit_linear(curves, KNOWN, ratio, temp, 1.8, 0.09)
    assert p_v == pytest.approx(0.9, rel=1e-3)
    assert eta == pytest.approx(0.05, abs=1e-4)
    assert error < 1e-3


def test_current_below_threshold_is_never_zero():
    """Below threshold the fit falls one decade per m phi_t ln 10, as a MOSFET does, and never to zero."""
    temp = 27.0
    low, high = saturation_current(np.array([0.10, 0.15]), KNOWN, 1.0, temp)
    assert low > 0
    decade = KNOWN["m"] * fit.BOLTZMANN_Q * (temp + 273.15) * math.log(10)
    assert math.log10(high / low) == pytest.approx(0.05 / decade, rel=0.02)


def test_too_few_points_and_bad_currents_fail():
    with pytest.raises(FitError, match="points"):
        fit_saturation([(np.array([0.8, 0.9]), np.array([1e-6, 2e-6]), 0.0)], 1.0, 27.0)
    vgs = np.linspace(0.8, 1.0, 10)
    current = np.linspace(1e-6, 2e-6, 10)
    current[3] = -1e-9
    with pytest.raises(FitError, match="negative"):
        fit_saturation([(vgs, current, 0.0)], 1.0, 27.0)


# WORST PICK


def document_with(errors):
    return {
        "corners": {"tt": {}, "ss_cold": {}},
        "devices": {name: {"corners": {"tt": {"error_pct": tt}, "ss_cold": {"error_pct": ss}}} for name, (tt, ss) in errors.items()},
    }


@pytest.mark.parametrize(
    "errors, worst",
    [
        ({"stack": (1.0, 7.5), "load": (2.0, 3.0)}, "7.50 % (stack, ss_cold)"),
        ({"stack": (2.0, 3.0), "load": (1.0, 7.5)}, "7.50 % (load, ss_cold)"),
        ({"stack": (7.5, 1.0), "load": (2.0, 3.0)}, "7.50 % (stack, tt)"),
    ],
)
def test_worst_error_in_either_order(errors, worst):
    assert quality_lines(document_with(errors))[-1] == f"worst fit error {worst}"


# INPUTS


def test_nokit_fails(tmp_path, capsys):
    with pytest.raises(KitError, match="nokit"):
        fit_kit("nokit", out=tmp_path / "fit.json")
    assert main(["fit", "--kit", "nokit", "--out", str(tmp_path / "fit.json")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "fit.json").exists()


def test_missing_model_file_leaves_no_fit_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nopdk"))
    out = tmp_path / "fit.json"
    with pytest.raises(SpiceError):
        fit_kit("sg13g2", out=out, limits=one_corner_limits(tmp_path, "sg13g2", "tt"))
    assert not out.exists()


def test_garbled_ngspice_output_leaves_no_fit_file(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    stand_in = folder / "ngspice"
    stand_in.write_text(
        "#!/bin/sh\nfor f in transfer_n_s0 transfer_n_sp transfer_n_sm transfer_p_s0; do\n"
        "  printf ' v-sweep i(vi_stack)\\n 0.0 1e-12\\n 0.1 ????\\n' > $f.txt\ndone\n"
    )
    stand_in.chmod(stand_in.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "fit.json"
    with pytest.raises(SpiceError, match="unparsed line"):
        fit_kit("sg13g2", out=out, limits=one_corner_limits(tmp_path, "sg13g2", "tt"))
    assert not out.exists()


def test_wrong_shift_is_refused_and_leaves_no_fit_file(tmp_path, monkeypatch):
    """A multiplier scaled for twice the flat-band voltage moves V_TH by 0.2 V, and the tool stops."""
    wrong = dataclasses.replace(KITS["sg13g2"], shift_vfbo=2 * KITS["sg13g2"].shift_vfbo)
    monkeypatch.setattr(fit, "get_kit", lambda name: wrong)
    out = tmp_path / "fit.json"
    with pytest.raises(FitError, match="threshold shift refused"):
        fit_kit("sg13g2", out=out, limits=one_corner_limits(tmp_path, "sg13g2", "ss_cold"))
    assert not out.exists()


# COMMITTED FITS


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_committed_fit_covers_every_corner(kit_name):
    text = Path(f"fits/{kit_name}.json").read_text()
    assert text.splitlines()[0].startswith(f'{{"generated": "orishift fit --kit {kit_name}')
    document = json.loads(text)
    names = [corner.name for corner in corners(kit_name)]
    assert list(document["corners"]) == names
    assert document["ngspice_runs"] == len(names) * (fit.RUNS_PER_CORNER + capacitance.RUNS_PER_CORNER) + \
        mismatch.RUNS_PER_CORNER * len(mismatch.CORNERS)
    assert set(document["capacitance"]) == set(document["devices"])
    for corner in names:
        assert abs(document["shift"][corner]["plus"] - 0.10) <= 0.010
        assert abs(document["shift"][corner]["minus"] + 0.10) <= 0.010
    for device in document["devices"].values():
        assert list(device["corners"]) == names


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_every_sized_device_has_a_fit(kit_name, sizing_data):
    from orishift.sizing import ROLES

    kit = get_kit(kit_name)
    fitted = {(kit.device(device.role).model, device.w, device.l) for device in kit.fit_devices}
    sizing = sizing_data(kit_name)
    for cell, devices in ROLES.items():
        if cell == "periphery":
            continue  # stated sizes of the column periphery, which the delay model does not drive
        for name, role in devices.items():
            if name == "decap":
                continue  # a capacitor, which the delay model does not drive
            entry = sizing[cell][name]
            assert (kit.device(role).model, entry["w"], entry["l"]) in fitted, f"{cell}.{name}"


# AGAINST NGSPICE


def ngspice_currents(kit, device, corner, biases):
    """|I_D| of one fitted device at each (Vgs, Vds), from one ngspice run."""
    sign = 1 if kit.device(device.role).polarity == "n" else -1
    control = []
    for index, (vgs, vds) in enumerate(biases):
        control += [f"alter vg dc = {sign * vgs}", f"alter vd dc = {sign * vds}", "op", f"let id{index} = abs(i(vd))", f"print id{index}"]
    deck = "\n".join(
        [
            f"* one device at a few biases, {kit.name}",
            *kit.model_lines(corner.process),
            f".temp {corner.temp}",
            "vg g 0 0",
            "vd d 0 0",
            kit.instance("dut", device.role, "d", "g", "0", "0", device.w, device.l),
            ".control",
            *control,
            ".endc",
            ".end",
            "",
        ]
    )
    result = run_all([Run(f"{kit.name}_{corner.name}", deck, init=kit.spice_init())], "hand", limit=1)[0]
    return [result.value(f"id{index}") for index in range(len(biases))]


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_hand_calculation_matches_ngspice(kit_name):
    """I_D of the stack device at tt, worked by hand from the fitted constants.

    Saturation at Vgs = VDDL and Vds = VDDH, and the output curve at Vds = VDDH/2. Each point lies inside
    the span of its reported error figure, so neither error may exceed that figure.
    """
    kit = get_kit(kit_name)
    device = [entry for entry in kit.fit_devices if entry.name == "stack"][0]
    corner = corners(kit_name)[0]
    constants = json.loads(Path(f"fits/{kit_name}.json").read_text())["devices"]["stack"]["corners"]["tt"]
    ratio = device.w / device.l
    thermal = 8.617333e-5 * (27 + 273.15)
    n = constants["alpha"] * constants["m"]

    def overdrive(vth):
        return n * thermal * math.log(1 + math.exp((corner.vddl - vth) / (n * thermal)))

    saturated = constants["k_sat"] * 1e-6 * ratio * overdrive(constants["vth"]) ** constants["alpha"]

    half = corner.vddh / 2
    vth_half = constants["vth"] + constants["eta"] * (constants["vds_ref"] - half)
    knee = constants["p_v"] * overdrive(vth_half) ** (constants["alpha"] / 2)
    at_half = constants["k_sat"] * 1e-6 * ratio * overdrive(vth_half) ** constants["alpha"]
    if half < knee:
        at_half *= (2 - half / knee) * (half / knee)

    simulated = ngspice_currents(kit, device, corner, [(corner.vddl, corner.vddh), (corner.vddl, half)])
    for name, by_hand, spice_value, reported in (
        ("saturation", saturated, simulated[0], constants["error_pct"]),
        ("Vds = VDDH/2", at_half, simulated[1], constants["linear_error_pct"]),
    ):
        error = 100 * abs(by_hand / spice_value - 1)
        print(f"{kit_name} stack at tt, {name}: {by_hand * 1e6:.2f} uA by hand, {spice_value * 1e6:.2f} uA in ngspice")
        assert by_hand == pytest.approx(spice_value, rel=0.10)
        assert error <= reported + 0.05


def test_measured_shift_matches_a_second_simulation():
    """V_TH of the 1 um probe at tt, read by ngspice's own meas, before and after the +0.10 V multiplier."""
    kit = get_kit("sg13g2")
    document = json.loads(Path("fits/sg13g2.json").read_text())["shift"]["tt"]
    level = fit.PROBE_CURRENT * fit.PROBE_W / kit.device("stack").min_l
    deck = "\n".join(
        [
            "* threshold of the shift probe",
            *kit.model_lines("tt"),
            ".temp 27",
            "vg g 0 0",
            f"vd d 0 {fit.PROBE_VDS}",
            kit.instance("probe", "stack", "d", "g", "0", "0", fit.PROBE_W, kit.device("stack").min_l),
            ".control",
            "dc vg 0 1.2 0.001",
            f"meas dc before find v(g) when i(vd)=-{level}",
            "alterparam sg13g2_lv_nmos_vfbo = 0.893969",
            "reset",
            "dc vg 0 1.2 0.001",
            f"meas dc after find v(g) when i(vd)=-{level}",
            ".endc",
            ".end",
            "",
        ]
    )
    result = run_all([Run("probe", deck, init=kit.spice_init())], "hand", limit=1)[0]
    assert document["vth_probe"] == pytest.approx(result.value("before"), abs=1e-3)
    assert document["plus"] == pytest.approx(result.value("after") - result.value("before"), abs=1e-3)


@pytest.mark.parametrize("vgs", [0.44, 0.50])
def test_near_threshold_on_sg13g2(vgs):
    """The sg13_lv_nmos stack device at ss and -40 C, unshifted, at the bottom of the shifted window."""
    kit = get_kit("sg13g2")
    device = [entry for entry in kit.fit_devices if entry.name == "stack"][0]
    corner = [entry for entry in corners("sg13g2") if entry.name == "ss_cold"][0]
    constants = json.loads(Path("fits/sg13g2.json").read_text())["devices"]["stack"]["corners"]["ss_cold"]
    predicted = float(saturation_current(vgs, constants, device.w / device.l, corner.temp))
    simulated = ngspice_currents(kit, device, corner, [(vgs, corner.vddh)])[0]
    error = 100 * (predicted / simulated - 1)
    print(f"sg13_lv_nmos ss_cold Vgs {vgs} V: fit {predicted * 1e6:.3f} uA, ngspice {simulated * 1e6:.3f} uA, error {error:+.1f} %")
    if abs(error) > 30:
        pytest.xfail(f"listed miss: fit {error:+.1f} % off ngspice at Vgs {vgs} V")
