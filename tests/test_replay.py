import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

import clock_waves  # noqa: E402
import replay_cases  # noqa: E402
from nundrift import kits, netlist, replay, run_folder, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.load("sky130")
MODELS = KIT.model_library().parent
PERIOD = netlist.Clock().period
NS = 1e-9


def decks(where, record=None):
    return replay.decks(ROOT, where, MODELS, record or where / "clk_phases.txt", own=[replay_cases.settings(KIT)])


# the step bench's own timing

def test_period_read_and_end_of_2o_come_from_the_step_bench():
    header = ["* run"]
    deck = run_folder.compose(ROOT, "int_step", header, ["/x/cells.spice"])
    pulses = replay.ideal_pulses(ROOT / "design" / "phases.spice", 1.8)
    assert replay.period_of(pulses) == pytest.approx(PERIOD, abs=1e-15)
    assert replay.read_instant(deck, PERIOD) == pytest.approx(PERIOD - 9 * NS, abs=1e-13)
    assert replay.ideal_end_of_2o(pulses, PERIOD) == pytest.approx(PERIOD - 6.5 * NS, abs=1e-13)


def test_reads_at_two_points_of_the_period_fail():
    text = "meas tran a find v(vout) at=31.241u\nmeas tran b find v(vout) at=93.742u\n"
    with pytest.raises(replay.ReplayError, match="2 different points"):
        replay.read_instant(text, PERIOD)
    # 0.4 ps either side of a period's end is one point of the period
    text = "\n".join(f"meas tran a{index} find v(vout) at={time!r}"
                     for index, time in enumerate((2 * PERIOD - 0.4e-12, 3 * PERIOD + 0.4e-12)))
    assert replay.read_instant(text, PERIOD) == pytest.approx(PERIOD, abs=1e-12)
    with pytest.raises(replay.ReplayError, match="at no time"):
        replay.read_instant("meas tran a avg i(vdd) from=0 to=1u", PERIOD)


def test_numbers_with_suffixes():
    assert replay.number("7812.5n") == pytest.approx(7.8125e-6)
    assert replay.number("1meg") == pytest.approx(1e6)
    assert replay.number("{vdd}", 1.62) == 1.62
    with pytest.raises(replay.ReplayError, match="'{vref}' is not a number"):
        replay.number("{vref}", 1.8)


# composition

def test_replay_deck_from_the_run_folder(tmp_path):
    where = replay_cases.folder(tmp_path, KIT, lag=3 * NS)
    ideal, replayed, taken = decks(where)
    header = run_folder.read_header(where, MODELS, own=[replay_cases.settings(KIT)])
    assert ideal == run_folder.compose(ROOT, "int_step", header, [(where / "cells.spice").resolve()])
    assert "phases.spice" in ideal and "phases.spice" not in replayed
    lines = replayed.splitlines()
    assert all(f"v{name} {name} 0 pwl(" in lines for name in replay.PHASES) and lines.count("+ ) r=0") == 12
    # the same deck but for the phases
    assert replayed.split("\n* the clock generator's phases")[0] == ideal.split("\n.include " + str(ROOT))[0]
    # the trapezoids' middle of the fall of o, 0.15 ns after it starts, against the ideal 0.5 ns
    assert taken["lag"] == pytest.approx(3 * NS - 0.35 * NS, abs=1e-13)
    # four corners a pulse: 2 pulses of 1, 1a, 2, 2a and 4 of e and o and their complements,
    # with the period's ends
    assert taken["points"] <= 2 * (4 * (4 * 2 + 2 * 4) + 12)


