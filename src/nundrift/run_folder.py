"""Decks that a post script builds from a sign-off run's own folder: the model lines and settings
of its run.sp and the cell netlists of its cells.spice, and nothing from elsewhere."""

import re
from pathlib import Path

RUN = "run.sp"
CELLS = "cells.spice"
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
CONTROL = re.compile(r"^\s*\.control\b", re.IGNORECASE)
ENDC = re.compile(r"^\s*\.endc\b", re.IGNORECASE)
VDD = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)


class RunFolderError(ValueError):
    pass


def folder_from(environment):
    """The run folder that sign-off names, with its netlist where it should be."""
    value = environment.get("SIGNOFF_DIR")
    if not value:
        raise RunFolderError("SIGNOFF_DIR is not set; this post script runs under signoff")
    folder = Path(value)
    if not folder.is_dir():
        raise RunFolderError(f"SIGNOFF_DIR names no folder: {folder}")
    if not (folder / CELLS).is_file():
        raise RunFolderError(f"no {CELLS} in the run folder {folder}")
    netlist = environment.get("SIGNOFF_NETLIST")
    if netlist and Path(netlist).resolve() != (folder / CELLS).resolve():
        raise RunFolderError(f"SIGNOFF_NETLIST ({netlist}) is not the run folder's {CELLS}")
    if not environment.get("SPICE_USERINIT_DIR"):
        raise RunFolderError("SPICE_USERINIT_DIR is not set, so ngspice would miss sign-off's settings")
    return folder


def include_path(line, folder):
    """The file that an .include or .lib line names, relative paths taken from the run folder."""
    match = INCLUDE.match(line)
    if not match:
        return None
    path = Path(match.group(1).strip("\"'"))
    return path if path.is_absolute() else Path(folder) / path


def read_header(folder, models, own=()):
    """The lines of run.sp between its first line and `.include cells.spice`; every file they
    load must lie in the kit's model folder `models` or be one of the project's files `own` (the
    configuration's [spice] include)."""
    path = Path(folder) / RUN
    if not path.is_file():
        raise RunFolderError(f"no {RUN} in the run folder {folder}")
    lines = path.read_text().splitlines()
    marks = [number for number, line in enumerate(lines)
             if include_path(line, folder) is not None and include_path(line, folder).name == CELLS]
    if len(marks) != 1:
        raise RunFolderError(f"{path} has {len(marks)} lines that include {CELLS}, and the header ends at one")
    header = lines[1:marks[0]]

    loaded = [include_path(line, folder) for line in header if INCLUDE.match(line)]
    models = Path(models).resolve()
    own = {Path(one).resolve() for one in own}
    if not any(models in one.resolve().parents for one in loaded):
        raise RunFolderError(f"the header of {path} loads no model file")
    for one in loaded:
        if models not in one.resolve().parents and one.resolve() not in own:
            raise RunFolderError(f"the header of {path} loads {one}, which is not in the kit's model folder {models}"
                                 f"{' or one of ' + ', '.join(sorted(map(str, own))) if own else ''}")
    supply(header, path)
    return header


def supply(header, where):
    """The run's supply from the header's `.param vdd=` line."""
    found = [VDD.match(line).group(1) for line in header if VDD.match(line)]
    if len(found) != 1:
        raise RunFolderError(f"the header of {where} has {len(found)} lines '.param vdd=', and one is needed")
    try:
        return float(found[0])
    except ValueError:
        raise RunFolderError(f"the header of {where} gives vdd as '{found[0]}', not a number") from None


def statements(text):
    """Netlist lines with continuations joined, without comments and control sections."""
    joined = []
    inside_control = False
    for raw in text.splitlines():
        line = raw.strip()
        if CONTROL.match(line):
            inside_control = True
        if inside_control:
            inside_control = not ENDC.match(line)
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def defined_cells(text):
    return [SUBCKT.match(line).group(1).lower() for line in statements(text) if SUBCKT.match(line)]


def instantiated(line):
    """The subcircuit that an x line names: its last field that is not a parameter."""
    fields = [field for field in line.split() if "=" not in field and field.lower() != "params:"]
    return fields[-1].lower() if len(fields) > 1 else None


def top_instances(text):
    """Subcircuits that the top level of a deck instantiates, outside any .subckt block."""
    found = []
    depth = 0
    for line in statements(text):
        if SUBCKT.match(line):
            depth += 1
        elif ENDS.match(line):
            depth -= 1
        elif depth == 0 and line[:1].lower() == "x":
            found.append((instantiated(line), line))
    return found


def check_cells(deck, header, folder):
    """Stops unless every cell that the deck simulates comes from the run folder's cells.spice:
    the deck must include that file, define no subcircuit of its own, instantiate only cells it
    defines, and include no other file that defines or instantiates a subcircuit."""
    folder = Path(folder)
    cells = (folder / CELLS).resolve()
    if not cells.is_file():
        raise RunFolderError(f"no {CELLS} in the run folder {folder}")
    available = set(defined_cells(cells.read_text()))
    if not available:
        raise RunFolderError(f"{cells} defines no subcircuit")

    body = deck.splitlines()
    for line in header:
        if line in body:
            body.remove(line)
    included = []
    for line in body:
        path = include_path(line, folder)
        if path is not None:
            included.append(path)
    if sum(path.resolve() == cells for path in included) != 1:
        raise RunFolderError(f"the deck does not include the run folder's {cells} once")

    own = [line for line in body if include_path(line, folder) is None]
    text = "\n".join(own)
    if defined_cells(text):
        raise RunFolderError(f"the deck defines subcircuit '{defined_cells(text)[0]}' itself, not from {cells}")
    for name, line in top_instances(text):
        if name not in available:
            raise RunFolderError(f"the deck instantiates '{name}' ({line}), which {cells} does not define")

    for path in included:
        if path.resolve() != cells:
            check_sources(path, folder, cells)


def check_sources(path, folder, cells):
    """An included file besides the cells may hold sources only."""
    if not path.is_file():
        raise RunFolderError(f"the deck includes {path}, which does not exist")
    text = path.read_text()
    if defined_cells(text) or top_instances(text):
        raise RunFolderError(f"the deck includes the netlist {path}, which is not the run folder's {cells}")
    for line in text.splitlines():
        nested = include_path(line, folder)
        if nested is not None:
            if nested.resolve() == cells:
                continue
            check_sources(nested, folder, cells)


def compose(root, bench, header, includes):
    """A bench deck behind a header of models and settings and the cells' netlists."""
    path = Path(root) / "benches" / f"{bench}.sp"
    if not path.is_file():
        raise RunFolderError(f"no bench at {path}")
    title, _, body = path.read_text().partition("\n")
    body = body.replace("$ROOT", str(Path(root).resolve()))
    return "\n".join([title, *header, *(f".include {one}" for one in includes)]) + "\n" + body
