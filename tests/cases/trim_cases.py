"""Deliberate test inputs, not design: copies of the project whose integrator has C2 made larger or
smaller than its 25 units, so that the calibration has a known capacitor error to trim out."""

import re
import shutil
from pathlib import Path

from nundrift import netlist, sizes

# relative change of C2, made on the fixed fraction of a unit (0.75 unit in the design)
PLANTED = {
    # the step gain falls by about 1.2 %; the calibrated code lies near 3.1
    "c2_large": 0.006,
    # the step gain rises by about 1.0 %; near code 11.9
    "c2_small": -0.005,
    # between codes 9 and 10, 0.35 of a step above 9, with the op-amp's -0.03 % at tt included
    "c2_between": -0.00184,
    # the same two codes the other way round, 0.65 of a step above 9
    "c2_between_upper": -0.002214,
    # beyond the ends of the trim: C2 can only be brought 1.0 % down and 0.875 % up
    "c2_past_low_end": 0.012,
    "c2_past_high_end": -0.010,
}

FRACTION = re.compile(r"^xcc2f (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$", re.MULTILINE)


def planted_root(root, folder, kit, change):
    """A copy of the benches and the committed design in `folder`, with C2 changed by `change`."""
    root, folder = Path(root), Path(folder)
    shutil.copytree(root / "benches", folder / "benches")
    design = folder / "design" / kit.NAME
    shutil.copytree(root / "design" / kit.NAME, design)
    # the ideal phases, which every kit shares
    shutil.copy(root / "design" / "phases.spice", folder / "design")

    text = (design / "integrator.spice").read_text()
    found = FRACTION.findall(text)
    if len(found) != 1:
        raise ValueError(f"the integrator netlist has {len(found)} lines for the fraction of C2")
    top, bottom, _, side, _ = found[0]
    unit = float(re.search(r"^xcc2_0 \S+ \S+ \S+ w=(\S+) ", text, re.MULTILINE).group(1))
    units = len(re.findall(r"^xcc2_\d+ ", text, re.MULTILINE))
    table, _ = sizes.read_integrator(design / "sizes.toml")
    fraction = table["trim_fixed_units"] - units + table["c2_units"] * change
    new_side = netlist.fraction_side(kit, unit, fraction)
    line = kit.mim_instance("cc2f", top, bottom, new_side, new_side)
    text = FRACTION.sub(line, text, count=1)
    (design / "integrator.spice").write_text(text)
    return folder, fraction, new_side
