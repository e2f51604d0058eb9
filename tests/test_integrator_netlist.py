import re
import types
from pathlib import Path

import pytest

from nundrift import capacitors, cli, clkgen, kits, netlist, sizes

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "design" / "sky130" / "sizes.toml"
BENCH = ROOT / "benches" / "int_step.sp"
KIT = kits.load("sky130")


def written(path=COMMITTED):
    table, switches = sizes.read_integrator(path)
    return netlist.integrator_subckt(KIT, table, sizes.read_switches(path, switches)), table


def capacitors_between(lines, top, bottom):
    found = []
    for line in lines:
        fields = line.split()
        if fields[0].startswith("xc") and fields[1] == top and fields[2] == bottom:
            width = float(re.search(r"w=(\S+)", line).group(1))
            length = float(re.search(r"l=(\S+)", line).group(1))
            found.append(capacitors.capacitance(KIT, width, length))
    return found


def test_ports_and_no_ideal_element():
    lines, _ = written()
    assert lines[0].split()[2:] == list(netlist.INTEGRATOR_PORTS)
    assert lines[-1] == ".ends integrator"
    for line in lines[1:-1]:
        assert line[0] == "x", line
        assert not re.search(r"\bm=", line), line
    assert "xota vcm inn vout ibias vdd vss ota" in lines


def test_code_8_gives_exactly_25_units():
    lines, table = written()
    unit = capacitors.capacitance(KIT, table["unit_side_um"], table["unit_side_um"])
    fixed = capacitors_between(lines, "x", "vout")
    assert sum(1 for one in fixed if one == unit) == 24
    bits = [capacitors_between(lines, "x", f"tb{bit}")[0] for bit in range(4)]
    # trim[3] is the only bit on at code 8
    assert (sum(fixed) + bits[3]) / unit == pytest.approx(25, abs=2e-3)
    for bit, value in enumerate(bits):
        assert value / unit == pytest.approx(2**bit / 32, rel=0.01)


def test_one_unit_each_for_c1_c3_and_ch():
    lines, table = written()
    unit = capacitors.capacitance(KIT, table["unit_side_um"], table["unit_side_um"])
    assert capacitors_between(lines, "x", "c1b") == [unit]
    assert capacitors_between(lines, "c3t", "vout") == [unit]
    # top plate on the op-amp input, bottom plate off it
    assert capacitors_between(lines, "inn", "hb") == [unit]
    assert not [line for line in lines if line.startswith("xc") and line.split()[2] == "inn"]


def test_switch_kinds_and_phases():
    lines, _ = written()
    devices = {line.split()[0]: line.split() for line in lines if line.split()[0].startswith("xs")}
    assert devices["xsinn"][2] == "p1" and devices["xsinp"][2] == "p1_b"
    assert "xsc1p" not in devices and devices["xsc1n"][2] == "p2"
    assert devices["xsc3rn"][2] == "p1a" and devices["xsc3xn"][2] == "p2a"
    # one and a half kit minimum widths, with no dummy
    assert devices["xsxn"][1:4] == ["x", "pe", "inn"]
    assert "w=0.63 l=0.15 nf=1" in " ".join(devices["xsxn"])
    assert "xsxd" not in devices and "xsxp" not in devices
    # the reset is a gate with its own inverter from rst
    assert devices["xsrstn"][1:5] == ["x", "rst", "vout", "vss"]
    assert devices["xsrstp"][1:5] == ["x", "rst_b", "vout", "vdd"]
    assert "xsrst" not in devices


def test_reset_gate_has_its_own_inverter():
    lines, _ = written()
    devices = {line.split()[0]: line.split() for line in lines}
    assert devices["xirstn"][1:5] == ["rst_b", "rst", "vss", "vss"]
    assert devices["xirstp"][1:5] == ["rst_b", "rst", "vdd", "vdd"]
    # rst_b is internal; the cell's ports are unchanged
    assert "rst_b" not in lines[0].split() and "rst" in lines[0].split()


