import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nundrift import kits, run_cache, spice, transistor

CASES = Path(__file__).parent / "cases"
DIVIDER = (CASES / "divider.sp").read_text()


@pytest.fixture
def counted(tmp_path, monkeypatch):
    """A cache of its own, and an ngspice that logs each batch run before it runs the real one."""
    real = shutil.which("ngspice")
    log = tmp_path / "runs.log"
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    wrapper = bin_folder / "ngspice"
    wrapper.write_text(f'#!/bin/sh\ncase " $* " in *" -b "*) echo "$PWD" >> {log}; sleep ${{RUN_DELAY:-0}};; esac\n'
                       f'exec {real} "$@"\n')
    wrapper.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv(run_cache.VARIABLE, str(tmp_path / "cache"))
    return lambda: len(log.read_text().splitlines()) if log.exists() else 0


def entries(tmp_path):
    return [path for path in (tmp_path / "cache").iterdir() if path.is_dir() and not path.name.startswith(".")]


def test_same_deck_twice_is_one_run(tmp_path, counted):
    first = spice.run(DIVIDER, tmp_path / "a")
    second = spice.run(DIVIDER, tmp_path / "b")
    assert counted() == 1
    assert second.stdout == first.stdout and second.folder == tmp_path / "b"
    assert (tmp_path / "b" / "deck.out").read_text() == (tmp_path / "a" / "deck.out").read_text()
    assert second.figures(["half"]) == first.figures(["half"])


def test_written_files_come_with_a_hit(tmp_path, counted):
    deck = DIVIDER.replace("print half", "set wr_vecnames\nwrdata divider.txt v(mid)\nprint half")
    spice.run(deck, tmp_path / "a")
    spice.run(deck, tmp_path / "b")
    assert counted() == 1
    assert (tmp_path / "b" / "divider.txt").read_text() == (tmp_path / "a" / "divider.txt").read_text()


def test_changed_include_setting_or_deck_is_a_new_run(tmp_path, counted):
    parts = tmp_path / "parts"
    parts.mkdir()
    (parts / "lower.spice").write_text(".include inner.spice\n")
    (parts / "inner.spice").write_text("r2 mid 0 2k\n")
    deck = DIVIDER.replace("r2 mid 0 2k", f".include {parts / 'lower.spice'}")
    assert spice.run(deck, tmp_path / "run").figures(["half"])["half"] == pytest.approx(1.2)
    spice.run(deck, tmp_path / "run")
    assert counted() == 1

    # a file that an include includes
    (parts / "inner.spice").write_text("r2 mid 0 1k\n")
    assert spice.run(deck, tmp_path / "run").figures(["half"])["half"] == pytest.approx(0.9)
    assert counted() == 2

    # the start-up lines, the deck, the run's name
    spice.run(deck, tmp_path / "run", kit=kits.load("sky130"))
    assert counted() == 3
    spice.run(deck.replace("1.8", "1.5"), tmp_path / "run")
    assert counted() == 4
    spice.run(deck, tmp_path / "run", name="other")
    assert counted() == 5
    spice.run(deck, tmp_path / "again")
    assert counted() == 5


@pytest.mark.parametrize("damage", ["output", "manifest", "missing"])
def test_damaged_entry_is_run_again(tmp_path, counted, damage, capsys):
    spice.run(DIVIDER, tmp_path / "a")
    (entry,) = entries(tmp_path)
    if damage == "output":
        with open(entry / "files" / "deck.out", "a") as handle:
            handle.write("half = 5\n")
    elif damage == "manifest":
        (entry / run_cache.MANIFEST).write_text("{")
    else:
        (entry / "files" / "deck.err").unlink()
    result = spice.run(DIVIDER, tmp_path / "b")
    assert counted() == 2
    assert result.figures(["half"])["half"] == pytest.approx(1.2, rel=1e-6)
    assert "damaged entry" in capsys.readouterr().err
    (entry,) = entries(tmp_path)
    assert set(json.loads((entry / run_cache.MANIFEST).read_text())["files"]) == {"deck.out", "deck.err"}


