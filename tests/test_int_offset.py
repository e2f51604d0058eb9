import re
from pathlib import Path

import pytest

from nundrift import ideal, kits, spice, transistor

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.load("sky130")
UNIT_FF = 367.476


@pytest.fixture(scope="module")
def typical_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("int_offset")


@pytest.fixture(scope="module")
def typical(typical_folder):
    return transistor.offset_run(KIT, ROOT, typical_folder)


def offset_predictions(gain, folder, kit=KIT, unit_ff=UNIT_FF, cp_ff=8.8):
    # at the gain the run measures, with the OTA's Cp at inn and none of the x switch's charge
    # on the op-amp side, as the offset bench found for the x switch without a dummy
    case = ideal.Case("compensated", 1 / 25, gain, cp=cp_ff / unit_ff)
    return ideal.engine(case)[1], ideal.offset_bench(case, folder, offset=kit.OFFSET_VOS)


def test_offset_ratio_against_the_engine_and_the_ideal_bench(typical, tmp_path):
    engine, bench = offset_predictions(typical["ota_gain"], tmp_path / "ideal")
    print(f"A {typical['ota_gain']:.1f}: transistor {typical['offset_ratio']:.4f}, engine {engine:.4f}, "
          f"ideal bench {bench:.4f}")
    assert typical["offset_ratio"] == pytest.approx(engine, rel=0.25)
    assert typical["offset_ratio"] == pytest.approx(bench, rel=0.25)


def test_gain_at_the_offset_common_mode(typical):
    # the OTA bench gives 47.9 dB (248) at tt at vref; here the common mode is 50 mV off
    assert 150 < typical["ota_gain"] < 330


def against_a_second_op_amp(kit, run, run_folder, folder):
    # a second OTA held at the bench's two output levels of each run, at that run's common mode;
    # at tt both runs take their gain from the ends of o
    assert "the gain comes from the ends of e" not in (run_folder / "int_offset.out").read_text()
    vref = kit.CORNERS["tt"][1] / 2
    chords = {"second_plus": (vref + kit.OFFSET_VOS, run["out_held_o_plus"], run["out_stepped_o_plus"]),
              "second_minus": (vref - kit.OFFSET_VOS, run["out_held_o_minus"], run["out_stepped_o_minus"])}
    second = transistor.chord_gain(kit, ROOT, folder, chords)
    mean = (second["second_plus"] + second["second_minus"]) / 2
    print(f"own op-amp {run['gain_plus']:.2f}, {run['gain_minus']:.2f}, mean {run['ota_gain']:.2f}; "
          f"second op-amp {second['second_plus']:.2f}, {second['second_minus']:.2f}, mean {mean:.2f}")
    assert run["gain_plus"] == pytest.approx(second["second_plus"], rel=0.05)
    assert run["gain_minus"] == pytest.approx(second["second_minus"], rel=0.05)
    assert run["ota_gain"] == pytest.approx(mean, rel=0.05)


def test_gain_against_a_second_op_amp(typical, typical_folder, tmp_path):
    against_a_second_op_amp(KIT, typical, typical_folder, tmp_path)


@pytest.mark.parametrize("chords, message", [
    ({}, "no chords"),
    ({"second_plus": (0.95, 0.92)}, "'second_plus' needs a common mode and two output levels"),
    ({"second_plus": (0.95, 0.92, "0.89")}, "'second_plus' needs a common mode and two output levels"),
    ({"second_plus": (0.95, 0.92, float("nan"))}, "'second_plus' needs a common mode and two output levels"),
    ({"second_plus": (0.95, 0.92, 0.92)}, "'second_plus' has the same output level twice"),
])
def test_garbled_chords_fail(chords, message, tmp_path):
    with pytest.raises(transistor.BenchError, match=message):
        transistor.chord_gain(KIT, ROOT, tmp_path, chords)


# the deck's gain and its checks, cut from the offset bench and run on given chords

BLOCK = re.compile(r"\* 2\. the gain of each run.*?(?=\nlet gamma)", re.DOTALL)
SETTLED = {"out_chord": -0.03, "in_chord": 1.25e-4, "out_drift": 1e-8, "in_drift": 1e-9}
E_POINTS = {"out_chord": -0.03, "in_chord": 1.5e-4}


