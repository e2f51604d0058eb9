"""Integrator switch sizes from settling and channel charge, measured with the kit's models."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kits, spice

PERIOD = 1 / 128e3
GAPS = 20e-9
SETTLING_SHARE = 5e-4
INJECTION_SHARE = 2e-3
SERIES = 2
K = 1 / 25
# limit on Cp/Ch + A*Cq/((1+k)*Ch) from the offset budget
OFFSET_LIMIT = 0.3
X_WIRING = 30e-15
SWINGS = {"sky130": 0.3, "sg13g2": 0.15}

CROSSING = "slow_cold"
COLD = -40.0
STEP = 1e-3
FREQUENCY = 1e6

# PMOS to NMOS width of a transmission gate. Each gave the least total gate width of the signal
# switch among the ratios tried (1, 1.5, 2, 3, 4 and 6 on SKY130, 0.5, 1, 1.5, 2 and 3 on SG13G2)
# at the default swing and loads.
PMOS_RATIOS = {"sky130": 1.5, "sg13g2": 1.0}
VOLTAGE_STEP = 0.005
LADDER_RATIO = 1.5
WIDTH_MAX = 100.0
# keeps every finger, the PMOS of a gate included, inside the width bins of the SKY130 models
FINGER_MAX = 3.0
ROUNDS = 8
NEIGHBOURS = 3
SPREAD = (-0.04, -0.015, 0.015, 0.04)

ROLES = {"signal": ("tg",), "vref": ("n", "p", "tg"), "x": ("n",)}
DEVICE_DATA = ("NAME", "NMOS", "PMOS", "CORNERS", "model_lines")


class SwitchError(ValueError):
    pass


@dataclass(frozen=True)
class Syntax:
    unit: str
    fingers: str
    prefix: str
    options: tuple


# The combined SKY130 library sets scale=1.0u, so its sizes are plain um. wnflag makes the
# models bin a multi-finger device by its finger width.
SYNTAX = {
    "sky130": Syntax("", "nf", "m", (".option wnflag=1",)),
    "sg13g2": Syntax("u", "ng", "n", ()),
}


@dataclass(frozen=True)
class Shape:
    kind: str
    width: float
    length: float
    fingers: int = 1
    pmos_width: float = 0.0

    @property
    def gate_width(self):
        return self.width + self.pmos_width

    @property
    def finger(self):
        return self.width / self.fingers

    def devices(self):
        if self.kind == "n":
            return [("n", self.width)]
        if self.kind == "p":
            return [("p", self.width)]
        return [("n", self.width), ("p", self.pmos_width)]


@dataclass(frozen=True)
class Measurement:
    kit: str
    widths: dict
    length: float
    ron: dict       # (kind, corner, offset) -> ohm
    voltage: dict   # (corner, offset) -> V
    charge: dict    # (kind, corner) -> F per V


@dataclass(frozen=True)
class Switch:
    role: str
    kind: str
    width: float
    pmos_width: float
    fingers: int
    length: float
    load: float
    ron: float
    corner: str
    voltage: float
    tau: float
    tau_limit: float
    error: float
    charge: float
    charge_corner: str
    dummy_width: float = 0.0

    @property
    def margin(self):
        return self.tau_limit / self.tau


# input checks

def positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SwitchError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def fraction(value, name):
    value = positive(value, name)
    if value >= 1:
        raise SwitchError(f"{name} must lie below 1, not {value!r}")
    return value


def device_kit(kit, extra=()):
    if isinstance(kit, str):
        try:
            kit = kits.load(kit)
        except kits.UnknownKit as error:
            raise SwitchError(str(error)) from None
    wanted = DEVICE_DATA + tuple(extra)
    missing = [name for name in wanted if not hasattr(kit, name)]
    if missing:
        name = getattr(kit, "NAME", repr(kit))
        raise SwitchError(f"kit '{name}' has no device data ({', '.join(missing)})")
    if kit.NAME not in SYNTAX:
        raise SwitchError(f"no instance syntax for kit '{kit.NAME}'")
    for corner, conditions in kit.CORNERS.items():
        if len(conditions) != 3:
            raise SwitchError(f"corner '{corner}' of kit '{kit.NAME}' is not (process, supply, temperature)")
    if "slow" not in kit.CORNERS:
        raise SwitchError(f"kit '{kit.NAME}' has no slow corner to build the {CROSSING} crossing from")
    return kit


def corner_conditions(kit):
    """The kit's corners and the slow process at the slow supply and -40 C."""
    conditions = dict(kit.CORNERS)
    process, supply, _ = kit.CORNERS["slow"]
    conditions[CROSSING] = (process, supply, COLD)
    return conditions


