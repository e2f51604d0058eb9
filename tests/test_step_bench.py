import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nundrift import kits, run_folder, spice, step_bench, transistor

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.load("sky130")
CELLS = ("ota", "integrator", "clkgen")


def signoff_folder(tmp_path, corner="tt", cells=CELLS, seed="", root=ROOT):
    """A run folder as sign-off leaves it after benches/int_step_cells.sp, run from `root`."""
    process, supply, temperature = KIT.CORNERS[corner]
    # the configuration's [spice] include follows the supply, as in sign-off's run.sp
    header = [*KIT.model_lines(process), f".temp {temperature:g}", f".param vdd={supply:g}",
              f'.include "{step_bench.settings(KIT, root).resolve()}"']
    body = (ROOT / "benches" / "int_step_cells.sp").read_text().partition("\n")[2]
    (tmp_path / "run.sp").write_text("\n".join([f"* run at {corner}", *header, ".include cells.spice", body]))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "design" / "sky130" / f"{cell}.spice").read_text() for cell in cells))
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_SEED": seed,
            "SPICE_USERINIT_DIR": str(tmp_path)}


def test_supply_adds_the_generator(tmp_path):
    environment = signoff_folder(tmp_path)
    step_deck, clock_deck, folder = step_bench.signoff_decks(KIT, ROOT, environment)
    lines, parts = step_bench.run(step_deck, clock_deck, folder, kit=KIT)
    figures = spice.parse_figures("\n".join(lines), ["integrator_ua", "clkgen_ua", "supply_ua", "step_error_pct"])
    assert figures["supply_ua"] == pytest.approx(figures["integrator_ua"] + figures["clkgen_ua"], rel=1e-5)
    assert 0.05 < figures["clkgen_ua"] < 1 and 15 < figures["integrator_ua"] < 30
    # the same runs from the project's own decks
    own = transistor.bench_deck(KIT, ROOT, "clk_supply", "tt", cells=("clkgen",))
    alone = spice.run(own, tmp_path / "own", name="clk_supply", kit=KIT).figures(["clkgen_ua"])["clkgen_ua"]
    assert alone == pytest.approx(figures["clkgen_ua"], rel=1e-4)


def test_decks_take_the_run_folders_cells(tmp_path):
    environment = signoff_folder(tmp_path)
    step_deck, clock_deck, _ = step_bench.signoff_decks(KIT, ROOT, environment)
    cells = f".include {(tmp_path / 'cells.spice').resolve()}"
    for deck in (step_deck, clock_deck):
        assert cells in deck.splitlines()
        assert not re.search(r"design/sky130/(ota|integrator|clkgen)\.spice", deck)
    # a mismatch sample runs the step deck alone
    _, clock_deck, _ = step_bench.signoff_decks(KIT, ROOT, {**environment, "SIGNOFF_SEED": "3"})
    assert clock_deck is None


def test_missing_signoff_files(tmp_path):
    environment = signoff_folder(tmp_path)
    with pytest.raises(step_bench.StepBenchError, match="SIGNOFF_DIR is not set"):
        step_bench.signoff_decks(KIT, ROOT, {**environment, "SIGNOFF_DIR": ""})
    with pytest.raises(step_bench.StepBenchError, match="SIGNOFF_NETLIST .* is not the run folder's cells.spice"):
        step_bench.signoff_decks(KIT, ROOT, {**environment, "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})
    # the input levels of another project
    with pytest.raises(step_bench.StepBenchError, match="bench.spice, which is not in the kit's model folder"):
        step_bench.signoff_decks(KIT, tmp_path, environment)
    project = tmp_path / "project"
    (project / "design" / "sky130").mkdir(parents=True)
    shutil.copy(step_bench.settings(KIT, ROOT), project / "design" / "sky130")
    (tmp_path / "run").mkdir()
    with pytest.raises(step_bench.StepBenchError, match="no bench at"):
        step_bench.signoff_decks(KIT, project, signoff_folder(tmp_path / "run", root=project))
    (tmp_path / "run.sp").unlink()
    with pytest.raises(step_bench.StepBenchError, match="no run.sp in the run folder"):
        step_bench.signoff_decks(KIT, ROOT, environment)


def test_generator_from_outside_the_run_folder_is_refused(tmp_path):
    # a run folder without the generator: its run at a corner would take it from elsewhere
    environment = signoff_folder(tmp_path, cells=("ota", "integrator"))
    with pytest.raises(step_bench.StepBenchError, match="instantiates 'clkgen'"):
        step_bench.signoff_decks(KIT, ROOT, environment)
    step_deck, clock_deck, _ = step_bench.signoff_decks(KIT, ROOT, {**environment, "SIGNOFF_SEED": "3"})
    assert clock_deck is None and run_folder.CELLS in step_deck


def test_failed_run_is_an_error(tmp_path):
    environment = signoff_folder(tmp_path)
    step_deck, clock_deck, folder = step_bench.signoff_decks(KIT, ROOT, environment)
    garbled = clock_deck.replace("print clkgen_ua", "print iclk")
    # three periods, so that the step run itself passes: the output moves in periods 2 and 3
    short = re.sub(r"to=\S+", "to=23.4u", re.sub(r"tran 2n \S+", "tran 2n 23.5u", step_deck))
    short = short.replace("at=31.241u", "at=15.616u").replace("at=93.741u", "at=23.428u")
    with pytest.raises(spice.SpiceError, match="clkgen_ua"):
        step_bench.run(short, garbled, folder)


def test_command_line_errors(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT / "src")
    for arguments, message in ((["--kit", "nokit"], "unknown kit 'nokit'"),
                               (["--kit", "sky130"], "SIGNOFF_DIR is not set")):
        done = subprocess.run([sys.executable, "-m", "nundrift.step_bench", *arguments], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        assert done.returncode == 2 and message in done.stderr and not done.stdout
