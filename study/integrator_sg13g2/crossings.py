import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
# this tree's sources ahead of any other copy of the package
sys.path.insert(0, str(ROOT / "src"))

from nundrift import kits, spice, transistor  # noqa: E402
from nundrift.kits import load  # noqa: E402

KIT = load("sg13g2")
BUILD = ROOT / "build" / "study" / "integrator_sg13g2" / "crossings"
RECORD = HERE / "crossings.txt"
COMMAND = "python3 study/integrator_sg13g2/crossings.py"
LIMITS = ROOT / "signoff" / "nundrift_sg13g2.limits.toml"
CELLS = ("ota", "integrator")
RESISTORS = ("rsil", "rppd", "rhigh")

# A slow-cold run took 549 s with the former NMOS x switch.
TIMEOUT = 2400
WORKERS = 2

BENCHES = {
    "int_step": ("step_error_signed_pct", "supply_ua"),
    "int_offset": ("offset_ratio", "ota_gain"),
}
# further figures of each run, kept in the record
DETAILS = {
    "int_step": ("rise_slope", "fall_slope", "increment"),
    "int_offset": ("gain_plus", "gain_minus", "gamma"),
}

# limit rows of the specification and the figure each holds
LIMIT_ROWS = {
    "step_error_corners": "int_step.step_error_pct",
    "supply_current": "int_step.supply_ua",
    "offset_factor": "int_offset.offset_ratio",
}

LOW_SUPPLY = KIT.CORNERS["slow"][1]
HIGH_SUPPLY = KIT.CORNERS["fast"][1]
HOT = KIT.CORNERS["slow"][2]
COLD = KIT.CORNERS["fast"][2]


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    supply: float
    temperature: float
    capacitors: str

    @property
    def process(self):
        return KIT.CORNERS[self.corner][0]

    def label(self):
        return f"{self.process}, {self.supply:g} V, {self.temperature:g} C, cap_{self.capacitors}"


CROSSINGS = (
    Crossing("slow_cold", "slow", LOW_SUPPLY, COLD, "wcs"),
    Crossing("fast_hot", "fast", LOW_SUPPLY, HOT, "bcs"),
    Crossing("slow_low_caps", "slow", LOW_SUPPLY, HOT, "bcs"),
    Crossing("fast_high_caps", "fast", HIGH_SUPPLY, COLD, "wcs"),
)


@dataclass
class Run:
    crossing: Crossing
    bench: str
    figures: dict = field(default_factory=dict)
    error: str = ""
    header: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    core_seconds: float = 0.0
    wall_seconds: float = 0.0


def model_lines(kit, process, capacitors):
    """The kit's MOS section of the process and the named section of its capacitor file."""
    mim = kit.mim_model_lines(process)
    mos = [line for line in kit.model_lines(process) if line not in mim]
    if len(mos) != 1 or len(mim) != 1:
        raise CrossingError(f"kit '{kit.NAME}' gives {len(mos)} MOS and {len(mim)} capacitor model lines "
                            f"at '{process}', and one of each is needed")
    words = mim[0].split()
    if len(words) != 3 or words[0].lower() != ".lib":
        raise CrossingError(f"kit '{kit.NAME}' gives an unexpected capacitor model line: '{mim[0]}'")
    path = Path(words[1])
    section = f"cap_{capacitors}"
    if not path.is_file():
        raise CrossingError(f"no capacitor model file at {path}")
    sections = re.findall(r"^\s*\.lib\s+(\S+)\s*$", path.read_text(), re.IGNORECASE | re.MULTILINE)
    if section not in sections:
        raise CrossingError(f"{path} has no section '{section}'")
    return [mos[0], f".lib {path} {section}"]


def replace_models(deck, old, new):
    """Puts `new` in place of the one block of `old` model lines in the deck."""
    lines = deck.splitlines()
    found = [number for number in range(len(lines)) if lines[number:number + len(old)] == list(old)]
    if len(found) != 1:
        raise CrossingError(f"the deck holds the kit's model lines {len(found)} times, and once is needed")
    lines[found[0]:found[0] + len(old)] = new
    return "\n".join(lines) + "\n"


