"""The project's benches run on the committed schematics outside sign-off, for second simulations."""

from pathlib import Path

from . import spice

STEP_FIGURES = ("ota_gain", "increment", "step_error_signed_pct", "supply_ua")
# gear at reltol 1e-6 keeps the slopes to about 0.002 % of the increment
REFERENCE_OPTIONS = ".options method=gear reltol=1e-6 chgtol=1e-18 vntol=1e-9 abstol=1e-13"


class BenchError(ValueError):
    pass


def bench_deck(kit, root, bench, corner, cells=("ota", "integrator"), options=None, extra=()):
    """The bench with the kit's models at a corner of the kit's sizing table and the committed
    cells; `options` replaces the bench's own .options line, and `extra` lines go in before .control."""
    if corner not in kit.CORNERS:
        raise BenchError(f"kit '{kit.NAME}' has no corner '{corner}'")
    process, supply, temperature = kit.CORNERS[corner]
    path = Path(root) / "benches" / f"{bench}.sp"
    if not path.is_file():
        raise BenchError(f"no bench at {path}")
    title, _, body = path.read_text().partition("\n")
    if options is not None:
        found = [line for line in body.splitlines() if line.startswith(".options ")]
        if len(found) != 1:
            raise BenchError(f"{path} has {len(found)} .options lines, and one is needed to replace")
        body = body.replace(found[0], options, 1)
    if extra:
        if body.count("\n.control\n") != 1:
            raise BenchError(f"{path} has no single .control section")
        body = body.replace("\n.control\n", "\n" + "\n".join(extra) + "\n.control\n", 1)

    lines = [title, *kit.model_lines(process), f".temp {temperature:g}", f".param vdd={supply:g}"]
    for cell in cells:
        netlist = Path(root) / "design" / kit.NAME / f"{cell}.spice"
        if not netlist.is_file():
            raise BenchError(f"no schematic of {cell} at {netlist}")
        lines.append(f".include {netlist.resolve()}")
    return "\n".join(lines) + "\n" + body


def step_run(kit, root, folder, corner="tt", options=None, extra=(), timeout=900):
    """Figures of the step bench on the committed schematic."""
    deck = bench_deck(kit, root, "int_step", corner, options=options, extra=extra)
    return spice.run(deck, Path(folder), name="int_step", timeout=timeout).figures(STEP_FIGURES)