@pytest.mark.parametrize("old, new, message", [
    ("[switch.x]", "[unused_x]", "no \\[switch.x\\] table"),
    ("[switch.trim]", "[unused_trim]", "no \\[switch.trim\\] table"),
    ("unit_side_um = ", "unit_side_mm = ", "no integrator unit_side_um"),
    ("trim_bits_units = ", "trim_steps = ", "no integrator trim_bits_units"),
    ('[switch.x]\nkind = "n"', '[switch.x]\nkind = "p"', "switch x must be of kind n or tg, not 'p'"),
    ('[switch.x]\nkind = "n"', '[switch.x]\nkind = "tg"', "switch x of kind tg has a PMOS width of 0"),
    ('[switch.vref]\nkind = "n"\nw = 2.39\nw_pmos = 0.0\nnf = 1\nl = 0.15\nw_dummy = 0.0',
     '[switch.vref]\nkind = "n"\nw = 2.39\nw_pmos = 0.0\nnf = 1\nl = 0.15\nw_dummy = 1.0', "only the x switch"),
    ("[switch.signal]\nkind = \"tg\"\nw = 11.79", "[switch.signal]\nkind = \"tg\"\nw = \"wide\"", "bad size"),
    ("[switch.vref]\nkind = \"n\"\nw = 2.39", "[switch.vref]\nkind = \"n\"\nw = -2.39", "positive"),
])
def test_missing_or_garbled_sizes_fail(tmp_path, old, new, message):
    path = tmp_path / "sizes.toml"
    text = COMMITTED.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(sizes.SizesError, match=message):
        table, switches = sizes.read_integrator(path)
        sizes.read_switches(path, switches)


def test_x_switch_as_a_gate_is_read_and_written(tmp_path):
    path = tmp_path / "sizes.toml"
    old = '[switch.x]\nkind = "n"\nw = 0.63\nw_pmos = 0.0'
    assert old in COMMITTED.read_text()
    path.write_text(COMMITTED.read_text().replace(old, '[switch.x]\nkind = "tg"\nw = 0.63\nw_pmos = 0.63', 1))
    _, switches = sizes.read_integrator(path)
    assert sizes.read_switches(path, switches)["x"] == sizes.SwitchSize("tg", 0.63, 0.15, 1, 0.63, 0.0)
    lines, _ = written(path)
    assert [line for line in lines if line.startswith("xsx")] == [
        "xsxn x pe inn vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1",
        "xsxp x pe_b inn vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1"]


def test_trim_bit_under_the_smallest_capacitor_fails():
    with pytest.raises(netlist.NetlistError, match="under the kit"):
        netlist.fraction_side(KIT, 13.405, 1 / 128)


def test_build_writes_nothing_from_bad_sizes(tmp_path, capsys):
    design = tmp_path / "design" / "sky130"
    design.mkdir(parents=True)
    (design / "sizes.toml").write_text(COMMITTED.read_text().replace("[switch.x]", "[unused]", 1))
    assert cli.main(["build", "--kit", "sky130", "--root", str(tmp_path)]) == 2
    assert "switch.x" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def pulses_of(deck):
    found = {}
    for line in deck.splitlines():
        match = re.match(r"v(\w+) (\w+) 0 pulse\((.*)\)", line)
        if match:
            fields = match.group(3).split()
            start, edge, _, width, repeat = (float(one[:-1]) * 1e-9 for one in fields[2:7])
            found[match.group(2)] = (start, start + edge + width, repeat)
    return found


@pytest.mark.parametrize("bench", ["int_step", "int_offset", "int_trim"])
def test_bench_has_the_ideal_clock(bench):
    # the benches take their phases from the generator's writer, and carry none of their own
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert ".include $ROOT/design/phases.spice" in text.splitlines()
    clock = netlist.Clock()
    assert not set(pulses_of(text)) & {net for name in clock.pulses() for net in (name, f"{name}_b")}
    found = pulses_of((ROOT / "design" / "phases.spice").read_text())
    for name, (rise, fall, repeat) in clock.pulses().items():
        for net in (name, f"{name}_b"):
            assert found[net] == pytest.approx((rise, fall, repeat), abs=1e-13), net
    assert len(found) == 12


def test_generator_bench_drives_the_integrator_alone():
    # the replay's record: the generator's phases into one integrator, no ideal phase source
    text = (ROOT / "benches" / "clk_drives_integrator.sp").read_text()
    assert "phases.spice" not in text
    clock = netlist.Clock()
    phases = {net for name in clock.pulses() for net in (name, f"{name}_b")}
    assert not set(pulses_of(text)) & phases
    lines = text.splitlines()
    assert sum(line.startswith("x") and line.endswith(" clkgen") for line in lines) == 1
    assert sum(line.startswith("x") and line.endswith(" integrator") for line in lines) == 1
    assert all(f"v({net})" in text for net in phases)


# the ends of the first and last periods of the slopes, counted from 1 after the reset, and
# the number of reads of each
WINDOWS = {"int_step": (3, 11, 2), "int_offset": (3, 11, 2), "int_trim": (3, 11, 4)}


