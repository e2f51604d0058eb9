import math
import re
import shutil
from pathlib import Path

import pytest

from nundrift import calibrate, cli, kits, spice, transistor

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.load("sky130")
PLAN = calibrate.read_plan(ROOT / "design" / "sky130" / "sizes.toml")
DRIFT = 1.0e-4


def response(error, drift=DRIFT, swing=KIT.STEP_SWING):
    # an inverting integrator: +swing drives the output down
    increment = PLAN.ideal_increment() * (1 + error)
    return f"rise_slope = {-increment * swing + drift:.9e}\nfall_slope = {increment * swing + drift:.9e}\n"


def error_for_code(fractional):
    # the error at code 8 that a fractional code would trim out exactly
    c2 = PLAN.fixed + fractional * PLAN.bits[0]
    return c2 * (c2 + 1) / (PLAN.units * (PLAN.units + 1)) - 1


def pick(text):
    rise, fall = calibrate.read_response(text)
    return calibrate.choose(calibrate.gain_error(rise, fall, PLAN, KIT.STEP_SWING), PLAN)


def test_plan_of_the_design():
    assert PLAN.units == 25 and PLAN.fixed == 24.75 and PLAN.centre == 8
    assert PLAN.bits == (1 / 32, 1 / 16, 1 / 8, 1 / 4)
    assert PLAN.c2(8) == 25 and PLAN.c2(0) == 24.75 and PLAN.c2(15) == 24.75 + 15 / 32


def test_error_read_back_from_the_slopes():
    rise, fall = calibrate.read_response(response(0.0123))
    assert calibrate.gain_error(rise, fall, PLAN, KIT.STEP_SWING) == pytest.approx(0.0123, abs=1e-8)


@pytest.mark.parametrize("change, code", [(0.006, 3), (-0.005, 12), (0.002, 6), (-0.003, 10)])
def test_capacitor_errors_of_both_signs(change, code):
    # C2 larger than 25 units lowers the gain and needs a lower code; the code whose own C2
    # change brings the planted C2 nearest 25 units is the answer
    c2 = PLAN.units * (1 + change)
    error = PLAN.units * (PLAN.units + 1) / (c2 * (c2 + 1)) - 1
    nearest = min(PLAN.codes, key=lambda one: abs(c2 + PLAN.c2(one) - 2 * PLAN.units))
    choice = pick(response(error))
    assert choice.code == nearest == code
    assert not choice.beyond
    assert abs(choice.predicted) < 0.5 * 0.00246


@pytest.mark.parametrize("fractional, code", [(9.45, 9), (9.55, 10), (3.55, 4), (3.45, 3)])
def test_least_error_in_both_orders(fractional, code):
    error = error_for_code(fractional)
    choice = pick(response(error))
    lower, upper = abs(PLAN.predicted(error, int(fractional))), abs(PLAN.predicted(error, int(fractional) + 1))
    assert lower != upper
    assert choice.code == code
    assert abs(choice.predicted) == pytest.approx(min(lower, upper), rel=1e-5)


def test_centre_code_for_no_error():
    choice = pick(response(0.0))
    assert choice.code == 8 and choice.predicted == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("fractional, code, beyond", [
    (-0.45, 0, False), (-0.55, 0, True), (15.45, 15, False), (15.55, 15, True), (-3, 0, True), (19, 15, True)])
def test_ends_of_the_range(fractional, code, beyond):
    choice = pick(response(error_for_code(fractional)))
    assert choice.code == code
    assert choice.beyond is beyond
    assert ("beyond the trim range" in choice.describe(PLAN)) is beyond


@pytest.mark.parametrize("text, message", [
    ("", "no rise_slope or fall_slope"),
    ("rise_slope = -1.0e-3\n", "no fall_slope"),
    ("fall_slope = 1.0e-3\n", "no rise_slope"),
    ("rise_slope = -1.0e-3\nfall_slope = abc\n", "does not give a number"),
    ("rise_slope = -1.0e-3\nfall_slope = 1.0e-3V\n", "does not give a number"),
    ("rise_slope = nan\nfall_slope = 1.0e-3\n", "does not give a number"),
    ("rise_slope = -1.0e-3\nfall_slope = 1e999\n", "not finite"),
    ("rise_slope = -1.0e-3\nrise_slope = -1.1e-3\nfall_slope = 1.0e-3\n", "twice"),
])
def test_garbled_response_fails(text, message):
    with pytest.raises(calibrate.CalibrationError, match=message):
        calibrate.read_response(text)


@pytest.mark.parametrize("rise, fall", [(1.0e-3, 1.1e-3), (-1.0e-3, -1.1e-3), (0.0, 1.0e-3), (-1.0e-3, 0.0)])
def test_slopes_that_are_no_step_response_fail(rise, fall):
    with pytest.raises(calibrate.CalibrationError, match="opposite senses"):
        calibrate.gain_error(rise, fall, PLAN, KIT.STEP_SWING)


