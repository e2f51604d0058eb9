import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

from nundrift import gmid, sizes, sizing, spice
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

# attempts at the 0.3 V output range
DESIGN_SIZES = ROOT / "design" / "sg13g2" / "sizes.toml"
HEADROOMS = (0.2, 0.15, 0.1)
ATTEMPT_FIGURES = FIGURES[:5]
ATTEMPT_HEADINGS = HEADINGS[:5]
ATTEMPTS_COMMAND = "PYTHONPATH=src python3 study/ota_sg13g2/run.py --attempts"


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


class Headroom:
    """The kit with its cascode bias leaving `volts` across the folding sources and the mirror."""

    def __init__(self, kit, volts):
        self.kit = kit
        self.OTA_SETTINGS = {**getattr(kit, "OTA_SETTINGS", {}), "PSOURCE_HEADROOM": volts, "MIRROR_HEADROOM": volts}

    def __getattr__(self, name):
        return getattr(self.kit, name)


def design_plan(kit, tables):
    """The committed sizes and the plan they were sized on: pair current, cascode and mirror lengths."""
    try:
        _, committed = sizes.read_ota(DESIGN_SIZES)
    except sizes.SizesError as error:
        raise StudyError(f"the committed design: {error}") from None
    pair_current = sizing.pair_bias(kit, tables)
    lengths = (committed["mpc1"].l, committed["mnc1"].l, committed["mnm1"].l)
    return committed, sizing.Plan(pair_current, round(2 * pair_current / sizing.BRANCH), lengths)


def bias_headroom(tables, found, plan):
    """Voltage that each cascode bias diode leaves across its sources at tt, from the tables."""
    left = {}
    for diode, cascode, kind in (("mb5", "mpc1", "p"), ("mb7", "mnc1", "n")):
        size = found[diode]
        diode_vgs = gmid.curve(tables, "tt", kind, size.w, size.l).at_density(sizing.BRANCH / size.w)["vgs"]
        cascode_vgs = sizing.operating_point(tables, "tt", kind, found[cascode], plan.cascode_current)["vgs"]
        left[diode] = diode_vgs - cascode_vgs
    return left


def size_attempt(kit, tables, plan, volts):
    try:
        return sizing.devices(Headroom(kit, volts), tables, plan)
    except (gmid.TableError, sizing.SizingError) as error:
        raise StudyError(f"sizing at {volts:g} V of headroom: {error}") from None


def measure_sizes(kit, found, name, corner):
    try:
        text = sizing.bench_deck(kit, found, corner)
        return spice.run(text, BUILD / "attempts" / name / corner, kit=kit).figures(ATTEMPT_FIGURES)
    except (spice.SpiceError, sizing.SizingError) as error:
        raise StudyError(f"{name} at {corner}: {error}") from None


def under_minimum(results):
    """(figure, corner) pairs under the sizing's smallest gain, in the order of the table."""
    return [(name, corner) for corner, figures in results.items() for name in ATTEMPT_FIGURES
            if figures[name] < sizing.GAIN_MIN_DB]


def record_name(volts):
    return f"attempt_headroom_{volts:.2f}".replace(".", "v") + ".txt"


def size_text(size):
    return f"w {size.w:g} um, l {size.l:g} um, nf {size.nf}"


def record(volts, design_volts, plan, moved, left, results, day):
    pcascode, ncascode, mirror = plan.cascode_length
    if volts == design_volts:
        changed = f"nothing, this is the design ({design_volts:g} V across the folding sources and the mirror)"
    else:
        changed = f"PSOURCE_HEADROOM and MIRROR_HEADROOM from {design_volts:g} V to {volts:g} V"
    lines = ["# generated by study/ota_sg13g2/run.py --attempts; rerun it instead of editing",
             f"SG13G2 OTA at the 0.3 V output range: cascode bias leaving {volts:g} V of headroom",
             f"command: {ATTEMPTS_COMMAND}",
             f"date: {day}",
             f"changed: {changed}",
             f"plan kept from design/sg13g2/sizes.toml: pair current {plan.pair_current * 1e6:g} uA, "
             f"PMOS cascodes {pcascode:g} um, NMOS cascodes {ncascode:g} um, mirror {mirror:g} um long",
             "sizes that moved against design/sg13g2/sizes.toml:"]
    lines += [f"  {name} {size_text(old)} -> {size_text(new)}" for name, (old, new) in moved.items()] or ["  none"]
    lines.append("headroom left by the bias diodes at tt (gm/ID tables): "
                 + ", ".join(f"{name} {value:.3f} V" for name, value in left.items()))
    lines.append("ota_ac bench, gains in dB (low/high: output under/over vref by 0.3 V and 0.15 V):")
    lines.append(f"  {'corner':<6}" + "".join(f"{heading:>10}" for heading in ATTEMPT_HEADINGS))
    for corner, figures in results.items():
        lines.append(f"  {corner:<6}" + "".join(f"{figures[name]:>10.2f}" for name in ATTEMPT_FIGURES))
    missed = under_minimum(results)
    lines.append(f"under {sizing.GAIN_MIN_DB:g} dB: "
                 + (", ".join(f"{name} at {corner}" for name, corner in missed) or "none"))
    return "\n".join(lines) + "\n"


def attempts(folder=HERE, day=None):
    """Sizes and measures the OTA at each headroom and writes one record file per attempt."""
    kit = load("sg13g2")
    day = day or date.today().isoformat()
    try:
        tables = gmid.build(kit, BUILD / "gmid", sizing.kit_corners(kit))
    except (gmid.TableError, spice.SpiceError, sizing.SizingError) as error:
        raise StudyError(f"gm/ID tables: {error}") from None
    committed, plan = design_plan(kit, tables)
    design_volts = sizing.setting(kit, "PSOURCE_HEADROOM")
    written = []
    # one run at a time, since the study shares its core
    for volts in HEADROOMS:
        found = size_attempt(kit, tables, plan, volts)
        moved = {name: (committed[name], size) for name, size in found.items() if size != committed[name]}
        left = bias_headroom(tables, found, plan)
        name = record_name(volts).removesuffix(".txt")
        results = {corner: measure_sizes(kit, found, name, corner) for corner in CORNERS}
        path = Path(folder) / record_name(volts)
        path.write_text(record(volts, design_volts, plan, moved, left, results, day))
        written.append(path)
        print(f"wrote {path}")
    return written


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
    parser = argparse.ArgumentParser(prog="run.py")
    parser.add_argument("variants", nargs="*", help=f"of {', '.join(VARIANTS)}; all when none is named")
    parser.add_argument("--attempts", action="store_true",
                        help=f"size and measure the design at {', '.join(f'{one:g}' for one in HEADROOMS)} V of "
                             "cascode headroom and write one record file per attempt")
    arguments = parser.parse_args()
    if arguments.attempts and arguments.variants:
        parser.error("--attempts takes no variants")
    try:
        if arguments.attempts:
            attempts()
        else:
            main(arguments.variants)
    except (StudyError, FileNotFoundError) as error:
        sys.exit(f"run.py: {error}")
