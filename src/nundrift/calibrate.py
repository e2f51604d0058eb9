"""Trim calibration: one step response at the centre code gives the gain error and the code
that cancels it, and one more run at that code confirms it."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import capacitors, sizes, sizing, spice, transistor

RESPONSE_NAMES = ("rise_slope", "fall_slope")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CalibrationError(ValueError):
    pass


@dataclass(frozen=True)
class Plan:
    units: float        # C2 at the centre code, in units
    fixed: float        # the part of C2 that no bit switches
    bits: tuple         # trim bits, least significant first, in units
    centre: int

    @property
    def codes(self):
        return range(2 ** len(self.bits))

    def c2(self, code):
        return sizing.c2_at({"fixed": self.fixed, "bits": self.bits}, code)

    def ideal_increment(self):
        return capacitors.increment(1, self.units, 1)

    def predicted(self, error, code):
        """Gain error left at `code` for a gain error `error` at the centre code: the increment
        goes as 1/(C2 (C2 + C3)) with C1 and C3 one unit each."""
        return (1 + error) * (1 + sizing.trim_error({"fixed": self.fixed, "bits": self.bits}, code, self.units)) - 1


def read_plan(path):
    table, _ = sizes.read_integrator(path)
    bits = table["trim_bits_units"]
    if not isinstance(bits, list) or not bits or not all(
            isinstance(one, (int, float)) and not isinstance(one, bool) and one > 0 for one in bits):
        raise CalibrationError(f"{path}: the trim bits must be a list of positive sizes, not {bits!r}")
    plan = Plan(float(table["c2_units"]), float(table["trim_fixed_units"]), tuple(float(one) for one in bits),
                sizing.TRIM_CENTRE)
    if not math.isclose(plan.c2(plan.centre), plan.units, rel_tol=1e-9):
        raise CalibrationError(f"{path}: code {plan.centre} gives {plan.c2(plan.centre):g} units of C2, "
                               f"not the {plan.units:g} of the design")
    return plan


def read_response(text, where="the step response"):
    """The two slopes that the step bench prints, in volts a period."""
    found = {}
    for line in text.splitlines():
        for name in RESPONSE_NAMES:
            match = re.match(rf"^\s*{name}\s*=\s*(\S+)\s*$", line)
            if not match:
                continue
            raw = match.group(1)
            if not re.fullmatch(NUMBER, raw):
                raise CalibrationError(f"{where}: '{line.strip()}' does not give a number")
            value = float(raw)
            if not math.isfinite(value):
                raise CalibrationError(f"{where}: '{line.strip()}' is not finite")
            if name in found and found[name] != value:
                raise CalibrationError(f"{where} gives {name} twice, {found[name]:g} and {value:g}")
            found[name] = value
    missing = [name for name in RESPONSE_NAMES if name not in found]
    if missing:
        raise CalibrationError(f"{where} has no {' or '.join(missing)}")
    return found["rise_slope"], found["fall_slope"]


def gain_error(rise, fall, plan, swing):
    """Relative error of the step increment against C1 C3/(C2 (C2 + C3)) at the centre code."""
    for name, value in (("rise", rise), ("fall", fall), ("swing", swing)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise CalibrationError(f"the {name} slope is not a finite number: {value!r}")
    if swing <= 0:
        raise CalibrationError(f"the step swing must be positive, not {swing:g} V")
    if rise == 0 or fall == 0 or (rise > 0) == (fall > 0):
        raise CalibrationError(f"the slopes {rise:g} and {fall:g} V a period are not the response to steps "
                               f"of both signs, which move the output in opposite senses")
    return abs(rise - fall) / (2 * swing) / plan.ideal_increment() - 1


@dataclass(frozen=True)
class Choice:
    error: float        # at the centre code
    code: int
    predicted: float    # left at the code
    beyond: bool        # the error is beyond the trim range and the code is an end code

    def describe(self, plan):
        text = (f"gain error at code {plan.centre}: {100 * self.error:+.4f} %; code {self.code} "
                f"leaves {100 * self.predicted:+.4f} %")
        if self.beyond:
            text += f"; the error is beyond the trim range, so the end code {self.code} is kept"
        return text


def choose(error, plan):
    """The code with the least predicted error, the lower code on a tie."""
    left = [(abs(plan.predicted(error, code)), code) for code in plan.codes]
    _, code = min(left)
    predicted = plan.predicted(error, code)
    last = len(plan.codes) - 1
    beyond = False
    if code in (0, last):
        neighbour = 1 if code == 0 else last - 1
        half_step = abs(plan.predicted(error, code) - plan.predicted(error, neighbour)) / 2
        beyond = abs(predicted) > half_step and (predicted < 0) == (code == 0)
    return Choice(error, code, predicted, beyond)


def confirm(kit, root, folder, code, corner="tt"):
    figures, _ = transistor.step_slopes(kit, root, Path(folder), code, corner)
    return figures["step_error_signed_pct"] / 100


def calibrate(kit, root, folder, corner="tt", response=None):
    """Reads the step response at the centre code (from a bench log, or a run of the step bench on
    the committed schematic), picks the code and confirms it with one more run."""
    root, folder = Path(root), Path(folder)
    plan = read_plan(root / "design" / kit.NAME / "sizes.toml")
    if response is None:
        _, result = transistor.step_slopes(kit, root, folder / f"code{plan.centre}", plan.centre, corner)
        text, where = result.stdout, folder / f"code{plan.centre}"
    else:
        response = Path(response)
        if not response.is_file():
            raise CalibrationError(f"no step response at {response}")
        text, where = response.read_text(errors="replace"), response
    rise, fall = read_response(text, where)
    # the step bench swings vin by the kit's STEP_SWING either side of vref
    choice = choose(gain_error(rise, fall, plan, kit.STEP_SWING), plan)
    confirmed = confirm(kit, root, folder / f"code{choice.code}_confirm", choice.code, corner)
    return plan, (rise, fall), choice, confirmed


SWEEP_MARK = "trim_sweep_code"
# ngspice time limit of the one-session sweep, per code
SWEEP_SECONDS = 600


def sweep_deck(kit, root, plan, corner="tt"):
    """Every code in one ngspice session: the step bench's own control section once a code, after
    its trim bits and every parameter that the section alters are set by alterparam and the circuit
    is reset, as the trim bench does."""
    deck = transistor.bench_deck(kit, root, "int_step", corner)
    head, found, rest = deck.partition("\n.control\n")
    body, found_end, tail = rest.partition("\n.endc\n")
    if not found or not found_end or ".control" in tail:
        raise CalibrationError("the step bench has no single .control section to repeat once a code")

    starts = {}
    for name in re.findall(r"^alterparam\s+(\w+)\s*=", body, re.MULTILINE):
        values = re.findall(rf"^\.param\b.*?(?<![\w.]){name}=(\S+)", head, re.MULTILINE)
        if len(values) != 1:
            raise CalibrationError(f"the step bench alters '{name}', and has {len(values)} .param values for it")
        starts[name] = values[0]
    for name in transistor.TRIM_PARAMS:
        if not re.search(rf"^\.param\b.*(?<![\w.]){name}=", head, re.MULTILINE):
            raise CalibrationError(f"the step bench has no .param line for the trim bit '{name}'")

    loop = []
    for code in plan.codes:
        loop += [f"echo {SWEEP_MARK} = {code}",
                 *(f"alterparam {name}={value}" for name, value in transistor.code_params(code).items()),
                 *(f"alterparam {name}={value}" for name, value in starts.items()),
                 "reset", body,
                 # the code's figures are printed, and its plots would only hold memory
                 "destroy all"]
    return "\n".join([head, ".control", *loop, ".endc", tail])


def sweep_outputs(kit, root, folder, corner="tt"):
    """The plan and each code's part of the one-session sweep's output."""
    root, folder = Path(root), Path(folder)
    plan = read_plan(root / "design" / kit.NAME / "sizes.toml")
    deck = sweep_deck(kit, root, plan, corner)
    result = spice.run(deck, folder, name="int_step_sweep", timeout=SWEEP_SECONDS * len(plan.codes), kit=kit)

    parts = []
    for line in result.stdout.splitlines():
        match = re.match(rf"^\s*{SWEEP_MARK}\s*=\s*(\d+)\s*$", line)
        if match:
            parts.append((int(match.group(1)), []))
        elif parts:
            parts[-1][1].append(line)
    codes = [code for code, _ in parts]
    if codes != list(plan.codes):
        raise CalibrationError(f"the sweep in {folder} gave codes {codes}, not 0 to {len(plan.codes) - 1}")
    return plan, {code: "\n".join(lines) + "\n" for code, lines in parts}


def code_errors(outputs, folder):
    """The step error at each code from its part of the sweep's output."""
    return {code: spice.parse_figures(text, ["step_error_signed_pct"], f"{folder}, code {code}")
            ["step_error_signed_pct"] / 100 for code, text in outputs.items()}


def sweep(kit, root, folder, corner="tt"):
    """The step error at every code, the second simulation of the calibration."""
    plan, outputs = sweep_outputs(kit, root, folder, corner)
    return plan, code_errors(outputs, folder)


def best_code(errors):
    """The code with the least error magnitude in a sweep, the lower code on a tie."""
    if not errors:
        raise CalibrationError("the sweep holds no codes")
    return min((abs(error), code) for code, error in errors.items())[1]
