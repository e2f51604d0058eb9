import re
import shutil
from pathlib import Path

import pytest

from nundrift import ideal, kits, sizes, spice, transistor

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.load("sky130")
UNIT_FF = 367.476


# 1 MOhm from each OTA output to vref lowers the gain to about 56, so that the finite-gain
# term (about -0.16 %) stands well above the bench's other errors (about 0.02 %)
LOAD = ("rload vout vref 1meg", "rgload gout vcm 1meg")


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return transistor.step_run(KIT, ROOT, tmp_path_factory.mktemp("int_step"))


@pytest.fixture(scope="module")
def loaded(tmp_path_factory):
    return transistor.step_run(KIT, ROOT, tmp_path_factory.mktemp("int_step_loaded"), extra=LOAD)


# the bench's slopes run from the end of period 3 to the end of period 11 after the reset,
# which are samples 2 and 10 of the ideal bench
WINDOW = (2, 10)


def predictions(gain, folder, kit=KIT, unit_ff=UNIT_FF, cp_ff=8.8):
    # the engine and the ideal bench at the gain that the same run measures, with the OTA's Cp at
    # inn and the kit's swing
    case = ideal.Case("compensated", 1 / 25, gain, cp=cp_ff / unit_ff)
    return ideal.engine(case, WINDOW)[0], ideal.step_bench(case, folder, swing=kit.STEP_SWING, window=WINDOW)


def test_loaded_step_error_against_the_engine_and_the_ideal_bench(loaded, tmp_path):
    engine, bench = predictions(loaded["ota_gain"], tmp_path / "ideal")
    measured = loaded["step_error_signed_pct"] / 100
    print(f"A {loaded['ota_gain']:.2f}: transistor {100 * measured:.4f} %, engine {100 * engine:.4f} %, "
          f"ideal bench {100 * bench:.4f} %")
    assert 30 < loaded["ota_gain"] < 100
    assert measured == pytest.approx(engine, rel=0.25)
    assert measured == pytest.approx(bench, rel=0.25)


def test_step_error_sign_at_the_ota_gain(typical, tmp_path):
    # at A = 224 the finite-gain term (-0.041 %) is of the size of the other errors, so only its sign is held
    engine, bench = predictions(typical["ota_gain"], tmp_path / "ideal")
    measured = typical["step_error_signed_pct"] / 100
    print(f"A {typical['ota_gain']:.1f}: transistor {100 * measured:.4f} %, engine {100 * engine:.4f} %, "
          f"ideal bench {100 * bench:.4f} %")
    assert measured < 0 and engine < 0 and bench < 0
    assert abs(measured - engine) < 2e-4


def test_supply_against_the_ota_alone(typical):
    # the OTA bench's current at tt and the reference's 2 uA; the switches' share is their
    # leakage, and the clock generator adds about 0.2 uA
    _, data = sizes.load(ROOT / "design" / "sky130" / "sizes.toml")
    ota = data["figures"]["supply_ua_tt"]
    assert typical["supply_ua"] == pytest.approx(ota + 2.0 + 0.2, abs=0.2)


def fake_runs(monkeypatch, outputs):
    """Deck runs that print the given lines of each deck, by name; the names in the order run."""
    names = []

    def run(deck, folder, name="deck", **options):
        names.append(name)
        return spice.Result(folder, outputs[name], "")

    monkeypatch.setattr(spice, "run", run)
    return names


STEP_OUTPUT = "ota_gain = 224\nincrement = 0.00153\nstep_error_signed_pct = -0.04\nintegrator_ua = 24.4\n" \
    "supply_ua = 24.4\n"


def test_step_run_adds_the_clock_generator(tmp_path, monkeypatch):
    names = fake_runs(monkeypatch, {"int_step": STEP_OUTPUT, "clk_supply": "clkgen_ua = 0.25\n"})
    found = transistor.step_run(KIT, ROOT, tmp_path)
    assert names == ["int_step", "clk_supply"]
    assert found["supply_ua"] == pytest.approx(24.65)


