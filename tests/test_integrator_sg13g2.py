from pathlib import Path

import pytest

from nundrift import kits, sizes, spice, transistor
from test_int_offset import against_a_second_op_amp, offset_predictions
from test_int_step import LOAD, STEP_OUTPUT, fake_runs, predictions

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.load("sg13g2")
_, SIZES = sizes.load(ROOT / "design" / "sg13g2" / "sizes.toml")
UNIT_FF = SIZES["integrator"]["unit_ff"]
CP_FF = SIZES["figures"]["cp_ff_tt"]


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return transistor.step_run(KIT, ROOT, tmp_path_factory.mktemp("int_step_sg13g2"))


# The loaded run stops at 89.84 us (timestep too small at the second OTA's supply) with the
# bench's abstol of 0.1 pA, so it runs at 1 pA; at the OTA's own gain that moves the step
# error by 0.003 %.
LOADED_OPTIONS = (".options method=gear reltol={bench_reltol} chgtol={bench_chgtol} trtol={bench_trtol} "
                  "vntol=1e-9 abstol=1e-12")


@pytest.fixture(scope="module")
def loaded(tmp_path_factory):
    return transistor.step_run(KIT, ROOT, tmp_path_factory.mktemp("int_step_sg13g2_loaded"), options=LOADED_OPTIONS,
                               extra=LOAD)


@pytest.fixture(scope="module")
def offset_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("int_offset_sg13g2")


@pytest.fixture(scope="module")
def offset(offset_folder):
    return transistor.offset_run(KIT, ROOT, offset_folder)


def step_figures(run, folder):
    engine, bench = predictions(run["ota_gain"], folder, kit=KIT, unit_ff=UNIT_FF, cp_ff=CP_FF)
    measured = run["step_error_signed_pct"] / 100
    print(f"A {run['ota_gain']:.2f}: transistor {100 * measured:.4f} %, engine {100 * engine:.4f} %, "
          f"ideal bench {100 * bench:.4f} %")
    return measured, engine, bench


def test_loaded_gain(loaded):
    assert 30 < loaded["ota_gain"] < 100


def test_loaded_step_error_against_the_engine_and_the_ideal_bench(loaded, tmp_path):
    measured, engine, bench = step_figures(loaded, tmp_path / "ideal")
    assert measured == pytest.approx(engine, rel=0.25)
    assert measured == pytest.approx(bench, rel=0.25)


def test_step_error_sign_at_the_ota_gain(typical, tmp_path):
    measured, engine, bench = step_figures(typical, tmp_path / "ideal")
    assert engine < 0 and bench < 0
    assert measured < 0
    assert abs(measured - engine) < 2e-4


def test_finite_gain_term_between_the_two_gains(typical, loaded, tmp_path):
    # the difference of the two runs holds the finite-gain term without any error common to both;
    # the loaded run's abstol moves it by about 0.003 %
    own, own_engine, _ = step_figures(typical, tmp_path / "own")
    low, low_engine, _ = step_figures(loaded, tmp_path / "loaded")
    print(f"difference: transistor {100 * (low - own):.4f} %, engine {100 * (low_engine - own_engine):.4f} %")
    assert low - own == pytest.approx(low_engine - own_engine, rel=0.25)


def test_supply_of_the_integrator_alone(typical):
    # the OTA bench's current at tt and the reference's 2 uA; no clock generator on this kit
    assert typical["supply_ua"] == pytest.approx(SIZES["figures"]["supply_ua_tt"] + 2.0, abs=0.2)


def test_step_run_without_a_clock_generator(tmp_path, monkeypatch):
    names = fake_runs(monkeypatch, {"int_step": STEP_OUTPUT})
    assert transistor.step_run(KIT, ROOT, tmp_path)["supply_ua"] == pytest.approx(24.4)
    assert names == ["int_step"]


def test_step_run_without_the_supply_figure_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, {"int_step": STEP_OUTPUT.replace("supply_ua", "supply")})
    with pytest.raises(spice.SpiceError, match="no figure 'supply_ua'"):
        transistor.step_run(KIT, ROOT, tmp_path)


def test_offset_ratio_against_the_engine_and_the_ideal_bench(offset, tmp_path):
    engine, bench = offset_predictions(offset["ota_gain"], tmp_path / "ideal", kit=KIT, unit_ff=UNIT_FF, cp_ff=CP_FF)
    print(f"A {offset['ota_gain']:.1f}: transistor {offset['offset_ratio']:.4f}, engine {engine:.4f}, "
          f"ideal bench {bench:.4f}")
    assert offset["offset_ratio"] == pytest.approx(engine, rel=0.25)
    assert offset["offset_ratio"] == pytest.approx(bench, rel=0.25)


def test_gain_at_the_offset_common_mode(offset):
    # the OTA bench's gain at tt at vref; here the common mode is 50 mV off
    bench = 10 ** (SIZES["figures"]["dc_gain_db_tt"] / 20)
    assert 0.6 < offset["ota_gain"] / bench < 1.33


def test_gain_against_a_second_op_amp(offset, offset_folder, tmp_path):
    against_a_second_op_amp(KIT, offset, offset_folder, tmp_path)
