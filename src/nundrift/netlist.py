"""SPICE netlists written from the sizes."""

from dataclasses import dataclass
from pathlib import Path

import sympy

from . import ota


def device_line(kit, one, size):
    model = kit.NMOS if one.kind == "n" else kit.PMOS
    return (f"x{one.name} {one.drain} {one.gate} {one.source} {one.bulk} {model} "
            f"w={size.total_width:g} l={size.l:g} nf={size.nf}")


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


def ideal_integrator_lines(circuit, copy, values, unit, gain, advanced=(), capacitor_lines=None):
    """One copy of a circuit by phases: ideal switches (conductances gon and goff), capacitors of
    `unit` farads per unit, and the op-amp as a VCVS of `gain` with its offset source
    vos_<copy> at the non-inverting input. A reset switch across C2 is driven by rst."""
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
            lines.append(f"bs{number}_{copy} {node(switch.a)} {node(switch.b)} "
                         f"i=(v({node(switch.a)})-v({node(switch.b)}))*(goff+gon*v({switch_net(switch, advanced)}))")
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
