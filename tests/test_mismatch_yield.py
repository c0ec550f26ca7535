import subprocess
from pathlib import Path

import pytest

SCRIPT = Path("scripts/mismatch_failures.sh")
HEADER = "row,where,value,unit,netlist"
FIXED_FACTOR = Path("tests/fixtures/mismatch/pinned_fixed_factor.csv")


def table(tmp_path, rows, header=HEADER, end="\r\n"):
    path = tmp_path / "values.csv"
    path.write_text(end.join([header, *rows]) + end)
    return path


def sample(number, events, row="conversion_mismatch", corner="ss_cold"):
    return f"{row},{corner} vddl=0.81 sample {number},{events}.0,events,layout"


def listed(path, row="conversion_mismatch", samples=3):
    done = subprocess.run(["sh", str(SCRIPT), str(path), row, str(samples)], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


# COUNTS

def test_clean_samples_pass(tmp_path):
    code, out, _ = listed(table(tmp_path, [sample(number, 0) for number in (1, 2, 3)]))
    assert code == 0
    assert out.strip() == "conversion_mismatch: 0 of 3 samples failed"


@pytest.mark.parametrize("events", [[1, 0, 0], [0, 0, 7]], ids=["first", "last"])
def test_a_failing_sample_is_listed_and_fails(tmp_path, events):
    code, out, _ = listed(table(tmp_path, [sample(number, count) for number, count in zip((1, 2, 3), events)]))
    failing = next(number for number, count in zip((1, 2, 3), events) if count)
    assert code == 1
    assert f"failed: ss_cold vddl=0.81 sample {failing}, {max(events)} events" in out
    assert "1 of 3 samples failed" in out


def test_other_rows_are_left_out(tmp_path):
    rows = [sample(number, 0) for number in (1, 2, 3)] + [sample(1, 5, row="conversion")]
    assert listed(table(tmp_path, rows))[0] == 0


@pytest.mark.parametrize("samples", [2, 4])
def test_a_sample_count_other_than_asked_fails(tmp_path, samples):
    code, _, err = listed(table(tmp_path, [sample(number, 0) for number in (1, 2, 3)]), samples=samples)
    assert code == 1 and f"3 samples where {samples} were asked for" in err


def test_unix_line_ends_are_read_too(tmp_path):
    assert listed(table(tmp_path, [sample(number, 0) for number in (1, 2, 3)], end="\n"))[0] == 0


# BAD INPUT

@pytest.mark.parametrize("line", [
    "conversion_mismatch,ss_cold vddl=0.81 sample 3,nan,events,layout",
    "conversion_mismatch,ss_cold vddl=0.81 sample 3,,events,layout",
    "conversion_mismatch,ss_cold vddl=0.81 sample 3,1.5,events,layout",
    "conversion_mismatch,ss_cold vddl=0.81 sample 3,0.0,ns,layout",
    "conversion_mismatch,ss_cold vddl=0.81 sample 3,0.0,events",
])
def test_an_unread_line_fails(tmp_path, line):
    code, _, err = listed(table(tmp_path, [sample(1, 0), sample(2, 0), line]))
    assert code == 1 and "unread line" in err


def test_a_table_of_another_kind_fails(tmp_path):
    code, _, err = listed(table(tmp_path, [sample(number, 0) for number in (1, 2, 3)], header="name,value"))
    assert code == 1 and "not a signoff values table" in err


@pytest.mark.parametrize("make", [lambda tmp_path: tmp_path / "missing.csv",
                                  lambda tmp_path: (tmp_path / "empty.csv", (tmp_path / "empty.csv").write_text(""))[0]],
                         ids=["missing", "empty"])
def test_a_missing_table_fails(tmp_path, make):
    assert listed(make(tmp_path))[0] == 1


# THE THREE DRAWS

def test_the_fixed_factor_decoder_fails_the_three_draws():
    """signoff's table of the pinned draws on the decoder sized with the setup factor of 1.3."""
    code, out, _ = listed(FIXED_FACTOR, row="convert_pinned_seeds")
    assert code == 1
    assert [line.split(", ")[1] for line in out.splitlines() if line.startswith("failed")] == \
        ["4 events", "6 events", "12 events"]


def test_the_sized_decoder_passes_the_three_draws(tmp_path):
    """The draws of seeds 7062, 7131 and 7194 on the committed decoder's extraction (make pex)."""
    assert Path("build/pex/rowdec.spice").is_file(), "no extraction of the decoder; run make pex first"
    out = tmp_path / "pinned"
    run = subprocess.run(["signoff", "sim", "tests/cases/mismatch/pinned.toml", "convert_pinned", "-j", "2", "--out", str(out)],
                         capture_output=True, text=True, timeout=900)
    code, listing, err = listed(out / "spec" / "values.csv", row="convert_pinned_seeds")
    assert code == 0, run.stdout + run.stderr + listing + err
