import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
os.chdir(ROOT)


@pytest.fixture
def sizing_data():
    def read(kit):
        return json.loads((ROOT / "sizing" / f"{kit}.json").read_text())

    return read