def check_offsets(kit, offsets, corners):
    offsets = tuple(offsets)
    if not offsets:
        raise SwitchError("at least one node voltage is needed")
    for offset in offsets:
        if isinstance(offset, bool) or not isinstance(offset, (int, float)) or not math.isfinite(offset):
            raise SwitchError(f"node voltage offset {offset!r} is not a number")
    conditions = corner_conditions(kit)
    for corner in corners:
        supply = conditions[corner][1]
        for offset in offsets:
            voltage = supply / 2 + offset
            if not 0 <= voltage <= supply:
                raise SwitchError(f"node voltage {voltage:.3f} V (vref {offset:+.3f} V) leaves the "
                                  f"0 to {supply:g} V supply at corner {corner}")
    return offsets


def check_corners(kit, corners):
    known = corner_conditions(kit)
    corners = tuple(known) if corners is None else tuple(corners)
    if not corners:
        raise SwitchError("at least one corner is needed")
    for corner in corners:
        if corner not in known:
            raise SwitchError(f"kit {kit.NAME} has no corner '{corner}'; known: {', '.join(known)}")
    return corners


# settling

def usable_time(period=PERIOD, gaps=GAPS):
    period = positive(period, "period")
    if isinstance(gaps, bool) or not isinstance(gaps, (int, float)) or not math.isfinite(gaps) or gaps < 0:
        raise SwitchError(f"gaps must be a time of zero or more, not {gaps!r}")
    usable = period / 4 - gaps
    if usable <= 0:
        raise SwitchError(f"gaps of {gaps:g} s leave no time in a quarter of {period:g} s")
    return usable


def settling_time(period=PERIOD, gaps=GAPS):
    # the OTA keeps the other half of the quarter
    return usable_time(period, gaps) / 2


def tau_limit(time, share=SETTLING_SHARE):
    return positive(time, "settling time") / math.log(1 / fraction(share, "settling share"))


def ron_limit(load, time, share=SETTLING_SHARE, series=SERIES):
    return tau_limit(time, share) / (positive(series, "series switches") * positive(load, "load"))


def settling_error(ron, load, time, series=SERIES):
    tau = positive(series, "series switches") * positive(ron, "on-resistance") * positive(load, "load")
    return math.exp(-positive(time, "settling time") / tau)


def settles(ron, load, time, share=SETTLING_SHARE, series=SERIES):
    return settling_error(ron, load, time, series) <= fraction(share, "settling share")


def worst(values):
    """The key and value of the largest entry."""
    if not values:
        raise SwitchError("no values to pick the worst case from")
    key = max(values, key=lambda item: values[item])
    return key, values[key]


# decks

def kit_syntax(kit):
    return SYNTAX[kit.NAME]


def instance_line(kit, name, kind, drain, gate, source, bulk, width, length, fingers=1):
    syntax = kit_syntax(kit)
    model = kit.NMOS if kind == "n" else kit.PMOS
    unit = syntax.unit
    return (f"x{name} {drain} {gate} {source} {bulk} {model} w={width:.6g}{unit} l={length:.6g}{unit} "
            f"{syntax.fingers}={fingers}")


def device_path(kit, name, kind):
    """The ngspice path of the transistor inside the kit's subcircuit, for @ queries."""
    prefix = kit_syntax(kit).prefix
    model = kit.NMOS if kind == "n" else kit.PMOS
    return f"@{prefix}.x{name}.{prefix}{model}"


def header(kit, corner, title):
    process, supply, temperature = corner_conditions(kit)[corner]
    return [f"{title}, {kit.NAME} corner {corner}", *kit.model_lines(process), *kit_syntax(kit).options,
            f".temp {temperature:g}", f"vhigh high 0 {supply:.6g}", "vlow low 0 0"]


CONTROL_START = (".control", "set num_threads=1")


