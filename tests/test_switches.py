import math
from types import SimpleNamespace

import pytest

from nundrift import kits, spice, switches

UNITS = {"sky130": 367.5e-15, "sg13g2": 452.0e-15}
LENGTHS = {"sky130": 0.15, "sg13g2": 0.13}
# Gat.a and Act.a of the SG13G2 layout rules, which its kit module does not carry
SG13G2_MINIMA = {"length": 0.13, "minimum_width": 0.15}


def copy_of(kit, **changes):
    fields = {name: getattr(kit, name) for name in dir(kit) if not name.startswith("__")}
    return SimpleNamespace(**{**fields, **changes})


def operating_point_deck(kit, width, length, voltage, charge_step=None):
    """gds of an on NMOS with both ends at one voltage, and its gate charge either side of it."""
    path = switches.device_path(kit, "probe", "n")
    lines = [*switches.header(kit, "tt", "NMOS operating point"), f"va a 0 {voltage}", f"vb b 0 {voltage}",
             switches.instance_line(kit, "probe", "n", "a", "high", "b", "0", width, length),
             *switches.CONTROL_START, "op", f"let gds = {path}[gds]", "print gds"]
    if charge_step:
        for name, level in (("below", voltage - charge_step), ("above", voltage + charge_step)):
            lines += [f"alter va dc={level}", f"alter vb dc={level}", "op", f"let {name} = {path}[qg]",
                      f"print {name}"]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


# against the device's own small-signal figures

@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_nmos_ron_is_one_over_gds(tmp_path, name):
    kit = kits.load(name)
    measured = switches.measure(kit, tmp_path / "measure", 1.0, LENGTHS[name], corners=["tt"])
    vref = kit.CORNERS["tt"][1] / 2
    assert measured.voltage[("tt", 0.0)] == pytest.approx(vref)

    step = 0.01 if name == "sky130" else None
    deck = operating_point_deck(kit, 1.0, LENGTHS[name], vref, step)
    names = ["gds", "below", "above"] if step else ["gds"]
    found = spice.run(deck, tmp_path / "op", name="op", kit=kit).figures(names)

    # the step across the switch is 2 mV, so Ron and 1/gds agree far inside 2 %
    assert measured.ron[("n", "tt", 0.0)] == pytest.approx(1 / found["gds"], rel=0.02)
    if step:
        # BSIM4 reports the intrinsic gate charge, so its slope is the on less off AC figure
        slope = abs(found["above"] - found["below"]) / (2 * step)
        assert measured.charge[("n", "tt")] == pytest.approx(slope, rel=0.05)


def test_gate_conducts_better_than_either_device(tmp_path):
    measured = switches.measure("sg13g2", tmp_path, 1.0, 0.13, offsets=(-0.15, 0.0, 0.15), corners=["slow_cold"])
    for offset in (-0.15, 0.0, 0.15):
        gate = measured.ron[("tg", "slow_cold", offset)]
        assert gate < min(measured.ron[("n", "slow_cold", offset)], measured.ron[("p", "slow_cold", offset)])
    # the NMOS weakens and the PMOS strengthens as the node rises
    assert measured.ron[("n", "slow_cold", 0.15)] > measured.ron[("n", "slow_cold", -0.15)]
    assert measured.ron[("p", "slow_cold", 0.15)] < measured.ron[("p", "slow_cold", -0.15)]
    assert measured.charge[("tg", "slow_cold")] > measured.charge[("n", "slow_cold")] > 0


# settling arithmetic

def test_settling_time_and_tau_limit_by_hand():
    time = switches.settling_time()
    assert time == pytest.approx((7.8125e-6 / 4 - 20e-9) / 2)
    assert switches.tau_limit(time) == pytest.approx(966.5625e-9 / math.log(2000))
    assert switches.tau_limit(time) == pytest.approx(127.16e-9, abs=0.01e-9)


def test_just_inside_settles_and_just_past_fails():
    load = 2 * UNITS["sky130"]
    time = switches.settling_time()
    limit = switches.ron_limit(load, time)
    assert limit == pytest.approx(127.16e-9 / (2 * load), rel=1e-4)
    assert switches.settles(limit * 0.999, load, time)
    assert not switches.settles(limit * 1.001, load, time)
    assert switches.settling_error(limit, load, time) == pytest.approx(5e-4)


