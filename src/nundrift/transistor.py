"""The project's benches run on the committed schematics outside sign-off, for second simulations."""

import math
import re
from pathlib import Path

from . import spice, step_bench

STEP_FIGURES = ("ota_gain", "increment", "step_error_signed_pct", "supply_ua")
REFERENCE_OPTIONS = ".options method=gear reltol=1e-6 chgtol=1e-18 vntol=1e-9 abstol=1e-13"


# the op-amp gain at the run's corner: a second OTA as a follower, its feedback shifted by 10 mV
GAIN_LINES = (
    "vgvdd gvdd 0 {vdd}",
    "vgref_src gref_supply 0 {vdd}",
    "igbias gref_supply gbias 2u",
    "xgain vcm ginn gout gbias gvdd vss ota",
    "egfb gfb 0 gout 0 1",
    "vgd ginn gfb 0",
    "cgl gout 0 1p",
)
GAIN_CONTROL = (
    "op",
    "let gain_out = v(gout)",
    "let gain_error = v(vcm) - v(ginn)",
    "set gain_out = $&gain_out",
    "set gain_error = $&gain_error",
    "alter vgd dc=10m",
    "op",
    "let ota_gain = (v(gout) - $gain_out)/(v(vcm) - v(ginn) - $gain_error)",
    "print ota_gain",
    "alter vgd dc=0",
)


class BenchError(ValueError):
    pass


def set_params(body, params, where):
    """Gives each named parameter of the bench's .param lines a new value."""
    lines = body.splitlines()
    for name, value in params.items():
        pattern = re.compile(rf"(?<![\w.]){re.escape(name)}=\S+")
        found = [number for number, line in enumerate(lines)
                 if line.startswith(".param ") and pattern.search(line)]
        if len(found) != 1:
            raise BenchError(f"{where} has {len(found)} .param lines for '{name}', and one is needed to set it")
        lines[found[0]] = pattern.sub(f"{name}={value:g}", lines[found[0]], count=1)
    return "\n".join(lines) + "\n"


def bench_deck(kit, root, bench, corner, cells=("ota", "integrator"), options=None, extra=(), control=(),
               params=None, temperature=None):
    """The bench with the kit's models at a corner of the kit's sizing table and the committed
    cells; `options` replaces the bench's own .options line, `params` sets values on its .param
    lines, `extra` lines go in before .control and `control` lines at the start of it, and
    `temperature` replaces the corner's."""
    if corner not in kit.CORNERS:
        raise BenchError(f"kit '{kit.NAME}' has no corner '{corner}'")
    process, supply, corner_temperature = kit.CORNERS[corner]
    if temperature is None:
        temperature = corner_temperature
    path = Path(root) / "benches" / f"{bench}.sp"
    if not path.is_file():
        raise BenchError(f"no bench at {path}")
    title, _, body = path.read_text().partition("\n")
    # the project's root, as sign-off gives it to the decks' includes
    body = body.replace("$ROOT", str(Path(root).resolve()))
    if options is not None:
        found = [line for line in body.splitlines() if line.startswith(".options ")]
        if len(found) != 1:
            raise BenchError(f"{path} has {len(found)} .options lines, and one is needed to replace")
        body = body.replace(found[0], options, 1)
    if params:
        body = set_params(body, params, path)
    if extra or control:
        if body.count("\n.control\n") != 1:
            raise BenchError(f"{path} has no single .control section")
        body = body.replace("\n.control\n", "\n".join(("", *extra, ".control", *control, "")), 1)

    lines = [title, *kit.model_lines(process), f".temp {temperature:g}", f".param vdd={supply:g}"]
    # the kit's bench settings, which sign-off loads through the configuration's [spice] include
    settings = Path(root) / "design" / kit.NAME / "bench.spice"
    if not settings.is_file():
        raise BenchError(f"no bench settings of kit '{kit.NAME}' at {settings}")
    lines.append(f".include {settings.resolve()}")
    for cell in cells:
        netlist = Path(root) / "design" / kit.NAME / f"{cell}.spice"
        if not netlist.is_file():
            raise BenchError(f"no schematic of {cell} at {netlist}")
        lines.append(f".include {netlist.resolve()}")
    return "\n".join(lines) + "\n" + body


def step_run(kit, root, folder, corner="tt", options=None, extra=(), timeout=900):
    """Figures of the step bench on the committed schematic, with the op-amp gain of the same run.
    The supply is that of the integrator and the clock generator, as in sign-off, or the
    integrator's alone on a kit without a generator."""
    deck = bench_deck(kit, root, "int_step", corner, options=options, extra=(*GAIN_LINES, *extra),
                      control=GAIN_CONTROL)
    if not hasattr(kit, "CLOCK_DELAY"):
        step = spice.run(deck, Path(folder) / step_bench.STEP, name=step_bench.STEP, timeout=timeout, kit=kit)
        return step.figures(STEP_FIGURES)
    clock = bench_deck(kit, root, "clk_supply", corner, cells=("clkgen",))
    lines, _ = step_bench.run(deck, clock, Path(folder), timeout=timeout, kit=kit)
    return spice.parse_figures("\n".join(lines), STEP_FIGURES, folder)


