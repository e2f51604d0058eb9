from pathlib import Path

import pytest

from nundrift import ideal, kits, spice, transistor

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.load("sky130")
UNIT_FF = 367.476


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return transistor.offset_run(KIT, ROOT, tmp_path_factory.mktemp("int_offset"))


def test_offset_ratio_against_the_engine_and_the_ideal_bench(typical, tmp_path):
    # at the gain the run measures, with the OTA's Cp at inn and none of the x switch's charge
    # on the op-amp side, as the offset bench found for the x switch without a dummy
    case = ideal.Case("compensated", 1 / 25, typical["ota_gain"], cp=8.8 / UNIT_FF)
    engine = ideal.engine(case)[1]
    bench = ideal.offset_bench(case, tmp_path / "ideal")
    print(f"A {typical['ota_gain']:.1f}: transistor {typical['offset_ratio']:.4f}, engine {engine:.4f}, "
          f"ideal bench {bench:.4f}")
    assert typical["offset_ratio"] == pytest.approx(engine, rel=0.25)
    assert typical["offset_ratio"] == pytest.approx(bench, rel=0.25)


def test_gain_at_the_offset_common_mode(typical):
    # the OTA bench gives 47.9 dB (248) at tt at vref; here the common mode is 50 mV off
    assert 150 < typical["ota_gain"] < 330


def test_gain_against_a_second_op_amp(typical, tmp_path):
    # the step bench's second OTA, a follower at vref, against the integrator's own OTA read
    # between two settled points of the offset run
    second = transistor.step_run(KIT, ROOT, tmp_path)["ota_gain"]
    print(f"own op-amp {typical['ota_gain']:.2f}, second op-amp {second:.2f}")
    assert typical["ota_gain"] == pytest.approx(second, rel=0.05)


def test_garbled_offset_output_fails(tmp_path, monkeypatch):
    deck = transistor.bench_deck(KIT, ROOT, "int_offset", "tt").replace("print ota_gain gamma offset_ratio",
                                                                        "print gamma")
    monkeypatch.setattr(transistor, "bench_deck", lambda *args, **keywords: deck.replace("tran 2n 93.75u", "tran 2n 20u"))
    with pytest.raises(spice.SpiceError):
        transistor.offset_run(KIT, ROOT, tmp_path, timeout=120)
