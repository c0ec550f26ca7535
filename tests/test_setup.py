import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FINDER = ROOT / "scripts" / "find_python.sh"
NEEDED = "Python 3.11 or 3.12"


def fake(folder, name, report, status=0):
    """A stand-in interpreter that answers --version with the report given."""
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text(f"#!/bin/sh\nprintf '%s\\n' '{report}'\nexit {status}\n")
    path.chmod(0o755)
    return path


def find(folder, chosen=None):
    folder.mkdir(exist_ok=True)
    env = {"PATH": str(folder)}
    if chosen is not None:
        env["PYTHON_FOR_VENV"] = str(chosen)
    return subprocess.run(["/bin/sh", str(FINDER)], env=env, capture_output=True, text=True, timeout=10)


def refused(result):
    return result.returncode != 0 and not result.stdout and NEEDED in result.stderr


# SEARCH ON PATH


@pytest.mark.parametrize("name", ["python3.11", "python3.12", "python3"])
@pytest.mark.parametrize("version", ["3.11.7", "3.12.1", "3.12.0rc1"])
def test_supported_version_is_chosen(tmp_path, name, version):
    path = fake(tmp_path / "bin", name, f"Python {version}")
    result = find(tmp_path / "bin")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == str(path)


def test_python3_12_comes_first(tmp_path):
    folder = tmp_path / "bin"
    fake(folder, "python3", "Python 3.11.2")
    fake(folder, "python3.11", "Python 3.11.7")
    chosen = fake(folder, "python3.12", "Python 3.12.1")
    assert find(folder).stdout.strip() == str(chosen)


def test_python3_of_3_13_is_refused(tmp_path):
    fake(tmp_path / "bin", "python3", "Python 3.13.0")
    result = find(tmp_path / "bin")
    assert refused(result)
    assert "python3: Python 3.13.0" in result.stderr
    assert "PYTHON_FOR_VENV=" in result.stderr


@pytest.mark.parametrize("version", ["3.10.13", "2.7.18", "3.9.18"])
def test_older_python_is_refused(tmp_path, version):
    fake(tmp_path / "bin", "python3", f"Python {version}")
    assert refused(find(tmp_path / "bin"))


def test_no_python_is_refused(tmp_path):
    result = find(tmp_path / "bin")
    assert refused(result)
    assert "python3: not found" in result.stderr
    assert "PYTHON_FOR_VENV=" in result.stderr


@pytest.mark.parametrize("report", ["", "Python", "Python 3", "Python 3.x", "3.12.1", "python 3.12.1", "Pyth0n 3.12.1"])
def test_garbled_version_is_refused(tmp_path, report):
    fake(tmp_path / "bin", "python3", report)
    assert refused(find(tmp_path / "bin"))


def test_failing_interpreter_is_passed_over(tmp_path):
    """A pyenv shim of a version that pyenv does not select exits 127, whatever it printed."""
    folder = tmp_path / "bin"
    fake(folder, "python3.12", "Python 3.12.1", status=127)
    chosen = fake(folder, "python3.11", "Python 3.11.7")
    assert find(folder).stdout.strip() == str(chosen)


# PYTHON_FOR_VENV


def test_chosen_interpreter_wins(tmp_path):
    fake(tmp_path / "bin", "python3.12", "Python 3.12.1")
    chosen = fake(tmp_path / "own", "python", "Python 3.11.7")
    assert find(tmp_path / "bin", chosen).stdout.strip() == str(chosen)


def test_unfit_chosen_interpreter_stops_the_search(tmp_path):
    fake(tmp_path / "bin", "python3.12", "Python 3.12.1")
    chosen = fake(tmp_path / "own", "python", "Python 3.13.0")
    result = find(tmp_path / "bin", chosen)
    assert refused(result)
    assert "PYTHON_FOR_VENV" in result.stderr


def test_missing_chosen_interpreter_is_refused(tmp_path):
    result = find(tmp_path / "bin", tmp_path / "absent" / "python3")
    assert refused(result)
    assert "not found" in result.stderr


# MAKEFILE


@pytest.mark.skipif(shutil.which("make") is None, reason="make is not installed")
def test_make_venv_stops_without_a_fitting_python(tmp_path):
    project = tmp_path / "project"
    (project / "scripts").mkdir(parents=True)
    for name in ("Makefile", "requirements.txt", "pyproject.toml", "scripts/find_python.sh"):
        shutil.copy(ROOT / name, project / name)
    folder = tmp_path / "bin"
    fake(folder, "python3", "Python 3.13.0")
    os.symlink("/bin/sh", folder / "sh")
    result = subprocess.run([shutil.which("make"), "-C", str(project), "venv"], env={"PATH": str(folder)},
                            capture_output=True, text=True, timeout=30)
    assert result.returncode != 0
    assert NEEDED in result.stderr
    assert "pip install" not in result.stdout
    assert not (project / ".venv").exists()
