import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nundrift import clkgen, clock_timing, kits, netlist, spice, transistor

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.load("sky130")
DESIGN = ROOT / "design" / "sky130"
CELLS = ("clkgen",)
START = 3.85e-6
RESET = "vrst rst 0 pwl(0 {vdd} 1.45u {vdd} 1.451u 0)"


TRAN = "tran 0.05n 23.5u 0 0.2n"
# for the cases that judge order, sign, the tool against nutmeg and the mean current, at about
# half the time of the sign-off bench's steps
COARSE = "option trtol=1\ntran 0.1n 23.5u 0 0.5n"


def clock_run(root, folder, corner="tt", measures=(), reset=None, start=START, tran=TRAN):
    deck = transistor.bench_deck(KIT, root, "clk_gap", corner, cells=CELLS)
    assert TRAN in deck
    deck = deck.replace(TRAN, "\n".join((tran, *measures)))
    if reset:
        assert RESET in deck
        deck = deck.replace(RESET, reset)
    result = spice.run(deck, folder, name="clk_gap", timeout=900, kit=KIT)
    supply = KIT.CORNERS[corner][1]
    return result, clock_timing.measure_file(folder / "clk_gap.txt", supply, start)


def patched_copy(tmp_path, patch):
    copy = tmp_path / "project"
    for folder in ("src", "design", "benches"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True,
                   capture_output=True)
    environment = dict(os.environ, PYTHONPATH=str(copy / "src"))
    subprocess.run([sys.executable, "-m", "nundrift.cli", "build", "--kit", "sky130", "--root", str(copy)],
                   check=True, capture_output=True, env=environment)
    for name in ("clkgen", "clkload"):
        shutil.copy(copy / "build" / "sky130" / "spice" / f"{name}.spice", copy / "design" / "sky130")
    shutil.copy(copy / "build" / "sky130" / "spice" / "phases.spice", copy / "design")
    return copy


# gate load

def test_gate_loads_by_hand():
    loads = clkgen.gate_loads(KIT, (DESIGN / "integrator.spice").read_text())
    # xsinn 11.79 um and xsinp 17.7 um at 0.15 um; pe also drives the 0.63 um x switch
    per_um = 0.15 * 6.85e-15 + 0.28e-15
    assert loads["p1"] == pytest.approx(11.79 * per_um, rel=1e-6)
    assert loads["p1_b"] == pytest.approx(17.7 * per_um, rel=1e-6)
    assert loads["pe"] == pytest.approx((2.39 + 0.63) * per_um, rel=1e-6)
    assert loads["p2_b"] == 0


def test_gate_loads_against_a_simulation(tmp_path):
    # the gate current of p1 and of p1_b in AC at 1 MHz, the integrator in phase 1e
    levels = {"p1": "vdd", "p1a": "vdd", "pe": "vdd", "p2": "0", "p2a": "0", "po": "0"}
    lines = [*KIT.model_lines("tt"), ".temp 27", ".option wnflag=1",
             *(f".include {DESIGN / cell}.spice" for cell in ("ota", "integrator")),
             "vdd vdd 0 1.8", "vref vref 0 0.9", "vin vin 0 0.9", "ibias vdd ibias 2u",
             "vt3 t3 0 1.8", "vt2 t2 0 0", "vt1 t1 0 0", "vt0 t0 0 0", "vrst rst 0 0"]
    for phase, level in levels.items():
        high, low = ("1.8", "0") if level == "vdd" else ("0", "1.8")
        lines += [f"v{phase} {phase} 0 dc {high} ac {1 if phase == 'p1' else 0}",
                  f"v{phase}_b {phase}_b 0 dc {low} ac 0"]
    lines += ["xint vdd 0 vin vref vref ibias p1 p1_b p1a p1a_b p2 p2_b p2a p2a_b pe pe_b po po_b rst "
              "t3 t2 t1 t0 vout integrator",
              ".control", "ac lin 1 1e6 1e6", "let c_p1 = abs(imag(i(vp1)))/(2*pi*1e6)", "print c_p1",
              "alter vp1 acmag=0", "alter vp1_b acmag=1", "ac lin 1 1e6 1e6",
              "let c_p1_b = abs(imag(i(vp1_b)))/(2*pi*1e6)", "print c_p1_b", ".endc", ".end"]
    figures = spice.run(["gate load", *lines], tmp_path, kit=KIT).figures(["c_p1", "c_p1_b"])
    loads = clkgen.gate_loads(KIT, (DESIGN / "integrator.spice").read_text())
    print({name: f"{1e15 * figures['c_' + name]:.2f} fF simulated, {1e15 * loads[name]:.2f} fF taken"
           for name in ("p1", "p1_b")})
    assert figures["c_p1"] == pytest.approx(loads["p1"], rel=0.3)
    assert figures["c_p1_b"] == pytest.approx(loads["p1_b"], rel=0.3)


