
import pytest

from orishift import spice
from orishift.spice import Run, SpiceError, check_log, read_values, read_wrdata, run_all


@pytest.fixture(autouse=True)
def runs_in_tmp(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS_DIR", tmp_path / "runs")



# PARSERS


def test_wrdata_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" v-sweep i(vi_a)\n 0.0 1e-9\n 0.5 2.5e-6\n")
    assert read_wrdata(path) == {"v-sweep": [0.0, 0.5], "i(vi_a)": [1e-9, 2.5e-6]}


@pytest.mark.parametrize(
    "text",
    [
        " v-sweep i(vi_a)\n 0.0 1e-9\n 0.5 abc\n",  # unparsed number
        " v-sweep i(vi_a)\n 0.0 1e-9\n 0.5\n",  # short row
        " 0.0 1e-9\n 0.5 2e-6\n",  # no names
        " v-sweep\n",  # no rows
        "",
    ],
)
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(SpiceError):
        read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(SpiceError, match="did not write"):
        read_wrdata(tmp_path / "absent.txt")


def test_values_and_a_name_printed_twice():
    assert read_values("vt = 4.3e-01\nnoise line\nIdsat   = -2.1E-05\n", "log") == {"vt": 0.43, "idsat": -2.1e-5}
    with pytest.raises(SpiceError, match="twice"):
        read_values("vt = 1\nvt = 2\n", "log")


def test_kept_values_only():
    assert read_values("level = 1\nlevel = 2\nfailures = 3\n", "log", keep=("failures",)) == {"failures": 3.0}
    with pytest.raises(SpiceError, match="twice"):
        read_values("failures = 1\nfailures = 2\n", "log", keep=("failures",))


def test_only_the_named_measurements_may_fail():
    log = "Error: measure  t_drv_rise  when(WHEN) : out of interval\n"
    check_log(log, "log", may_fail=("t_drv_rise",))
    for allowed in ((), ("t_drv_fall",), ("t_drv",)):
        with pytest.raises(SpiceError, match="out of interval"):
            check_log(log, "log", may_fail=allowed)
    with pytest.raises(SpiceError, match="singular matrix"):
        check_log(log + "singular matrix\n", "log", may_fail=("t_drv_rise",))


# RUNS


def test_run_writes_one_thread_and_a_fixed_seed(tmp_path, fake_ngspice):
    fake_ngspice(tmp_path / "bin", "echo 'x = 1.5'\n")
    result = run_all([Run("a", "* title\n.end\n")], "batch", limit=1)[0]
    init = (result.folder / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in init
    assert f"set rndseed={spice.SEED}" in init
    assert result.value("x") == 1.5


def test_missing_value_fails(tmp_path, fake_ngspice):
    fake_ngspice(tmp_path / "bin", "echo 'x = 1.5'\n")
    result = run_all([Run("a", "* title\n.end\n")], "batch", limit=1)[0]
    with pytest.raises(SpiceError, match="no value 'y'"):
        result.value("y")


def test_error_line_fails_even_with_exit_zero(tmp_path, fake_ngspice):
    fake_ngspice(tmp_path / "bin", "echo 'Error: unknown subckt: x1 a b lcdrv'\necho 'x = 1'\n")
    with pytest.raises(SpiceError, match="unknown subckt"):
        run_all([Run("a", "* title\n.end\n")], "batch", limit=1)


def test_nonzero_exit_fails(tmp_path, fake_ngspice):
    fake_ngspice(tmp_path / "bin", "exit 1\n")
    with pytest.raises(SpiceError, match="exited with 1"):
        run_all([Run("a", "* title\n.end\n")], "batch", limit=1)


def test_garbled_data_file_fails(tmp_path, fake_ngspice):
    fake_ngspice(tmp_path / "bin", "printf ' v-sweep i(vi_a)\\n 0 1e-9\\n 0.5 #\\n' > out.txt\n")
    with pytest.raises(SpiceError, match="unparsed line"):
        run_all([Run("a", "* title\n.end\n", data=["out.txt"])], "batch", limit=1)


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(SpiceError, match="not on PATH"):
        run_all([Run("a", "* title\n.end\n")], "batch", limit=1)


def test_run_count_limit():
    runs = [Run("a", ""), Run("b", "")]
    with pytest.raises(SpiceError, match="over the limit of 1"):
        run_all(runs, "batch", limit=1)
    with pytest.raises(SpiceError, match="share a folder"):
        run_all([Run("a", ""), Run("a", "")], "batch", limit=2)


def test_missing_model_file_fails_in_real_ngspice(tmp_path):
    deck = f"* missing model\n.lib {tmp_path}/nokit/models.lib tt\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        run_all([Run("a", deck)], "batch", limit=1)


def test_real_ngspice_values(tmp_path):
    deck = "* divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    result = run_all([Run("a", deck)], "batch", limit=1, workers=1)[0]
    assert result.value("half") == pytest.approx(0.9)