@pytest.mark.parametrize("bench", sorted(WINDOWS))
def test_bench_samples_at_the_end_of_2o(bench):
    start, end, reads = WINDOWS[bench]
    clock = netlist.Clock()
    times = clock.sample_times(clock.period, end)
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    first = [float(one) * 1e-6 for one in re.findall(r"_first find v\(vout\) at=(\S+)u", deck)]
    last = [float(one) * 1e-6 for one in re.findall(r"_last find v\(vout\) at=(\S+)u", deck)]
    assert first == pytest.approx([times[start - 1]] * reads, abs=1e-13)
    assert last == pytest.approx([times[end - 1]] * reads, abs=1e-13)
    # no read inside the reset period, and the run stops with the last period
    assert times[start - 1] > clock.period
    stops = [float(one) * 1e-6 for one in re.findall(r"^\s*tran 2n (\S+)u 0 10n$", deck, re.MULTILINE)]
    if bench == "int_offset":
        # the offset bench runs on to the end of 1o of the next period for its gain
        after = (end + 1) * clock.period + clock.pulses()["p1a"][1]
        assert len(stops) == reads and all(after < stop < after + 10e-9 for stop in stops)
    else:
        assert stops == pytest.approx([(end + 1) * clock.period] * reads, abs=1e-13)
    divisors = [int(one) for one in re.findall(r"_last - \w+_first\)/(\d+)$", deck, re.MULTILINE)]
    assert divisors == [end - start] * reads


def test_offset_bench_reads_its_gain_before_the_phase_edges():
    # 2 ns before 2a or 1a opens at the ends of o and before e opens at the ends of e, in the
    # last slope period and the one after it, and 50 ns earlier for the settling checks
    clock = netlist.Clock()
    pulses, period = clock.pulses(), clock.period
    last = WINDOWS["int_offset"][1]
    points = {"held_o": last * period + pulses["p2a"][1], "stepped_o": (last + 1) * period + pulses["p1a"][1],
              "held_e": last * period + pulses["pe"][1] + pulses["pe"][2],
              "stepped_e": (last + 1) * period + pulses["pe"][1]}
    deck = (ROOT / "benches" / "int_offset.sp").read_text()
    for name, edge in points.items():
        point, pair = name.rsplit("_", 1)
        for run in ("plus", "minus"):
            for quantity in ("out", "gap"):
                at = re.search(rf"^meas tran {quantity}_{point}_{pair}_{run} find \S+ at=(\S+)u$", deck, re.MULTILINE)
                early = re.search(rf"^meas tran {quantity}_early_{point}_{pair}_{run} find \S+ at=(\S+)u$", deck,
                                  re.MULTILINE)
                assert at and early, (quantity, name, run)
                assert float(at.group(1)) * 1e-6 == pytest.approx(edge - 2e-9, abs=1e-13)
                assert float(early.group(1)) * 1e-6 == pytest.approx(edge - 52e-9, abs=1e-13)

    # vin steps after 2 has opened and before 1 closes again, after the last slope read
    step = re.search(r"^vvin vin 0 pwl\(0 \{vref\} (\S+)u \{vref\} (\S+)u \{vref\+polarity\*vstep\}\)$", deck,
                     re.MULTILINE)
    assert step
    begin, done = (float(one) * 1e-6 for one in step.groups())
    assert last * period + pulses["p2"][1] + 1e-9 < begin < done < (last + 1) * period + pulses["p1"][0]


def test_x_dummy_is_written_when_the_sizes_give_one(tmp_path):
    path = tmp_path / "sizes.toml"
    text = COMMITTED.read_text()
    old = '[switch.x]\nkind = "n"\nw = 0.63\nw_pmos = 0.0\nnf = 1\nl = 0.15\nw_dummy = 0.0'
    assert old in text
    path.write_text(text.replace(old, old.replace("w_dummy = 0.0", "w_dummy = 0.315")))
    lines, _ = written(path)
    assert [line for line in lines if line.startswith("xsxd ")] == [
        "xsxd inn pe_b inn vss sky130_fd_pr__nfet_01v8 w=0.315 l=0.15 nf=1"]


# the integrator benches' settings of each kit

def nokit(**changes):
    values = {"NAME": "nokit", "VDD": 1.8, "STEP_SWING": 0.7, "GAIN_STEP": 0.75, "OFFSET_VOS": 0.05,
              "BENCH_RELTOL": 1e-5, "BENCH_CHGTOL": 1e-18, "BENCH_TRTOL": 7, "OFFSET_CHGTOL": 1e-18,
              "OFFSET_TRTOL": 7}
    values.update(changes)
    return types.SimpleNamespace(**{name: value for name, value in values.items() if value is not None})


