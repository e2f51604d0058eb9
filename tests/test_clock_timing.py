import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from nundrift import clock_timing, netlist
from nundrift.clock_timing import Interval, TimingError

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import clock_faults  # noqa: E402
import clock_waves  # noqa: E402

SOURCE = Path(__file__).parents[1] / "src"
CLOCK = netlist.Clock()
PERIOD = CLOCK.period
QUARTER = PERIOD / 4
END = 3 * PERIOD
DESIGN = clock_waves.clock_pulses(CLOCK, 3)
NS = 1e-9

# with 1 ns ramps a phase is active from its rise + 0.1 ns to its fall + 0.9 ns


def measure(tmp_path, pulses, start=0.0, end=END, **options):
    path = clock_waves.write(tmp_path / "clock.txt", pulses, end, **options)
    return clock_timing.measure_file(path, 1.8, start)


def command(path, *options, vdd="1.8"):
    environment = dict(os.environ, PYTHONPATH=str(SOURCE))
    environment.pop("SIGNOFF_VDD", None)
    if vdd:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", "nundrift.clock_timing", str(path), *options],
                          capture_output=True, text=True, env=environment, timeout=60)


# design timing

def test_design_clock(tmp_path):
    timing = measure(tmp_path, DESIGN)
    assert timing.nonoverlap_ns == pytest.approx(9.2, abs=1e-3)
    assert timing.nonoverlap_pair in {("1", "2"), ("1", "2a"), ("1a", "2")}
    assert timing.e_order_ns == pytest.approx(16.2, abs=1e-3)
    assert timing.gap_ns == pytest.approx(9.2, abs=1e-3)
    assert timing.advance_ns == pytest.approx(5.0, abs=1e-3)
    assert timing.sequence_errors == 0
    assert timing.quarters == 11
    assert timing.states[:4] == ["1e", "1o", "2e", "2o"]

    run = command(tmp_path / "clock.txt")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[:6] == ["nonoverlap_ns = 9.2000", "e_order_ns = 16.2000", "gap_ns = 9.2000",
                         "advance_ns = 5.0000", "sequence_errors = 0", "quarters = 11"]
    assert lines[6].startswith("least non-overlap between ") and "=" not in lines[6]


@pytest.mark.parametrize("gap", [4.9, 5.1])
def test_gap_near_limit(tmp_path, gap):
    clock = netlist.Clock(gap=(gap + 0.8) / 2 * NS)
    timing = measure(tmp_path, clock_waves.clock_pulses(clock, 3))
    assert timing.nonoverlap_ns == pytest.approx(gap, abs=1e-3)
    assert timing.gap_ns == pytest.approx(gap, abs=1e-3)


# least of unequal values, both orders

@pytest.mark.parametrize("early_2, early_o, pair", [(2.2, 7.2, ("e", "o")), (3.2, 6.2, ("1", "2"))])
def test_least_pair(tmp_path, early_2, early_o, pair):
    pulses = clock_waves.moved(DESIGN, "p2", rise=-early_2 * NS)
    pulses = clock_waves.moved(pulses, "po", rise=-early_o * NS)
    timing = measure(tmp_path, pulses)
    assert timing.nonoverlap_ns == pytest.approx(6.0, abs=1e-3)
    assert timing.nonoverlap_pair == pair


@pytest.mark.parametrize("after_1a, after_2a", [(10, 8), (8, 10)])
def test_least_e_order(tmp_path, after_1a, after_2a):
    pulses = clock_waves.moved(DESIGN, "pe", rise=-after_1a * NS, which={1, 3, 5})
    pulses = clock_waves.moved(pulses, "pe", rise=-after_2a * NS, which={0, 2, 4})
    assert measure(tmp_path, pulses).e_order_ns == pytest.approx(16.2 - 10, abs=1e-3)


@pytest.mark.parametrize("early_1a, early_2a", [(1, 2), (2, 1)])
def test_least_advance(tmp_path, early_1a, early_2a):
    pulses = clock_waves.moved(DESIGN, "p1a", fall=-early_1a * NS)
    pulses = clock_waves.moved(pulses, "p2a", fall=-early_2a * NS)
    timing = measure(tmp_path, pulses)
    assert timing.advance_ns == pytest.approx(6.0, abs=1e-3)
    assert timing.sequence_errors == 0


# overlaps

