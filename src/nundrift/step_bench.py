"""The step bench as sign-off runs it: the integrator's step runs, and a short run of the clock
generator whose mean current joins the integrator's in the supply figure. The generator has a
deck of its own because its logic in the step runs' circuit made them four to five times slower."""

import argparse
import os
import sys
from pathlib import Path

from . import kits, spice

STEP = "int_step"
CLOCK = "clk_supply"


class StepBenchError(ValueError):
    pass


def compose(root, bench, header, includes):
    """A bench deck behind a header of models and settings and the cells' netlists."""
    path = Path(root) / "benches" / f"{bench}.sp"
    if not path.is_file():
        raise StepBenchError(f"no bench at {path}")
    title, _, body = path.read_text().partition("\n")
    body = body.replace("$ROOT", str(Path(root).resolve()))
    return "\n".join([title, *header, *(f".include {one}" for one in includes)]) + "\n" + body


def run(step_deck, clock_deck, folder, timeout=1800, spiceinit=True):
    """Both runs; their figures, with the supply current as the sum of the two."""
    step = spice.run(step_deck, Path(folder) / STEP, name=STEP, timeout=timeout, spiceinit=spiceinit)
    clock = spice.run(clock_deck, Path(folder) / CLOCK, name=CLOCK, timeout=timeout, spiceinit=spiceinit)
    lines = [line.strip() for line in step.stdout.splitlines() if spice.FIGURE.match(line)]
    parts = {**step.figures(["integrator_ua"]), **clock.figures(["clkgen_ua"])}
    parts["supply_ua"] = parts["integrator_ua"] + parts["clkgen_ua"]
    lines += [f"clkgen_ua = {parts['clkgen_ua']:.6g}", f"supply_ua = {parts['supply_ua']:.6g}"]
    return lines, parts


def signoff_decks(kit, root, environment):
    """The two decks from the header and netlist that sign-off gives a command bench."""
    found = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = environment.get(name)
        if not value:
            raise StepBenchError(f"{name} is not set; the step bench runs under signoff")
        found[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not found[name].is_file():
            raise StepBenchError(f"{name} names no file: {found[name]}")
    header = found["SIGNOFF_HEADER"].read_text().splitlines()
    clock = Path(root) / "design" / kit.NAME / "clkgen.spice"
    if not clock.is_file():
        raise StepBenchError(f"no schematic of clkgen at {clock}")
    layout = Path(root) / "build" / kit.NAME / "gds" / "clkgen.gds"
    if layout.exists():
        raise StepBenchError(f"clkgen has a layout ({layout}); the step bench must take its extracted "
                             "netlist, which it does not do yet")
    step_deck = compose(root, STEP, header, [found["SIGNOFF_NETLIST"].resolve()])
    clock_deck = compose(root, CLOCK, header, [clock.resolve()])
    return step_deck, clock_deck, found["SIGNOFF_DIR"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nundrift.step_bench")
    parser.add_argument("--kit", required=True)
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        step_deck, clock_deck, folder = signoff_decks(kit, Path.cwd(), os.environ)
        # ngspice takes sign-off's settings (SPICE_USERINIT_DIR), as in its own deck runs
        lines, _ = run(step_deck, clock_deck, folder, spiceinit=False)
    except (kits.UnknownKit, StepBenchError, spice.SpiceError) as error:
        print(f"step_bench: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