def test_replayed_sources_repeat_the_record(tmp_path):
    # one short ngspice run: the sources over three periods against the record, rotated
    where = replay_cases.folder(tmp_path, KIT, lag=3 * NS)
    window = replay.last_period(replay.read_phases(where / "clk_phases.txt"), PERIOD)
    shift = replay.generator_end_of_2o(window, 1.8) - (PERIOD - 6.5 * NS)
    sources, _ = replay.pwl_lines(replay.rotate(window, PERIOD, shift))
    times = [k * PERIOD + offset for k in range(3)
             for offset in (0.0, 1.0 * NS, 100 * NS, PERIOD / 2 + 2 * NS, PERIOD - 9 * NS, PERIOD - 6.5 * NS)]
    lines = ["replayed phases", *sources, *(f"r{name} {name} 0 1meg" for name in replay.PHASES), ".control",
             f"tran 0.1n {3 * PERIOD:.9g} 0 1n"]
    lines += [f"meas tran {name}_{index} find v({name}) at={time:.12g}"
              for index, time in enumerate(times) for name in ("po", "p2a", "p1_b")]
    lines += [".endc", ".end"]
    result = spice.run(lines, tmp_path / "spice", name="replayed")
    for index, time in enumerate(times):
        for name in ("po", "p2a", "p1_b"):
            expected = replay.interpolate(window["time"], window[f"v({name})"],
                                          window["time"][0] + (time + shift - window["time"][0]) % PERIOD)
            found = result.figures([f"{name}_{index}"])[f"{name}_{index}"]
            assert found == pytest.approx(expected, abs=2e-3), (name, time)


def test_compression_keeps_what_a_line_cannot_reproduce():
    points = [(0.0, 0.0), (1.0, 0.0011), (2.0, 0.0)]
    assert replay.compress(points, 1e-3) == points
    assert replay.compress([(0.0, 0.0), (1.0, 0.0009), (2.0, 0.0)], 1e-3) == [(0.0, 0.0), (2.0, 0.0)]
    assert replay.compress([(0.0, 0.0), (1.0, -0.0011), (2.0, 0.0)], 1e-3) == [(0.0, 0.0), (1.0, -0.0011), (2.0, 0.0)]
    curve = [(k * 0.01, math.sin(k * 0.01)) for k in range(700)]
    kept = replay.compress(curve, 1e-3)
    assert len(kept) < len(curve) / 10
    times, values = [point[0] for point in kept], [point[1] for point in kept]
    assert max(abs(replay.interpolate(times, values, time) - value) for time, value in curve) <= 1e-3 + 1e-12


# refusals of cells from elsewhere

def test_cell_missing_from_the_run_folder_is_refused(tmp_path):
    where = replay_cases.folder(tmp_path, KIT)
    (where / "cells.spice").write_text((replay_cases.HERE / "cells.spice").read_text()
                                       .replace(".subckt integrator", ".subckt integrator_old"))
    with pytest.raises(run_folder.RunFolderError, match="instantiates 'integrator'.*does not define"):
        decks(where)


def test_netlist_from_outside_the_run_folder_is_refused(tmp_path):
    where = replay_cases.folder(tmp_path, KIT)
    header = run_folder.read_header(where, MODELS, own=[replay_cases.settings(KIT)])
    ideal, replayed, _ = decks(where)
    for deck in (ideal, replayed):
        for outside in (replay_cases.HERE / "netlist.spice", ROOT / "design" / "sky130" / "integrator.spice"):
            extra = deck.replace(".control", f".include {outside}\n.control", 1)
            with pytest.raises(run_folder.RunFolderError, match="includes the netlist"):
                run_folder.check_cells(extra, header, where)
        own = deck.replace(".control", ".subckt integrator a b\nr1 a b 1\n.ends\n.control", 1)
        with pytest.raises(run_folder.RunFolderError, match="defines subcircuit 'integrator' itself"):
            run_folder.check_cells(own, header, where)
        sources = deck.replace(".control", f".include {replay_cases.HERE / 'sources.spice'}\n.control", 1)
        run_folder.check_cells(sources, header, where)
        without = deck.replace(f".include {(where / 'cells.spice').resolve()}\n", "")
        with pytest.raises(run_folder.RunFolderError, match="does not include the run folder's"):
            run_folder.check_cells(without, header, where)


def test_header_loading_a_project_netlist_is_refused(tmp_path):
    where = replay_cases.folder(tmp_path, KIT)
    netlist_path = ROOT / "design" / "sky130" / "integrator.spice"
    (where / "run.sp").write_text(replay_cases.run_sp(KIT, header=[*KIT.model_lines("tt"), f".include {netlist_path}"]))
    with pytest.raises(run_folder.RunFolderError, match="not in the kit's model folder"):
        decks(where)


