"""Four-phase clock generator from own gates, and the ideal phases of the integrator benches."""

import math
import re
from pathlib import Path

from . import netlist
from .switches import instance_line

PORTS = ("clk", "rst", *(name for phase in netlist.PHASES for name in (phase, f"{phase}_b")), "vdd", "vss")
PHASE_NETS = tuple(name for phase in netlist.PHASES for name in (phase, f"{phase}_b"))

# the design's timing for the ideal-phase benches
IDEAL = netlist.Clock()

# a 10-90 % edge is 2.2 RC
EDGE_RC = 2.2


class ClockError(ValueError):
    pass


def clock_data(kit):
    if not hasattr(kit, "CLOCK_DELAY"):
        raise ClockError(f"kit '{kit.NAME}' has no clock generator data yet")
    return kit


def gate_capacitance(kit, width, length):
    return width * (length * kit.GATE_CAP_AREA + kit.GATE_CAP_EDGE)


def number(text, where):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
    try:
        return float(match.group(1))
    except (AttributeError, ValueError):
        raise ClockError(f"{where}: '{text}' is not a size") from None


def gate_loads(kit, text, cell="integrator"):
    """Gate capacitance on every phase net of a cell's netlist, in farads."""
    loads = {net: 0.0 for net in PHASE_NETS}
    found = False
    inside = False
    for line_number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x") or kit.NMOS not in fields and kit.PMOS not in fields:
            continue
        where = f"line {line_number} of the {cell} netlist"
        if len(fields) < 6 or fields[5] not in (kit.NMOS, kit.PMOS):
            raise ClockError(f"{where} is not a transistor with four nets: {line.strip()}")
        sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if "w" not in sizes or "l" not in sizes:
            raise ClockError(f"{where} has no w and l: {line.strip()}")
        gate = fields[2]
        if gate in loads:
            loads[gate] += gate_capacitance(kit, number(sizes["w"], where), number(sizes["l"], where))
    if not found:
        raise ClockError(f"no subcircuit {cell} in the netlist")
    return loads


def driver_width(kit, kind, load, edge):
    """Width of one device of an output inverter that gives `edge` into `load` at the slow corner."""
    width = EDGE_RC * kit.DRIVE_RESISTANCE[kind] * load / edge
    width = math.ceil(width / kit.GRID - 1e-9) * kit.GRID
    return round(max(width, kit.CLOCK_LOGIC[kind]), 6)


