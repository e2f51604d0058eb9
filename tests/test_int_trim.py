import re
import shutil
import sys
from pathlib import Path

import pytest

from nundrift import calibrate, kits, spice, transistor

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import trim_cases  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.load("sky130")

# at its own tolerances the step bench is off by up to 0.036 % at some codes (7, 11, 13, 15),
# the same in every sweep, against 0.005 % at reltol = 1e-6
SOLVER_ERROR = 0.0004


@pytest.mark.parametrize("case", ["c2_large", "c2_small", "c2_between"])
def test_calibration_picks_the_sweeps_best_code(case, tmp_path):
    root, _, _ = trim_cases.planted_root(ROOT, tmp_path / "project", KIT, trim_cases.PLANTED[case])
    plan, outputs = calibrate.sweep_outputs(KIT, root, tmp_path / "sweep")
    errors = calibrate.code_errors(outputs, tmp_path / "sweep")

    text = outputs[plan.centre]
    choice = calibrate.choose(calibrate.gain_error(*calibrate.read_response(text), plan, KIT.STEP_SWING), plan)
    best = calibrate.best_code(errors)
    shown = ", ".join(f"{code}: {100 * error:+.4f} %" for code, error in errors.items())
    print(f"{case}: {choice.describe(plan)}; sweep {shown}")
    assert choice.code == best
    assert not choice.beyond
    assert errors[choice.code] == pytest.approx(choice.predicted, abs=SOLVER_ERROR)
    assert abs(errors[choice.code]) < 0.5 * 0.00246 + SOLVER_ERROR

    # one case against a separate run at the chosen code, which the session reaches after nine resets
    if case == "c2_between":
        alone = calibrate.confirm(KIT, root, tmp_path / "alone", choice.code)
        print(f"code {choice.code}: sweep {100 * errors[choice.code]:+.9f} %, alone {100 * alone:+.9f} %")
        assert errors[choice.code] == pytest.approx(alone, abs=1e-11)


def untrimmed_root(folder):
    """A copy whose C2 is 25 plain units, without the trim capacitors, switches and inverters."""
    shutil.copytree(ROOT / "benches", folder / "benches")
    design = folder / "design" / KIT.NAME
    shutil.copytree(ROOT / "design" / KIT.NAME, design)
    shutil.copy(ROOT / "design" / "phases.spice", folder / "design")
    text = (design / "integrator.spice").read_text()
    unit = re.search(r"^xcc2_0 \S+ \S+ \S+ w=(\S+) ", text, re.MULTILINE).group(1)
    text, count = re.subn(r"^xcc2f (\S+) (\S+) (\S+) w=\S+ l=\S+$", rf"xcc2f \1 \2 \3 w={unit} l={unit}", text,
                          flags=re.MULTILINE)
    assert count == 1
    text, count = re.subn(r"^x(cct|st|sto|it)\d.*\n", "", text, flags=re.MULTILINE)
    assert count == 4 * 6
    (design / "integrator.spice").write_text(text)
    return folder


def test_code_8_gives_the_untrimmed_step_error(tmp_path):
    # the trim network at code 8 (static switch charge, junctions, 7/32 unit held at vref on x)
    # against the same integrator with C2 as 25 plain units, both at the reference solver settings
    def error(root, name):
        deck = transistor.bench_deck(KIT, root, "int_step", "tt", options=transistor.REFERENCE_OPTIONS,
                                     params=transistor.code_params(8))
        return spice.run(deck, tmp_path / name, name="int_step", timeout=1800, kit=KIT).figures(
            ("step_error_signed_pct",))["step_error_signed_pct"]

    trimmed = error(ROOT, "code8")
    plain = error(untrimmed_root(tmp_path / "plain"), "plain_run")
    print(f"code 8 {trimmed:+.4f} %, 25 plain units {plain:+.4f} %")
    assert trimmed == pytest.approx(plain, abs=0.01)


TRIM_FIGURES = ("code8_rise_slope", "code8_fall_slope", "code8_error_pct", "trim_code", "predicted_error_pct",
                "trim_beyond", "trimmed_error_signed_pct", "trimmed_error_pct")


def test_trim_bench_follows_the_routine(tmp_path):
    # the bench's own code and trimmed error against the routine and a plain step run at that code
    root, _, _ = trim_cases.planted_root(ROOT, tmp_path / "project", KIT, trim_cases.PLANTED["c2_small"])
    deck = transistor.bench_deck(KIT, root, "int_trim", "tt")
    found = spice.run(deck, tmp_path / "trim", name="int_trim", timeout=1800, kit=KIT).figures(TRIM_FIGURES)

    plan = calibrate.read_plan(root / "design" / KIT.NAME / "sizes.toml")
    error = calibrate.gain_error(found["code8_rise_slope"], found["code8_fall_slope"], plan, KIT.STEP_SWING)
    choice = calibrate.choose(error, plan)
    confirmed = calibrate.confirm(KIT, root, tmp_path / "confirm", choice.code)
    print(f"bench code {found['trim_code']:g}, {found['trimmed_error_signed_pct']:+.4f} %; "
          f"{choice.describe(plan)}; confirmed {100 * confirmed:+.4f} %")
    assert found["code8_error_pct"] == pytest.approx(100 * error, abs=1e-4)
    assert int(found["trim_code"]) == choice.code
    assert found["trim_beyond"] == 0
    assert found["trimmed_error_signed_pct"] == pytest.approx(100 * confirmed, abs=100 * SOLVER_ERROR)
    assert found["trimmed_error_pct"] == pytest.approx(abs(found["trimmed_error_signed_pct"]), rel=1e-5)