def test_unknown_corner_fails():
    with pytest.raises(transistor.BenchError, match="nokit_corner"):
        transistor.bench_deck(KIT, ROOT, "int_step", "nokit_corner")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(transistor.BenchError, match="no bench"):
        transistor.bench_deck(KIT, tmp_path, "int_step", "tt")


def test_missing_bench_settings_fail(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "int_step.sp").write_text((ROOT / "benches" / "int_step.sp").read_text())
    shutil.copytree(ROOT / "design" / "sky130", tmp_path / "design" / "sky130",
                    ignore=shutil.ignore_patterns("bench.spice"))
    settings = tmp_path / "design" / "sky130" / "bench.spice"
    with pytest.raises(transistor.BenchError, match=re.escape(f"no bench settings of kit 'sky130' at {settings}")):
        transistor.bench_deck(KIT, tmp_path, "int_step", "tt")


def test_bench_settings_follow_the_supply_ahead_of_the_cells():
    deck = transistor.bench_deck(KIT, ROOT, "int_step", "tt").splitlines()
    settings = f".include {(ROOT / 'design' / 'sky130' / 'bench.spice').resolve()}"
    assert deck.count(settings) == 1
    assert deck.index(".param vdd=1.8") < deck.index(settings) < deck.index(
        f".include {(ROOT / 'design' / 'sky130' / 'ota.spice').resolve()}")


def test_missing_schematic_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "int_step.sp").write_text((ROOT / "benches" / "int_step.sp").read_text())
    # the kit's bench settings are there, so the schematic is the first file missing
    (tmp_path / "design" / "sky130").mkdir(parents=True)
    shutil.copy(ROOT / "design" / "sky130" / "bench.spice", tmp_path / "design" / "sky130")
    with pytest.raises(transistor.BenchError, match="no schematic of ota"):
        transistor.bench_deck(KIT, tmp_path, "int_step", "tt")


def test_bench_without_options_line_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    text = (ROOT / "benches" / "int_step.sp").read_text()
    (tmp_path / "benches" / "int_step.sp").write_text(
        "\n".join(line for line in text.splitlines() if not line.startswith(".options")))
    with pytest.raises(transistor.BenchError, match="0 .options lines"):
        transistor.bench_deck(KIT, tmp_path, "int_step", "tt", options=transistor.REFERENCE_OPTIONS)


def test_extra_lines_go_before_the_control_section():
    deck = transistor.bench_deck(KIT, ROOT, "int_step", "tt", extra=LOAD, control=("op",))
    assert deck.index("rgload gout vcm 1meg") < deck.index(".control\nop\n") < deck.index("tran ")


def test_garbled_bench_output_fails(tmp_path, monkeypatch):
    deck = transistor.bench_deck(KIT, ROOT, "int_step", "tt").replace("print increment", "print supply_ua")
    monkeypatch.setattr(transistor, "bench_deck", lambda *args, **keywords: deck.replace("tran 2n 93.75u", "tran 2n 20u"))
    with pytest.raises(spice.SpiceError):
        transistor.step_run(KIT, ROOT, tmp_path, options=None, timeout=120)


# the deck's arithmetic after its two runs, cut from the step bench and run on given figures

MEASURE = re.compile(r"^meas tran (\w+) ")
INCREMENT = 0.04 * 0.04 / 1.04
DRIFT = 2e-6


