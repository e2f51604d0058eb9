"""Reading and writing the sizes files that the sizing routines leave in design/<kit>/."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ota


class SizesError(ValueError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"no sizes file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"{path} is not TOML: {error}") from error
    return path, data


def read_ota(path):
    path, data = load(path)
    table = data.get("device")
    if not isinstance(table, dict):
        raise SizesError(f"{path} has no [device.*] tables")
    sizes = {}
    for one in ota.DEVICES:
        entry = table.get(one.name)
        if not isinstance(entry, dict):
            raise SizesError(f"{path} has no size for {one.name}")
        try:
            size = ota.Size(float(entry["w"]), float(entry["l"]), int(entry.get("nf", 1)))
        except (KeyError, TypeError, ValueError) as error:
            raise SizesError(f"{path}: bad size for {one.name}: {entry}") from error
        if size.w <= 0 or size.l <= 0 or size.nf < 1:
            raise SizesError(f"{path}: size of {one.name} must be positive: {entry}")
        sizes[one.name] = size
    extra = set(table) - {one.name for one in ota.DEVICES}
    if extra:
        raise SizesError(f"{path} sizes devices the OTA does not have: {', '.join(sorted(extra))}")
    return data.get("kit"), sizes


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        text = f"{value:.6g}"
        return text if any(mark in text for mark in ".en") else text + ".0"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(one) for one in value) + "]"
    raise SizesError(f"cannot write {value!r} to a sizes file")


def write_ota(path, kit, sizes, command, figures=None, integrator=None, switches=None):
    lines = [f"# written by: {command}", f'kit = "{kit}"', ""]
    if figures:
        lines.append("[figures]")
        lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
        lines.append("")
    for one in ota.DEVICES:
        size = sizes[one.name]
        lines += [f"[device.{one.name}]", f"w = {size.w:g}", f"l = {size.l:g}", f"nf = {size.nf}", ""]
    if integrator:
        lines.append("[integrator]")
        lines += [f"{name} = {toml_value(value)}" for name, value in integrator.items()]
        lines.append("")
    for role, table in (switches or {}).items():
        lines.append(f"[switch.{role}]")
        lines += [f"{name} = {toml_value(value)}" for name, value in table.items()]
        lines.append("")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


INTEGRATOR_KEYS = ("k", "c2_units", "gain_min", "unit_side_um", "unit_ff", "trim_fixed_units", "trim_bits_units")


def read_integrator(path):
    """The [integrator] and [switch.*] tables of a sizes file."""
    path, data = load(path)
    table = data.get("integrator")
    if not isinstance(table, dict):
        raise SizesError(f"{path} has no [integrator] table")
    for key in INTEGRATOR_KEYS:
        if key not in table:
            raise SizesError(f"{path} has no integrator {key}")
    k = table["k"]
    if isinstance(k, bool) or not isinstance(k, (int, float)) or not 0 < k < 1:
        raise SizesError(f"{path}: integrator k must lie between 0 and 1, not {k!r}")
    for key in ("c2_units", "gain_min", "unit_side_um", "unit_ff", "trim_fixed_units"):
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise SizesError(f"{path}: integrator {key} must be a positive number, not {value!r}")
    if table["gain_min"] <= 1:
        raise SizesError(f"{path}: integrator gain_min must exceed 1, not {table['gain_min']!r}")
    switches = data.get("switch", {})
    if not isinstance(switches, dict):
        raise SizesError(f"{path}: [switch] must hold one table per switch")
    return table, switches


SWITCH_ROLES = {"signal": ("tg",), "vref": ("n", "tg"), "x": ("n", "tg"), "reset": ("n", "tg"), "trim": ("tg",)}


@dataclass(frozen=True)
class SwitchSize:
    kind: str           # "n" or "tg"
    w: float            # NMOS width, all fingers, um
    l: float
    nf: int = 1
    w_pmos: float = 0.0
    w_dummy: float = 0.0


def read_switches(path, switches):
    """The switch sizes that the integrator netlist needs, checked."""
    sizes = {}
    for role, kinds in SWITCH_ROLES.items():
        entry = switches.get(role)
        if not isinstance(entry, dict):
            raise SizesError(f"{path} has no [switch.{role}] table")
        kind = entry.get("kind")
        if kind not in kinds:
            raise SizesError(f"{path}: switch {role} must be of kind {' or '.join(kinds)}, not {kind!r}")
        try:
            size = SwitchSize(kind, float(entry["w"]), float(entry["l"]), int(entry.get("nf", 1)),
                              float(entry.get("w_pmos", 0.0)), float(entry.get("w_dummy", 0.0)))
        except (KeyError, TypeError, ValueError) as error:
            raise SizesError(f"{path}: bad size for switch {role}: {entry}") from error
        if not (size.w > 0 and size.l > 0 and size.nf >= 1 and size.w_pmos >= 0 and size.w_dummy >= 0):
            raise SizesError(f"{path}: sizes of switch {role} must be positive: {entry}")
        if (kind == "tg") != (size.w_pmos > 0):
            raise SizesError(f"{path}: switch {role} of kind {kind} has a PMOS width of {size.w_pmos:g}")
        if role != "x" and size.w_dummy > 0:
            raise SizesError(f"{path}: only the x switch may have a dummy, not {role}")
        sizes[role] = size
    return sizes