@pytest.mark.parametrize("text, message", [
    (".subckt ota a b\n.ends ota\n", "no subcircuit integrator"),
    (".subckt integrator p1\nxs a p1 b vss sky130_fd_pr__nfet_01v8 w=2x l=0.15 nf=1\n.ends\n", "not a size"),
    (".subckt integrator p1\nxs a p1 b vss sky130_fd_pr__nfet_01v8 l=0.15 nf=1\n.ends\n", "no w and l"),
    (".subckt integrator p1\nxs a p1 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", "four nets"),
])
def test_garbled_integrator_netlist_fails(text, message):
    with pytest.raises(clkgen.ClockError, match=message):
        clkgen.gate_loads(KIT, text)


def test_kit_without_clock_data():
    with pytest.raises(clkgen.ClockError, match="sg13g2"):
        clkgen.clkgen_subckt(kits.load("sg13g2"), {})


def test_driver_width_rule():
    assert clkgen.driver_width(KIT, "n", 0.0, 0.5e-9) == KIT.CLOCK_LOGIC["n"]
    # 2.2 x 2.67 kOhm um x 100 fF / 0.5 ns = 1.1748 um, and 3.0052 um for the PMOS
    assert clkgen.driver_width(KIT, "n", 100e-15, 0.5e-9) == pytest.approx(1.175)
    assert clkgen.driver_width(KIT, "p", 100e-15, 0.5e-9) == pytest.approx(3.01)


# committed views

def test_cell_devices_and_nets():
    text = (DESIGN / "clkgen.spice").read_text()
    assert text.startswith("* written by: nundrift build --kit sky130")
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0][:2] == [".subckt", "clkgen"] and tuple(lines[0][2:]) == clkgen.PORTS
    devices = lines[1:-1]
    names = [fields[0] for fields in devices]
    assert len(names) == len(set(names))
    assert all("m=" not in " ".join(fields) for fields in devices)
    # every gate is a port or a channel terminal of some device (the latch nodes are on
    # the source side of their transmission gates)
    channels = {fields[1] for fields in devices} | {fields[3] for fields in devices}
    assert {fields[2] for fields in devices} <= channels | set(clkgen.PORTS)


def pulse_edges(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"v(\S+) \S+ 0 pulse\((\S+) (\S+) (\S+)n (\S+)n (\S+)n (\S+)n (\S+)n\)$", line)
        if match:
            net, low, high, delay, rise, fall, width, period = match.groups()
            found[net] = (low, high, float(delay) * 1e-9, (float(delay) + float(rise) + float(width)) * 1e-9,
                          float(period) * 1e-9)
    return found


def test_ideal_phases_have_the_design_clock():
    found = pulse_edges((ROOT / "design" / "phases.spice").read_text())
    assert len(found) == 12
    for name, (rise, fall, repeat) in netlist.Clock().pulses().items():
        assert found[name][:2] == ("0", "{vdd}") and found[f"{name}_b"][:2] == ("{vdd}", "0")
        for net in (name, f"{name}_b"):
            assert found[net][2:] == pytest.approx((rise, fall, repeat), abs=1e-15)


def test_gate_load_file_matches_the_integrator(tmp_path):
    built = clkgen.write_loads(KIT, DESIGN / "integrator.spice", tmp_path / "clkload.spice",
                               "nundrift build --kit sky130")
    assert (DESIGN / "clkload.spice").read_text() == built.read_text()
    loads = clkgen.gate_loads(KIT, (DESIGN / "integrator.spice").read_text())
    found = {match.group(1): float(match.group(3)) * 1e-15
             for match in re.finditer(r"^cload_(\S+) (\S+) 0 (\S+)f$", built.read_text(), re.MULTILINE)
             if match.group(1) == match.group(2)}
    assert set(found) == {net for net, load in loads.items() if load > 0}
    for net, load in found.items():
        assert load == pytest.approx(loads[net], rel=1e-3)

    # the clock bench drives these capacitors in place of the integrator
    text = (ROOT / "benches" / "clk_gap.sp").read_text()
    assert ".include $ROOT/design/sky130/clkload.spice" in text.splitlines()
    assert "integrator" not in [line.split()[-1] for line in text.splitlines() if line.startswith("x")]


def test_supply_bench_load_matches_the_integrator():
    loads = clkgen.gate_loads(KIT, (DESIGN / "integrator.spice").read_text())
    text = (ROOT / "benches" / "clk_supply.sp").read_text()
    found = {match.group(1): float(match.group(2)) * 1e-15
             for match in re.finditer(r"^cg(\S+) g\S+ 0 (\S+)f$", text, re.MULTILINE)}
    assert set(found) == {net for net, load in loads.items() if load > 0}
    for net, load in found.items():
        assert load == pytest.approx(loads[net], rel=0.01)