@pytest.mark.parametrize("values", [{("tt", 0.9): 1e3, ("slow_cold", 0.86): 7e3},
                                    {("slow_cold", 0.86): 7e3, ("tt", 0.9): 1e3}])
def test_worst_picks_the_larger_in_either_order(values):
    assert switches.worst(values) == (("slow_cold", 0.86), 7e3)


def test_worst_of_nothing():
    with pytest.raises(switches.SwitchError, match="no values"):
        switches.worst({})


# sizing on SG13G2

@pytest.fixture(scope="module")
def sg13g2_sizes(tmp_path_factory):
    return switches.size_switches("sg13g2", UNITS["sg13g2"], tmp_path_factory.mktemp("sizes"), **SG13G2_MINIMA)


def test_sg13g2_switches_settle_and_report(sg13g2_sizes):
    found, figures = sg13g2_sizes
    assert (found["signal"].kind, found["x"].kind) == ("tg", "n")
    assert found["vref"].kind in ("n", "p", "tg")
    for switch in found.values():
        assert switch.margin >= 1
        assert switch.error <= 5e-4
        assert switch.tau == pytest.approx(2 * switch.ron * switch.load)
        assert switch.corner == "slow_cold"
        assert switch.length == pytest.approx(0.13)
        assert switch.charge > 0
    assert found["signal"].load == pytest.approx(2 * UNITS["sg13g2"])
    assert found["x"].load == pytest.approx(UNITS["sg13g2"] + 30e-15)
    assert found["x"].dummy_width == pytest.approx(found["x"].width / 2, abs=0.005)
    assert figures["x_cq_ff"] == pytest.approx(found["x"].charge * 1e15, abs=1e-3)


def test_sg13g2_x_switch_one_step_narrower_fails(sg13g2_sizes, tmp_path):
    x = sg13g2_sizes[0]["x"]
    narrower = switches.measure("sg13g2", tmp_path, round(x.width - 0.005 * x.fingers, 3), x.length, fingers=x.fingers)
    worst = switches.worst({key: value for key, value in narrower.ron.items() if key[0] == "n"})[1]
    assert worst > switches.ron_limit(x.load, switches.settling_time())


# failures

def test_missing_figure_raises(tmp_path, monkeypatch):
    kit = kits.load("sg13g2")
    monkeypatch.setattr(switches.spice, "run",
                        lambda deck, folder, **options: spice.Result(folder, "r0_0 = 1.0e3\n", ""))
    shape = switches.Shape("n", 1.0, 0.13)
    with pytest.raises(spice.SpiceError, match="no figure 'r0_1'"):
        switches.run_corner(kit, "tt", tmp_path, [(shape, {0, 1})], [0.5, 0.6])


def test_failed_run_raises(tmp_path):
    kit = copy_of(kits.load("sg13g2"), NMOS="no_such_nmos")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        switches.measure(kit, tmp_path, 1.0, 0.13, corners=["tt"])


def test_deck_carries_the_kit_options():
    shape = switches.Shape("tg", 1.0, 0.13, 1, 1.0)
    deck = switches.switch_deck(kits.load("sg13g2"), "tt", [(shape, {0})], [0.6], [shape])
    # PSP loads from the run's .spiceinit, as under sign-off, and only there
    assert "osdi" not in deck and "w=1u l=0.13u ng=1" in deck
    assert any(line.endswith("/psp103.osdi") for line in spice.init_lines(kits.load("sg13g2")))
    deck = switches.switch_deck(kits.load("sky130"), "slow_cold", [(shape, {0})], [0.81])
    assert ".option wnflag=1" in deck and ".temp -40" in deck and "w=1 l=0.13 nf=1" in deck


# bad input

@pytest.mark.parametrize("options, message", [
    ({"unit_capacitance": 0}, "unit capacitance"),
    ({"unit_capacitance": -1e-15}, "unit capacitance"),
    ({"unit_capacitance": math.nan}, "unit capacitance"),
    ({"period": 0}, "period"),
    ({"gaps": 2e-6}, "no time"),
    ({"gaps": -1e-9}, "gaps"),
    ({"signal_load": 0}, "signal load"),
    ({"swing": 0.85}, "leaves the"),
    ({"swing": -0.1}, "swing"),
    ({"share": 1.5}, "below 1"),
])
def test_bad_sizing_input(tmp_path, options, message):
    arguments = {"unit_capacitance": UNITS["sky130"], **options}
    with pytest.raises(switches.SwitchError, match=message):
        switches.size_switches("sky130", folder=tmp_path, **arguments)
    assert not any(tmp_path.iterdir())