def test_e_o_overlap(tmp_path):
    timing = measure(tmp_path, clock_waves.clock_pulses(clock_faults.OverlapEO(), 3))
    assert timing.nonoverlap_ns == pytest.approx(-(3 + 0.9 - 0.1), abs=1e-3)
    assert timing.nonoverlap_pair == ("e", "o")
    assert timing.gap_ns == timing.nonoverlap_ns


def test_early_e(tmp_path):
    timing = measure(tmp_path, clock_waves.clock_pulses(clock_faults.EarlyE(), 3))
    assert timing.e_order_ns == pytest.approx(-2 + 0.1 - 0.9, abs=1e-3)
    assert timing.gap_ns == timing.e_order_ns
    assert timing.nonoverlap_ns == pytest.approx(8.2, abs=1e-3)


def test_stray_e_before_the_fall_of_1a_or_2a(tmp_path):
    # a 3 ns pulse of e 25 ns before every fall of 1a and 2a, with o ending 32 ns before that
    # fall so that e and o stay 6.2 ns apart; the real rise of e after the fall is nearer to it
    falls = [fall for net in ("p1a", "p2a") for _, fall in DESIGN[net]]
    pulses = clock_waves.moved(DESIGN, "po", fall=-35 * NS)
    pulses["pe"] = sorted(pulses["pe"] + [(fall - 25 * NS, fall - 22 * NS) for fall in falls])
    timing = measure(tmp_path, pulses)
    assert timing.e_order_ns == pytest.approx(-(25 + 0.9 - 0.1), abs=1e-3)
    assert timing.nonoverlap_ns == pytest.approx(6.2, abs=1e-3)


def test_overlap_through_complement(tmp_path):
    late = clock_waves.moved(DESIGN, "p1", fall=12 * NS)["p1"]
    timing = measure(tmp_path, DESIGN, complements={"p1_b": late})
    assert timing.nonoverlap_ns == pytest.approx(-(7 + 0.9 - 5.1), abs=1e-3)
    assert timing.nonoverlap_pair == ("1", "2")


@pytest.mark.parametrize("glitch, active", [(0.17, False), (0.19, True)])
def test_threshold_of_true_net(glitch, active):
    found = clock_timing.active_intervals([0, 1, 2], [0, glitch, 0], [1.8, 1.8, 1.8], 1.8)
    assert bool(found) == active


@pytest.mark.parametrize("dip, active", [(1.63, False), (1.61, True)])
def test_threshold_of_complement(dip, active):
    found = clock_timing.active_intervals([0, 1, 2], [0, 0, 0], [1.8, dip, 1.8], 1.8)
    assert bool(found) == active


def test_window_cuts():
    found = clock_timing.active_intervals([0, 1, 2, 3], [1.8, 0, 0, 1.8], [0, 1.8, 1.8, 0], 1.8)
    assert found == [Interval(0, pytest.approx(0.9), False, True), Interval(pytest.approx(2.1), 3, True, False)]



# edges between samples, as steps of up to 2 ns leave them

STEP = 2 * NS


def sampled(edges, count):
    """A true net on samples one step apart, crossing 10 % of 1.8 V at each (sample, fraction)
    of its (rise, fall) pairs, by that fraction of the step after the sample."""
    values = [0.0] * count
    for (rise, rise_fraction), (fall, fall_fraction) in edges:
        values[rise + 1] = 0.18 / rise_fraction
        values[rise + 2:fall] = [1.8] * (fall - rise - 2)
        values[fall] = 0.18 / (1 - fall_fraction)
    return values


@pytest.mark.parametrize("fraction", [0.25, 0.75])
def test_true_net_edges_between_samples(fraction):
    true = sampled([((0, fraction), (4, fraction))], 6)
    times = [number * STEP for number in range(6)]
    found = clock_timing.active_intervals(times, true, [1.8] * 6, 1.8)
    assert found == [Interval(pytest.approx(fraction * STEP), pytest.approx((4 + fraction) * STEP))]


@pytest.mark.parametrize("fraction", [0.25, 0.75])
def test_complement_edges_between_samples(fraction):
    complement = [1.8 - value for value in sampled([((0, fraction), (4, fraction))], 6)]
    times = [number * STEP for number in range(6)]
    found = clock_timing.active_intervals(times, [0] * 6, complement, 1.8)
    assert found == [Interval(pytest.approx(fraction * STEP), pytest.approx((4 + fraction) * STEP))]


