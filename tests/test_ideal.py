import sys
from pathlib import Path

import pytest

from nundrift import equations, ideal, netlist, spice

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import clock_faults  # noqa: E402

PAPER = [("compensated", 500), ("compensated", 100), ("nagaraj", 500), ("nagaraj", 100)]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    found = {}

    def measure(case):
        if case not in found:
            folder = tmp_path_factory.mktemp("ideal")
            found[case] = (ideal.step_bench(case, folder / "step"), ideal.offset_bench(case, folder / "offset"),
                           ideal.engine(case))
        return found[case]
    return measure


@pytest.mark.parametrize("circuit, gain", PAPER)
def test_papers_cases_against_the_engine(measured, circuit, gain):
    step, offset, (step_engine, offset_engine) = measured(ideal.Case(circuit, 1 / 25, gain))
    assert step == pytest.approx(step_engine, rel=0.2)
    assert offset == pytest.approx(offset_engine, rel=0.2)


@pytest.mark.parametrize("gain", [500, 100])
def test_compensated_against_table_1(measured, gain):
    # the bench's step error over periods 9 to 19 against Table 1 at DC, within 20 %
    step, _, _ = measured(ideal.Case("compensated", 1 / 25, gain))
    table = float(equations.gain_error_value("proposed", 1 / 25, 1 / gain, 1e-6))
    assert step == pytest.approx(table, rel=0.2)


@pytest.mark.parametrize("first, second", [((1 / 25, 500), (1 / 10, 100)), ((1 / 10, 100), (1 / 25, 500)),
                                           ((1 / 10, 500), (1 / 25, 100)), ((1 / 25, 100), (1 / 10, 500))])
def test_unequal_k_and_gain_in_both_orders(measured, first, second):
    case = ideal.Case("compensated", *first)
    other = ideal.Case("compensated", *second)
    step, offset, (step_engine, offset_engine) = measured(case)
    assert step == pytest.approx(step_engine, rel=0.2) and offset == pytest.approx(offset_engine, rel=0.2)
    # the other case's prediction must not fit this measurement
    other_step, other_offset = ideal.engine(other)
    assert step != pytest.approx(other_step, rel=0.2)


def test_clock_order_and_gaps():
    clock = netlist.Clock()
    lines = clock.lines(0.0)
    edges = {}
    for line in lines:
        name, rest = line.split()[0][1:], line.split("pulse(")[1].rstrip(")").split()
        start, edge, width, repeat = float(rest[2]), float(rest[3]), float(rest[5]), float(rest[6])
        edges[name] = (start, start + edge + width + edge, repeat)
    period = clock.period
    assert edges["p1"][1] < edges["p2"][0] and edges["p2"][1] < period + edges["p1"][0]
    assert edges["p1a"][1] < edges["p1"][1] and edges["p2a"][1] < edges["p2"][1]
    assert edges["pe"][1] < edges["po"][0] and edges["po"][1] < period / 2 + edges["pe"][0]
    # e rises at least 5 ns after 1a or 2a falls
    assert period / 2 + edges["pe"][0] - edges["p1a"][1] >= 5e-9
    assert period + edges["pe"][0] - edges["p2a"][1] >= 5e-9


@pytest.mark.parametrize("clock", [netlist.Clock(fs=0), netlist.Clock(gap=0.5e-9), netlist.Clock(gap=1e-6),
                                   netlist.Clock(advance=-1e-9)])
def test_bad_clock(clock):
    with pytest.raises(netlist.NetlistError):
        clock.lines(0.0)


@pytest.mark.parametrize("case", [ideal.Case("nokit", 0.04, 100), ideal.Case("compensated", 1.2, 100),
                                  ideal.Case("compensated", 0.04, 1.0)])
def test_bad_case(case):
    with pytest.raises(ideal.BenchError):
        case.build()


def test_failed_run_is_an_error(tmp_path, monkeypatch):
    # the run stops before the last sample, so its measurement fails
    written = ideal.deck
    monkeypatch.setattr(ideal, "deck", lambda *args, **keywords: written(*args, **keywords).replace("tran 2n", "tran 2n 50u 0 20n uic\n* cut"))
    with pytest.raises(spice.SpiceError):
        ideal.step_bench(ideal.Case("compensated", 1 / 25, 100), tmp_path)


def offset_window(ratio):
    return 0.667 <= ratio <= 1.5


def test_numerical_floor_at_gain_3000(measured):
    # the bench's gamma must follow the model to far better than a tenth of k/A
    _, offset, (_, offset_engine) = measured(ideal.Case("compensated", 1 / 25, 3000))
    assert abs(offset - offset_engine) < 0.1


@pytest.mark.parametrize("cp_ff", [0, 10, 20, 40])
def test_explicit_cp_against_the_engine(measured, cp_ff):
    # Cp in units of the 367.5 fF SKY130 unit; 0 fF keeps the bench's own 0.001 unit
    case = ideal.Case("compensated", 1 / 25, 100, cp=max(cp_ff / 367.5, 0.001))
    _, offset, (_, offset_engine) = measured(case)
    assert offset == pytest.approx(offset_engine, rel=0.02)


def test_cp_term_is_not_the_plans(measured):
    # at 40 fF the ratio rises by about 3.04 Cp/Ch, not Cp/Ch
    base = measured(ideal.Case("compensated", 1 / 25, 100))[1]
    loaded = measured(ideal.Case("compensated", 1 / 25, 100, cp=40 / 367.5))[1]
    assert (loaded - base) / (40 / 367.5) == pytest.approx(2.93, rel=0.05)


MISS = "listed miss: the bench moves further from the engine as A grows (0.24 against 0.62 at A = 316)"


