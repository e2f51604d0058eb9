import math

import pytest

from nundrift import sizes, sizing

K = 1 / 25


def test_k_from_the_papers_time_constant():
    # (1 + k)/(k^2 fs) = 1.04/(0.0016 * 128e3) = 5.078125 ms
    assert sizing.TIME_CONSTANT == pytest.approx(5.078125e-3, rel=1e-12)
    assert sizing.k_for(5.078125e-3, 128e3) == pytest.approx(K, rel=1e-12)
    assert sizing.whole_units(sizing.k_for(5.078125e-3, 128e3)) == (25, K)
    # twice the time constant: k^2 fs tau - k - 1 = 0 with fs tau = 1300.0 gives k = 0.028122
    k = sizing.k_for(2 * 5.078125e-3, 128e3)
    assert k == pytest.approx(0.028122, rel=1e-4)
    assert (1 + k) / (k * k * 128e3) == pytest.approx(2 * 5.078125e-3, rel=1e-9)


@pytest.mark.parametrize("call", [
    lambda: sizing.k_for(5e-3, 0), lambda: sizing.k_for(5e-3, -1), lambda: sizing.k_for(0, 128e3),
    lambda: sizing.check_k(0), lambda: sizing.check_k(1), lambda: sizing.check_k(1.5),
    lambda: sizing.check_gain(1), lambda: sizing.check_gain(0.5), lambda: sizing.gain_errors(K, 1),
    lambda: sizing.gain_errors(1.2, 100), lambda: sizing.smallest_gain(K, 0),
])
def test_bad_input(call):
    with pytest.raises(sizing.SizingError):
        call()


def test_smallest_gain_by_hand():
    # Table 1: a mu^2 + b mu = 0.0015 with a = 2(1+7k)/(1+k)^2 = 2.36686 and b = k(2+3k)/(1+k)^2 = 0.078402
    a, b = 2.56 / 1.0816, 0.04 * 2.12 / 1.0816
    mu = (-b + math.sqrt(b * b + 4 * a * 0.0015)) / (2 * a)
    assert sizing.smallest_gain(K) == pytest.approx(1 / mu, rel=1e-6)
    assert 1 / mu == pytest.approx(73.683, abs=1e-3)


def test_gain_share_just_inside_and_past():
    assert max(abs(one) for one in sizing.gain_errors(K, 74.0)) <= sizing.GAIN_SHARE
    assert max(abs(one) for one in sizing.gain_errors(K, 73.0)) > sizing.GAIN_SHARE


def test_model_and_table_gain_errors_at_the_papers_gains():
    model, table = sizing.gain_errors(K, 100)
    assert table == pytest.approx(-0.0010207, rel=1e-4)
    assert model == pytest.approx(-0.0009875, rel=1e-3)
    model, table = sizing.gain_errors(K, 500)
    assert table == pytest.approx(-0.00016627, rel=1e-4)


def test_trim_code_8_is_exactly_25_units():
    trim = sizing.trim_plan(25)
    assert trim["fixed"] == 24.75 and trim["bits"] == [1 / 32, 1 / 16, 1 / 8, 1 / 4]
    assert sizing.c2_at(trim, 8) == 25
    finite_gain = abs(sizing.gain_errors(K, sizing.smallest_gain(K))[0])
    assert abs(sizing.trim_error(trim, 8, 25)) < 1e-4 * finite_gain
    # one step is 1/32 of a unit: the increment moves by about (2*25 + 1)/(25*26)/32 = 0.245 %
    assert sizing.trim_error(trim, 7, 25) == pytest.approx(0.00246, rel=0.01)
    assert sizing.trim_error(trim, 9, 25) == pytest.approx(-0.00244, rel=0.01)
    assert sizing.trim_error(trim, 0, 25) > 0 > sizing.trim_error(trim, 15, 25)


@pytest.mark.parametrize("code", [-1, 16])
def test_trim_code_out_of_range(code):
    with pytest.raises(sizing.SizingError):
        sizing.c2_at(sizing.trim_plan(25), code)


def test_offset_limits_by_hand():
    found = sizing.offset_limits(K, 367e-15, 21.3e-15, 1.0e-15, 234)
    # Cp: 3.0385 * 21.3/367 = 0.17635; x side 0.7 fF: 2.0770 * 0.7/367 = 0.003962;
    # op-amp side 0.2 fF: -2.9231 * 234 * 0.2/367 = -0.37275
    assert found["cp_term"] == pytest.approx(0.17635, rel=1e-4)
    assert found["x_term"] == pytest.approx(0.003962, rel=1e-3)
    assert found["op_term"] == pytest.approx(-0.37275, rel=1e-4)
    assert found["gain_max"] == pytest.approx((0.3 - 0.17635 - 0.003962) * 367 / (2.9231 * 0.2), rel=1e-3)
    assert not found["within"]