def set_supply(deck, supply):
    """Gives the deck's one `.param vdd=` line the supply."""
    lines = deck.splitlines()
    found = [number for number, line in enumerate(lines)
             if re.match(r"\s*\.param\s.*(?<![\w.])vdd\s*=", line, re.IGNORECASE)]
    if len(found) != 1:
        raise CrossingError(f"the deck has {len(found)} .param lines that set vdd, and one is needed")
    if not re.fullmatch(r"\s*\.param\s+vdd\s*=\s*\S+\s*", lines[found[0]], re.IGNORECASE):
        raise CrossingError(f"the deck's vdd line sets more than vdd: '{lines[found[0]].strip()}'")
    lines[found[0]] = f".param vdd={supply:g}"
    return "\n".join(lines) + "\n"


def crossing_deck(crossing, bench, root=ROOT):
    text = transistor.bench_deck(KIT, root, bench, crossing.corner, cells=CELLS, temperature=crossing.temperature)
    text = replace_models(text, KIT.model_lines(crossing.process),
                          model_lines(KIT, crossing.process, crossing.capacitors))
    return set_supply(text, crossing.supply)


def header_lines(deck):
    """The model, temperature and supply lines of a deck as ngspice read it, the kits' folder
    written as $PDK_ROOT."""
    root = str(kits.pdk_root().resolve())
    return [line.strip().replace(root, "$PDK_ROOT") for line in deck.splitlines()
            if re.match(r"\s*(\.lib\s|\.temp\s|\.param\s+vdd\s*=)", line, re.IGNORECASE)]


def without_resistors(root=ROOT):
    """Fails where the cells hold a resistor, whose model section the crossings would have to set."""
    for cell in CELLS:
        path = Path(root) / "design" / KIT.NAME / f"{cell}.spice"
        if not path.is_file():
            raise CrossingError(f"no schematic of {cell} at {path}")
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            words = line.lower().split()
            if words and (words[0].startswith("r") or any(word in RESISTORS for word in words)):
                raise CrossingError(f"{path} line {number} holds a resistor: '{line.strip()}'")


def simulate(crossing, bench):
    folder = BUILD / crossing.name / bench
    shutil.rmtree(folder, ignore_errors=True)
    run = Run(crossing, bench)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        deck = crossing_deck(crossing, bench)
        run.header = header_lines(deck)
        result = spice.run(deck, folder, name=bench, timeout=TIMEOUT, kit=KIT)
        run.notes = [line.strip() for line in result.stdout.splitlines() if line.startswith(f"{bench},")]
        run.figures = result.figures(BENCHES[bench] + DETAILS[bench])
    except (spice.SpiceError, transistor.BenchError, CrossingError, FileNotFoundError) as error:
        run.error = str(error)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    run.wall_seconds = time.monotonic() - start
    run.core_seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return run


def read_limits(path=LIMITS):
    """Lowest and highest value of each figure, from the specification's rows."""
    if not path.is_file():
        raise CrossingError(f"no limits at {path}")
    specs = {spec.get("name"): spec for spec in tomllib.loads(path.read_text()).get("spec", [])}
    limits = {}
    for name, figure in LIMIT_ROWS.items():
        spec = specs.get(name)
        if spec is None:
            raise CrossingError(f"{path} has no row '{name}'")
        if spec.get("figure") != figure:
            raise CrossingError(f"{path} row '{name}' holds '{spec.get('figure')}', not '{figure}'")
        if "min" not in spec and "max" not in spec:
            raise CrossingError(f"{path} row '{name}' has no limit")
        limits[figure] = (spec.get("min"), spec.get("max"))
    return limits


def row_figures(runs):
    """The limited figures of one crossing from its runs; a failed run gives none of its own."""
    figures = {}
    for run in runs:
        if run.error:
            continue
        if run.bench == "int_step":
            figures["int_step.step_error_pct"] = abs(run.figures["step_error_signed_pct"])
            figures["int_step.supply_ua"] = run.figures["supply_ua"]
        else:
            figures["int_offset.offset_ratio"] = run.figures["offset_ratio"]
    return figures