def switch_deck(kit, corner, probes, voltages, charges=()):
    """Ron of every probe by a DC step of 2 mV across it at each of its node voltages, and the channel
    charge of every charge shape from its gate current with the channel node driven in AC at vref.
    A probe is (shape, indices into voltages)."""
    supply = corner_conditions(kit)[corner][1]
    lines = header(kit, corner, "switch on-resistance and channel charge")
    lines += [f"vnode node 0 {voltages[0]:.6g}" if voltages else "vnode node 0 0", "vstep step 0 0"]

    # on-resistance, every switch from the shared node to its own step source
    for index, (shape, _) in enumerate(probes):
        lines += [f"vd{index} d{index} m{index} 0", f"es{index} m{index} node step 0 1"]
        for kind, width in shape.devices():
            gate, bulk = ("high", "0") if kind == "n" else ("low", "high")
            lines.append(instance_line(kit, f"{kind}{index}", kind, f"d{index}", gate, "node", bulk, width,
                                       shape.length, shape.fingers))
    steps = []
    for point, voltage in enumerate(voltages):
        users = [index for index, (_, points) in enumerate(probes) if point in points]
        if not users:
            continue
        steps += [f"alter vnode dc={voltage:.6g}", f"dc vstep {-STEP:g} {STEP:g} {2 * STEP:g}"]
        steps += [f"let r{index}_{point} = {2 * STEP:g}/abs(i(vd{index})[1]-i(vd{index})[0])" for index in users]
        for first in range(0, len(users), 16):
            steps.append("print " + " ".join(f"r{index}_{point}" for index in users[first:first + 16]))
        steps.append("destroy all")

    # channel charge, on gate current less off gate current
    if charges:
        lines.append(f"vq q 0 {supply / 2:.6g} ac 1")
    sums = []
    for index, shape in enumerate(charges):
        terms = []
        for kind, width in shape.devices():
            for state in (1, 0):
                level = supply if (kind == "n") == (state == 1) else 0
                bulk = "0" if kind == "n" else "high"
                name = f"q{index}{kind}{state}"
                lines.append(f"vg{name} g{name} 0 {level:.6g}")
                lines.append(instance_line(kit, name, kind, "q", f"g{name}", "q", bulk, width, shape.length,
                                           shape.fingers))
            terms.append(f"imag(i(vgq{index}{kind}1))-imag(i(vgq{index}{kind}0))")
        sums.append(f"let q{index} = abs({'+'.join(terms)})/(2*pi*{FREQUENCY:g})")
        sums.append(f"print q{index}")

    lines += CONTROL_START
    lines += steps
    if charges:
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", *sums]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_corner(kit, corner, folder, probes, voltages, charges=(), timeout=300):
    """One ngspice run: {(probe index, point): ohm} and {charge index: F per V}."""
    wanted = [(index, point) for index, (_, points) in enumerate(probes) for point in sorted(points)]
    if not wanted and not charges:
        raise SwitchError("nothing to measure")
    for index, point in wanted:
        if not 0 <= point < len(voltages):
            raise SwitchError(f"probe {index} asks for node voltage {point}, and there are {len(voltages)}")
    deck = switch_deck(kit, corner, probes, voltages, charges)
    names = [f"r{index}_{point}" for index, point in wanted] + [f"q{index}" for index in range(len(charges))]
    figures = spice.run(deck, Path(folder), name="switches", timeout=timeout, kit=kit).figures(names)

    ron = {}
    for index, point in wanted:
        value = figures[f"r{index}_{point}"]
        if value <= 0:
            raise spice.SpiceError(f"on-resistance r{index}_{point} is not positive in {folder}")
        ron[(index, point)] = value
    charge = {index: figures[f"q{index}"] for index in range(len(charges))}
    return ron, charge


def measure(kit, folder, width, length, offsets=(0.0,), pmos_width=None, fingers=1, corners=None):
    """Ron of an NMOS, a PMOS and a transmission gate of width/length (um) at vref plus each offset
    (vref is half of each corner's supply), and the channel charge per volt of the NMOS and of the gate
    at vref, at every corner and the slow-cold crossing. One ngspice run per corner."""
    kit = device_kit(kit)
    width, length = positive(width, "width"), positive(length, "length")
    pmos_width = width if pmos_width is None else positive(pmos_width, "PMOS width")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SwitchError(f"fingers must be a whole number of one or more, not {fingers!r}")
    corners = check_corners(kit, corners)
    offsets = check_offsets(kit, offsets, corners)
    conditions = corner_conditions(kit)

    shapes = {"n": Shape("n", width, length, fingers), "p": Shape("p", pmos_width, length, fingers),
              "tg": Shape("tg", width, length, fingers, pmos_width)}
    charged = ("n", "tg")
    points = set(range(len(offsets)))
    ron, voltage, charge = {}, {}, {}
    for corner in corners:
        voltages = [conditions[corner][1] / 2 + offset for offset in offsets]
        probes = [(shapes[kind], points) for kind in shapes]
        found, charges = run_corner(kit, corner, Path(folder) / corner, probes, voltages,
                                    [shapes[kind] for kind in charged])
        for index, kind in enumerate(shapes):
            for point, offset in enumerate(offsets):
                ron[(kind, corner, offset)] = found[(index, point)]
        for point, offset in enumerate(offsets):
            voltage[(corner, offset)] = voltages[point]
        for index, kind in enumerate(charged):
            charge[(kind, corner)] = charges[index]
    return Measurement(kit.NAME, {"n": width, "p": pmos_width}, length, ron, voltage, charge)