def test_plan_without_centre_fails(tmp_path):
    design = tmp_path / "sizes.toml"
    text = (ROOT / "design" / "sky130" / "sizes.toml").read_text()
    design.write_text(text.replace("trim_fixed_units = 24.75", "trim_fixed_units = 24.5"))
    with pytest.raises(calibrate.CalibrationError, match="code 8 gives 24.75 units"):
        calibrate.read_plan(design)


def test_plan_with_garbled_bits_fails(tmp_path):
    design = tmp_path / "sizes.toml"
    text = (ROOT / "design" / "sky130" / "sizes.toml").read_text()
    design.write_text(re.sub(r"trim_bits_units = .*", 'trim_bits_units = [0.03125, "x"]', text))
    with pytest.raises(calibrate.CalibrationError, match="trim bits"):
        calibrate.read_plan(design)


def test_sweep_best_code_in_both_orders():
    assert calibrate.best_code({9: 0.0010, 10: -0.0014}) == 9
    assert calibrate.best_code({9: 0.0014, 10: -0.0010}) == 10
    with pytest.raises(calibrate.CalibrationError, match="no codes"):
        calibrate.best_code({})


# the deck's own arithmetic, cut from the trim bench and run on a given error

BLOCK = re.compile(r"\* 2\. the calibration.*?(?=alterparam trim3)", re.DOTALL)
SHOWN = ("trim_code", "predicted_error_pct", "trim_beyond", "bit3", "bit2", "bit1", "bit0")


def deck_choice(error, folder):
    text = (ROOT / "benches" / "int_trim.sp").read_text()
    block = BLOCK.search(text)
    assert block, "the trim bench has no calibration block"
    deck = ["calibration block", "vone one 0 1", "rone one 0 1", ".control", "op", f"let error = {error!r}",
            block.group(0), f"print {' '.join(SHOWN)}", ".endc", ".end"]
    return spice.run(deck, folder, name="block", kit=KIT).figures(SHOWN)


@pytest.mark.parametrize("fractional", [9.45, 9.55, 3.45, 3.55, 8.0, -0.55, -0.45, 15.45, 15.55, -3, 19])
def test_deck_arithmetic_matches_the_routine(fractional, tmp_path):
    error = error_for_code(fractional)
    choice = calibrate.choose(error, PLAN)
    found = deck_choice(error, tmp_path)
    assert int(found["trim_code"]) == choice.code
    assert found["predicted_error_pct"] == pytest.approx(100 * choice.predicted, abs=1e-5)
    assert bool(found["trim_beyond"]) is choice.beyond
    assert sum(int(found[f"bit{bit}"]) << bit for bit in range(4)) == choice.code


def test_deck_constants_match_the_sizes_file():
    text = (ROOT / "benches" / "int_trim.sp").read_text()
    fixed, step = re.search(r"let c2_units = ([\d.]+) \+ code/(\d+)", text).groups()
    assert float(fixed) == PLAN.fixed and 1 / float(step) == PLAN.bits[0]
    assert "25*26" in text and math.isclose(0.04 * 0.04 / 1.04, PLAN.ideal_increment())


# command line

