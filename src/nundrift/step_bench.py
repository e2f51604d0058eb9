"""The step bench as sign-off runs it: after the deck benches/int_step_cells.sp, which makes
sign-off supply the integrator and the clock generator, the step runs on the integrator of that
run's folder, and at the corners a short run of the generator of the same folder whose mean
current joins the integrator's in the supply figure. The generator has a deck of its own because
its logic in the step runs' circuit made them four to five times slower."""

import argparse
import os
import sys
from pathlib import Path

from . import kits, run_folder, spice

STEP = "int_step"
CLOCK = "clk_supply"


class StepBenchError(ValueError):
    pass


def run(step_deck, clock_deck, folder, timeout=1800, spiceinit=True, kit=None):
    """The step run and, given its deck, the generator's run; their figures, with the supply
    current as the sum of the two."""
    step = spice.run(step_deck, Path(folder) / STEP, name=STEP, timeout=timeout, spiceinit=spiceinit,
                     kit=kit)
    # the step deck's own supply_ua is the integrator's alone; the sum below takes its place
    lines = [line.strip() for line in step.stdout.splitlines()
             if spice.FIGURE.match(line) and spice.FIGURE.match(line).group(1) != "supply_ua"]
    if clock_deck is None:
        return lines, step.figures(["step_error_pct"])
    clock = spice.run(clock_deck, Path(folder) / CLOCK, name=CLOCK, timeout=timeout, spiceinit=spiceinit,
                     kit=kit)
    parts = {**step.figures(["integrator_ua"]), **clock.figures(["clkgen_ua"])}
    parts["supply_ua"] = parts["integrator_ua"] + parts["clkgen_ua"]
    lines += [f"clkgen_ua = {parts['clkgen_ua']:.6g}", f"supply_ua = {parts['supply_ua']:.6g}"]
    return lines, parts


def settings(kit, root):
    """The kit's input levels, which the configuration's [spice] include puts in every run."""
    return Path(root) / "design" / kit.NAME / "bench.spice"


def signoff_decks(kit, root, environment):
    """Both decks from the run folder's header and cells; no generator run in a mismatch sample
    (SIGNOFF_SEED set), since the supply row holds the corners only."""
    try:
        folder = run_folder.folder_from(environment)
        header = run_folder.read_header(folder, kit.model_folder(), own=[settings(kit, root)])
        cells = (folder / run_folder.CELLS).resolve()
        step_deck = run_folder.compose(root, STEP, header, [cells])
        run_folder.check_cells(step_deck, header, folder)
        clock_deck = None
        if not environment.get("SIGNOFF_SEED"):
            clock_deck = run_folder.compose(root, CLOCK, header, [cells])
            run_folder.check_cells(clock_deck, header, folder)
    except (run_folder.RunFolderError, FileNotFoundError) as error:
        raise StepBenchError(str(error)) from None
    return step_deck, clock_deck, folder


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
