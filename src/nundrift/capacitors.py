"""Matching, kT/C size and Monte Carlo of the MIM unit capacitor."""

import math
import statistics
import time
from dataclasses import dataclass
from pathlib import Path

from . import kits, spice

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
MIM_DATA = ("MIM", "MIM_AREA_CAP", "MIM_PERIMETER_CAP", "MIM_EDGE", "MIM_MISMATCH",
            "MIM_SIDE_MIN", "MIM_SIDE_MAX", "GRID", "mim_model_lines", "mim_instance")
FREQUENCY = 1e6


class CapacitorError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    side: float
    area: float
    capacitance: float
    sigma: float
    increment_sigma: float
    limited_by: str


@dataclass(frozen=True)
class MonteCarlo:
    kit: str
    side: float
    seeds: int
    increments: tuple
    mean_capacitance: float
    unit_sigma: float
    sigma: float
    expected: float
    seconds: float

    @property
    def ratio(self):
        return self.sigma / self.expected


def positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CapacitorError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def count(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
        raise CapacitorError(f"{name} must be a positive whole number of units, not {value!r}")
    return value


def mim_kit(kit):
    if isinstance(kit, str):
        kit = kits.load(kit)
    missing = [name for name in MIM_DATA if not hasattr(kit, name)]
    if missing:
        name = getattr(kit, "NAME", repr(kit))
        raise CapacitorError(f"kit '{name}' has no MIM data ({', '.join(missing)})")
    return kit


# matching

def unit_sigma(area, coefficient):
    return positive(coefficient, "mismatch coefficient") / math.sqrt(positive(area, "area"))


def increment(first, second, third):
    first, second, third = positive(first, "C1"), positive(second, "C2"), positive(third, "C3")
    return first * third / (second * (second + third))


def increment_factor(first=1, second=25, third=1):
    first, second, third = count(first, "C1 units"), count(second, "C2 units"), count(third, "C3 units")
    share_third = second / (second + third)
    share_second = (2 * second + third) / (second + third)
    return math.sqrt(1 / first + share_third ** 2 / third + share_second ** 2 / second)


def increment_sigma(sigma, first=1, second=25, third=1):
    return positive(sigma, "unit sigma") * increment_factor(first, second, third)


# unit geometry

def capacitance(kit, width, length):
    kit = mim_kit(kit)
    width, length = positive(width, "width"), positive(length, "length")
    return (kit.MIM_AREA_CAP * (width + kit.MIM_EDGE) * (length + kit.MIM_EDGE)
            + kit.MIM_PERIMETER_CAP * 2 * (width + length))


def matching_area(kit, width, length):
    kit = mim_kit(kit)
    return (positive(width, "width") + kit.MIM_EDGE) * (positive(length, "length") + kit.MIM_EDGE)


def ktc_capacitance(noise, temperature):
    kelvin = temperature + ZERO_CELSIUS
    if kelvin <= 0:
        raise CapacitorError(f"temperature {temperature} C is below absolute zero")
    return BOLTZMANN * kelvin / positive(noise, "noise") ** 2


def ktc_noise(capacitance, temperature):
    return math.sqrt(BOLTZMANN * (temperature + ZERO_CELSIUS) / positive(capacitance, "capacitance"))


def square_side_for_capacitance(kit, target):
    # solves MIM_AREA_CAP*(s + edge)^2 + 4*MIM_PERIMETER_CAP*s = target for s
    a = kit.MIM_AREA_CAP
    b = 2 * a * kit.MIM_EDGE + 4 * kit.MIM_PERIMETER_CAP
    c = a * kit.MIM_EDGE ** 2 - target
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def size_unit(kit, share, sigmas=3.0, noise=250e-6, temperature=125.0, first=1, second=25, third=1,
              coefficient=None):
    """Smallest square unit whose increment error at `sigmas` fits `share` (a fraction), on the kit's grid."""
    kit = mim_kit(kit)
    share = positive(share, "share")
    sigmas = positive(sigmas, "sigmas")
    coefficient = kit.MIM_MISMATCH if coefficient is None else positive(coefficient, "mismatch coefficient")
    factor = increment_factor(first, second, third)

    # the three lower bounds on the side
    needed = (sigmas * factor * coefficient / share) ** 2
    bounds = {"matching": math.sqrt(needed) - kit.MIM_EDGE, "minimum side": kit.MIM_SIDE_MIN}
    smallest = 0.0
    if noise is not None:
        smallest = ktc_capacitance(noise, temperature)
        bounds["noise"] = square_side_for_capacitance(kit, smallest)
    limited_by = max(bounds, key=bounds.get)

    # round up, then step on until both targets hold
    steps = math.ceil(bounds[limited_by] / kit.GRID - 1e-9)
    while True:
        side = round(steps * kit.GRID, 6)
        sigma = unit_sigma(matching_area(kit, side, side), coefficient)
        if sigmas * sigma * factor <= share and capacitance(kit, side, side) >= smallest:
            break
        steps += 1
    if side > kit.MIM_SIDE_MAX:
        raise CapacitorError(f"a unit of {side:.3f} um is wider than the {kit.NAME} MIM limit "
                             f"of {kit.MIM_SIDE_MAX} um")

    return Unit(side, side * side, capacitance(kit, side, side), sigma, sigma * factor, limited_by)


# yield

def normal_below(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def step_yield(limit, sigma, offset=0.0):
    """Fraction of a normal error with mean `offset` that stays inside +-limit."""
    limit, sigma = positive(limit, "limit"), positive(sigma, "sigma")
    if not math.isfinite(offset):
        raise CapacitorError(f"offset must be finite, not {offset!r}")
    return normal_below((limit - offset) / sigma) - normal_below((-limit - offset) / sigma)


# Monte Carlo with the kit's models

def monte_carlo_deck(kit, side, seeds=200, second=25, lines=None):
    kit = mim_kit(kit)
    side = positive(side, "side")
    seeds = count(seeds, "seeds")
    second = count(second, "C2 units")
    if seeds < 2:
        raise CapacitorError("the Monte Carlo needs at least 2 seeds")
    names = capacitor_names(second)
    lines = kit.mim_model_lines("tt", mismatch=True) if lines is None else list(lines)

    # every capacitor is driven by its own ac source
    deck = [f"MIM unit Monte Carlo on {kit.NAME}", *lines]
    for name in names:
        deck.append(kit.mim_instance(name, name, "0", side, side))
        deck.append(f"v{name} {name} 0 dc 0 ac 1")

    # mc_source parses the netlist again, so every instance draws a new mismatch sample per seed
    deck += [".control", "set num_threads=1", "set numdgt=12"]
    for seed in range(1, seeds + 1):
        deck += [f"setseed {seed}", "mc_source", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        for name in names:
            deck.append(f"let {name}_{seed} = -imag(i(v{name}))/(2*pi*{FREQUENCY:g})")
        deck.append("print " + " ".join(f"{name}_{seed}" for name in names))
        deck.append("destroy all")
    deck += [".endc", ".end"]
    return "\n".join(deck) + "\n"


def capacitor_names(second=25):
    return ["first", "third", *(f"second{index:02d}" for index in range(1, second + 1))]


def monte_carlo_increment(kit, unit, folder, seeds=200, second=25, lines=None, timeout=240):
    """Runs C1, C3 and the C2 units in ngspice with mismatch on; `unit` is a Unit or a side in um."""
    kit = mim_kit(kit)
    side = unit.side if isinstance(unit, Unit) else unit
    deck = monte_carlo_deck(kit, side, seeds, second, lines)
    names = capacitor_names(second)

    started = time.monotonic()
    result = spice.run(deck, Path(folder), name="mim_monte_carlo", timeout=timeout, kit=kit)
    seconds = time.monotonic() - started
    values = result.figures([f"{name}_{seed}" for seed in range(1, seeds + 1) for name in names])

    increments = []
    units = []
    for seed in range(1, seeds + 1):
        found = {name: values[f"{name}_{seed}"] for name in names}
        if min(found.values()) <= 0:
            raise spice.SpiceError(f"seed {seed} gave a capacitance that is not positive in {folder}")
        total = sum(found[name] for name in names[2:])
        increments.append(increment(found["first"], total, found["third"]))
        units += found.values()

    mean = statistics.fmean(units)
    return MonteCarlo(
        kit=kit.NAME,
        side=side,
        seeds=seeds,
        increments=tuple(increments),
        mean_capacitance=mean,
        unit_sigma=statistics.stdev(units) / mean,
        sigma=statistics.stdev(increments) / statistics.fmean(increments),
        expected=increment_sigma(unit_sigma(matching_area(kit, side, side), kit.MIM_MISMATCH), 1, second, 1),
        seconds=seconds,
    )