def test_netlist_variable_naming_another_file_is_refused(tmp_path):
    where = replay_cases.folder(tmp_path, KIT)
    environment = {**replay_cases.environment(where), "SIGNOFF_NETLIST": str(replay_cases.HERE / "cells.spice")}
    with pytest.raises(run_folder.RunFolderError, match="is not the run folder's cells.spice"):
        run_folder.folder_from(environment)
    for name in ("SIGNOFF_DIR", "SPICE_USERINIT_DIR"):
        with pytest.raises(run_folder.RunFolderError, match=f"{name} is not set"):
            run_folder.folder_from({**replay_cases.environment(where), name: ""})
    (where / "cells.spice").unlink()
    with pytest.raises(run_folder.RunFolderError, match="no cells.spice in the run folder"):
        run_folder.folder_from(replay_cases.environment(where))


# missing and garbled inputs

def test_missing_or_garbled_run_sp(tmp_path):
    where = replay_cases.folder(tmp_path, KIT)
    good = (where / "run.sp").read_text()
    cases = {
        "no run.sp": None,
        "has 0 lines that include cells.spice": good.replace(".include cells.spice\n", ""),
        "has 2 lines that include cells.spice": good.replace(".include cells.spice\n", ".include cells.spice\n" * 2),
        "loads no model file": replay_cases.run_sp(KIT, header=[]),
        "has 0 lines '.param vdd='": good.replace(".param vdd=1.8\n", ""),
        "gives vdd as 'high'": good.replace(".param vdd=1.8", ".param vdd=high"),
    }
    for message, text in cases.items():
        if text is None:
            (where / "run.sp").unlink()
        else:
            (where / "run.sp").write_text(text)
        with pytest.raises(run_folder.RunFolderError, match=message):
            decks(where)


def test_header_loads_the_models_and_the_projects_own_files(tmp_path):
    where = replay_cases.folder(tmp_path, KIT)
    own = replay_cases.settings(KIT)
    header = run_folder.read_header(where, MODELS, own=[own])
    assert header[-1] == f'.include "{own}"' and header[0] == KIT.model_lines("tt")[0]

    # the same file, not named as the project's own
    message = f"loads {own}, which is not in the kit's model folder"
    with pytest.raises(run_folder.RunFolderError, match=re.escape(message)):
        run_folder.read_header(where, MODELS)

    # a project file that is not among the own ones
    other = (ROOT / "design" / "sg13g2" / "bench.spice").resolve()
    (where / "run.sp").write_text((where / "run.sp").read_text().replace(str(own), str(other)))
    message = f"loads {other}, which is not in the kit's model folder {MODELS.resolve()} or one of {own}"
    with pytest.raises(run_folder.RunFolderError, match=re.escape(message)):
        run_folder.read_header(where, MODELS, own=[own])


def test_header_of_own_files_alone_loads_no_model_file(tmp_path):
    where = replay_cases.folder(tmp_path, KIT)
    own = replay_cases.settings(KIT)
    (where / "run.sp").write_text(replay_cases.run_sp(KIT, header=[]))
    assert str(own) in (where / "run.sp").read_text()
    with pytest.raises(run_folder.RunFolderError, match="loads no model file"):
        run_folder.read_header(where, MODELS, own=[own])


def test_missing_or_garbled_record(tmp_path):
    where = replay_cases.folder(tmp_path, KIT)
    record = where / "clk_phases.txt"
    with pytest.raises(replay.ReplayError, match="no wrdata output"):
        decks(where, where / "none.txt")
    lines = record.read_text().splitlines()
    record.write_text("\n".join([*lines[:5], lines[5].replace(lines[5].split()[3], "nan?"), *lines[6:]]) + "\n")
    with pytest.raises(replay.ReplayError, match="line 6 is not numeric"):
        decks(where)
    record.write_text("\n".join([*lines[:5], " ".join(lines[5].split()[:-1]), *lines[6:]]) + "\n")
    with pytest.raises(replay.ReplayError, match="line 6 has 14 columns, not 15"):
        decks(where)
    record.write_text("\n".join([lines[0], *lines[1:5], lines[6], lines[5], *lines[7:]]) + "\n")
    with pytest.raises(replay.ReplayError, match="time does not increase at sample 6"):
        decks(where)


