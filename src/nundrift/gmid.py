"""gm/ID tables of the kit's core fets, swept with ngspice."""

from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path

from . import spice, switches

LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0)
FINGERS = (0.42, 1.0, 2.0)
VDS = 0.4
VGS_STEP = 0.01
COLUMNS = ("id", "gm", "gds", "cgg")


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Curve:
    kind: str
    corner: str
    finger: float
    l: float
    vgs: tuple
    id_w: tuple    # A per um of width
    gm_id: tuple   # 1/V
    gds_id: tuple  # 1/V
    cgg_w: tuple   # F per um of width

    def at_density(self, density):
        """Interpolates every column at a current density, on a rising id_w."""
        points = self.id_w
        if not points[0] <= density <= points[-1]:
            raise TableError(f"{self.kind}fet L={self.l} at {self.corner}: current density {density:.3g} A/um "
                             f"lies outside the table ({points[0]:.3g} to {points[-1]:.3g})")
        index = min(max(bisect_left(points, density), 1), len(points) - 1)
        low, high = points[index - 1], points[index]
        share = 0.0 if high == low else (density - low) / (high - low)
        pick = lambda column: column[index - 1] + share * (column[index] - column[index - 1])
        return {"vgs": pick(self.vgs), "gm_id": pick(self.gm_id), "gds_id": pick(self.gds_id),
                "cgg_w": pick(self.cgg_w), "id_w": density}

    def at_gm_id(self, target):
        """The strongest-inversion point of the curve that still reaches the given gm/ID."""
        for index in range(len(self.gm_id) - 1, 0, -1):
            if self.gm_id[index - 1] >= target > self.gm_id[index]:
                upper, lower = self.gm_id[index - 1], self.gm_id[index]
                share = (upper - target) / (upper - lower)
                density = self.id_w[index - 1] + share * (self.id_w[index] - self.id_w[index - 1])
                return self.at_density(density)
        raise TableError(f"{self.kind}fet L={self.l} at {self.corner}: gm/ID {target} is out of reach")


def device_name(kind, finger, l):
    return f"{kind}{int(round(finger * 1000))}x{int(round(l * 1000))}"


def lengths(kit):
    return getattr(kit, "GMID_LENGTHS", LENGTHS)


def fingers(kit):
    return getattr(kit, "GMID_FINGERS", FINGERS)


def probe(kit, kind, finger, l, column):
    # the kit's name for an operating-point column, where it differs (PSP calls the drain current ids)
    named = getattr(kit, "OP_COLUMNS", {}).get(column, column)
    return f"{switches.device_path(kit, device_name(kind, finger, l), kind)}[{named}]"


def sweep_deck(kit, corner):
    process, supply, temperature = kit.CORNERS[corner]
    lines = [f"gm/ID sweep of the core fets, corner {corner}", *kit.model_lines(process),
             *switches.kit_syntax(kit).options, f".temp {temperature}",
             "vgs g 0 0", f"vds d 0 {VDS}",
             "* pfet gate and drain mirrored below ground",
             "egp gp 0 g 0 -1", "edp dp 0 d 0 -1"]
    probes = []
    for kind, gate, drain in (("n", "g", "d"), ("p", "gp", "dp")):
        for finger in fingers(kit):
            for l in lengths(kit):
                name = device_name(kind, finger, l)
                lines.append(switches.instance_line(kit, name, kind, drain, gate, "0", "0", finger, l))
                probes += [probe(kit, kind, finger, l, column) for column in COLUMNS]
    lines += [*switches.CONTROL_START, f"save {' '.join(probes)}",
              f"dc vgs 0 {supply:g} {VGS_STEP:g}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata sweep.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def build(kit, folder, corners=None):
    """Builds (or reuses from the run folder) the tables of every corner."""
    corners = tuple(corners or kit.CORNERS)
    for corner in corners:
        if corner not in kit.CORNERS:
            raise TableError(f"kit {kit.NAME} has no corner '{corner}'")
    tables = {}
    for corner in corners:
        tables.update(corner_tables(kit, corner, Path(folder) / corner))
    return tables


def corner_tables(kit, corner, folder):
    deck = sweep_deck(kit, corner)
    init = "\n".join(spice.init_lines(kit)) + "\n"
    sweep = folder / "sweep.txt"
    earlier = [(folder / "deck.sp", deck), (folder / ".spiceinit", init)]
    if not (sweep.is_file() and all(path.is_file() and path.read_text() == text for path, text in earlier)):
        spice.run(deck, folder, kit=kit)
    data = parse_sweep(kit, corner, spice.read_wrdata(sweep))
    return {(corner, item["kind"], item["finger"], item["l"]): Curve(**{**item, **{key: tuple(item[key]) for key in
            ("vgs", "id_w", "gm_id", "gds_id", "cgg_w")}}) for item in data}


def parse_sweep(kit, corner, columns):
    scale = next((name for name in columns if "sweep" in name), None)
    if scale is None:
        raise TableError("the sweep output has no sweep column")
    vgs = columns[scale]
    data = []
    for kind in ("n", "p"):
        for finger in fingers(kit):
            for l in lengths(kit):
                try:
                    current, gm, gds, cgg = (columns[probe(kit, kind, finger, l, column)] for column in COLUMNS)
                except KeyError as error:
                    raise TableError(f"the sweep output lacks {error}") from None
                data.append(curve_data(kind, corner, finger, l, vgs, current, gm, gds, cgg))
    return data


def curve_data(kind, corner, finger, l, vgs, current, gm, gds, cgg):
    """Keeps the part of the sweep where the current rises, from 1 nA per um up."""
    rows = []
    for point in zip(vgs, current, gm, gds, cgg):
        voltage, drain, conductance, output, gate = (abs(value) for value in point)
        density = drain / finger
        if density < 1e-9 or conductance <= 0:
            continue
        if rows and density <= rows[-1][1]:
            continue
        rows.append((voltage, density, conductance / drain, output / drain, gate / finger))
    if len(rows) < 10:
        raise TableError(f"{kind}fet {finger}/{l} at {corner}: too few usable points in the sweep")
    vgs_column, id_w, gm_id, gds_id, cgg_w = (list(column) for column in zip(*rows))
    return {"kind": kind, "corner": corner, "finger": finger, "l": l, "vgs": vgs_column, "id_w": id_w,
            "gm_id": gm_id, "gds_id": gds_id, "cgg_w": cgg_w}


def curve(tables, corner, kind, finger, l):
    try:
        return tables[(corner, kind, finger, l)]
    except KeyError:
        raise TableError(f"no table for {kind}fet finger {finger} um, L {l} um at corner {corner}") from None
