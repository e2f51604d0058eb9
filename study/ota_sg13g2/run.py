import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nundrift import sizing, spice
from nundrift.kits import load

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "study" / "ota_sg13g2"

VARIANTS = {
    "chosen": ROOT / "design" / "sg13g2" / "ota.spice",
    "telescopic": HERE / "telescopic.spice",
    "folded_ideal_bias": HERE / "folded_ideal_bias.spice",
    "folded_low_current": HERE / "folded_low_current.spice",
}
CORNERS = ("tt", "slow", "fast")
FIGURES = ("dc_gain_db", "gain_low_db", "gain_high_db", "gain_low_150mv_db", "gain_high_150mv_db", "pm_deg",
           "cp_ff", "supply_ua", "settle_rise_us", "settle_fall_us", "ugf_hz")
HEADINGS = ("gain_db", "low_0.3", "high_0.3", "low_0.15", "high_0.15", "pm_deg", "cp_ff", "supply_ua", "rise_us",
            "fall_us", "ugf_mhz")


class StudyError(RuntimeError):
    pass


def subcircuit(path):
    if not path.is_file():
        raise StudyError(f"no subcircuit file at {path}")
    lines = [line.rstrip() for line in path.read_text().splitlines()]
    starts = [number for number, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "ota"]]
    ends = [number for number, line in enumerate(lines) if line.lower().split()[:2] == [".ends", "ota"]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise StudyError(f"{path} must hold one .subckt ota ... .ends ota")
    return lines[starts[0]:ends[0] + 1]


def measure(kit, variant, corner):
    try:
        text = sizing.bench_deck(kit, None, corner, subcircuit=subcircuit(VARIANTS[variant]))
        return spice.run(text, BUILD / variant / corner, kit=kit).figures(FIGURES)
    except (spice.SpiceError, sizing.SizingError) as error:
        raise StudyError(f"{variant} at {corner}: {error}") from None


def row(variant, corner, figures):
    values = [figures[name] for name in FIGURES]
    values[-1] /= 1e6
    return f"{variant:<19} {corner:<6}" + "".join(f"{value:>10.2f}" for value in values)


def main(names):
    unknown = [name for name in names if name not in VARIANTS]
    if unknown:
        raise StudyError(f"unknown variant {', '.join(unknown)}; known: {', '.join(VARIANTS)}")
    kit = load("sg13g2")
    jobs = [(variant, corner) for variant in names or VARIANTS for corner in CORNERS]
    with ThreadPoolExecutor(4) as pool:
        results = list(pool.map(lambda job: measure(kit, *job), jobs))
    print(f"{'variant':<19} {'corner':<6}" + "".join(f"{heading:>10}" for heading in HEADINGS))
    for (variant, corner), figures in zip(jobs, results):
        print(row(variant, corner, figures))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (StudyError, FileNotFoundError) as error:
        sys.exit(f"run.py: {error}")
