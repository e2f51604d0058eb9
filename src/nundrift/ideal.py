"""Step and offset benches on ideal-element decks of the reconstructed circuits."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import sympy

from . import charge, netlist, reconstruction, spice

# C3's plate on the virtual-ground side is switched by the advanced phases (bottom-plate sampling)
ADVANCED = {("C3a", "x"), ("C3a", "inn"), ("C3a", "gnd")}
UNIT = 1e-12
RON = 100.0
ROFF = 1e13
FIRST, LAST = 9, 19


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    circuit: str          # "nagaraj" or "compensated"
    k: float
    gain: float
    # a small Cp holds the op-amp input in the gaps between e and o, where the loop is open;
    # the engine's prediction carries the same Cp
    cp: float = 0.001     # in units
    cq_op: float = 0.0    # charge per volt left on the op-amp side, in units
    ch_short: str = ""    # "" or "plates" (Ch shorted) or "ground" (its x-side plate on gnd)
    trim_code: int = 8
    x_ron: float = RON    # on-resistance of the switch from x to the op-amp input, ohm

    def build(self):
        if not 0 < self.k < 1:
            raise BenchError(f"k must lie between 0 and 1, not {self.k}")
        if not self.gain > 1:
            raise BenchError(f"the gain must exceed 1, not {self.gain}")
        if not self.x_ron > 0:
            raise BenchError(f"the x switch's on-resistance must be positive, not {self.x_ron}")
        if not 0 <= self.trim_code < 16:
            raise BenchError(f"trim code {self.trim_code} is outside 0 to 15")
        # C2 with the trim: code 8 is exactly 1/k units, one step is 1/32 unit
        c2 = 1 / sympy.nsimplify(self.k) + sympy.Rational(self.trim_code - 8, 32)
        if self.circuit == "nagaraj":
            return reconstruction.nagaraj(c2=c2)
        if self.circuit == "compensated":
            return reconstruction.compensated(c2=c2, cp=sympy.nsimplify(self.cp), cq_op=sympy.nsimplify(self.cq_op))
        raise BenchError(f"unknown circuit '{self.circuit}'")


def deck(case, clock, drive, title, unit=UNIT, lines=None, window=None):
    """Two copies of the circuit, p and n, with their own vin and vos (`drive` maps
    vin_p, vin_n, vos_p, vos_n to volts), sampled at the end of 2o of the window's periods."""
    first, last = window or (FIRST, LAST)
    circuit = case.build()
    values = {reconstruction.k: sympy.nsimplify(case.k)}
    # the clock runs from the start; the first period is the reset
    start = 0.0
    text = [title,
            f".param {' '.join(f'{name}={value:.9g}' for name, value in drive.items())}",
            f".param ron={RON:g} gon={1 / RON:g} goff={1 / ROFF:g} gonx={1 / case.x_ron:g}",
            f"vrst rst 0 pwl(0 1 {clock.period:.6e} 1 {clock.period + clock.edge:.6e} 0)",
            *clock.lines(start)]
    if case.cq_op:
        source = next(line for line in text if line.startswith("vpe "))
        fields = source.split("pulse(")[1].rstrip(")").split()
        fields[2] = f"{float(fields[2]) + 3 * clock.edge:.6e}"
        text.append(f"vpq pq 0 pulse({' '.join(fields)})")
    for copy in ("p", "n"):
        text += netlist.ideal_integrator_lines(circuit, copy, values, unit, case.gain, ADVANCED, lines, x_on="gonx")
        if case.cq_op:
            # the x switch's charge: cq_op V(inn) into the op-amp input once the switch is open
            # at the end of e, the same drawn from the joined node once it is closed again;
            # pq is e delayed by three edges, so neither lands while the switch is half on
            charge_f = case.cq_op * unit
            text.append(f"bqo_{copy} 0 inn_{copy} i=-{charge_f:.6e}*v(inn_{copy})*ddt(v(pq))*u(-ddt(v(pq)))")
            text.append(f"bqe_{copy} 0 x_{copy} i=-{charge_f:.6e}*v(inn_{copy})*ddt(v(pq))*u(ddt(v(pq)))")
        if case.ch_short == "plates":
            text.append(f"rshort_{copy} ha_{copy} hb_{copy} 1")
        elif case.ch_short == "ground":
            text.append(f"rshort_{copy} hb_{copy} 0 1")
        elif case.ch_short:
            raise BenchError(f"unknown Ch short '{case.ch_short}'")
    times = clock.sample_times(start + clock.period, last + 1)
    text += [".options reltol=1e-6 vntol=1e-9",
             ".control",
             f"tran 2n {times[-1] + clock.period / 8:.6e} 0 20n uic"]
    for number in (first, last):
        for copy in ("p", "n"):
            text.append(f"meas tran out_{copy}_{number} find v(out_{copy}) at={times[number]:.9e}")
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


def slopes(run, window=None):
    first, last = window or (FIRST, LAST)
    names = [f"out_{copy}_{number}" for copy in ("p", "n") for number in (first, last)]
    found = run.figures(names)
    return {copy: (found[f"out_{copy}_{last}"] - found[f"out_{copy}_{first}"]) / (last - first) for copy in ("p", "n")}


def step_bench(case, folder, clock=netlist.Clock(), swing=0.5, window=None):
    """Relative error of the step increment per period against k^2/(1+k), by two slopes
    between the ends of 2o of the window's periods (counted from 0 after the reset)."""
    drive = {"vin_p": swing, "vin_n": -swing, "vos_p": 0.0, "vos_n": 0.0}
    run = spice.run(deck(case, clock, drive, "ideal integrator step bench", window=window), Path(folder))
    found = slopes(run, window)
    increment = abs(found["p"] - found["n"]) / (2 * swing)
    return increment / (case.k**2 / (1 + case.k)) - 1