# shapes on the grid

class Grid:
    def __init__(self, kit, length, minimum, pmos_ratio, finger_max):
        self.grid = kit.GRID
        self.length = length
        self.minimum = minimum
        self.pmos_ratio = pmos_ratio
        self.finger_max = finger_max

    def up(self, value):
        return round(math.ceil(value / self.grid - 1e-6) * self.grid, 6)

    def smallest(self, kind, role):
        # the half-size dummy of the x switch must still be a drawable device
        return self.up(2 * self.minimum) if role == "x" else self.minimum

    def shape(self, kind, target, role):
        """The shape of least width not below the target, with as few fingers as the finger limit allows."""
        widest = self.pmos_ratio if kind == "tg" else 1.0
        fingers = max(1, math.ceil(target * max(1.0, widest) / self.finger_max - 1e-9))
        finger = max(self.smallest(kind, role), self.up(target / fingers))
        width = round(finger * fingers, 6)
        if kind != "tg":
            return Shape(kind, width, self.length, fingers)
        pmos_finger = max(self.minimum, self.up(self.pmos_ratio * finger))
        return Shape(kind, width, self.length, fingers, round(pmos_finger * fingers, 6))

    def below(self, shape, role):
        if shape.finger - self.grid < self.smallest(shape.kind, role) - 1e-9 and shape.fingers == 1:
            return None
        lower = self.shape(shape.kind, shape.width - shape.fingers * self.grid, role)
        return lower if lower.width < shape.width else None

    def above(self, shape, role):
        return self.shape(shape.kind, shape.width + self.grid, role)

    def ladder(self, kind, role, largest):
        shapes = [self.shape(kind, self.smallest(kind, role), role)]
        while shapes[-1].width < largest:
            shapes.append(self.shape(kind, min(largest, shapes[-1].width * LADDER_RATIO), role))
        return shapes


# sizing

class Search:
    """Smallest passing shape of one (role, kind), between a failing and a passing shape."""

    def __init__(self, role, kind, offsets, limit, ladder):
        self.role = role
        self.kind = kind
        self.offsets = offsets
        self.limit = limit
        self.ladder = ladder
        self.results = {}
        self.done = False
        self.reason = ""

    def absorb(self, store):
        for shape in store.shapes(self.offsets):
            if shape.kind == self.kind:
                self.results[shape] = store.worst(shape, self.offsets)[1]

    @property
    def passing(self):
        found = [(shape, ron) for shape, ron in self.results.items() if ron <= self.limit]
        return min(found, key=lambda item: item[0].width) if found else None

    @property
    def failing(self):
        # the widest failing shape under the passing one, as the models are not strictly monotonic
        passing = self.passing
        found = [(shape, ron) for shape, ron in self.results.items()
                 if ron > self.limit and (passing is None or shape.width < passing[0].width)]
        return max(found, key=lambda item: item[0].width) if found else None

    def next_shapes(self, grid):
        """Shapes to measure next, or none once one step below the passing shape is known to fail."""
        passing, failing = self.passing, self.failing
        if passing is None:
            self.done = True
            self.reason = f"no width up to {self.ladder[-1].width:g} um settles"
            return []
        lower = grid.below(passing[0], self.role)
        if lower is None or (failing is not None and failing[0] == lower):
            self.done = True
            return []
        if failing is None:
            return [lower]

        # Regula falsi on the worst conductance, which is near proportional to width. A run of
        # neighbours and a few spread points go with each guess, because a round costs one model
        # load per corner while a shape more costs little, and plain regula falsi creeps from one side.
        (low, low_ron), (high, high_ron) = failing, passing
        low_g, high_g, needed = 1 / low_ron, 1 / high_ron, 1 / self.limit
        share = (needed - low_g) / (high_g - low_g) if high_g > low_g else 0.5
        guess = grid.shape(self.kind, low.width + share * (high.width - low.width), self.role)
        wanted = {guess}
        for spread in SPREAD:
            wanted.add(grid.shape(self.kind, guess.width * (1 + spread), self.role))
        upward = downward = guess
        for _ in range(NEIGHBOURS):
            upward = grid.above(upward, self.role)
            downward = grid.below(downward, self.role) or downward
            wanted.update((upward, downward))
        inside = {shape for shape in wanted if low.width < shape.width < high.width}
        return sorted(inside or {lower}, key=lambda shape: shape.width)


