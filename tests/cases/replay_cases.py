"""Run folders as sign-off leaves them after clk_drives_integrator, with stand-in cells and a
generator record of trapezoid phases."""

import shutil
from pathlib import Path

import clock_waves
from nundrift import netlist

HERE = Path(__file__).resolve().parent / "replay"
ROOT = Path(__file__).resolve().parents[2]


def settings(kit):
    return (ROOT / "design" / kit.NAME / "bench.spice").resolve()


def run_sp(kit, body=(".option wnflag=1",), header=None, vdd=1.8):
    # sign-off puts the configuration's [spice] include after the supply
    lines = ["* run at tt, 1.8 V, 27 C", *(kit.model_lines("tt") if header is None else header),
             ".option seed=1", ".temp 27", f".param vdd={vdd:g}", f'.include "{settings(kit)}"',
             ".include cells.spice", *body, ".end"]
    return "\n".join(lines) + "\n"


def record(path, lag=3e-9, advance=18e-9, periods=2.1, vdd=1.8, edge=0.3e-9, **keywords):
    """The generator's phases from time 0, every edge `lag` after the ideal clock's, with 1a and 2a
    falling `advance` before 1 and 2."""
    clock = netlist.Clock(advance=advance)
    pulses = clock_waves.clock_pulses(clock, 3)
    for net in clock_waves.NETS:
        pulses = clock_waves.moved(pulses, net, rise=lag, fall=lag)
    return clock_waves.write(path, pulses, periods * clock.period, vdd=vdd, edge=edge, **keywords)


def folder(tmp_path, kit, cells="cells.spice", **keywords):
    """A run folder with run.sp, cells.spice and the record clk_phases.txt."""
    where = tmp_path / "run"
    where.mkdir(parents=True)
    (where / "run.sp").write_text(run_sp(kit))
    shutil.copy(HERE / cells, where / "cells.spice")
    record(where / "clk_phases.txt", **keywords)
    return where


def environment(where):
    return {"SIGNOFF_DIR": str(where), "SIGNOFF_NETLIST": str(where / "cells.spice"),
            "SPICE_USERINIT_DIR": str(where), "SIGNOFF_SEED": ""}