def offset_bench(case, folder, clock=netlist.Clock(), offset=0.05):
    """gamma/(k/A) from the output slopes with Vos at +offset and -offset."""
    drive = {"vin_p": 0.0, "vin_n": 0.0, "vos_p": offset, "vos_n": -offset}
    run = spice.run(deck(case, clock, drive, "ideal integrator offset bench"), Path(folder))
    found = slopes(run)
    gamma = (found["p"] - found["n"]) / (2 * offset)
    return gamma / (case.k / case.gain)


# the engine's prediction of the same figures

def sequence(expression, k_value, gain):
    numerator, denominator = sympy.fraction(sympy.cancel(sympy.sympify(expression).subs(
        {reconstruction.k: sympy.nsimplify(k_value), charge.mu: sympy.nsimplify(1 / gain)})))
    top = [float(one) for one in sympy.Poly(numerator, charge.z).all_coeffs()]
    bottom = [float(one) for one in sympy.Poly(denominator, charge.z).all_coeffs()]
    # coefficients of z^-i once both are divided by the highest power of z
    size = max(len(top), len(bottom))
    top = [0.0] * (size - len(top)) + top
    bottom = [0.0] * (size - len(bottom)) + bottom
    return np.array(top), np.array(bottom)


def filter_step(top, bottom, periods):
    """Response of top(z^-1)/bottom(z^-1) to a unit step from rest."""
    output = np.zeros(periods)
    for n in range(periods):
        total = sum(top[i] for i in range(len(top)) if n - i >= 0)
        total -= sum(bottom[i] * output[n - i] for i in range(1, len(bottom)) if n - i >= 0)
        output[n] = total / bottom[0]
    return output


def engine(case, window=None):
    """(step error, gamma/(k/A)) that the charge model predicts for the benches' method."""
    first, last = window or (FIRST, LAST)
    circuit = case.build()
    response, offset = charge.solve(circuit, with_delay=False)
    found = []
    for expression in (response, offset):
        top, bottom = sequence(expression, case.k, case.gain)
        output = filter_step(top, bottom, last + 1)
        found.append((output[last] - output[first]) / (last - first))
    step = abs(found[0]) / (case.k**2 / (1 + case.k)) - 1
    return step, found[1] / (case.k / case.gain)


# step error with the kit's own MIM capacitors and their mismatch

def mim_lines(kit, side):
    """Capacitor writers that build every unit from the kit's MIM device, C2 from separate units."""
    unit_value = None

    def writer(name, plus, minus, value):
        units = round(value / unit_value)
        if abs(units * unit_value - value) > 1e-6 * value:
            raise BenchError(f"{name} is not a whole number of units")
        return [kit.mim_instance(f"{name}_{number}", plus, minus, side, side) for number in range(units)]

    def bind(unit):
        nonlocal unit_value
        unit_value = unit
        return {name: writer for name in ("C1", "C2", "C3", "Ch")}
    return bind


def mismatch_step(kit, side, folder, seeds=20, gain=100.0, swing=0.5, clock=netlist.Clock()):
    """Step error of every seed with the kit's MIM models, mismatch on, one ngspice session."""
    from . import capacitors

    case = Case("compensated", 1 / 25, gain)
    unit = capacitors.capacitance(kit, side, side)
    drive = {"vin_p": swing, "vin_n": -swing, "vos_p": 0.0, "vos_n": 0.0}
    text = deck(case, clock, drive, f"ideal integrator step bench, {kit.NAME} MIM units", unit=unit,
                lines=mim_lines(kit, side)(unit))
    head, control = text.split(".control\n")
    body = control.split("\n")
    tran = next(line for line in body if line.startswith("tran"))
    measures = [line for line in body if line.startswith("meas")]
    # both polarities run on copy p, so that they share one mismatch sample
    loop = ["set num_threads=1"]
    measures_p = [line for line in measures if "out_p_" in line]
    for seed in range(1, seeds + 1):
        loop += [f"setseed {seed}", "mc_source", f"alter vin_p dc={swing:g}", tran]
        loop += [line.replace(" find", f"_plus_{seed} find", 1) for line in measures_p]
        loop += ["destroy all", f"alter vin_p dc={-swing:g}", tran]
        loop += [line.replace(" find", f"_minus_{seed} find", 1) for line in measures_p]
        loop.append("destroy all")
    models = "\n".join(kit.mim_model_lines("tt", mismatch=True))
    deck_text = head.replace(".options", models + "\n.options", 1) + ".control\n" + "\n".join(loop) + "\n.endc\n.end\n"
    run = spice.run(deck_text, Path(folder), timeout=600, kit=kit)
    errors = []
    for seed in range(1, seeds + 1):
        names = [f"out_p_{number}_{sign}_{seed}" for sign in ("plus", "minus") for number in (FIRST, LAST)]
        found = run.figures(names)
        slope = {sign: (found[f"out_p_{LAST}_{sign}_{seed}"] - found[f"out_p_{FIRST}_{sign}_{seed}"]) / (LAST - FIRST)
                 for sign in ("plus", "minus")}
        errors.append(abs(slope["plus"] - slope["minus"]) / (2 * swing) / (case.k**2 / (1 + case.k)) - 1)
    return errors
