"""SPICE netlists written from the sizes."""

from dataclasses import dataclass
from pathlib import Path

import sympy

from . import capacitors, ota
from .switches import instance_line


def device_line(kit, one, size):
    return instance_line(kit, one.name, one.kind, one.drain, one.gate, one.source, one.bulk, size.total_width,
                         size.l, size.nf)


def ota_subckt(kit, sizes):
    lines = [f".subckt ota {' '.join(ota.PORTS)}"]
    lines += [device_line(kit, one, sizes[one.name]) for one in ota.DEVICES]
    lines.append(".ends ota")
    return lines


def write_ota(kit, sizes, path, command):
    text = [f"* written by: {command}", *ota_subckt(kit, sizes), ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text))
    return Path(path)


# ideal-element integrator decks

@dataclass(frozen=True)
class Clock:
    """Four-phase clock for ideal benches; times in seconds.

    Phases 1 and 2 leave `gap` at each end of their half, 1a and 2a fall `advance`
    before them, and e and o leave `gap` at each end of their quarter. e and o
    switch two edges inside phases 1 and 2, so no two clock edges coincide.
    """
    fs: float = 128e3
    gap: float = 5e-9
    advance: float = 5e-9
    edge: float = 1e-9

    @property
    def period(self):
        return 1 / self.fs

    def check(self):
        if not self.fs > 0:
            raise NetlistError(f"the clock frequency must be positive, not {self.fs}")
        if self.gap <= self.edge or self.advance < 0:
            raise NetlistError("the clock needs gap > edge and no negative advance")
        if 2 * self.gap + self.advance >= self.period / 8:
            raise NetlistError("the clock gaps do not fit in a quarter period")
        return self

    def pulses(self):
        """Start of the rising and of the falling edge, and the repeat, of every phase net."""
        self.check()
        period, quarter, gap, edge = self.period, self.period / 4, self.gap, self.edge
        return {
            "p1": (gap, 2 * quarter - gap, period),
            "p1a": (gap, 2 * quarter - gap - self.advance, period),
            "p2": (2 * quarter + gap, 4 * quarter - gap, period),
            "p2a": (2 * quarter + gap, 4 * quarter - gap - self.advance, period),
            "pe": (gap + 2 * edge, quarter - gap - 2 * edge, period / 2),
            "po": (quarter + gap + 2 * edge, 2 * quarter - gap - 2 * edge, period / 2),
        }

    def lines(self, start):
        """PULSE sources of every phase net; the first period begins at `start`."""
        return [f"v{name} {name} 0 pulse(0 1 {start + rise:.6e} {self.edge:g} {self.edge:g} "
                f"{fall - rise - self.edge:.6e} {repeat:.6e})"
                for name, (rise, fall, repeat) in self.pulses().items()]

    def sample_times(self, start, periods):
        """Times just before the end of 2o in periods 0 .. periods - 1 after `start`."""
        _, fall, _ = self.pulses()["po"]
        return [start + number * self.period + self.period / 2 + fall - 2 * self.edge
                for number in range(periods)]


class NetlistError(ValueError):
    pass


PHASE_NETS = {"1": "p1", "2": "p2", "e": "pe", "o": "po", "1a": "p1a", "2a": "p2a"}


def switch_net(switch, advanced):
    if switch.phases in ("1", "2") and (switch.a, switch.b) in advanced:
        return PHASE_NETS[switch.phases + "a"]
    if switch.phases not in PHASE_NETS:
        raise NetlistError(f"no clock net for phase '{switch.phases}' of {switch.a}-{switch.b}")
    return PHASE_NETS[switch.phases]