def size_switches(kit, unit_capacitance, folder, swing=None, signal_load=None, x_load=None, period=PERIOD,
                  gaps=GAPS, share=SETTLING_SHARE, pmos_ratio=None, voltage_step=VOLTAGE_STEP, length=None,
                  minimum_width=None, finger_max=FINGER_MAX, width_max=WIDTH_MAX, k=K, jobs=1):
    """Sizes the signal, vref and x switches and returns ({role: Switch}, figures)."""
    kit = device_kit(kit, ("GRID", *(["L_MIN"] if length is None else []), *(["W_MIN"] if minimum_width is None else [])))
    unit = positive(unit_capacitance, "unit capacitance")
    signal_load = 2 * unit if signal_load is None else positive(signal_load, "signal load")
    x_load = unit + X_WIRING if x_load is None else positive(x_load, "x load")
    time = settling_time(period, gaps)
    share = fraction(share, "settling share")
    if pmos_ratio is None:
        if kit.NAME not in PMOS_RATIOS:
            raise SwitchError(f"no default PMOS ratio for kit '{kit.NAME}'")
        pmos_ratio = PMOS_RATIOS[kit.NAME]
    pmos_ratio = positive(pmos_ratio, "PMOS ratio")
    length = kit.L_MIN if length is None else positive(length, "length")
    minimum = kit.W_MIN if minimum_width is None else positive(minimum_width, "minimum width")
    finger_max = positive(finger_max, "finger limit")
    width_max = positive(width_max, "width limit")
    k = positive(k, "k")
    voltage_step = positive(voltage_step, "voltage step")
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise SwitchError(f"jobs must be a whole number of one or more, not {jobs!r}")
    if swing is None:
        if kit.NAME not in SWINGS:
            raise SwitchError(f"no default swing for kit '{kit.NAME}'")
        swing = SWINGS[kit.NAME]
    if isinstance(swing, bool) or not isinstance(swing, (int, float)) or not math.isfinite(swing) or swing < 0:
        raise SwitchError(f"swing must be zero or more volts, not {swing!r}")
    if finger_max < minimum or width_max < 2 * minimum:
        raise SwitchError(f"finger limit {finger_max:g} um and width limit {width_max:g} um leave no room "
                          f"above the minimum width {minimum:g} um")

    corners = check_corners(kit, None)
    # A transmission gate peaks sharply where its two devices hand over, between samples
    # of a coarse grid, so the signal range is walked in fine steps.
    steps = math.ceil(swing / voltage_step - 1e-9)
    spread = tuple(round(swing * (number / steps - 1), 9) for number in range(2 * steps + 1)) if steps else (0.0,)
    check_offsets(kit, spread, corners)
    grid = Grid(kit, length, minimum, pmos_ratio, finger_max)
    loads = {"signal": signal_load, "vref": signal_load, "x": x_load}
    offsets = {"signal": spread, "vref": (0.0,), "x": (0.0,)}

    searches = [Search(role, kind, offsets[role], ron_limit(loads[role], time, share),
                       grid.ladder(kind, role, width_max))
                for role, kinds in ROLES.items() for kind in kinds]
    minimum_gate = Shape("tg", minimum, length, 1, minimum)
    store = Store(kit, folder, corners, jobs)

    # ladder, then regula falsi rounds until one grid step less fails
    ladder = [(shape, search.offsets) for search in searches for shape in search.ladder]
    store.measure(ladder, [minimum_gate, *(search.ladder[0] for search in searches)], charged=False)
    for number in range(ROUNDS + 1):
        wanted = {}
        for search in searches:
            if not search.done:
                search.absorb(store)
                for shape in search.next_shapes(grid):
                    wanted[(shape, search.offsets)] = search
        if not wanted:
            break
        if number == ROUNDS:
            names = sorted({f"{search.role}/{search.kind}" for search in wanted.values()})
            raise SwitchError(f"the width search did not close in {ROUNDS} rounds ({', '.join(names)})")
        store.measure(wanted)

    # pick per role, then the channel charge of the picks
    picks = {}
    for role in ROLES:
        found = [search for search in searches if search.role == role and search.passing]
        if not found:
            reasons = "; ".join(f"{search.kind}: {search.reason}" for search in searches if search.role == role)
            raise SwitchError(f"no {role} switch settles on {kit.NAME} ({reasons})")
        picks[role] = min(found, key=lambda search: (search.passing[0].gate_width, ROLES[role].index(search.kind)))
    store.measure(set(), {search.passing[0] for search in picks.values()})

    switches = {}
    for role, search in picks.items():
        shape = search.passing[0]
        (corner, offset), ron = store.worst(shape, search.offsets)
        (charge_corner, charge) = worst(store.charges(shape))
        tau = SERIES * ron * loads[role]
        dummy = round(round(shape.finger / 2 / grid.grid) * grid.grid * shape.fingers, 6) if role == "x" else 0.0
        switches[role] = Switch(role, shape.kind, shape.width, shape.pmos_width, shape.fingers, shape.length,
                                loads[role], ron, corner, store.voltage(corner, offset), tau, tau_limit(time, share),
                                settling_error(ron, loads[role], time), charge, charge_corner, dummy)
    return switches, figures(switches, store, minimum_gate, unit, k, time)


