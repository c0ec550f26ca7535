import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

RUNS_DIR = Path("build/runs")
SEED = 17

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")

# ngspice keeps going after many faults and still exits 0, so its log is read for these.
FAULT_LINES = re.compile(
    r"^\s*(error\b|.*\berror:|.*could not find|.*cannot open|.*can't open|.*unknown subckt|.*timestep too small"
    r"|.*no such vector|.*simulation interrupted|.*singular matrix|.*gmin stepping failed"
    r"|.*source stepping failed|.*measurement .* failed|.*is not a valid|.*unknown parameter)",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


@dataclass
class Run:
    name: str  # run folder under the batch's folder
    deck: str
    init: list = field(default_factory=list)  # .spiceinit lines besides the thread count and seed
    data: list = field(default_factory=list)  # wrdata files the run must write
    keep: tuple = ()  # the only printed values read, where a deck prints others many times; empty reads all
    may_fail: tuple = ()  # measurements whose failure is a result (a node that never crosses), not a fault


@dataclass
class Result:
    name: str
    folder: Path
    values: dict
    data: dict  # file name -> {vector name: list of floats}

    def value(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise SpiceError(f"run {self.name}: ngspice printed no value '{name}' (see {self.folder / 'ngspice.log'})") from None


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise SpiceError("ngspice is not on PATH")
    return path


def read_values(text, source, keep=()):
    """The 'name = number' lines of an ngspice log (only those named in keep, if given); a name printed
    twice is an error.
    """
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if keep and name not in keep:
            continue
        if name in values:
            raise SpiceError(f"{source}: value '{name}' printed twice")
        values[name] = float(match.group(2))
    return values


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"{path}: ngspice did not write it ({error.strerror})") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path}: no data rows")
    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names) or any(re.fullmatch(NUMBER, name) for name in names):
        raise SpiceError(f"{path}: the first line is not a list of vector names")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SpiceError(f"{path}:{number}: {len(fields)} fields where {len(names)} were expected")
        try:
            row = [float(item) for item in fields]
        except ValueError:
            raise SpiceError(f"{path}:{number}: unparsed line '{line.strip()}'") from None
        for column, item in zip(columns, row):
            column.append(item)
    return dict(zip(names, columns))


def check_log(text, source, may_fail=()):
    tolerated = re.compile(r"measure\s+(" + "|".join(map(re.escape, may_fail)) + r")\b", re.IGNORECASE) if may_fail else None
    for line in text.splitlines():
        if tolerated and tolerated.search(line):
            continue
        if FAULT_LINES.match(line) and not line.lstrip().startswith("*"):
            raise SpiceError(f"{source}: ngspice reported '{line.strip()}'")


def run_one(run, batch_dir):
    folder = Path(batch_dir) / run.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = ["set num_threads=1", f"set rndseed={SEED}", "set wr_singlescale", "set wr_vecnames", *run.init]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "deck.sp").write_text(run.deck)

    # A clean HOME keeps a user's own .spiceinit out of the run.
    env = dict(os.environ, HOME=str(folder.resolve()), OMP_NUM_THREADS="1")
    process = subprocess.run(
        [ngspice(), "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True
    )
    log = process.stdout + process.stderr
    (folder / "ngspice.log").write_text(log)
    source = f"run {run.name}"
    if process.returncode != 0:
        raise SpiceError(f"{source}: ngspice exited with {process.returncode} (see {folder / 'ngspice.log'})")
    check_log(log, source, run.may_fail)
    data = {name: read_wrdata(folder / name) for name in run.data}
    return Result(run.name, folder, read_values(process.stdout, source, run.keep), data)


def run_all(runs, batch, limit, workers=None):
    """Run decks in parallel, each in its own folder, and stop on the first failure."""
    if len(runs) > limit:
        raise SpiceError(f"{batch}: {len(runs)} ngspice runs asked for, over the limit of {limit}")
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise SpiceError(f"{batch}: two runs share a folder name")
    batch_dir = RUNS_DIR / batch
    workers = max(1, min(workers or os.cpu_count() or 1, len(runs) or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_one, run, batch_dir) for run in runs]
        return [future.result() for future in futures]