def test_unknown_kit(tmp_path):
    with pytest.raises(switches.SwitchError, match="unknown kit 'nokit'"):
        switches.size_switches("nokit", UNITS["sky130"], tmp_path)


def test_kit_without_device_data(tmp_path):
    kit = copy_of(kits.load("sky130"))
    del kit.PMOS
    with pytest.raises(switches.SwitchError, match="no device data .*PMOS"):
        switches.measure(kit, tmp_path, 1.0, 0.15)
    kit = copy_of(kits.load("sky130"))
    del kit.W_MIN
    with pytest.raises(switches.SwitchError, match="W_MIN"):
        switches.size_switches(kit, UNITS["sky130"], tmp_path)


@pytest.mark.parametrize("options, message", [
    ({"width": 0}, "width"),
    ({"offsets": (1.0,)}, "leaves the"),
    ({"offsets": ()}, "at least one"),
    ({"corners": ["typical"]}, "no corner 'typical'"),
])
def test_bad_measure_input(tmp_path, options, message):
    arguments = {"width": 1.0, "length": 0.15, **options}
    with pytest.raises(switches.SwitchError, match=message):
        switches.measure("sky130", tmp_path, **arguments)


def test_switch_error_is_a_value_error():
    assert issubclass(switches.SwitchError, ValueError)


# reset discharge

def flat(ron, end, step=0.01):
    count = round(end / step)
    return [(round(sign * number * step, 9), ron) for number in range(count + 1) for sign in (1, -1)]


def test_discharge_of_a_constant_resistance_is_rc():
    # a plain resistor: C dV / (V/R) from 0.3 V down to the residue
    time = switches.discharge_time(flat(100e3, 0.3), 0.3, 9e-12, 1.5e-4)
    assert time == pytest.approx(100e3 * 9e-12 * math.log(0.3 / 1.5e-4), rel=1e-3)
    assert switches.discharge_time(flat(100e3, 0.3), -0.3, 9e-12, 1.5e-4) == pytest.approx(time)


def test_a_dead_zone_slows_the_discharge_on_its_side_only():
    points = [(offset, 1e6 if 0.05 <= offset <= 0.15 else 100e3) for offset, _ in flat(0, 0.3)]
    above = switches.discharge_time(points, 0.3, 9e-12)
    below = switches.discharge_time(points, -0.3, 9e-12)
    assert above > 1.2 * below
    assert below == pytest.approx(switches.discharge_time(flat(100e3, 0.3), -0.3, 9e-12), rel=1e-9)


def test_a_start_just_inside_and_just_past_the_residue():
    assert switches.discharge_time(flat(100e3, 0.3), 0.3, 9e-12, 0.2999) > 0
    with pytest.raises(switches.SwitchError, match="within the residue"):
        switches.discharge_time(flat(100e3, 0.3), 0.3, 9e-12, 0.3)


@pytest.mark.parametrize("points, start, message", [
    ([(0.1, 1e5), (0.2, 1e5)], 0.2, "no on-resistance at vref"),
    (flat(1e5, 0.2), 0.3, "no on-resistance at the start"),
    ([(0.0, 1e5), (0.3, -1.0)], 0.3, "on-resistance at vref"),
    (flat(1e5, 0.3), "high", "is not a number"),
])
def test_bad_discharge_input(points, start, message):
    with pytest.raises(switches.SwitchError, match=message):
        switches.discharge_time(points, start, 9e-12)


def test_reset_offsets_reach_both_rails_and_the_swing():
    kit = kits.load("sky130")
    offsets, starts = switches.reset_offsets(kit, "slow_cold")
    assert starts == (0.3, -0.3, 0.81, -0.81)
    assert {0.0, 0.3, -0.3, 0.81, -0.81} <= set(offsets)
    assert offsets == sorted(offsets)