class Store:
    """Every figure measured so far, per corner, with one ngspice run per corner and round."""

    def __init__(self, kit, folder, corners, jobs=1):
        self.kit = kit
        self.jobs = jobs
        self.folder = Path(folder)
        self.corners = corners
        self.conditions = corner_conditions(kit)
        self.ron = {}
        self.charge = {}
        self.rounds = 0

    def voltage(self, corner, offset):
        return self.conditions[corner][1] / 2 + offset

    def measure(self, probes, charges=(), charged=True):
        """Measures the probes at every corner, and the channel charge of the charge shapes and,
        when charged, of the probed shapes."""
        merged = {}
        for shape, offsets in probes:
            merged.setdefault(shape, set()).update(offsets)
        merged = sorted(((shape, tuple(sorted(offsets))) for shape, offsets in merged.items()),
                        key=lambda item: (item[0].kind, item[0].width, item[0].pmos_width))
        charges = set(charges) | ({shape for shape, _ in merged} if charged else set())
        charges = sorted(charges - set(self.charge),
                         key=lambda item: (item.kind, item.width, item.pmos_width))
        if not merged and not charges:
            return

        offsets = sorted({offset for _, wanted in merged for offset in wanted})
        place = {offset: point for point, offset in enumerate(offsets)}
        listed = [(shape, {place[offset] for offset in wanted}) for shape, wanted in merged]

        def one(corner):
            folder = self.folder / f"round{self.rounds}" / corner
            voltages = [self.voltage(corner, offset) for offset in offsets]
            return corner, run_corner(self.kit, corner, folder, listed, voltages, charges)

        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            results = list(pool.map(one, self.corners))
        for corner, (found, charge) in results:
            for index, (shape, wanted) in enumerate(merged):
                for offset in wanted:
                    self.ron.setdefault((shape, offset), {})[corner] = found[(index, place[offset])]
            for index, shape in enumerate(charges):
                self.charge.setdefault(shape, {})[corner] = charge[index]
        self.rounds += 1

    def shapes(self, offsets):
        return {shape for (shape, _) in self.ron if all((shape, offset) in self.ron for offset in offsets)}

    def worst(self, shape, offsets):
        values = {}
        for offset in offsets:
            measured = self.ron.get((shape, offset))
            if measured is None or set(measured) != set(self.corners):
                raise SwitchError(f"no on-resistance of {shape} at vref {offset:+g} V at every corner")
            values.update({(corner, offset): value for corner, value in measured.items()})
        return worst(values)

    def charges(self, shape):
        measured = self.charge.get(shape)
        if measured is None or set(measured) != set(self.corners):
            raise SwitchError(f"no channel charge of {shape} at every corner")
        return measured