def test_failed_run_is_not_stored(tmp_path, counted):
    deck = DIVIDER.replace("r2 mid 0 2k", "r2 mid 0")
    for folder in ("a", "b"):
        with pytest.raises(spice.SpiceError):
            spice.run(deck, tmp_path / folder)
    assert counted() == 2
    assert not entries(tmp_path)


def test_entry_slower_than_the_time_limit_is_not_taken(tmp_path, counted, monkeypatch):
    # the stored run takes 3 s; the second ngspice logs itself at once and is stopped at 2 s, so a
    # loaded machine cannot stop it before the log shows it ran
    monkeypatch.setenv("RUN_DELAY", "3")
    spice.run(DIVIDER, tmp_path / "a")
    monkeypatch.setenv("RUN_DELAY", "10")
    with pytest.raises(spice.SpiceError, match="timed out"):
        spice.run(DIVIDER, tmp_path / "b", timeout=2)
    assert counted() == 2


def test_runs_without_own_init_bypass_the_cache(tmp_path, counted):
    for folder in ("a", "b"):
        spice.run(DIVIDER, tmp_path / folder, spiceinit=False)
    assert counted() == 2
    assert not (tmp_path / "cache").exists()


def test_no_cache_outside_the_session(tmp_path, counted, monkeypatch):
    monkeypatch.delenv(run_cache.VARIABLE)
    for folder in ("a", "b"):
        spice.run(DIVIDER, tmp_path / folder)
    assert counted() == 2


def test_two_processes_at_once_make_one_run(tmp_path, counted, monkeypatch):
    # each run starts 2 s late, so that the second process asks while the first one runs
    monkeypatch.setenv("RUN_DELAY", "2")
    deck = DIVIDER.replace("op\n", "tran 1n 0.1m 0 1n\nop\n")
    script = "import sys; from nundrift import spice; print(spice.run(sys.argv[1], sys.argv[2]).stdout)"
    processes = [subprocess.Popen([sys.executable, "-c", script, deck, str(tmp_path / name)], stdout=subprocess.PIPE,
                                  text=True) for name in ("a", "b")]
    outputs = [process.communicate(timeout=300)[0] for process in processes]
    assert [process.returncode for process in processes] == [0, 0]
    assert counted() == 1
    assert outputs[0] == outputs[1] and "half" in outputs[0]
    assert (tmp_path / "a" / "deck.out").read_text() == (tmp_path / "b" / "deck.out").read_text()


# sky130's step runs run the clock generator's deck as well
@pytest.mark.parametrize("kit_name, runs", [("sky130", 5), ("sg13g2", 3)])
def test_fixture_decks_are_the_same_in_every_worker(kit_name, runs, tmp_path, monkeypatch):
    # the integrator tests' module fixtures run once a session only if no worker's run folder
    # shows in the deck text
    root = Path(__file__).resolve().parents[1]
    kit = kits.load(kit_name)
    output = "".join(f"{name} = 1\n" for name in ("ota_gain", "increment", "step_error_signed_pct", "integrator_ua",
                                                   "clkgen_ua", "supply_ua", "gamma", "offset_ratio",
                                                   *transistor.GAIN_POINTS))
    decks = []

    def run(deck, folder, **options):
        decks.append((deck, options))
        return spice.Result(folder, output, "")

    monkeypatch.setattr(spice, "run", run)
    for worker in ("gw0", "gw1"):
        transistor.step_run(kit, root, tmp_path / worker / "int_step")
        transistor.step_run(kit, root, tmp_path / worker / "int_step_loaded", extra=("rload vout vref 1meg",))
        transistor.offset_run(kit, root, tmp_path / worker / "int_offset")
    assert len(decks) == 2 * runs and decks[:runs] == decks[runs:]
    assert not any(str(tmp_path) in deck for deck, _ in decks)
