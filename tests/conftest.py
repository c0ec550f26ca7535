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


@pytest.fixture(scope="session")
def bench_deck():
    """A bench of benches/ as signoff runs it, with models, temperature, supplies and the cells put in."""
    from orishift.delaymodel import Case
    from orishift.verify import bench_deck as splice
    from orishift.verify import own_cells, read_bench

    def build(kit, sizing, bench, process, temp, vddl):
        cells = own_cells(kit, sizing, Case("bench", process, temp, kit.vddh, vddl, 0.0))
        return splice(read_bench(ROOT / "benches" / f"{bench}.sp"), cells)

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
