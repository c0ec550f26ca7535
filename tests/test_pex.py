import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from orishift import spice
from orishift.cli import main
from orishift.kits import get_kit
from orishift.pex import PexError, merge_file, merge_fingers
from orishift.spice import Run, run_all

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"


def finger(name, drain, gate, source, body="VSS", model=NFET, w="0.55", l="0.15", ad=0.1, as_=0.2, pd=1.0, ps=2.0):
    return f"{name} {drain} {gate} {source} {body} {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}"


def cell(*lines):
    return "\n".join(["* cell, extracted by Magic", ".subckt cell A B C G H VDDH VSS", *lines, ".ends cell"]) + "\n"


def devices(lines):
    found = []
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].upper().startswith("X"):
            params = dict(token.split("=") for token in tokens[6:])
            found.append((tokens[:6], {name: float(value) for name, value in params.items()}))
    return found


# MERGING


def test_parallel_fingers_become_one():
    first = dict(ad=0.077, as_=0.1485, pd=0.83, ps=1.64)
    second = dict(ad=0.1485, as_=0.077, pd=1.64, ps=0.83)
    lines, before, after = merge_fingers(cell(finger("X0", "A", "G", "B", **first), finger("X1", "A", "G", "B", **second)))
    assert (before, after) == (2, 1)
    [(nodes, params)] = devices(lines)
    assert nodes == ["X0", "A", "G", "B", "VSS", NFET]
    assert params["m"] == params["mult"] == 2
    assert params["w"] == 0.55 and params["l"] == 0.15
    for name, key in (("ad", "ad"), ("as", "as_"), ("pd", "pd"), ("ps", "ps")):
        assert 2 * params[name] == pytest.approx(first[key] + second[key], rel=1e-9)


@pytest.mark.parametrize(
    "order, expected",
    [
        ("straight first", {"ad": (0.1 + 0.5) / 2, "as": (0.3 + 0.2) / 2, "pd": (1.0 + 4.0) / 2, "ps": (3.0 + 2.0) / 2}),
        ("swapped first", {"ad": (0.2 + 0.3) / 2, "as": (0.5 + 0.1) / 2, "pd": (2.0 + 3.0) / 2, "ps": (4.0 + 1.0) / 2}),
    ],
)
def test_swapped_finger_joins_with_its_sides_turned(order, expected):
    straight = finger("X0", "A", "G", "B", ad=0.1, as_=0.3, pd=1.0, ps=3.0)
    swapped = finger("X1", "B", "G", "A", ad=0.2, as_=0.5, pd=2.0, ps=4.0)
    pair = (straight, swapped) if order == "straight first" else (swapped, straight)
    lines, _, after = merge_fingers(cell(*pair))
    assert after == 1
    [(_, params)] = devices(lines)
    assert params["m"] == 2
    for name, value in expected.items():
        assert params[name] == pytest.approx(value, rel=1e-9)


APART = {
    "width": (finger("X0", "A", "G", "B"), finger("X1", "A", "G", "B", w="0.42")),
    "length": (finger("X0", "A", "G", "B"), finger("X1", "A", "G", "B", l="0.5")),
    "gate": (finger("X0", "A", "G", "B"), finger("X1", "A", "H", "B")),
    "body": (finger("X0", "A", "G", "B"), finger("X1", "A", "G", "B", body="VDDH")),
    "model": (finger("X0", "A", "G", "B"), finger("X1", "A", "G", "B", model=NFET_LVT)),
    "series": (finger("X0", "A", "G", "B"), finger("X1", "B", "G", "C")),
}


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reverse"])
@pytest.mark.parametrize("case", APART)
def test_different_fingers_stay_apart(case, reverse):
    pair = APART[case][::-1] if reverse else APART[case]
    lines, before, after = merge_fingers(cell(*pair))
    assert (before, after) == (2, 2)
    assert lines[2:4] == list(pair)


def test_one_sided_fingers_keep_their_order():
    forward = f"X0 A G B VSS {NFET} ad=0.1 pd=1.0 w=0.55 l=0.15"
    again = f"X1 A G B VSS {NFET} ad=0.3 pd=2.0 w=0.55 l=0.15"
    turned = f"X2 B G A VSS {NFET} ad=0.2 pd=1.5 w=0.55 l=0.15"
    lines, before, after = merge_fingers(cell(forward, turned, again))
    assert (before, after) == (3, 2)
    [(_, merged), (_, single)] = devices(lines)
    assert merged == pytest.approx({"ad": 0.2, "pd": 1.5, "w": 0.55, "l": 0.15, "m": 2, "mult": 2})
    assert single["ad"] == 0.2 and "m" not in single


def test_other_lines_kept_in_order():
    text = cell(
        finger("X0", "A", "G", "B"),
        "Cw0 A B 1.5e-16",
        "* a comment",
        "R0 A C 12.5",
        "X9 A B G inverter",
        finger("X1", "A", "G", "B"),
        "Cw1 G VSS 2e-17",
    )
    lines, before, after = merge_fingers(text)
    assert (before, after) == (2, 1)
    assert lines[:2] == ["* cell, extracted by Magic", ".subckt cell A B C G H VDDH VSS"]
    assert lines[3:] == ["Cw0 A B 1.5e-16", "* a comment", "R0 A C 12.5", "X9 A B G inverter", "Cw1 G VSS 2e-17", ".ends cell"]