def deck_gain(folder, changes=None, leave_out=(), step=0.75):
    """The block's gains, on settled chords of a +0.75 V step at both pairs of points, with
    `changes` keyed by (pair, run)."""
    text = (ROOT / "benches" / "int_offset.sp").read_text()
    block = BLOCK.search(text)
    assert block, "the offset bench has no gain block"
    values = {"vin_chord_plus": step, "vin_chord_minus": -0.75}
    for run, sign in (("plus", 1), ("minus", -1)):
        for pair, base in (("o", SETTLED), ("e", dict(SETTLED, **E_POINTS))):
            chords = dict(base, **(changes or {}).get((pair, run), {}))
            for name, value in chords.items():
                values[f"{name}_{pair}_{run}"] = value * sign if "chord" in name else value
    lets = [f"let {name} = {value!r}" for name, value in values.items() if name not in leave_out]
    deck = ["gain block", "vout vout 0 0.9", "rout vout 0 1k", ".control", "tran 1n 10n", *lets, block.group(0),
            "print gain_plus gain_minus ota_gain", ".endc", ".end"]
    return spice.run(deck, folder, name="block", kit=KIT).figures(("gain_plus", "gain_minus", "ota_gain"))


def test_deck_gain_from_the_ends_of_o(tmp_path):
    found = deck_gain(tmp_path, {("o", "minus"): {"in_chord": 1.5e-4}})
    assert found["gain_plus"] == pytest.approx(240)
    assert found["gain_minus"] == pytest.approx(200)
    assert found["ota_gain"] == pytest.approx(220)
    assert "gain comes from the ends of e" not in (tmp_path / "block.out").read_text()


@pytest.mark.parametrize("run", ["plus", "minus"])
@pytest.mark.parametrize("drift, chord", [("in_drift", "in_chord"), ("out_drift", "out_chord")])
def test_deck_gain_settling_limit(run, drift, chord, tmp_path):
    inside = {("o", run): {drift: 0.0099 * abs(SETTLED[chord])}}
    assert deck_gain(tmp_path / "inside", inside)[f"gain_{run}"] == pytest.approx(240)
    past = {("o", run): {drift: 0.0101 * abs(SETTLED[chord])}}
    assert deck_gain(tmp_path / "past", past)[f"gain_{run}"] == pytest.approx(200)
    assert f"{run} run: the ends of o fail a check, and the gain comes from the ends of e" in \
        (tmp_path / "past" / "block.out").read_text()
    both = {("o", run): {drift: 0.0101 * abs(SETTLED[chord])},
            ("e", run): {drift: 0.0101 * abs(dict(SETTLED, **E_POINTS)[chord])}}
    with pytest.raises(spice.SpiceError, match=f"{run} run, ends of o: the output or the inverting input moved by 1 %"):
        deck_gain(tmp_path / "both", both)
    assert f"{run} run, ends of e: the output or the inverting input moved by 1 %" in \
        (tmp_path / "both" / "block.out").read_text()


@pytest.mark.parametrize("run", ["plus", "minus"])
def test_deck_gain_step_limit(run, tmp_path):
    # half of k times the 0.75 V step is 15 mV
    assert deck_gain(tmp_path / "inside", {("o", run): {"out_chord": -0.0151}})[f"gain_{run}"] == \
        pytest.approx(0.0151 / 1.25e-4)
    assert deck_gain(tmp_path / "past", {("o", run): {"out_chord": -0.0149}})[f"gain_{run}"] == pytest.approx(200)
    short = {(pair, run): {"out_chord": -0.0149} for pair in ("o", "e")}
    with pytest.raises(spice.SpiceError, match=f"{run} run, ends of o: the output moved by less than half of k"):
        deck_gain(tmp_path / "short", short)


def test_deck_gain_without_a_vin_step_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="plus run, ends of o: the output moved by less than half of k"):
        deck_gain(tmp_path, step=0.0)


@pytest.mark.parametrize("failing, expected", [("e", 240), ("o", 200)])
def test_deck_gain_takes_the_first_pair_that_passes(failing, expected, tmp_path):
    assert deck_gain(tmp_path, {(failing, "plus"): {"in_chord": -1.25e-4}})["gain_plus"] == pytest.approx(expected)


def test_deck_gain_of_a_reversed_chord_fails(tmp_path):
    reversed_chords = {(pair, "minus"): {"in_chord": -1.5e-4} for pair in ("o", "e")}
    with pytest.raises(spice.SpiceError, match="minus run, ends of o: the output and the inverting input moved"):
        deck_gain(tmp_path, reversed_chords)


def test_deck_gain_of_a_flat_input_fails_without_dividing(tmp_path):
    flat = {(pair, "plus"): {"in_chord": 0.0, "in_drift": 0.0} for pair in ("o", "e")}
    with pytest.raises(spice.SpiceError, match="plus run, ends of o: the output or the inverting input moved") as error:
        deck_gain(tmp_path, flat)
    assert "divide" not in str(error.value)
    assert "gain_void" in (tmp_path / "block.out").read_text()