@pytest.mark.parametrize("kit_name, line", [
    ("sky130", ".param vs=0.7 vstep=0.75 vos=0.05 bench_reltol=1e-05 bench_chgtol=1e-18 bench_trtol=7 "
               "offset_chgtol=1e-18 offset_trtol=7"),
    ("sg13g2", ".param vs=0.43 vstep=0.45 vos=0.05 bench_reltol=1e-06 bench_chgtol=1e-15 bench_trtol=50 "
               "offset_chgtol=1e-14 offset_trtol=100"),
])
def test_bench_settings_of_each_kit(kit_name, line, tmp_path):
    kit = kits.load(kit_name)
    assert netlist.bench_setting_lines(kit) == [line]
    command = f"nundrift build --kit {kit_name}"
    written_path = netlist.write_bench_settings(kit, tmp_path / "spice" / "bench.spice", command)
    assert written_path.read_text().splitlines()[-1] == line
    assert written_path.read_text() == (ROOT / "design" / kit_name / "bench.spice").read_text()


def test_ideal_phases_are_rebuilt_by_either_kit(tmp_path):
    written_path = clkgen.write_phases(tmp_path / "phases.spice", cli.PHASES_COMMAND)
    assert written_path.read_text() == (ROOT / "design" / "phases.spice").read_text()


def test_bench_settings_carry_the_kit_constants_exactly():
    for kit_name in ("sky130", "sg13g2"):
        kit = kits.load(kit_name)
        found = dict(one.split("=") for one in netlist.bench_setting_lines(kit)[0].split()[1:])
        assert {name: float(value) for name, value in found.items()} == {
            "vs": kit.STEP_SWING, "vstep": kit.GAIN_STEP, "vos": kit.OFFSET_VOS, "bench_reltol": kit.BENCH_RELTOL,
            "bench_chgtol": kit.BENCH_CHGTOL, "bench_trtol": kit.BENCH_TRTOL, "offset_chgtol": kit.OFFSET_CHGTOL,
            "offset_trtol": kit.OFFSET_TRTOL}


@pytest.mark.parametrize("value", [None, True, "0.7", 0, -0.7, 0.9])
@pytest.mark.parametrize("constant", ["STEP_SWING", "GAIN_STEP", "OFFSET_VOS"])
def test_bench_level_outside_0_to_half_the_supply_fails(constant, value, tmp_path):
    with pytest.raises(netlist.NetlistError, match=f"kit 'nokit' gives {constant} as .*between 0 and VDD/2"):
        netlist.bench_setting_lines(nokit(**{constant: value}))
    with pytest.raises(netlist.NetlistError, match=constant):
        netlist.write_bench_settings(nokit(**{constant: value}), tmp_path / "bench.spice", "test")
    assert not (tmp_path / "bench.spice").exists()


def test_bench_level_just_under_half_the_supply_passes():
    assert netlist.bench_setting_lines(nokit(STEP_SWING=0.8999)) == [
        ".param vs=0.8999 vstep=0.75 vos=0.05 bench_reltol=1e-05 bench_chgtol=1e-18 bench_trtol=7 "
        "offset_chgtol=1e-18 offset_trtol=7"]


TOLERANCES = [("BENCH_RELTOL", 1e-3, "0.001"), ("BENCH_CHGTOL", 1e-14, "1e-14"), ("BENCH_TRTOL", 100, "100"),
              ("OFFSET_CHGTOL", 1e-14, "1e-14"), ("OFFSET_TRTOL", 100, "100")]


@pytest.mark.parametrize("constant, largest, shown", TOLERANCES)
@pytest.mark.parametrize("value", [None, True, "1e-5", 0, -1e-5, "past"])
def test_bench_tolerance_outside_its_range_fails(constant, largest, shown, value):
    value = largest * 1.0001 if value == "past" else value
    with pytest.raises(netlist.NetlistError, match=f"kit 'nokit' gives {constant} as .*at most {shown} "):
        netlist.bench_setting_lines(nokit(**{constant: value}))


@pytest.mark.parametrize("constant, largest, shown", TOLERANCES)
def test_bench_tolerance_at_its_largest_passes(constant, largest, shown):
    name = constant.lower()
    found = netlist.bench_setting_lines(nokit(**{constant: largest}))[0]
    assert f"{name}={shown}" in found.split()