# the bench

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    # nutmeg's own crossings of the 2o-to-1e edge of period 1 and the 1o-to-2e edge after it
    measures = ["meas tran a2_fall when v(p2a)=0.18 fall=2",
               "meas tran e_rise when v(pe_b)=1.62 fall=3",
               "meas tran p2_fall when v(p2)=0.18 fall=2",
               "meas tran p1_rise when v(p1_b)=1.62 fall=2",
               "meas tran a1_fall when v(p1a)=0.18 fall=1",
               "meas tran e_rise_2e when v(pe_b)=1.62 fall=2",
               "print a2_fall e_rise p2_fall p1_rise a1_fall e_rise_2e"]
    folder = tmp_path_factory.mktemp("clk_gap")
    return clock_run(ROOT, folder, measures=measures, tran=COARSE)


def test_clock_bench_at_tt(typical):
    result, timing = typical
    print(timing.lines())
    assert timing.gap_ns >= 5 and timing.sequence_errors == 0 and timing.quarters >= 8


def test_edges_against_nutmeg(typical):
    result, timing = typical
    found = result.figures(["a2_fall", "e_rise", "p2_fall", "p1_rise", "a1_fall", "e_rise_2e"])
    columns = spice.read_wrdata(result.folder / "clk_gap.txt")

    def near(phase, moment, which):
        intervals = clock_timing.active_intervals(columns["time"], columns[f"v({phase})"],
                                                  columns[f"v({phase}_b)"], 1.8)
        return min((getattr(interval, which) for interval in intervals), key=lambda time: abs(time - moment))

    # the 10 % fall of 2a, the 90 % fall of pe_b and of p1_b
    assert near("p2a", found["a2_fall"], "end") == pytest.approx(found["a2_fall"], abs=20e-12)
    assert near("pe", found["e_rise"], "start") == pytest.approx(found["e_rise"], abs=20e-12)
    assert near("p1", found["p1_rise"], "start") == pytest.approx(found["p1_rise"], abs=20e-12)
    assert timing.e_order_ns <= 1e9 * (found["e_rise"] - found["a2_fall"]) + 1e-3
    assert timing.e_order_ns <= 1e9 * (found["e_rise_2e"] - found["a1_fall"]) + 1e-3
    assert timing.nonoverlap_ns <= 1e9 * (found["p1_rise"] - found["p2_fall"]) + 1e-3


def test_generator_current_against_the_step_bench(typical, tmp_path):
    # the step bench's short run of one period against this bench's two periods, both into the
    # writer's gate loads; the loads against the integrator's own gates are in the generator notes
    result, _ = typical
    here = result.figures(["supply_ua"])["supply_ua"]
    deck = transistor.bench_deck(KIT, ROOT, "clk_supply", "tt", cells=("clkgen",))
    short = spice.run(deck, tmp_path, name="clk_supply", kit=KIT).figures(["clkgen_ua"])["clkgen_ua"]
    print(f"generator current {here:.4f} uA over two periods, {short:.4f} uA over one")
    assert short == pytest.approx(here, rel=0.15)


@pytest.mark.parametrize("release", [2.4e-6, 3.90605e-6, 3.90645e-6])
def test_reset_released_at_any_time(release, tmp_path):
    # with clk high, 0.2 ns before a rise and 0.2 ns after it: the reset ends at the next fall
    # of clk, 4.8828 us in the last two cases, and the rise after it starts 1e
    reset = f"vrst rst 0 pwl(0 {{vdd}} {release:.8g} {{vdd}} {release + 1e-12:.8g} 0)"
    start = 3.85e-6 if release < 2.9e-6 else 5.8e-6
    _, timing = clock_run(ROOT, tmp_path, reset=reset, start=start, tran=COARSE)
    assert timing.sequence_errors == 0 and timing.quarters >= 8 and timing.gap_ns >= 5


# faults

def test_eo_overlap_fails_the_non_overlap_part(tmp_path):
    copy = patched_copy(tmp_path, "eo_overlap.patch")
    _, timing = clock_run(copy, tmp_path / "run", tran=COARSE)
    print(timing.lines())
    assert timing.nonoverlap_ns < 5 and timing.nonoverlap_pair == ("e", "o")
    assert timing.e_order_ns >= 5


def test_early_e_fails_the_e_order_part(tmp_path):
    copy = patched_copy(tmp_path, "e_early.patch")
    _, timing = clock_run(copy, tmp_path / "run", tran=COARSE)
    print(timing.lines())
    assert timing.e_order_ns < 5

    # the same fault's ideal phases: e rises 2 ns before 1a or 2a starts to fall, 8 ns after o ends
    found = pulse_edges((copy / "design" / "phases.spice").read_text())
    e_rise = found["pe"][2]
    assert e_rise == pytest.approx(found["p1a"][3] - 2e-9, abs=1e-12)
    assert e_rise - found["po"][3] - netlist.Clock().edge == pytest.approx(8e-9, abs=1e-12)