def figures(switches, store, minimum_gate, unit, k, time):
    found = {"settling_time_ns": round(time * 1e9, 2), "ngspice_rounds": store.rounds}
    for role, switch in switches.items():
        found[f"{role}_kind"] = switch.kind
        found[f"{role}_w_um"] = switch.width
        if switch.kind == "tg":
            found[f"{role}_wp_um"] = switch.pmos_width
        found[f"{role}_fingers"] = switch.fingers
        found[f"{role}_l_um"] = switch.length
        found[f"{role}_ron_kohm"] = round(switch.ron / 1e3, 2)
        found[f"{role}_ron_corner"] = switch.corner
        found[f"{role}_ron_at_v"] = round(switch.voltage, 3)
        found[f"{role}_tau_ns"] = round(switch.tau * 1e9, 2)
        found[f"{role}_margin"] = round(switch.margin, 3)
        found[f"{role}_cq_ff"] = round(switch.charge * 1e15, 3)
        found[f"{role}_cq_corner"] = switch.charge_corner
        # bound without the bottom-plate cancellation, against the injection share
        found[f"{role}_injection_pct"] = round(100 * switch.charge / unit, 3)
    found["injection_share_pct"] = 100 * INJECTION_SHARE
    x = switches["x"]
    found["x_dummy_w_um"] = x.dummy_width
    found["x_offset_per_gain"] = float(f"{x.charge / ((1 + k) * unit):.4g}")
    found["x_gain_ceiling"] = round(OFFSET_LIMIT * (1 + k) * unit / x.charge)
    corner, charge = worst(store.charges(minimum_gate))
    found["minimum_gate_cq_ff"] = round(charge * 1e15, 3)
    found["minimum_gate_cq_corner"] = corner
    found["minimum_gate_cq_tt_ff"] = round(store.charges(minimum_gate)["tt"] * 1e15, 3)
    return found


# reset across C2

RESET_RESIDUE = 1.5e-4
# The discharge has the first half of the reset period. The second half is left for the kicks
# of the phase edges, which the switch clears near vref.
RESET_SHARE = 0.5
RESET_SWING = 0.3
RESET_STEP = 0.01


def discharge_time(points, start, load, residue=RESET_RESIDUE):
    """Time for a switch to bring the voltage across `load` from `start` to `residue` with one end
    held at vref. points are (offset from vref, on-resistance with both ends at that voltage); the
    current with the far end at offset u is the integral of the conductance from 0 to u."""
    load = positive(load, "load")
    residue = positive(residue, "residue")
    if isinstance(start, bool) or not isinstance(start, (int, float)) or not math.isfinite(start):
        raise SwitchError(f"start voltage {start!r} is not a number")
    if abs(start) <= residue:
        raise SwitchError(f"start {start:g} V lies within the residue of {residue:g} V")
    conductance = {}
    for offset, ron in points:
        conductance[round(float(offset), 9)] = 1 / positive(ron, f"on-resistance at vref {offset:+g} V")
    if 0.0 not in conductance:
        raise SwitchError("no on-resistance at vref")
    sign = 1 if start > 0 else -1
    end = round(abs(start), 9)
    if sign * end not in conductance:
        raise SwitchError(f"no on-resistance at the start, vref {start:+g} V")
    grid = sorted(abs(offset) for offset in conductance if 0 <= sign * offset <= end)

    # current at each grid voltage, then C dV / I from the residue up to the start
    currents = [0.0]
    for low, high in zip(grid, grid[1:]):
        currents.append(currents[-1] + (conductance[sign * low] + conductance[sign * high]) / 2 * (high - low))
    first = grid[1]
    time = load / conductance[0.0] * math.log(first / residue) if first > residue else 0.0
    for (low, low_current), (high, high_current) in zip(zip(grid[1:], currents[1:]), zip(grid[2:], currents[2:])):
        # the current is linear in the voltage between grid points, so C dV / I has a closed form
        if math.isclose(high_current, low_current):
            time += load * (high - low) / low_current
        else:
            time += load * (high - low) * math.log(high_current / low_current) / (high_current - low_current)
    return time