class Cell:
    def __init__(self, kit):
        self.kit = kit
        self.lines = []

    def device(self, name, kind, drain, gate, source, width, length=None):
        bulk = "vss" if kind == "n" else "vdd"
        self.lines.append(instance_line(self.kit, name, kind, drain, gate, source, bulk, width,
                                        length or self.kit.L_MIN))

    def inverter(self, name, source, out, widths=None, length=None):
        width_n, width_p = widths or (self.kit.CLOCK_LOGIC["n"], self.kit.CLOCK_LOGIC["p"])
        self.device(f"{name}n", "n", out, source, "vss", width_n, length)
        self.device(f"{name}p", "p", out, source, "vdd", width_p, length)

    def nand(self, name, inputs, out):
        below = out
        for index, one in enumerate(inputs):
            above, below = below, ("vss" if index == len(inputs) - 1 else f"{name}_s{index}")
            self.device(f"{name}n{index}", "n", above, one, below, self.kit.CLOCK_LOGIC["n"])
            self.device(f"{name}p{index}", "p", out, one, "vdd", self.kit.CLOCK_LOGIC["p"])

    def nor(self, name, inputs, out):
        below = "vdd"
        for index, one in enumerate(inputs):
            above, below = below, (out if index == len(inputs) - 1 else f"{name}_s{index}")
            self.device(f"{name}p{index}", "p", below, one, above, self.kit.CLOCK_LOGIC["p"])
            self.device(f"{name}n{index}", "n", out, one, "vss", self.kit.CLOCK_LOGIC["n"])

    def transmission(self, name, one, other, on, on_b):
        self.device(f"{name}n", "n", one, on, other, self.kit.CLOCK_LOGIC["n"])
        self.device(f"{name}p", "p", one, on_b, other, self.kit.CLOCK_LOGIC["p"])

    def flop(self, name, data, out, out_b, clock="ck", clock_b="ck_b", reset=None, reset_b=None):
        """Master-slave flop on the rise of `clock`. A reset holds the master at 0 and the
        output at 0, so that the two agree whenever the reset ends. Each latch keeps its state
        through a long-channel inverter, which the gate driving the latch overrides."""
        master, slave = f"{name}_m", f"{name}_s"
        keeper = (self.kit.CLOCK_LOGIC["n"], self.kit.CLOCK_LOGIC["n"])
        length = self.kit.CLOCK_KEEPER_LENGTH
        self.transmission(f"{name}t1", data, master, clock_b, clock)
        if reset:
            self.nand(f"{name}g1", (master, reset_b), f"{master}_b")
        else:
            self.inverter(f"{name}g1", master, f"{master}_b")
        self.inverter(f"{name}k1", f"{master}_b", f"{master}_k", keeper, length)
        self.transmission(f"{name}t2", f"{master}_k", master, clock, clock_b)
        self.transmission(f"{name}t3", f"{master}_b", slave, clock, clock_b)
        if reset:
            self.nor(f"{name}g2", (slave, reset), out)
        else:
            self.inverter(f"{name}g2", slave, out)
        self.inverter(f"{name}k2", out, f"{slave}_k", keeper, length)
        self.transmission(f"{name}t4", f"{slave}_k", slave, clock_b, clock)
        self.inverter(f"{name}i2", out, out_b)

    def delay(self, name, source, out):
        width, length, stages = self.kit.CLOCK_DELAY
        for stage in range(stages):
            target = out if stage == stages - 1 else f"{name}_{stage}"
            self.inverter(f"{name}{stage}", source, target, (width, width), length)
            source = target

    def driver(self, phase, active_b, loads, edge):
        """Output pair from an active-low node: phase_b first, then phase from it."""
        kit = self.kit
        self.inverter(f"{phase}i", active_b, f"{phase}_y")
        width, length, _ = kit.CLOCK_DELAY
        true_load = loads[phase] + 2 * gate_capacitance(kit, width, length)
        true_widths = (driver_width(kit, "n", true_load, edge), driver_width(kit, "p", true_load, edge))
        bar_load = loads[f"{phase}_b"] + gate_capacitance(kit, sum(true_widths), kit.L_MIN)
        bar_widths = (driver_width(kit, "n", bar_load, edge), driver_width(kit, "p", bar_load, edge))
        self.inverter(f"{phase}b", f"{phase}_y", f"{phase}_b", bar_widths)
        self.inverter(f"{phase}t", f"{phase}_b", phase, true_widths)