def misses(figures, limits):
    found = []
    for figure, (low, high) in limits.items():
        if figure not in figures:
            found.append(f"{figure}: no figure, its run failed")
            continue
        value = figures[figure]
        if low is not None and value < low:
            found.append(f"{figure} = {value:.4g}, under {low:g}")
        if high is not None and value > high:
            found.append(f"{figure} = {value:.4g}, over {high:g}")
    return found


def cell(run, name, form):
    return "error" if run.error else format(run.figures[name], form)


def table(runs):
    headings = ("crossing", "step error %", "supply uA", "offset ratio", "op-amp gain")
    widths = (34, 13, 10, 13, 12)
    lines = ["".join(f"{heading:<{width}}" if number == 0 else f"{heading:>{width}}"
                     for number, (heading, width) in enumerate(zip(headings, widths)))]
    for crossing in CROSSINGS:
        step, offset = runs[crossing.name, "int_step"], runs[crossing.name, "int_offset"]
        values = (cell(step, "step_error_signed_pct", "+.3f"), cell(step, "supply_ua", ".2f"),
                  cell(offset, "offset_ratio", ".3f"), cell(offset, "ota_gain", ".1f"))
        lines.append(f"{crossing.label():<{widths[0]}}"
                     + "".join(f"{value:>{width}}" for value, width in zip(values, widths[1:])))
    return lines


def ngspice_version():
    done = subprocess.run([spice.ngspice(), "-v"], capture_output=True, text=True, timeout=60)
    found = re.search(r"ngspice-\S+", done.stdout)
    return found.group(0) if found else "ngspice of unknown version"


def record(runs, limits, day, version):
    settings = (ROOT / "design" / KIT.NAME / "bench.spice").read_text().splitlines()
    lines = [f"written by: {COMMAND}",
             f"run on {day} with {version}, one thread a run, two runs at a time",
             "design: the committed schematics design/sg13g2/ota.spice and design/sg13g2/integrator.spice",
             "benches: benches/int_step.sp and benches/int_offset.sp with their own settings and "
             "design/sg13g2/bench.spice:",
             *[f"  {line}" for line in settings if line.startswith(".param")],
             "The cells hold no resistor, so the capacitor section is the only passive model that a "
             "crossing sets, and no resistor section is loaded.",
             "op-amp gain: as int_offset measures it across its vin step",
             "",
             *table(runs),
             "",
             f"limits ({LIMITS.relative_to(ROOT)}): "
             + ", ".join(f"{row} {LIMIT_ROWS[row]} {limit_text(limits[LIMIT_ROWS[row]])}" for row in LIMIT_ROWS),
             "(the step error is held as a magnitude)"]

    found = [(crossing, miss) for crossing in CROSSINGS
             for miss in misses(row_figures((runs[crossing.name, "int_step"], runs[crossing.name, "int_offset"])),
                                limits)]
    lines.append("misses:" if found else "misses: none")
    lines += [f"  {crossing.label()}: {miss}" for crossing, miss in found]

    lines += ["", "runs (core seconds of ngspice, user and system; wall seconds):"]
    for crossing in CROSSINGS:
        for bench in BENCHES:
            run = runs[crossing.name, bench]
            lines.append(f"{crossing.name} {bench}: {run.core_seconds:.1f} core s, {run.wall_seconds:.1f} s wall, "
                         f"folder {(BUILD / crossing.name / bench).relative_to(ROOT)}")
            lines += [f"  {line}" for line in run.header] or ["  no deck was built"]
            if run.figures:
                lines.append("  " + ", ".join(f"{name} {value:.6g}" for name, value in run.figures.items()))
            lines += [f"  note: {line}" for line in run.notes]
            if run.error:
                lines.append(f"  error: {run.error}")
    return lines


def limit_text(limit):
    low, high = limit
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def main():
    without_resistors()
    limits = read_limits()
    day = date.today().isoformat()
    version = ngspice_version()

    # longest runs first, so that the two workers finish together
    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in BENCHES]
    with ProcessPoolExecutor(WORKERS) as pool:
        done = pool.map(simulate, *zip(*jobs))
        runs = {(run.crossing.name, run.bench): run for run in done}

    lines = record(runs, limits, day, version)
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"wrote {RECORD.relative_to(ROOT)}")
    return 1 if any(run.error for run in runs.values()) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, FileNotFoundError) as error:
        sys.exit(f"crossings.py: {error}")