TRIM_PARAMS = ("trim0", "trim1", "trim2", "trim3")
SLOPE_FIGURES = ("rise_slope", "fall_slope", "step_error_signed_pct")


def code_params(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2**len(TRIM_PARAMS):
        raise BenchError(f"trim code {code!r} is outside 0 to {2**len(TRIM_PARAMS) - 1}")
    return {name: code >> bit & 1 for bit, name in enumerate(TRIM_PARAMS)}


def step_slopes(kit, root, folder, code, corner="tt", timeout=900):
    """The step bench's slopes and step error at a trim code, on the committed schematic."""
    deck = bench_deck(kit, root, "int_step", corner, params=code_params(code))
    result = spice.run(deck, Path(folder), name="int_step", timeout=timeout, kit=kit)
    return result.figures(SLOPE_FIGURES), result


OFFSET_FIGURES = ("ota_gain", "gamma", "offset_ratio")
GAIN_POINTS = ("gain_plus", "gain_minus", "out_held_o_plus", "out_stepped_o_plus", "out_held_o_minus",
               "out_stepped_o_minus")


def offset_run(kit, root, folder, corner="tt", options=None, timeout=900):
    """Figures of the offset bench on the committed schematic; it measures its own op-amp gain."""
    deck = bench_deck(kit, root, "int_offset", corner, options=options)
    return spice.run(deck, Path(folder), name="int_offset", timeout=timeout, kit=kit).figures(OFFSET_FIGURES
                                                                                              + GAIN_POINTS)


# A second OTA in the OTA bench's deck, its non-inverting input at a given common mode and its
# output held at a given level by a servo at its inverting input. The servo acts through an
# inductor that is open from far below 1 Hz, so that the bench's own AC and transient runs see
# the OTA open-loop at its last operating point. The servo's drive is limited to 1 V about the
# common mode: unlimited, it let the SG13G2 OTA's operating point settle with its output at
# ground and its inverting input 600 V below it.
CHORD_LINES = (
    "vcvdd cvdd 0 {vdd}",
    "vcref_src cref_supply 0 {vdd}",
    "icbias cref_supply cbias 2u",
    "vccm ccm 0 {vdd/2}",
    "vclevel clevel 0 {vdd/2}",
    "xchord ccm cinn cout cbias cvdd vss ota",
    "bcservo cservo ccm v=tanh(1000*(v(cout)-v(clevel)))",
    "lcservo cservo cinn 1e15",
    "ccinn cinn 0 1u",
    "ccl cout 0 1p",
)


def chord_control(name, common_mode, first, second):
    # the output's distance from each level is kept, since variables carry six digits
    return (
        f"alter vccm dc={common_mode!r}",
        f"alter vclevel dc={first!r}",
        "op",
        "let chord_error = v(ccm) - v(cinn)",
        f"let chord_miss = v(cout) - {first!r}",
        "set chord_error = $&chord_error",
        "set chord_miss = $&chord_miss",
        f"alter vclevel dc={second!r}",
        "op",
        f"let {name} = ({second!r} - {first!r} + v(cout) - {second!r} - $chord_miss)"
        "/(v(ccm) - v(cinn) - $chord_error)",
        f"print {name}",
    )


def chord_gain(kit, root, folder, chords, corner="tt", temperature=None, timeout=300):
    """Open-loop gain of a second OTA on the committed schematic, as the chord between two output
    levels at a fixed non-inverting input; `chords` maps each figure's name to its common mode and
    two levels. The OTA bench's own analyses run after the chords."""
    if not chords:
        raise BenchError("no chords to take a gain from")
    for name, points in chords.items():
        if (not isinstance(points, (tuple, list)) or len(points) != 3
                or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in points)):
            raise BenchError(f"chord '{name}' needs a common mode and two output levels, not {points!r}")
        if points[1] == points[2]:
            raise BenchError(f"chord '{name}' has the same output level twice")
    control = [line for name, points in chords.items() for line in chord_control(name, *points)]
    deck = bench_deck(kit, root, "ota_ac", corner, cells=("ota",), extra=CHORD_LINES, control=control,
                      temperature=temperature)
    return spice.run(deck, Path(folder), name="chord_gain", timeout=timeout, kit=kit).figures(tuple(chords))