def test_record_without_every_phase(tmp_path):
    for missing in ("v(po_b)", "v(p2a)"):
        where = replay_cases.folder(tmp_path / missing, KIT, skip=(missing,))
        with pytest.raises(replay.ReplayError, match=rf"no column v\({missing[2:-1]}\)"):
            decks(where)


def test_record_shorter_than_a_period(tmp_path):
    where = replay_cases.folder(tmp_path, KIT, periods=0.9)
    with pytest.raises(replay.ReplayError, match="less than the period"):
        decks(where)


def test_record_that_is_not_steady(tmp_path):
    # the last period's ends fall 3 ns apart on an edge of 1: p1 rises 3 ns late in period 2
    where = replay_cases.folder(tmp_path, KIT, periods=2.0)
    pulses = clock_waves.clock_pulses(netlist.Clock(advance=18 * NS), 3)
    pulses = clock_waves.moved(pulses, "p1", rise=3 * NS, which={2})
    clock_waves.write(where / "clk_phases.txt", pulses, 2 * PERIOD + 5.5 * NS, edge=1 * NS)
    with pytest.raises(replay.ReplayError, match="v\\(p1\\) differs by .* between the ends"):
        decks(where)


def test_read_on_an_edge_fails(tmp_path):
    # 2a falls 4.5 ns ahead of 2, so its edge crosses the read 2.5 ns before o falls
    where = replay_cases.folder(tmp_path, KIT, advance=4.5 * NS)
    with pytest.raises(replay.ReplayError, match="p2a is at 0.9 V, between its rails"):
        decks(where)
    assert decks(replay_cases.folder(tmp_path / "late", KIT, advance=6 * NS))


def test_o_missing_in_the_record_fails(tmp_path):
    where = replay_cases.folder(tmp_path, KIT)
    record = where / "clk_phases.txt"
    columns = spice.read_wrdata(record)
    columns["v(po)"] = [0.0] * len(columns["time"])
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    record.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.15e}" for value in row) for row in rows))
    with pytest.raises(replay.ReplayError, match="ends 2o 0 times"):
        decks(where)


# figures

@pytest.mark.parametrize("case, figure", [("rise", 0.1), ("fall", 0.1), ("past", 0.101)])
def test_slope_figure_takes_the_larger_change(case, figure):
    rise, rise_g, fall, fall_g = {"rise": (1.0e-3, 1.001e-3, -1.0e-3, -1.0005e-3),
                                  "fall": (1.0e-3, 1.0005e-3, -1.0e-3, -1.001e-3),
                                  "past": (1.0e-3, 1.00101e-3, -1.0e-3, -1.0e-3)}[case]
    found = replay.changes({"rise_slope": rise, "fall_slope": fall}, {"rise_slope": rise_g, "fall_slope": fall_g})
    assert found["slope_change_pct"] == pytest.approx(figure, rel=1e-6)
    assert found["increment_change_pct"] == pytest.approx(abs((rise_g - fall_g) / (rise - fall) - 1) * 100, rel=1e-9)


def test_increment_change_past_the_limit():
    # an increment 0.101 % larger, both slopes moved by the same drift elsewhere
    ideal = {"rise_slope": 1.0e-3, "fall_slope": -0.5e-3}
    moved = {"rise_slope": 1.0e-3 + 1.5e-3 * 0.00101 + 2e-6, "fall_slope": -0.5e-3 + 2e-6}
    assert replay.changes(ideal, moved)["increment_change_pct"] == pytest.approx(0.101, rel=1e-6)


def test_zero_ideal_slope_or_increment_fails():
    with pytest.raises(replay.ReplayError, match="rise_slope is zero"):
        replay.changes({"rise_slope": 0.0, "fall_slope": -1e-3}, {"rise_slope": 1e-3, "fall_slope": -1e-3})
    with pytest.raises(replay.ReplayError, match="increment is zero"):
        replay.changes({"rise_slope": 1e-3, "fall_slope": 1e-3}, {"rise_slope": 1e-3, "fall_slope": -1e-3})


