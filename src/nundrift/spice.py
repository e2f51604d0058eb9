"""A small ngspice runner: one deck, one run folder, one thread."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import run_cache

# sign-off's start-up lines for every kit, and the project's fixed seed
COMMON_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")
SEED_INIT = "set rndseed=1"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
FAILURES = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"\bfailed!"),
    re.compile(r"is not a valid .* ignored", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no simulations run", re.IGNORECASE),
    re.compile(r"^\s*fatal", re.IGNORECASE),
    re.compile(r"no such parameter", re.IGNORECASE),
)


class SpiceError(RuntimeError):
    pass


class Result:
    def __init__(self, folder, stdout, stderr):
        self.folder = Path(folder)
        self.stdout = stdout
        self.stderr = stderr

    def figures(self, names):
        return parse_figures(self.stdout, names, self.folder)

    def table(self, filename):
        return read_wrdata(self.folder / filename)


def ngspice():
    found = shutil.which("ngspice")
    if not found:
        raise SpiceError("ngspice is not on PATH")
    return found


def init_lines(kit=None):
    """The lines of an own run's .spiceinit: sign-off's for the kit (the common ones without a kit)
    and the fixed seed."""
    lines = list(COMMON_INIT)
    if kit is not None:
        name = getattr(kit, "NAME", repr(kit))
        if not hasattr(kit, "init_lines"):
            raise SpiceError(f"kit '{name}' gives no ngspice start-up lines")
        try:
            lines += kit.init_lines()
        except FileNotFoundError as error:
            raise SpiceError(f"no ngspice start-up lines for kit '{name}': {error}") from None
    return [*lines, SEED_INIT]


def run(deck, folder, name="deck", timeout=300, spiceinit=True, kit=None):
    """Runs a deck in batch mode in its own folder and returns its output. The folder's .spiceinit
    holds sign-off's lines for `kit`; without `spiceinit` the folder gets none, so that ngspice
    reads the caller's (sign-off's)."""
    if kit is not None and not spiceinit:
        raise SpiceError(f"kit '{getattr(kit, 'NAME', kit)}' is given for a run without a .spiceinit")
    lines = init_lines(kit) if spiceinit else None

    text = deck if isinstance(deck, str) else "\n".join(deck)
    if ".control" in text and "set num_threads=1" not in text:
        text = text.replace(".control", ".control\nset num_threads=1", 1)
    if not text.endswith("\n"):
        text += "\n"

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if spiceinit:
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    (folder / f"{name}.sp").write_text(text)

    # sign-off's own runs (no .spiceinit of ours) never go through the cache
    cache = run_cache.from_environment() if spiceinit else None
    if cache is None:
        return simulate(folder, name, timeout)
    return cache.run(text, folder, name, lines, timeout, lambda: simulate(folder, name, timeout))


def simulate(folder, name, timeout):
    """One ngspice run of the deck already written to the folder."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice(), "-b", f"{name}.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice timed out after {timeout} s in {folder}") from error
    (folder / f"{name}.out").write_text(done.stdout)
    (folder / f"{name}.err").write_text(done.stderr)

    problems = [line.strip() for line in (done.stdout + done.stderr).splitlines()
                if any(pattern.search(line) for pattern in FAILURES)]
    if done.returncode != 0 or problems:
        shown = "; ".join(problems[:5]) or f"exit status {done.returncode}"
        raise SpiceError(f"ngspice failed in {folder / name}.sp: {shown}")
    return Result(folder, done.stdout, done.stderr)


def parse_figures(text, names, where="ngspice output"):
    """Picks `name = number` lines; every name asked for must appear with a finite number."""
    wanted = {name.lower() for name in names}
    seen = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in wanted:
            seen[match.group(1).lower()] = (match.group(2), line.strip())

    figures = {}
    for name in names:
        if name.lower() not in seen:
            raise SpiceError(f"no figure '{name}' in {where}")
        raw, line = seen[name.lower()]
        try:
            value = float(raw)
        except ValueError:
            raise SpiceError(f"figure '{name}' is not a number in {where}: '{line}'") from None
        if not math.isfinite(value):
            raise SpiceError(f"figure '{name}' is not finite in {where}: '{line}'")
        figures[name] = value
    return figures


def read_wrdata(path):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames into columns."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no wrdata output at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path} holds no data rows")
    header, rows = lines[0], lines[1:]
    columns = {name: [] for name in header}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise SpiceError(f"{path} line {number} has {len(row)} columns, not {len(header)}")
        try:
            values = [float(item) for item in row]
        except ValueError:
            raise SpiceError(f"{path} line {number} is not numeric: {' '.join(row)}") from None
        for name, value in zip(header, values):
            columns[name].append(value)
    return columns