def test_deck_gain_with_a_chord_missing_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="in_chord_o_minus"):
        deck_gain(tmp_path, leave_out=("in_chord_o_minus",))


def test_garbled_offset_output_fails(tmp_path, monkeypatch):
    deck = transistor.bench_deck(KIT, ROOT, "int_offset", "tt")
    assert "tran 2n 97.65u" in deck and "print gain_plus gain_minus ota_gain gamma offset_ratio" in deck
    deck = deck.replace("print gain_plus gain_minus ota_gain gamma offset_ratio", "print gamma")
    shortened = deck.replace("tran 2n 97.65u", "tran 2n 20u")
    monkeypatch.setattr(transistor, "bench_deck", lambda *args, **keywords: shortened)
    with pytest.raises(spice.SpiceError):
        transistor.offset_run(KIT, ROOT, tmp_path, timeout=120)


# the deck's gamma and offset ratio, cut from the offset bench and run on given slopes and levels

GAMMA_LINES = re.compile(r"^(?:let|set) (?:rise|vos_plus|fall|gamma|offset_ratio) = .*$", re.MULTILINE)


def deck_gamma(folder, rise, fall, offsets, gain=250.0, vref=0.9):
    """gamma and the offset ratio from output slopes a period and the vcm - vref of the plus and
    the minus run."""
    text = (ROOT / "benches" / "int_offset.sp").read_text()
    lines = GAMMA_LINES.findall(text)
    assert [line.split()[1] for line in lines] == ["rise", "rise", "vos_plus", "vos_plus", "fall", "gamma",
                                                  "offset_ratio"], "the offset bench's gamma lines have changed"
    given = {"rise_first": 0.5, "rise_last": 0.5 + 8 * rise, "fall_first": 1.3, "fall_last": 1.3 + 8 * fall,
             "vcm_plus": vref + offsets[0], "vref_plus": vref, "vcm_minus": vref + offsets[1], "vref_minus": vref,
             "ota_gain": gain}
    lets = [f"let {name} = {value!r}" for name, value in given.items()]
    deck = ["gamma lines", "vout vout 0 0.9", "rout vout 0 1k", ".control", "tran 1n 10n", *lets, *lines,
            "print gamma offset_ratio", ".endc", ".end"]
    return spice.run(deck, folder, name="gamma", kit=KIT).figures(("gamma", "offset_ratio"))


@pytest.mark.parametrize("offsets", [(0.05, -0.04), (0.04, -0.05)])
def test_deck_gamma_divides_by_the_measured_offsets(offsets, tmp_path):
    # gamma 1.1 times k/A at A = 250, with a drift common to both runs; slopes of few digits, since
    # the plus run's passes to the minus run as a string of six
    gamma = 1.76e-4
    rise, fall = round(gamma * offsets[0] + 1e-6, 12), round(gamma * offsets[1] + 1e-6, 12)
    found = deck_gamma(tmp_path, rise, fall, offsets)
    assert found["gamma"] == pytest.approx(gamma, rel=1e-9)
    assert found["offset_ratio"] == pytest.approx(1.1, rel=1e-9)


# The deck passes the plus run's vcm - vref on as a string of six digits and subtracts the
# minus run's from it unrounded, so equal levels can leave a difference of about 1e-17.
ROUNDED_LEVEL = pytest.mark.xfail(strict=True, reason=(
    "int_offset prints gamma (about 2e11) when both runs put vcm on the same side of vref: the rounded "
    "plus offset minus the unrounded minus one is about 1e-17, not zero, and the deck has no check"))


@pytest.mark.parametrize("signs, vref, offset", [
    pytest.param((0, 0), 0.9, 0.05, id="no_offset-sky130_levels"),
    pytest.param((0, 0), 0.6, 0.05, id="no_offset-sg13g2_levels"),
    pytest.param((1, 1), 0.9, 0.05, id="same_side-sky130_levels", marks=ROUNDED_LEVEL),
    pytest.param((1, 1), 0.6, 0.05, id="same_side-sg13g2_levels", marks=ROUNDED_LEVEL),
])
def test_deck_gamma_without_an_offset_between_its_runs_fails(signs, vref, offset, tmp_path):
    offsets = (signs[0] * offset, signs[1] * offset)
    with pytest.raises(spice.SpiceError, match="out of range for divide"):
        deck_gamma(tmp_path, 9.8e-6, -6.04e-6, offsets, vref=vref)
    assert "gamma = " not in (tmp_path / "gamma.out").read_text()