def ideal_integrator_lines(circuit, copy, values, unit, gain, advanced=(), capacitor_lines=None, x_on="gon"):
    """One copy of a circuit by phases: ideal switches (conductances gon and goff, and x_on for the
    switch from x to the op-amp input), capacitors of `unit` farads per unit, and the op-amp as a
    VCVS of `gain` with its offset source vos_<copy> at the non-inverting input. A reset switch
    across C2 is driven by rst."""
    def node(name):
        if name == "gnd":
            return "0"
        return f"{name}_{copy}"

    lines = [f"* {circuit.name}, copy {copy}"]
    for capacitor in circuit.capacitors:
        value = float(sympy.sympify(capacitor.value).subs(values)) * unit
        if capacitor_lines is not None and capacitor.name in capacitor_lines:
            lines += capacitor_lines[capacitor.name](f"c{capacitor.name.lower()}_{copy}", node(capacitor.a),
                                                     node(capacitor.b), value)
        else:
            lines.append(f"c{capacitor.name.lower()}_{copy} {node(capacitor.a)} {node(capacitor.b)} {value:.6e}")
    for number, switch in enumerate(circuit.switches):
        if switch.phases == "always":
            lines.append(f"rw{number}_{copy} {node(switch.a)} {node(switch.b)} {{ron}}")
        else:
            # a conductance that follows the clock linearly through its edges
            on = x_on if {switch.a, switch.b} == {"x", "inn"} else "gon"
            lines.append(f"bs{number}_{copy} {node(switch.a)} {node(switch.b)} "
                         f"i=(v({node(switch.a)})-v({node(switch.b)}))*(goff+{on}*v({switch_net(switch, advanced)}))")
    c2 = next(one for one in circuit.capacitors if one.name == "C2")
    lines.append(f"bsrst_{copy} {node(c2.a)} {node(c2.b)} i=(v({node(c2.a)})-v({node(c2.b)}))*(goff+gon*v(rst))")
    # the VCVS drives its output through a resistor into a small load, so the loop has
    # one pole and the ideal switches do not make the loop stiff
    lines.append(f"e{copy} amp_{copy} 0 pos_{copy} {node(circuit.inverting)} {gain:.6g}")
    lines.append(f"ramp_{copy} amp_{copy} {node(circuit.output)} 1k")
    lines.append(f"cload_{copy} {node(circuit.output)} 0 5p")
    lines.append(f"vos_{copy} pos_{copy} 0 {{vos_{copy}}}")
    lines.append(f"vin_{copy} vin_{copy} 0 {{vin_{copy}}}")
    return lines


# transistor-level integrator

PHASES = ("p1", "p1a", "p2", "p2a", "pe", "po")
TRIM_PINS = ("trim[3]", "trim[2]", "trim[1]", "trim[0]")
INTEGRATOR_PORTS = ("vdd", "vss", "vin", "vref", "vcm", "ibias",
                    *(name for phase in PHASES for name in (phase, f"{phase}_b")), "rst", *TRIM_PINS, "vout")


def switch_lines(kit, name, size, one, other, gate, gate_b):
    lines = [instance_line(kit, f"{name}n", "n", one, gate, other, "vss", size.w, size.l, size.nf)]
    if size.kind == "tg":
        lines.append(instance_line(kit, f"{name}p", "p", one, gate_b, other, "vdd", size.w_pmos, size.l, size.nf))
    return lines


def fraction_side(kit, unit_side, fraction):
    """Side of a square MIM capacitor of `fraction` of the unit, on the kit's grid."""
    target = fraction * capacitors.capacitance(kit, unit_side, unit_side)
    side = round(capacitors.square_side_for_capacitance(kit, target) / kit.GRID) * kit.GRID
    if side < kit.MIM_SIDE_MIN:
        raise NetlistError(f"a capacitor of {fraction:g} unit needs a side of {side:.3f} um, "
                           f"under the kit's {kit.MIM_SIDE_MIN} um")
    return round(side, 6)


