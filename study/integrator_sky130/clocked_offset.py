"""Offset factor of the SKY130 integrator on the ideal phases and on the clock generator's
replayed phases, with the schematic OTA that sign-off supplies and with the OTA extracted from
its layout, at tt, slow and fast. Run from the project's root after `make`:

    python3 study/integrator_sky130/clocked_offset.py [--workers N]

It runs `signoff sim` for the generator's record, `signoff extract` for the OTA, and then the
offset bench in copies of each corner's run folder. The record is clocked_offset.txt."""

import argparse
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from datetime import date
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "src"))

from nundrift import kits, replay, spice, step_bench  # noqa: E402

KIT = kits.load("sky130")
CONFIG = "signoff/nundrift_sky130.toml"
BUILD = ROOT / "build" / "study" / "integrator_sky130" / "clocked_offset"
RECORD = HERE / "clocked_offset.txt"
COMMAND = "python3 study/integrator_sky130/clocked_offset.py"
CORNERS = ("tt", "slow", "fast")
WINDOW = (0.6667, 1.5)
TIMEOUT = 3600
SUBCKT = r"^\.subckt {cell}\b.*?^\.ends[^\n]*"


class StudyError(RuntimeError):
    pass


def call(arguments, log):
    done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"{' '.join(arguments)} failed (exit {done.returncode}); see {log}")
    return done.stdout


def swapped_cells(text, cell, netlist):
    """The run folder's cells with one subcircuit taken from another netlist."""
    pattern = re.compile(SUBCKT.format(cell=cell), re.S | re.M | re.I)
    found = pattern.search(netlist)
    if not found or not pattern.search(text):
        raise StudyError(f"no subcircuit {cell} to swap")
    return pattern.sub(lambda _: found.group(0), text, count=1)


def verdict(ratio):
    return "met" if WINDOW[0] <= ratio <= WINDOW[1] else "miss"


def folders(sim, extracted):
    """A copy of each corner's run folder with the schematic OTA and one with the extracted OTA."""
    made = {}
    netlist = extracted.read_text()
    for corner in CORNERS:
        source = sim / "spec" / "clk_drives_integrator" / corner
        for ota in ("schematic", "extracted"):
            where = BUILD / f"{corner}_{ota}"
            shutil.rmtree(where, ignore_errors=True)
            where.mkdir(parents=True)
            for name in ("run.sp", "clk_phases.txt"):
                shutil.copy(source / name, where / name)
            cells = (source / "cells.spice").read_text()
            if ota == "extracted":
                cells = swapped_cells(cells, "ota", netlist)
            (where / "cells.spice").write_text(cells)
            made[(corner, ota)] = where
    return made


def one_run(job):
    (corner, ota, phases), where, spiceinit = job
    import os
    os.environ["SPICE_USERINIT_DIR"] = str(spiceinit)
    ideal, replayed, _ = replay.decks(ROOT, where, KIT.model_folder(), where / "clk_phases.txt",
                                      own=[step_bench.settings(KIT, ROOT)], bench=replay.OFFSET)
    start = time.time()
    result = spice.run(ideal if phases == "ideal" else replayed, where / phases, name=phases, timeout=TIMEOUT,
                       spiceinit=False)
    figures = result.figures(["ota_gain", "offset_ratio"])
    return corner, ota, phases, figures["ota_gain"], figures["offset_ratio"], time.time() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    BUILD.mkdir(parents=True, exist_ok=True)
    sim = BUILD / "signoff"
    call(["signoff", "sim", CONFIG, "clk_drives_integrator", "--schematic", "--samples", "0", "-j", str(args.workers),
          "--out", str(sim)], BUILD / "signoff_sim.log")
    call(["signoff", "extract", CONFIG, "ota"], BUILD / "extract.log")
    spiceinit = BUILD / "spiceinit"
    spiceinit.mkdir(exist_ok=True)
    shutil.copy(sim / "spice" / ".spiceinit", spiceinit / ".spiceinit")
    made = folders(sim, ROOT / "build" / "extracted" / "ota.spice")
    jobs = [((corner, ota, phases), made[(corner, ota)], spiceinit)
            for corner in CORNERS for ota in ("schematic", "extracted") for phases in ("ideal", "replayed")]
    with ProcessPoolExecutor(args.workers) as pool:
        rows = list(pool.map(one_run, jobs))

    lines = [f"# written by: {COMMAND}, {date.today().isoformat()}",
             "# offset bench (benches/int_offset.sp) on the ideal phases and on the generator's replayed period,",
             f"# window {WINDOW[0]} to {WINDOW[1]}",
             f"{'corner':8} {'OTA':10} {'phases':9} {'A':>8} {'ratio':>8} {'wall_s':>7}  verdict"]
    for corner, ota, phases, gain, ratio, seconds in rows:
        lines.append(f"{corner:8} {ota:10} {phases:9} {gain:8.2f} {ratio:8.4f} {seconds:7.0f}  {verdict(ratio)}")
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if all(verdict(row[4]) == "met" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