def test_command_line_errors(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT / "src")
    for arguments, message in ((["--kit", "nokit", "x.txt"], "unknown kit 'nokit'"),
                               (["--kit", "sky130", "x.txt"], "SIGNOFF_DIR is not set")):
        done = subprocess.run([sys.executable, "-m", "nundrift.replay", *arguments], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        assert done.returncode == 2 and message in done.stderr and not done.stdout


def test_times_go_on_the_picosecond_grid():
    points = [(0.0, 0.0), (1.0000004e-9, 0.1), (1.0000006e-9, 0.2), (2.4e-9, 0.3), (7.8125e-6, 0.0)]
    assert replay.on_grid(points) == [(0.0, 0.0), (pytest.approx(1e-9, abs=1e-21), 0.1),
                                      (pytest.approx(2.4e-9, abs=1e-21), 0.3), (7.8125e-6, 0.0)]
    # the end of the period keeps its time, and a point just before it gives way
    assert replay.on_grid([(0.0, 0.0), (7.8124998e-6, 0.5), (7.8125e-6, 0.0)]) == [(0.0, 0.0), (7.8125e-6, 0.0)]


# the offset bench on the replayed phases

def offset_decks(where, record=None):
    return replay.decks(ROOT, where, MODELS, record or where / "clk_phases.txt", own=[replay_cases.settings(KIT)],
                        bench="int_offset")


def test_offset_deck_from_the_run_folder(tmp_path):
    where = replay_cases.folder(tmp_path, KIT, lag=3 * NS)
    ideal, replayed, taken = offset_decks(where)
    assert ideal.startswith("int_offset") and "phases.spice" in ideal and "phases.spice" not in replayed
    assert replayed.count("+ ) r=0") == 12 and taken["read"] is None
    assert replayed.split("\n* the clock generator's phases")[0] == ideal.split("\n.include " + str(ROOT))[0]


def test_offset_reads_every_quarter_it_measures():
    deck = run_folder.compose(ROOT, "int_offset", ["* run"], ["/x/cells.spice"])
    reads = replay.read_instants(deck, PERIOD)
    # the gain reads at the ends of 1e, 1o, 2e and 2o and 50 ns before each, and the slope reads
    # 3 ns after the gain read of 2o; the void measure at 1 s lies past the runs' end, left out
    assert len(reads) == 9
    assert min(reads) == pytest.approx(1894.125 * NS, abs=1e-13)
    assert max(reads) == pytest.approx(PERIOD - 9 * NS, abs=1e-13)
    assert replay.run_end(deck) == pytest.approx(97.65e-6)
    # vin steps in the gap at the end of the period
    assert replay.input_moves(deck, PERIOD) == [pytest.approx(0.0, abs=1e-15), pytest.approx(PERIOD - 2 * NS, abs=1e-13),
                                                pytest.approx(2 * NS, abs=1e-13)]


@pytest.mark.parametrize("stops", [("10u", "20u"), ("20u", "10u")])
def test_reads_count_to_the_longest_transient(stops):
    deck = "\n".join([f"tran 2n {stops[0]} 0 10n", f"tran 2n {stops[1]} 0 10n",
                       "meas tran a find v(vout) at=15u", "meas tran b find v(vout) at=25u"])
    assert replay.run_end(deck) == pytest.approx(20e-6)
    assert replay.read_instants(deck, PERIOD) == [pytest.approx(15e-6 % PERIOD, abs=1e-15)]


def test_a_deck_without_a_transient_or_a_read_fails():
    with pytest.raises(replay.ReplayError, match="runs no transient"):
        replay.read_instants("meas tran a find v(vout) at=1u", PERIOD)
    with pytest.raises(replay.ReplayError, match="reads no vector at a time inside its runs"):
        replay.read_instants("tran 2n 10u 0 10n\nmeas tran a find v(vout) at=11u", PERIOD)
    with pytest.raises(replay.ReplayError, match="odd number of fields"):
        replay.input_moves("vvin vin 0 pwl(0 0.9 1u)", PERIOD)
    with pytest.raises(replay.ReplayError, match="'soon' is not a number"):
        replay.read_instants("tran 2n 10u 0 10n\nmeas tran a find v(vout) at=soon", PERIOD)


def test_pulse_value_through_its_edges():
    pulse = [0.0, 1.8, 5 * NS, 1 * NS, 1 * NS, 10 * NS, 100 * NS]
    assert replay.pulse_value(pulse, 4 * NS) == 0.0
    assert replay.pulse_value(pulse, 5.5 * NS) == pytest.approx(0.9)
    assert replay.pulse_value(pulse, 10 * NS) == 1.8
    assert replay.pulse_value(pulse, 16.75 * NS) == pytest.approx(0.45)
    assert replay.pulse_value(pulse, 105.5 * NS) == pytest.approx(0.9)
    assert replay.pulse_value(pulse, 150 * NS) == 0.0
    # a pulse that runs past the end of its period is on at the start of the next, before its
    # delay, and read the same in the first period
    late = [0.0, 1.8, 90 * NS, 1 * NS, 1 * NS, 20 * NS, 100 * NS]
    assert replay.pulse_value(late, 5 * NS) == 1.8
    assert replay.pulse_value(late, 105 * NS) == 1.8
    assert replay.pulse_value(late, 50 * NS) == 0.0


def test_offset_read_out_of_its_quarter_fails(tmp_path):
    # e falls 3 ns early in the record, so the replayed e is off at the reads 2.5 ns before the
    # ideal end of 1e and 2e
    where = replay_cases.folder(tmp_path, KIT, lag=0.0)
    pulses = clock_waves.clock_pulses(netlist.Clock(advance=18 * NS), 3)
    pulses = clock_waves.moved(pulses, "pe", fall=-3 * NS)
    clock_waves.write(where / "clk_phases.txt", pulses, 2.1 * PERIOD, edge=0.3 * NS)
    with pytest.raises(replay.ReplayError, match="the replayed pe is off where int_offset reads"):
        offset_decks(where)
    # 2 ns early leaves the reads in e
    pulses = clock_waves.moved(clock_waves.clock_pulses(netlist.Clock(advance=18 * NS), 3), "pe", fall=-2 * NS)
    clock_waves.write(where / "clk_phases.txt", pulses, 2.1 * PERIOD, edge=0.3 * NS)
    assert offset_decks(where)


def test_input_switch_closed_where_vin_steps_fails(tmp_path):
    # 1 rises 4 ns early and is on 2 ns after the period starts, where the offset bench's vin step ends
    where = replay_cases.folder(tmp_path, KIT, lag=0.0)
    pulses = clock_waves.moved(clock_waves.clock_pulses(netlist.Clock(advance=18 * NS), 3), "p1", rise=-4 * NS)
    clock_waves.write(where / "clk_phases.txt", pulses, 2.1 * PERIOD, edge=0.3 * NS)
    with pytest.raises(replay.ReplayError, match="the replayed p1 is at .* where int_offset moves vin"):
        offset_decks(where)
    # the step bench holds vin still, so the same record serves it
    assert decks(where)


@pytest.mark.parametrize("missing", ["offset_ratio", "gamma", "ota_gain"])
def test_offset_figures_take_their_replay_names(monkeypatch, tmp_path, missing):
    printed = {"ota_gain": "ota_gain = 2.3e+02", "gamma": "gamma = 1.8e-04", "offset_ratio": "offset_ratio = 1.04"}

    def fake(deck, folder, name, timeout, spiceinit):
        return spice.Result(Path(folder), "\n".join(printed.values()), "")

    monkeypatch.setattr(replay.spice, "run", fake)
    assert replay.run_offset("deck", tmp_path) == {"ota_gain_g": 230.0, "gamma_g": 1.8e-4, "offset_ratio_g": 1.04}
    # a run that prints no ratio, as a voided gain leaves it, fails
    del printed[missing]
    with pytest.raises(spice.SpiceError, match=f"no figure '{missing}'"):
        replay.run_offset("deck", tmp_path)