def integrator_subckt(kit, table, switches):
    """The compensated integrator around the OTA subcircuit. Every capacitor's top plate is
    written first; the bottom plates sit on driven nodes, never on the op-amp input."""
    side = float(table["unit_side_um"])
    fixed = float(table["trim_fixed_units"])
    bits = [float(one) for one in table["trim_bits_units"]]
    if len(bits) != len(TRIM_PINS):
        raise NetlistError(f"the trim has {len(bits)} bits, and the cell has {len(TRIM_PINS)} trim pins")
    whole = int(fixed)
    rest = fixed - whole

    def units(name, top, bottom, count):
        return [kit.mim_instance(f"{name}_{number}", top, bottom, side, side) for number in range(count)]

    def part(name, top, bottom, fraction):
        found = fraction_side(kit, side, fraction)
        return [kit.mim_instance(name, top, bottom, found, found)]

    lines = [f".subckt integrator {' '.join(INTEGRATOR_PORTS)}",
             "xota vcm inn vout ibias vdd vss ota"]

    # input capacitor and its switches
    lines += units("cc1", "x", "c1b", 1)
    lines += switch_lines(kit, "sin", switches["signal"], "c1b", "vin", "p1", "p1_b")
    lines += switch_lines(kit, "sc1", switches["vref"], "c1b", "vref", "p2", "p2_b")

    # C3, switched on the virtual-ground side by the advanced phases
    lines += units("cc3", "c3t", "vout", 1)
    lines += switch_lines(kit, "sc3r", switches["vref"], "c3t", "vref", "p1a", "p1a_b")
    lines += switch_lines(kit, "sc3x", switches["vref"], "c3t", "x", "p2a", "p2a_b")

    # holding capacitor, top plate on the op-amp input
    lines += units("cch", "inn", "hb", 1)
    lines += switch_lines(kit, "shr", switches["vref"], "hb", "vref", "pe", "pe_b")
    lines += switch_lines(kit, "shx", switches["vref"], "hb", "x", "po", "po_b")

    # x to the op-amp input in e, and its antiphase dummy on the op-amp side where it has one
    x = switches["x"]
    lines += switch_lines(kit, "sx", x, "x", "inn", "pe", "pe_b")
    if x.w_dummy > 0:
        lines.append(instance_line(kit, "sxd", "n", "inn", "pe_b", "inn", "vss", x.w_dummy, x.l, x.nf))

    # C2: whole units, the fixed fraction, and the trim bits switched at their bottom plates
    lines += units("cc2", "x", "vout", whole)
    if rest > 1e-9:
        lines += part("cc2f", "x", "vout", rest)
    trim = switches["trim"]
    for bit, (pin, fraction) in enumerate(zip(reversed(TRIM_PINS), bits)):
        lines += part(f"cct{bit}", "x", f"tb{bit}", fraction)
        lines += switch_lines(kit, f"st{bit}", trim, f"tb{bit}", "vout", pin, f"trim_b{bit}")
        lines.append(instance_line(kit, f"sto{bit}n", "n", f"tb{bit}", f"trim_b{bit}", "vref", "vss",
                                   trim.w, trim.l, trim.nf))
        lines.append(instance_line(kit, f"it{bit}n", "n", f"trim_b{bit}", pin, "vss", "vss", trim.w, trim.l, trim.nf))
        lines.append(instance_line(kit, f"it{bit}p", "p", f"trim_b{bit}", pin, "vdd", "vdd", trim.w_pmos, trim.l,
                                   trim.nf))

    # reset across C2, with its own inverter of the trim switch's size when it is a gate
    reset = switches["reset"]
    lines += switch_lines(kit, "srst", reset, "x", "vout", "rst", "rst_b")
    if reset.kind == "tg":
        lines.append(instance_line(kit, "irstn", "n", "rst_b", "rst", "vss", "vss", trim.w, trim.l, trim.nf))
        lines.append(instance_line(kit, "irstp", "p", "rst_b", "rst", "vdd", "vdd", trim.w_pmos, trim.l, trim.nf))

    # load on vout where the kit's op-amp needs one to stay stable in 2o
    load = getattr(kit, "OUTPUT_LOAD_UNITS", 0)
    if isinstance(load, bool) or not isinstance(load, int) or load < 0:
        raise NetlistError(f"kit '{kit.NAME}' gives OUTPUT_LOAD_UNITS as {load!r}, and a whole number of units "
                           f"from 0 is needed")
    lines += units("ccl", "vout", "vss", load)
    lines.append(".ends integrator")
    return lines


def write_integrator(kit, table, switches, path, command):
    text = [f"* written by: {command}", *integrator_subckt(kit, table, switches), ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text))
    return Path(path)


# the integrator benches' settings on each kit: the step bench's swing about vref, the offset
# bench's vin step and its Vos, and the solver's tolerances; sign-off's [spice] include and
# the project's own bench decks load them ahead of the deck
LEVELS = (("vs", "STEP_SWING"), ("vstep", "GAIN_STEP"), ("vos", "OFFSET_VOS"))
# the solver's relative, charge and truncation tolerances, each with the loosest value taken; the
# offset bench has charge and truncation tolerances of its own
TOLERANCES = (("bench_reltol", "BENCH_RELTOL", 1e-3), ("bench_chgtol", "BENCH_CHGTOL", 1e-14),
              ("bench_trtol", "BENCH_TRTOL", 100), ("offset_chgtol", "OFFSET_CHGTOL", 1e-14),
              ("offset_trtol", "OFFSET_TRTOL", 100))


def bench_setting_lines(kit):
    values = []
    for name, constant in LEVELS:
        value = getattr(kit, constant, None)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < kit.VDD / 2:
            raise NetlistError(f"kit '{kit.NAME}' gives {constant} as {value!r}, and a level between 0 and "
                               f"VDD/2 ({kit.VDD / 2:g} V) is needed")
        values.append(f"{name}={value:g}")
    for name, constant, largest in TOLERANCES:
        value = getattr(kit, constant, None)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value <= largest:
            raise NetlistError(f"kit '{kit.NAME}' gives {constant} as {value!r}, and a value over 0 and "
                               f"at most {largest:g} is needed")
        values.append(f"{name}={value:g}")
    return [f".param {' '.join(values)}"]


def write_bench_settings(kit, path, command):
    text = [f"* written by: {command}",
            "* integrator bench settings of this kit: the step bench's swing vs about vref, the offset",
            "* bench's vin step vstep and its Vos vos, and the solver's tolerances",
            *bench_setting_lines(kit), ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text))
    return Path(path)
