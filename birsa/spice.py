import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from birsa import study
from birsa.design_error import DesignError

CONFIG = Path("signoff/sa_cross.toml")
RUNS = Path("build/birsa")
WORKERS = None              # runs at once, where the command line sets it
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|unknown (subckt|model)|singular matrix"
                   r"|timestep too small|simulation\(s\) aborted|expression err|undefined parameter", re.I)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def kit_library():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise DesignError(f"the kit's combined model library {library} is not there")
    return library


def corners(config=CONFIG):
    """The corners of a signoff configuration and of the files it includes."""
    found = {}
    for data in study.configurations(config):
        for table in data.get("corner", []):
            try:
                corner = Corner(table["name"], table["process"], float(table["vdd"]), float(table["temp"]))
            except (KeyError, TypeError, ValueError):
                raise DesignError(f"configuration {config} has a corner that can't be read: {table}") from None
            if corner.process not in PROCESSES:
                raise DesignError(f"configuration {config}: corner {corner.name} has process {corner.process!r}")
            if corner.name in found:
                raise DesignError(f"configuration {config} names corner {corner.name} twice")
            found[corner.name] = corner
    if not found:
        raise DesignError(f"configuration {config} holds no corner")
    return found


@dataclass(frozen=True)
class Run:
    name: str                  # folder under build/birsa/
    body: str                  # the deck after the models, without .end
    corner: str
    seed: int
    figures: tuple             # names that the run must print
    mismatch: bool = False
    may_fail: tuple = ()       # measures that may fail, and so leave a figure out
    config: object = None      # configuration whose corners the run takes, when not the caller's


def library_section(library, section):
    """The lines of one section of the combined library, with its includes made absolute.

    ngspice reads every section's files for a .lib line, which takes seconds,
    so the section's own lines are written into the deck instead.
    """
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", section]:
            inside = True
        elif words[:2] == [".endl", section]:
            return lines
        elif inside:
            if words[:1] == [".include"] and len(words) == 2:
                line = f".include {library.parent / words[1]}"
            lines.append(line)
    raise DesignError(f"the kit's combined model library {library} has no complete section {section}")


def deck(run, corner, library):
    section = corner.process + ("_mm" if run.mismatch else "")
    return "\n".join([
        f"* birsa {run.name} at {corner.name}",
        f"* section {section} of {library}",
        *library_section(library, section),
        f".option seed={run.seed}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        run.body.rstrip(),
        ".end",
        "",
    ])


FAILED_MEASURE = re.compile(r"^\s*Error: measure\s+(\w+)\b|^\s*Undefined parameter \[(\w+)\]")
FOLLOWING = re.compile(r"^\s*(Expression err|Cannot compute substitute|Netlist line no)", re.I)


def _errors(text, may_fail):
    """Error lines of a log, less those of a measure that may fail and of the expressions that use it."""
    errors, excused = [], False
    for line in text.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed and (failed.group(1) or failed.group(2)) in may_fail:
            excused = True
            continue
        if excused and FOLLOWING.match(line):
            continue
        excused = False
        if ERROR.search(line):
            errors.append(line.strip())
    return errors


def read_figures(text, wanted, where, may_fail=()):
    """The name = value lines of an ngspice log; every wanted name must be a number.

    A figure of may_fail that ngspice gives as failed, or not at all, is None.
    """
    errors = _errors(text, may_fail)
    if errors:
        raise DesignError(f"{where}: ngspice error: {errors[0]}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        if name in may_fail and value == "failed":
            figures[name] = None
            continue
        try:
            number = float(value)
        except ValueError:
            raise DesignError(f"{where}: {name} = {value} can't be read as a number") from None
        if not math.isfinite(number):
            raise DesignError(f"{where}: {name} = {value} is not a finite number")
        if name in figures:
            raise DesignError(f"{where}: {name} is printed twice")
        figures[name] = number
    for name in may_fail:
        if name in wanted:
            figures.setdefault(name, None)
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise DesignError(f"{where}: no figure {', '.join(missing)}")
    return figures


def simulate(run, config=CONFIG, root=RUNS):
    config = run.config or config
    known = corners(config)
    folder = Path(root) / run.name
    path = folder / "run.sp"
    if run.corner not in known:
        raise DesignError(f"{path}: unknown corner {run.corner}; {config} holds {', '.join(known)}")
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(deck(run, known[run.corner], kit_library()))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise DesignError(f"{path}: ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise DesignError(f"{path}: ngspice exited with {result.returncode}")
    return read_figures(log, run.figures, path, run.may_fail)


def simulate_all(runs, config=CONFIG, root=RUNS, workers=None):
    """Each run in its own folder, one ngspice thread each, as many at once as there are cores."""
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise DesignError("two runs share a folder")
    # The cores that this process may use, as signoff counts them, so that a
    # run held to fewer cores (taskset) starts no more runs than it has
    workers = workers or WORKERS or len(os.sched_getaffinity(0)) or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda run: simulate(run, config, root), runs))