@pytest.mark.parametrize("first, second", [((0.75, 0.25), (0.25, 0.75)), ((0.25, 0.75), (0.75, 0.25))])
def test_least_gap_between_samples(first, second):
    # gaps of 2 - fall + rise steps, 1.5 steps after the one pulse and 2.5 after the other
    times = [number * STEP for number in range(21)]
    one = sampled([((0, 0.5), (3, first[0])), ((11, 0.5), (14, second[0]))], 21)
    other = sampled([((5, first[1]), (8, 0.5)), ((16, second[1]), (19, 0.5))], 21)
    intervals = [clock_timing.active_intervals(times, values, [1.8] * 21, 1.8) for values in (one, other)]
    assert clock_timing.least_separation(*intervals) == pytest.approx(1.5 * STEP)
    assert clock_timing.least_separation(*reversed(intervals)) == pytest.approx(1.5 * STEP)


# sequence faults

def test_e_o_swapped(tmp_path):
    timing = measure(tmp_path, dict(DESIGN, pe=DESIGN["po"], po=DESIGN["pe"]))
    assert timing.states[0] == "1o"
    assert timing.sequence_errors == timing.quarters == 11


def test_1a_after_1(tmp_path):
    timing = measure(tmp_path, clock_waves.moved(DESIGN, "p1a", fall=7 * NS))
    assert timing.advance_ns == pytest.approx(-2.0, abs=1e-3)
    assert timing.sequence_errors == 3


def test_first_quarter_2e(tmp_path):
    start = 2 * QUARTER - 10 * NS
    timing = measure(tmp_path, DESIGN, start=start)
    assert timing.states[0] == "2e"
    assert timing.sequence_errors == timing.quarters == 9

    run = command(tmp_path / "clock.txt", "--start", f"{start:.12e}", "--vdd", "1.8", vdd=None)
    assert run.returncode == 0, run.stderr
    assert "sequence_errors = 9" in run.stdout.splitlines()


def test_eight_quarters_are_enough(tmp_path):
    assert measure(tmp_path, DESIGN, end=2 * PERIOD + QUARTER / 2).quarters == 8


# bad input

def rewrite(path, change):
    lines = path.read_text().splitlines()
    lines[10] = change(lines)
    path.write_text("\n".join(lines) + "\n")


def broken(path, case):
    if case == "missing file":
        return
    if case == "missing column":
        clock_waves.write(path, DESIGN, END, skip=("v(pe_b)",))
    elif case == "too few quarters":
        clock_waves.write(path, DESIGN, 2 * PERIOD)
    elif case == "2a stuck":
        clock_waves.write(path, dict(DESIGN, p2a=[(2 * QUARTER + 5 * NS, 2 * END)]), END)
    else:
        clock_waves.write(path, DESIGN, END)
    if case == "garbled row":
        rewrite(path, lambda lines: lines[10].replace("e-", "x-", 1))
    elif case == "short row":
        rewrite(path, lambda lines: lines[10].rsplit(" ", 1)[0])
    elif case == "repeated time":
        rewrite(path, lambda lines: lines[9])


@pytest.mark.parametrize("case, message", [
    ("missing file", "no wrdata output"),
    ("missing column", r"no column v\(pe_b\)"),
    ("garbled row", "line 11 is not numeric"),
    ("short row", "line 11 has 14 columns, not 15"),
    ("repeated time", "time does not increase at sample 10"),
    ("too few quarters", "only 7 complete clock quarters"),
    ("2a stuck", "no fall of phase 2a"),
])
def test_bad_input(tmp_path, case, message):
    path = tmp_path / "clock.txt"
    broken(path, case)
    with pytest.raises(TimingError, match=message):
        clock_timing.measure_file(path, 1.8)

    run = command(path)
    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr.startswith("clock_timing: ")
    assert re.search(message, run.stderr)


def test_no_vdd(tmp_path):
    path = clock_waves.write(tmp_path / "clock.txt", DESIGN, END)
    with pytest.raises(TimingError, match="no supply voltage"):
        clock_timing.supply(None, {})
    with pytest.raises(TimingError, match="SIGNOFF_VDD is not a number"):
        clock_timing.supply(None, {"SIGNOFF_VDD": "1.8V"})
    with pytest.raises(TimingError, match="no supply voltage"):
        clock_timing.measure_file(path, None)

    run = command(path, vdd=None)
    assert run.returncode == 2
    assert run.stdout == ""
    assert "no supply voltage" in run.stderr