def test_command_on_an_unknown_kit_fails(capsys):
    assert cli.main(["calibrate", "--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


def test_command_on_a_missing_response_fails(tmp_path, capsys):
    assert cli.main(["calibrate", "--kit", "sky130", "--root", str(ROOT),
                     "--response", str(tmp_path / "none.log")]) == 2
    assert "no step response at" in capsys.readouterr().err


def test_command_on_a_garbled_response_fails(tmp_path, capsys):
    log = tmp_path / "int_step.log"
    log.write_text("rise_slope = -9.7e-4\nfall_slope = garbled\n")
    assert cli.main(["calibrate", "--kit", "sky130", "--root", str(ROOT), "--response", str(log)]) == 2
    assert "fall_slope = garbled" in capsys.readouterr().err


def test_command_on_an_unknown_corner_fails(capsys):
    assert cli.main(["calibrate", "--kit", "sky130", "--root", str(ROOT), "--corner", "nokit_corner"]) == 2
    assert "nokit_corner" in capsys.readouterr().err


def test_command_reads_a_response_and_confirms(tmp_path, capsys):
    # a response that code 10 trims exactly, then one confirming run of the design at code 10
    log = tmp_path / "int_step.log"
    log.write_text("ngspice output\n" + response(error_for_code(10.0)))
    root = tmp_path / "project"
    for folder in ("benches", "design"):
        shutil.copytree(ROOT / folder, root / folder)
    assert cli.main(["calibrate", "--kit", "sky130", "--root", str(root), "--response", str(log)]) == 0
    shown = capsys.readouterr().out
    assert "code 10 leaves +0.0000 %" in shown
    assert "confirmed at code 10: step error" in shown
    assert (root / "build" / "sky130" / "calibrate" / "tt" / "code10_confirm" / "int_step.out").is_file()


def test_bench_parameters_are_checked():
    with pytest.raises(transistor.BenchError, match="outside 0 to 15"):
        transistor.code_params(16)
    with pytest.raises(transistor.BenchError, match="outside 0 to 15"):
        transistor.code_params(-1)
    with pytest.raises(transistor.BenchError, match="outside 0 to 15"):
        transistor.code_params(True)
    with pytest.raises(transistor.BenchError, match="0 .param lines for 'nokit_param'"):
        transistor.bench_deck(KIT, ROOT, "int_step", "tt", params={"nokit_param": 1})
    deck = transistor.bench_deck(KIT, ROOT, "int_step", "tt", params=transistor.code_params(5))
    assert ".param trim3=0 trim2=1 trim1=0 trim0=1" in deck


# the one-session sweep

def bench_copy(folder, change=None):
    for name in ("benches", "design"):
        shutil.copytree(ROOT / name, folder / name)
    if change:
        path = folder / "benches" / "int_step.sp"
        text = path.read_text()
        assert change(text) != text, "the change finds nothing in the step bench"
        path.write_text(change(text))
    return folder


def test_sweep_deck_repeats_the_benchs_control_section():
    deck = calibrate.sweep_deck(KIT, ROOT, PLAN)
    bench = transistor.bench_deck(KIT, ROOT, "int_step", "tt")
    control = bench.split("\n.control\n")[1].split("\n.endc\n")[0]
    assert deck.count(".control") == 1 and deck.count(control) == len(PLAN.codes)
    assert deck.split("\n.control\n")[0] == bench.split("\n.control\n")[0]
    codes = re.findall(r"^echo trim_sweep_code = (\d+)$", deck, re.MULTILINE)
    assert codes == [str(code) for code in PLAN.codes]
    # code 5 sets its bits, vin back above vref, then resets
    at = deck.index("echo trim_sweep_code = 5\n")
    assert deck[at:].split("\nreset\n")[0].splitlines()[1:] == [
        "alterparam trim0=1", "alterparam trim1=0", "alterparam trim2=1", "alterparam trim3=0",
        "alterparam polarity=1"]


def test_sweep_deck_follows_the_bench(tmp_path):
    root = bench_copy(tmp_path, lambda text: text.replace("93.75u", "62.5u").replace("at=93.741u", "at=62.491u"))
    deck = calibrate.sweep_deck(KIT, root, PLAN)
    assert deck.count("tran 2n 62.5u 0 10n") == 2 * len(PLAN.codes) and "93.75u" not in deck


def test_sweep_deck_needs_the_altered_parameters(tmp_path):
    root = bench_copy(tmp_path, lambda text: text.replace(".param polarity=1\n", "vpolarity polarity 0 1\n"))
    with pytest.raises(calibrate.CalibrationError, match="alters 'polarity', and has 0 .param values"):
        calibrate.sweep_deck(KIT, root, PLAN)


def test_sweep_deck_needs_one_control_section(tmp_path):
    root = bench_copy(tmp_path, lambda text: text.replace(".control\n", "").replace(".endc\n", ""))
    with pytest.raises(calibrate.CalibrationError, match="no single .control section"):
        calibrate.sweep_deck(KIT, root, PLAN)


def sweep_output(codes, error="-1.0e-02"):
    return "".join(f"trim_sweep_code = {code}\nstep_error_signed_pct = {error}\n" for code in codes)


def test_sweep_splits_the_output_by_code(tmp_path, monkeypatch):
    monkeypatch.setattr(calibrate.spice, "run",
                        lambda deck, folder, **options: spice.Result(folder, sweep_output(PLAN.codes), ""))
    plan, errors = calibrate.sweep(KIT, ROOT, tmp_path)
    assert plan == PLAN and errors == {code: pytest.approx(-1e-4) for code in PLAN.codes}


@pytest.mark.parametrize("codes", [range(15), [*range(8), 9, 8, *range(10, 16)], [*range(16), 15]])
def test_sweep_with_a_code_missing_or_out_of_order_fails(tmp_path, monkeypatch, codes):
    monkeypatch.setattr(calibrate.spice, "run",
                        lambda deck, folder, **options: spice.Result(folder, sweep_output(codes), ""))
    with pytest.raises(calibrate.CalibrationError, match="gave codes"):
        calibrate.sweep(KIT, ROOT, tmp_path)


def test_sweep_with_a_garbled_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(calibrate.spice, "run", lambda deck, folder, **options: spice.Result(
        folder, sweep_output(PLAN.codes).replace("= -1.0e-02", "= nan", 1), ""))
    with pytest.raises(spice.SpiceError, match="code 0: 'step_error_signed_pct = nan'"):
        calibrate.sweep(KIT, ROOT, tmp_path)
