import json
import os
import stat
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
os.chdir(ROOT)


@pytest.fixture
def sizing_data():
    def read(kit):
        return json.loads((ROOT / "sizing" / f"{kit}.json").read_text())

    return read


@pytest.fixture
def bench_deck():
    """A bench of benches/ as signoff runs it, with models, temperature, supplies and the cells put in."""
    from orishift.netlist import render

    def build(kit, sizing, bench, process, temp, vddl, cells=("rowdec", "row16", "inbuf")):
        title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
        netlists = "\n".join(render(kit, sizing, cell) for cell in cells)
        header = [title, *kit.model_lines(process), f".temp {temp}", f".param vdd={kit.vddh} vddl={vddl}", netlists]
        return "\n".join(header) + "\n" + body

    return build


@pytest.fixture
def fake_ngspice(monkeypatch):
    """Put a stand-in ngspice first on PATH; it runs the shell script given."""

    def install(folder, script):
        folder.mkdir(exist_ok=True)
        path = folder / "ngspice"
        path.write_text("#!/bin/sh\n" + script)
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    return install