def test_continuation_lines_read():
    text = cell("X0 A G B VSS", f"+ {NFET} ad=0.1 pd=1.0", "+ as=0.2 ps=2.0 w=0.55 l=0.15", finger("X1", "A", "G", "B"))
    lines, _, after = merge_fingers(text)
    assert after == 1
    [(_, params)] = devices(lines)
    assert params["m"] == 2


# ERRORS


@pytest.mark.parametrize(
    "text, message",
    [
        (cell(f"X0 A G B VSS {NFET} ad=0.1 w=0.55"), "has no l"),
        (cell(f"X0 A G B VSS {NFET} ad=0.1 l=0.15"), "has no w"),
        (cell(f"X0 A G B VSS {NFET} w=0.55 l=wide"), "not a number"),
        (cell(f"X0 A G B VSS {NFET} w=0.55 l"), "not a name=value"),
        (cell(f"X0 A G VSS {NFET} w=0.55 l=0.15"), "DRAIN GATE SOURCE BODY"),
        (cell(f"X0 A G B VSS {NFET} w=0.55 l=0.15 m=2"), "already carries m"),
        (cell(f"X0 A G B VSS {NFET} w=0.55 l=0.15 mult=2"), "already carries mult"),
        (cell("V0 A 0 1.8"), "cannot read"),
        (cell(".param x=1"), "cannot read"),
        (cell("* a comment", "+ w=0.55"), "nothing to continue"),
        ("", "empty"),
        ("\n* only a comment\n", "no .subckt"),
        (f"X0 A G B VSS {NFET} w=0.55 l=0.15\n.end\n", "outside every subcircuit"),
        (".subckt cell A\nCw0 A 0 1f\n", "no .ends"),
    ],
)
def test_unreadable_netlist_fails(text, message):
    with pytest.raises(PexError, match=message):
        merge_fingers(text)


def test_missing_input_fails(tmp_path):
    with pytest.raises(PexError, match="cannot read"):
        merge_file(tmp_path / "absent.spice", tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_command_line(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text(cell(finger("X0", "A", "G", "B"), finger("X1", "B", "G", "A")))
    assert main(["merge-fingers", str(source), str(tmp_path / "out" / "cell.spice")]) == 0
    assert "2 device instances in, 1 out" in capsys.readouterr().out
    written = (tmp_path / "out" / "cell.spice").read_text().splitlines()
    assert written[0].startswith("* generated by orishift merge-fingers from ")
    assert str(source) in written[0]

    source.write_text(cell(f"X0 A G B VSS {NFET} w=0.55"))
    assert main(["merge-fingers", str(source), str(tmp_path / "bad.spice")]) == 2
    assert "has no l" in capsys.readouterr().err
    assert not (tmp_path / "bad.spice").exists()


# SIMULATION


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH")
    if not Path("build/gds/lcdrv.gds").exists():
        subprocess.run([sys.executable, "-m", "layout.sky130.lcdrv"], check=True)
    folder = tmp_path_factory.mktemp("extracted")
    subprocess.run(["signoff", "extract", "signoff/rowdec_sky130.toml", "lcdrv", "--to", str(folder)], check=True)
    return folder / "lcdrv.spice"


def delay_deck(kit, netlist):
    vddh = kit.vddh
    return "\n".join([
        "* lcdrv extraction, ENH to WL with PA and PB high",
        *kit.model_lines("tt"),
        f".include {netlist}",
        ".temp 27",
        f"vh vddh 0 {vddh}",
        f"vpa pa 0 {vddh}",
        f"vpb pb 0 {vddh}",
        f"ven enh 0 pulse(0 {vddh} 0.5n 50p 50p 2n 10n)",
        "xdut pa pb enh wl vddh 0 lcdrv",
        "cload wl 0 50f",
        ".control",
        "set num_threads=1",
        "tran 1p 5n",
        f"meas tran t_rise trig v(enh) val={vddh / 2} rise=1 targ v(wl) val={vddh / 2} rise=1",
        f"meas tran t_fall trig v(enh) val={vddh / 2} fall=1 targ v(wl) val={vddh / 2} fall=1",
        'echo "t_rise = $&t_rise"',
        'echo "t_fall = $&t_fall"',
        ".endc",
        ".end",
    ]) + "\n"


def test_merged_extraction_keeps_the_delays(extracted, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS_DIR", tmp_path / "runs")
    kit = get_kit("sky130")
    merged = tmp_path / "lcdrv_merged.spice"
    before, after = merge_file(extracted, merged)
    assert after < before

    runs = [
        Run(name, delay_deck(kit, path.resolve()), init=kit.spice_init(), keep=("t_rise", "t_fall"))
        for name, path in (("flat", extracted), ("merged", merged))
    ]
    flat, joined = run_all(runs, "pex", limit=2, workers=2)
    for name in ("t_rise", "t_fall"):
        assert flat.value(name) > 0
        assert joined.value(name) == pytest.approx(flat.value(name), rel=0.01)