def clkgen_subckt(kit, loads):
    """A Johnson counter of two flops, reset to 2o, and the phase logic. Each phase may rise only
    a delay line's time after the phases it must not overlap have fallen, taken from their
    outputs; 1 and 2 fall a delay after 1a and 2a, and e rises only after o and the outgoing
    advanced phase have fallen."""
    clock_data(kit)
    edge = kit.CLOCK_EDGE
    cell = Cell(kit)

    # clock buffer, strong enough that ck follows ck_b closely
    strong = (2 * kit.CLOCK_LOGIC["n"], 2 * kit.CLOCK_LOGIC["p"])
    cell.inverter("ck0", "clk", "ck_b", strong)
    cell.inverter("ck1", "ck_b", "ck", strong)

    # The reset takes hold at once and ends only at a fall of clk, half a clock period before
    # the rise that starts 1e, whenever rst itself is released.
    cell.flop("fr", "rst", "rst_s", "rst_s_b", clock="ck_b", clock_b="ck")
    cell.nor("rs0", ("rst", "rst_s"), "rst_b")
    cell.inverter("rs1", "rst_b", "rst_i")

    # Counter: 00 (2o), 10 (1e), 11 (1o), 01 (2e). While ck_b has fallen and ck has not yet
    # risen, a master and the slave of the other flop are both open, so each flop's data
    # passes a hold delay.
    for flop, source in (("a", "qb_b"), ("b", "qa")):
        cell.inverter(f"h{flop}0", source, f"h{flop}_1", length=kit.CLOCK_HOLD_LENGTH)
        cell.inverter(f"h{flop}1", f"h{flop}_1", f"d{flop}", length=kit.CLOCK_HOLD_LENGTH)
    cell.flop("fa", "da", "qa", "qa_b", reset="rst_i", reset_b="rst_b")
    cell.flop("fb", "db", "qb", "qb_b", reset="rst_i", reset_b="rst_b")

    # delay lines from the outputs
    for phase in netlist.PHASES:
        cell.delay(f"d{phase}", phase, f"{phase}_d")
        cell.inverter(f"{phase}di", f"{phase}_d", f"{phase}_n")

    # 1a and 2a rise a delay after the other main phase has fallen
    cell.nand("g1a", ("qa", "p2_n"), "p1a_x")
    cell.nand("g2a", ("qa_b", "p1_n"), "p2a_x")
    cell.inverter("g1ai", "p1a_x", "p1a_r")
    cell.inverter("g2ai", "p2a_x", "p2a_r")

    # 1 and 2 rise with 1a and 2a and fall a delay after them
    cell.nor("g1", ("p1a_r", "p1a_d"), "p1_x")
    cell.nor("g2", ("p2a_r", "p2a_d"), "p2_x")

    # e in 1e after 2a has fallen and in 2e after 1a has fallen, and after o in both
    cell.nand("ge1", ("qa", "qb_b", "p2a_n"), "pe_1")
    cell.nand("ge2", ("qa_b", "qb", "p1a_n"), "pe_2")
    cell.nand("ges", ("pe_1", "pe_2"), "pe_r")
    cell.nand("ge", ("pe_r", "po_n"), "pe_x")

    # o in 1o and 2o after e has fallen
    cell.nand("go1", ("qa", "qb"), "po_1")
    cell.nand("go2", ("qa_b", "qb_b"), "po_2")
    cell.nand("gos", ("po_1", "po_2"), "po_r")
    cell.nand("go", ("po_r", "pe_n"), "po_x")

    for phase in netlist.PHASES:
        cell.driver(phase, f"{phase}_x", loads, edge)
    return [f".subckt clkgen {' '.join(PORTS)}", *cell.lines, ".ends clkgen"]


def write_clkgen(kit, integrator_path, path, command):
    loads = gate_loads(kit, Path(integrator_path).read_text())
    text = [f"* written by: {command}", *clkgen_subckt(kit, loads), ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text))
    return Path(path)


def load_lines(loads):
    """A capacitor to ground on every phase net that carries gate load."""
    return [f"cload_{net} {net} 0 {load * 1e15:.4g}f" for net, load in loads.items() if load > 0]


def write_loads(kit, integrator_path, path, command):
    loads = gate_loads(kit, Path(integrator_path).read_text())
    text = [f"* written by: {command}", "* gate capacitance of the integrator's switches on each phase net",
            *load_lines(loads), ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text))
    return Path(path)


def ideal_phase_lines(clock=IDEAL):
    """PULSE sources of every phase net and its complement, swinging to {vdd}, from time zero.
    A phase whose first rise would come before zero starts one repeat later."""
    lines = []
    for name, (rise, fall, repeat) in clock.pulses().items():
        width = fall - rise - clock.edge
        if rise < 0:
            rise += repeat
        for net, low, high in ((name, "0", "{vdd}"), (f"{name}_b", "{vdd}", "0")):
            lines.append(f"v{net} {net} 0 pulse({low} {high} {rise * 1e9:.10g}n {clock.edge * 1e9:.10g}n "
                         f"{clock.edge * 1e9:.10g}n {width * 1e9:.10g}n {repeat * 1e9:.10g}n)")
    return lines


def write_phases(path, command, clock=IDEAL):
    text = [f"* written by: {command}", "* ideal phases of the integrator benches, with the clock generator's gaps",
            *ideal_phase_lines(clock), ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text))
    return Path(path)
