import os
import subprocess
import sys
from pathlib import Path

import pytest

from nundrift import kits, spice, step_bench, transistor

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.load("sky130")


def signoff_folder(tmp_path, corner="tt"):
    """A header and a netlist as sign-off gives them to a command bench."""
    process, supply, temperature = KIT.CORNERS[corner]
    header = tmp_path / "header.spice"
    header.write_text("\n".join([*KIT.model_lines(process), f".temp {temperature:g}", f".param vdd={supply:g}", ""]))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "design" / "sky130" / f"{cell}.spice").read_text() for cell in ("ota", "integrator")))
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}


def test_supply_adds_the_generator(tmp_path):
    environment = signoff_folder(tmp_path)
    step_deck, clock_deck, folder = step_bench.signoff_decks(KIT, ROOT, environment)
    lines, parts = step_bench.run(step_deck, clock_deck, folder)
    figures = spice.parse_figures("\n".join(lines), ["integrator_ua", "clkgen_ua", "supply_ua", "step_error_pct"])
    assert figures["supply_ua"] == pytest.approx(figures["integrator_ua"] + figures["clkgen_ua"], rel=1e-5)
    assert 0.05 < figures["clkgen_ua"] < 1 and 15 < figures["integrator_ua"] < 30
    # the same runs from the project's own decks
    own = transistor.bench_deck(KIT, ROOT, "clk_supply", "tt", cells=("clkgen",))
    alone = spice.run(own, tmp_path / "own").figures(["clkgen_ua"])["clkgen_ua"]
    assert alone == pytest.approx(figures["clkgen_ua"], rel=1e-4)


def test_missing_signoff_files(tmp_path):
    environment = signoff_folder(tmp_path)
    with pytest.raises(step_bench.StepBenchError, match="SIGNOFF_HEADER is not set"):
        step_bench.signoff_decks(KIT, ROOT, {**environment, "SIGNOFF_HEADER": ""})
    with pytest.raises(step_bench.StepBenchError, match="SIGNOFF_NETLIST names no file"):
        step_bench.signoff_decks(KIT, ROOT, {**environment, "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})
    with pytest.raises(step_bench.StepBenchError, match="no schematic of clkgen"):
        step_bench.signoff_decks(KIT, tmp_path, environment)


def test_failed_run_is_an_error(tmp_path):
    environment = signoff_folder(tmp_path)
    step_deck, clock_deck, folder = step_bench.signoff_decks(KIT, ROOT, environment)
    garbled = clock_deck.replace("print clkgen_ua", "print iclk")
    # a run through the reset period alone, so that the test stays short
    short = (step_deck.replace("tran 2n 70.3125u", "tran 2n 8u").replace("at=70.3035u", "at=7.8u")
             .replace("at=31.241u", "at=5u").replace("to=70.3125u", "to=7.9u"))
    assert short.count("tran 2n 8u") == 2 and short.count("at=7.8u") == 2
    with pytest.raises(spice.SpiceError, match="clkgen_ua"):
        step_bench.run(short, garbled, folder)


def test_command_line_errors(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT / "src")
    for arguments, message in ((["--kit", "nokit"], "unknown kit 'nokit'"),
                               (["--kit", "sky130"], "SIGNOFF_HEADER is not set")):
        done = subprocess.run([sys.executable, "-m", "nundrift.step_bench", *arguments], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        assert done.returncode == 2 and message in done.stderr and not done.stdout