def reset_offsets(kit, corner, swing=RESET_SWING, step=RESET_STEP):
    """Offsets from vref on a grid of `step` out to both rails, with the ends of the swing on it."""
    half = corner_conditions(kit)[corner][1] / 2
    steps = math.floor(half / step + 1e-9)
    offsets = {round(sign * number * step, 9) for number in range(steps + 1) for sign in (1, -1)}
    offsets |= {round(half, 9), round(-half, 9), round(swing, 9), round(-swing, 9)}
    return sorted(offsets), (swing, -swing, round(half, 9), round(-half, 9))


def next_reset_shape(grid, passing, failing, limit):
    """The next gate to measure, or None once one grid step under the passing gate fails. The worst
    time goes as the inverse of the width."""
    if passing is None:
        shape, time = failing
        larger = grid.shape("tg", shape.width * time / limit, "reset")
        return larger if larger.width > shape.width else grid.above(shape, "reset")
    lower = grid.below(passing[0], "reset")
    if lower is None or (failing is not None and lower.width <= failing[0].width):
        return None
    if failing is None:
        shape, time = passing[:2]
        smaller = grid.shape("tg", shape.width * time / limit, "reset")
        return smaller if smaller.width < shape.width else lower
    (low, low_time), (high, high_time) = failing, passing[:2]
    share = (1 / limit - 1 / low_time) / (1 / high_time - 1 / low_time)
    guess = grid.shape("tg", low.width + share * (high.width - low.width), "reset")
    return guess if low.width < guess.width < high.width else lower


def size_reset(kit, load, folder, first_width, period=PERIOD, residue=RESET_RESIDUE, share=RESET_SHARE,
               swing=RESET_SWING, step=RESET_STEP, pmos_ratio=None, length=None, minimum_width=None,
               finger_max=FINGER_MAX):
    """The transmission gate that discharges C2 from either end of the swing and from both rails to
    the residue within its share of the reset period, at every corner and the slow-cold crossing.
    The conductance grows with width, so each round scales the last gate by its worst time."""
    kit = device_kit(kit, ("GRID", *(["L_MIN"] if length is None else []), *(["W_MIN"] if minimum_width is None else [])))
    load = positive(load, "load")
    limit = positive(period, "period") * fraction(share, "reset share")
    length = kit.L_MIN if length is None else positive(length, "length")
    minimum = kit.W_MIN if minimum_width is None else positive(minimum_width, "minimum width")
    if pmos_ratio is None:
        pmos_ratio = PMOS_RATIOS.get(kit.NAME)
        if pmos_ratio is None:
            raise SwitchError(f"no default PMOS ratio for kit '{kit.NAME}'")
    grid = Grid(kit, length, minimum, positive(pmos_ratio, "PMOS ratio"), positive(finger_max, "finger limit"))
    corners = check_corners(kit, None)

    shape = grid.shape("tg", positive(first_width, "first width"), "reset")
    passing = failing = None
    for number in range(ROUNDS):
        times, ron = {}, {}
        for corner in corners:
            offsets, starts = reset_offsets(kit, corner, swing, step)
            found = measure(kit, Path(folder) / f"round{number}" / corner, shape.width, length, offsets,
                            shape.pmos_width, shape.fingers, corners=[corner])
            points = [(offset, found.ron[("tg", corner, offset)]) for offset in offsets]
            ron[corner] = found.ron[("tg", corner, 0.0)]
            for start in starts:
                times[(corner, start)] = discharge_time(points, start, load, residue)
        (corner, start), worst_time = worst(times)
        if worst_time <= limit:
            ron_corner, ron_worst = worst(ron)
            if passing is None or shape.width < passing[0].width:
                passing = (shape, worst_time, {"ron_ohm": ron_worst, "ron_corner": ron_corner,
                                               "discharge_us": worst_time * 1e6, "discharge_corner": corner,
                                               "discharge_start_v": start})
        elif failing is None or shape.width > failing[0].width:
            failing = (shape, worst_time)
        shape = next_reset_shape(grid, passing, failing, limit)
        if shape is None:
            break
    else:
        raise SwitchError(f"the reset gate search did not close in {ROUNDS} rounds")
    if passing is None:
        raise SwitchError("no reset gate discharges C2 in time")
    shape, _, figures = passing
    return {"kind": "tg", "w": shape.width, "w_pmos": shape.pmos_width, "nf": shape.fingers, "l": shape.length,
            "w_dummy": 0.0, **figures, "discharge_limit_us": limit * 1e6, "residue_mv": residue * 1e3,
            "failing_w": failing[0].width if failing is not None else 0.0}