def test_offset_limits_without_dummy_by_hand():
    # 0 to 10 % of 0.32 fF on the op-amp side: x side 0.32 fF, op-amp side 0.032 fF
    found = sizing.offset_limits(K, 367e-15, 19.1e-15, 0.32e-15, 237, split=(0.0, 0.1), dummy=False)
    assert found["cp_term"] == pytest.approx(3.0385 * 19.1 / 367, rel=1e-4)
    assert found["x_term"] == pytest.approx(2.0770 * 0.32 / 367, rel=1e-3)
    assert found["op_term"] == pytest.approx(-2.9231 * 237 * 0.032 / 367, rel=1e-3)
    assert found["within"]
    # the same split with a dummy leaves 0.5 of the charge there
    assert sizing.offset_limits(K, 367e-15, 19.1e-15, 0.32e-15, 237, split=(0.0, 0.1))["cq_op"] == \
        pytest.approx(0.16e-15, rel=1e-6)


@pytest.mark.parametrize("split", [(-0.1, 0.1), (0.0, 1.2)])
def test_offset_limits_reject_a_share_outside_0_to_1(split):
    with pytest.raises(sizing.SizingError):
        sizing.offset_limits(K, 367e-15, 19.1e-15, 0.32e-15, 237, split=split, dummy=False)


def test_offset_limits_just_inside_and_past():
    # with Cp and the x side taking 0.18031 of the budget, the op-amp side may take 0.11969
    inside = sizing.offset_limits(K, 367e-15, 21.3e-15, 1.0e-15, 75.0)
    past = sizing.offset_limits(K, 367e-15, 21.3e-15, 1.0e-15, 75.2)
    assert inside["within"] and not past["within"]


def ota_figures(**changes):
    found = {}
    for corner in sizing.CORNER_NAMES:
        found[f"dc_gain_db_{corner}"] = 46.0
        found[f"cp_ff_{corner}"] = 9.0
    found.update(changes)
    return found


@pytest.mark.parametrize("changes, corner, gain_db", [
    ({"dc_gain_db_slow": 48.0, "dc_gain_db_fast": 47.0}, "slow", 48.0),
    ({"dc_gain_db_slow": 47.0, "dc_gain_db_fast": 48.0}, "fast", 48.0),
])
def test_ota_extremes_in_both_orders(changes, corner, gain_db):
    found = sizing.ota_extremes(ota_figures(**changes))
    assert found["gain_corner"] == corner and found["gain_max_db"] == gain_db
    assert found["gain_min_db"] == 46.0


@pytest.mark.parametrize("changes, corner", [({"cp_ff_tt": 9.5, "cp_ff_fast": 9.2}, "tt"),
                                             ({"cp_ff_tt": 9.2, "cp_ff_fast": 9.5}, "fast")])
def test_largest_cp_in_both_orders(changes, corner):
    found = sizing.ota_extremes(ota_figures(**changes))
    assert found["cp_corner"] == corner and found["cp"] == pytest.approx(19.5e-15)


def test_missing_ota_figure():
    figures = ota_figures()
    del figures["cp_ff_slow"]
    with pytest.raises(sizing.SizingError, match="cp_ff_slow"):
        sizing.ota_extremes(figures)


def result(**changes):
    found = {"ota_gain_min_db": 46.0, "gain_min_db": 37.35, "offset_cp_term": 0.15, "offset_x_term": 0.0,
             "offset_op_term": -0.1}
    found.update(changes)
    return found


@pytest.mark.parametrize("changes, missed", [
    ({}, 0), ({"ota_gain_min_db": 37.34}, 1), ({"ota_gain_min_db": 37.35}, 0),
    ({"offset_op_term": -0.1501}, 1), ({"offset_op_term": -0.15}, 0), ({"offset_op_term": 0.1501}, 1),
    ({"offset_cp_term": 0.31, "offset_op_term": 0}, 1), ({"offset_x_term": 0.0001, "offset_op_term": -0.15}, 1),
])
def test_integrator_limits(changes, missed):
    assert len(sizing.integrator_unmet(result(**changes))) == missed


def write(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


GOOD = """kit = "sky130"
[integrator]
k = 0.04
c2_units = 25
gain_min = 73.7
unit_side_um = 13.405
unit_ff = 367.5
trim_fixed_units = 24.75
trim_bits_units = [0.03125, 0.0625, 0.125, 0.25]
[switch.x]
kind = "nmos"
"""


def test_read_integrator(tmp_path):
    table, switches = sizes.read_integrator(write(tmp_path, GOOD))
    assert table["c2_units"] == 25 and switches["x"]["kind"] == "nmos"


@pytest.mark.parametrize("text, words", [
    (GOOD.replace("k = 0.04", "k = 1.5"), "between 0 and 1"),
    (GOOD.replace("gain_min = 73.7", "gain_min = 1.0"), "exceed 1"),
    (GOOD.replace("unit_ff = 367.5\n", ""), "unit_ff"),
    (GOOD.replace("[integrator]", "[integrator"), "not TOML"),
    ('kit = "sky130"\n', "no \\[integrator\\]"),
])
def test_bad_integrator_sizes(tmp_path, text, words):
    with pytest.raises(sizes.SizesError, match=words):
        sizes.read_integrator(write(tmp_path, text))


def test_missing_sizes_file(tmp_path):
    with pytest.raises(sizes.SizesError, match="no sizes file"):
        sizes.read_integrator(tmp_path / "none.toml")