@pytest.mark.parametrize("gain", [100, pytest.param(316, marks=pytest.mark.xfail(reason=MISS, strict=True)),
                                  pytest.param(1000, marks=pytest.mark.xfail(reason=MISS, strict=True))])
def test_switch_charge_against_the_engine(measured, gain):
    # 0.0005 unit of charge per volt on the op-amp side, with a Cp of 0.03 unit (11 fF on SKY130)
    case = ideal.Case("compensated", 1 / 25, gain, cq_op=0.0005, cp=0.03)
    _, offset, (_, offset_engine) = measured(case)
    assert offset == pytest.approx(offset_engine, rel=0.2)


def test_early_e_leaves_the_offset_window(tmp_path):
    case = ideal.Case("compensated", 1 / 25, 100)
    assert offset_window(ideal.offset_bench(case, tmp_path / "right"))
    # e rises 2 ns before 1a and 2a fall
    assert ideal.offset_bench(case, tmp_path / "early", clock_faults.EarlyE()) > 1.5


def test_e_and_o_overlap_leaves_the_offset_window(tmp_path):
    case = ideal.Case("compensated", 1 / 25, 100)
    assert ideal.offset_bench(case, tmp_path / "overlap", clock_faults.OverlapEO()) > 1.5


@pytest.mark.parametrize("short, check", [("plates", lambda step, offset: step < -0.5),
                                          ("ground", lambda step, offset: not offset_window(offset))])
def test_ch_shorted(tmp_path, short, check):
    case = ideal.Case("compensated", 1 / 25, 100, ch_short=short)
    assert check(ideal.step_bench(case, tmp_path / "step"), ideal.offset_bench(case, tmp_path / "offset"))


def test_trim_codes(tmp_path):
    errors = {}
    for code in range(16):
        case = ideal.Case("compensated", 1 / 25, 100, trim_code=code)
        errors[code] = ideal.step_bench(case, tmp_path / str(code))
        assert errors[code] == pytest.approx(ideal.engine(case)[0], rel=0.01, abs=2e-6)
    finite_gain = ideal.engine(ideal.Case("compensated", 1 / 25, 100))[0]
    assert abs(errors[8] - finite_gain) < 1e-4
    assert errors[0] > errors[7] > 0 > errors[8] > errors[15]


@pytest.mark.parametrize("name, side, expected", [("sky130", 13.405, 0.0500), ("sg13g2", 17.305, 0.0833)])
def test_mim_mismatch_samples(tmp_path, name, side, expected):
    from nundrift import kits
    import statistics

    errors = ideal.mismatch_step(kits.load(name), side, tmp_path, seeds=20)
    print(name, "step error of every sample, %:", " ".join(f"{100 * one:.4f}" for one in errors))
    assert len(errors) == 20
    assert statistics.mean(errors) == pytest.approx(-0.00105, abs=0.0003)
    # 20 samples: the sigma must land within a factor of 1.5 of the engine's increment sigma
    assert expected / 1.5 < 100 * statistics.pstdev(errors) < expected * 1.5


def test_planted_clocks_move_only_their_edge():
    right = netlist.Clock().pulses()
    early = clock_faults.EarlyE().pulses()
    late = clock_faults.OverlapEO().pulses()
    period = right["p1"][2]
    # e starts to rise 2 ns before 2a starts to fall, against 17 ns after it in the design
    assert period + early["pe"][0] - right["p2a"][1] == pytest.approx(-2e-9, abs=1e-12)
    assert period + right["pe"][0] - right["p2a"][1] == pytest.approx(17e-9, abs=1e-12)
    # e falls 3 ns after o rises
    assert late["pe"][1] - late["po"][0] == pytest.approx(3e-9, abs=1e-12)
    assert right["pe"][1] < right["po"][0]
    for name in ("p1", "p1a", "p2", "p2a"):
        assert early[name] == right[name] and late[name] == right[name]


# The x switch at A = 309 with the OTA's 19.05 fF of input capacitance (wiring included). The
# transistor switch is 674 kOhm at mid-rail at ss, 1.62 V, -40 C.
X_CP = 19.05 / 367.476
X_MISS = "listed miss: at 200 MOhm the step error is -0.049 % against -0.030 % at 100 Ohm (0.019 % apart)"


@pytest.fixture(scope="module")
def x_switch_reference(tmp_path_factory):
    case = ideal.Case("compensated", 1 / 25, 309, cp=X_CP, x_ron=100.0)
    folder = tmp_path_factory.mktemp("x_switch")
    return ideal.step_bench(case, folder / "step"), ideal.offset_bench(case, folder / "offset")


def test_x_switch_reference_case(x_switch_reference):
    step, offset = x_switch_reference
    assert step == pytest.approx(-0.00030, abs=0.00002)
    assert offset == pytest.approx(1.15, abs=0.01)


@pytest.mark.parametrize("ron", [1e4, 1e6, pytest.param(2e8, marks=pytest.mark.xfail(reason=X_MISS, strict=True))])
def test_x_switch_need_not_settle(x_switch_reference, tmp_path, ron):
    # within the step bench's solver error (0.01 %) and a hundredth of the offset ratio
    step, offset = x_switch_reference
    case = ideal.Case("compensated", 1 / 25, 309, cp=X_CP, x_ron=ron)
    assert ideal.offset_bench(case, tmp_path / "offset") == pytest.approx(offset, abs=0.01)
    assert ideal.step_bench(case, tmp_path / "step") == pytest.approx(step, abs=0.0001)


def test_x_switch_resistance_must_be_positive():
    with pytest.raises(ideal.BenchError, match="on-resistance must be positive"):
        ideal.Case("compensated", 1 / 25, 309, x_ron=0.0).build()