def deck_increment(folder, rise, fall, swings, vref=0.9):
    """The bench's figures from output slopes a period and the vin - vref of the rising and the
    falling run; its measures are given, and its runs left out."""
    text = (ROOT / "benches" / "int_step.sp").read_text()
    control = text.partition("\n.control\n")[2].partition("\n.endc\n")[0]
    given = {"rise_first": 0.5, "rise_last": 0.5 + 8 * rise, "fall_first": 1.3, "fall_last": 1.3 + 8 * fall,
             "vin_rise": vref + swings[0], "vref_rise": vref, "vin_fall": vref + swings[1], "vref_fall": vref,
             "ivdd": -20e-6, "iref": -2e-6}
    lines = []
    for line in control.splitlines():
        measure = MEASURE.match(line)
        if measure:
            lines.append(f"let {measure.group(1)} = {given.pop(measure.group(1))!r}")
        elif not line.startswith(("tran ", "reset", "alterparam ", "set num_threads")):
            lines.append(line)
    assert not given, f"the step bench no longer measures {sorted(given)}"
    deck = ["step arithmetic", "vout vout 0 0.9", "rout vout 0 1k", ".control", "tran 1n 10n", *lines, ".endc",
            ".end"]
    return spice.run(deck, folder, name="arithmetic", kit=KIT).figures(
        ("rise_slope", "fall_slope", "increment", "step_error_signed_pct"))


@pytest.mark.parametrize("swings", [(0.7, -0.6), (0.6, -0.7)])
def test_deck_divides_by_the_measured_swings(swings, tmp_path):
    # An inverting integrator 0.1 % over the ideal increment, with a drift common to both runs.
    # The slopes have few digits, since the rising run's passes to the second run as a string of six.
    increment = 1.54e-3
    rise, fall = round(-increment * swings[0] + DRIFT, 9), round(-increment * swings[1] + DRIFT, 9)
    found = deck_increment(tmp_path, rise, fall, swings)
    assert found["rise_slope"] == pytest.approx(rise, rel=1e-9)
    assert found["fall_slope"] == pytest.approx(fall, rel=1e-9)
    assert found["increment"] == pytest.approx(increment, rel=1e-9)
    assert found["step_error_signed_pct"] == pytest.approx((increment / INCREMENT - 1) * 100, abs=1e-7)
    assert found["step_error_signed_pct"] == pytest.approx(0.1, abs=1e-7)


# The deck passes the first run's vin - vref on as a string of six digits and subtracts the
# second run's from it unrounded, so equal levels can leave a difference of about 1e-16.
ROUNDED_LEVEL = pytest.mark.xfail(strict=True, reason=(
    "int_step prints an increment when both runs put vin on the same side of vref: the rounded "
    "first swing minus the unrounded second one is about 1e-16, not zero, and the deck has no check"))


@pytest.mark.parametrize("signs, vref, swing", [
    pytest.param((0, 0), 0.9, 0.7, id="no_swing-sky130_levels"),
    pytest.param((0, 0), 0.6, 0.43, id="no_swing-sg13g2_levels"),
    pytest.param((1, 1), 0.9, 0.7, id="same_side-sky130_levels"),
    pytest.param((1, 1), 0.6, 0.43, id="same_side-sg13g2_levels", marks=ROUNDED_LEVEL),
])
def test_deck_without_a_swing_between_its_runs_fails(signs, vref, swing, tmp_path):
    swings = (signs[0] * swing, signs[1] * swing)
    with pytest.raises(spice.SpiceError, match="out of range for divide"):
        deck_increment(tmp_path, -INCREMENT * 0.7, INCREMENT * 0.7, swings, vref=vref)
    assert "increment = " not in (tmp_path / "arithmetic.out").read_text()


@pytest.mark.parametrize("swings", [(0.7, -0.6), (0.6, -0.7)])
def test_deck_voids_a_reversed_response(swings, tmp_path):
    # the output rises with vin over vref, as a non-inverting integrator's would
    rise, fall = round(1.54e-3 * swings[0], 9), round(1.54e-3 * swings[1], 9)
    with pytest.raises(spice.SpiceError, match="the output did not move against vin"):
        deck_increment(tmp_path, rise, fall, swings)
    shown = (tmp_path / "arithmetic.out").read_text()
    assert "step_error_pct = " not in shown and "increment = " not in shown


def test_deck_takes_a_small_increment_of_the_right_sense(tmp_path):
    # just past zero in the inverting sense, the figure is printed
    found = deck_increment(tmp_path, -1e-9, 1e-9, (0.7, -0.7))
    assert found["increment"] == pytest.approx(2e-9 / 1.4, rel=1e-6)
