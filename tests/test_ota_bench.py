import math

import pytest

from nundrift import kits, sizes, sizing, spice, switches
from nundrift.sizing import cascode_gain

ROOT = sizing.BENCH.parents[1]
PARAMETERS = ("gm", "gds", "gmbs", "cgs", "cgd", "cgb", "cgso", "cgdo")
DEVICES = ("minn", "minp", "mps2", "mpc2", "mnc2", "mnm2")
PROBE_HZ = 100
LOAD_F = 10e-12


def bench_operating_point(kit, devices, parameters, folder):
    """The bench's figures at tt with small-signal parameters of the named OTA devices from its
    operating point, as DEVICE_PARAMETER."""
    _, found = sizes.read_ota(ROOT / "design" / kit.NAME / "sizes.toml")
    lines = sizing.bench_deck(kit, found, "tt").splitlines()
    where = lines.index("op") + 1
    prefix = switches.kit_syntax(kit).prefix
    extra = []
    for name in devices:
        path = switches.device_path(kit, name, sizing.ota.device(name).kind).replace(f"@{prefix}.x",
                                                                                   f"@{prefix}.xota.x", 1)
        for parameter in parameters:
            extra += [f"let {name}_{parameter} = {path}[{parameter}]", f"print {name}_{parameter}"]
    deck = "\n".join(lines[:where] + extra + lines[where:])
    run = spice.run(deck, folder, kit=kit)
    names = [f"{name}_{parameter}" for name in devices for parameter in parameters]
    return run.figures(names + list(sizing.BENCH_FIGURES))


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    return bench_operating_point(kits.load("sky130"), DEVICES, PARAMETERS, tmp_path_factory.mktemp("ota_bench"))


def test_gain_against_hand_calculation(operating_point):
    value = operating_point.__getitem__
    # cascodes see their body effect as extra transconductance
    hand = cascode_gain(value("minn_gm"), value("minn_gds"), value("mps2_gds"),
                        value("mpc2_gm") + value("mpc2_gmbs"), value("mpc2_gds"),
                        value("mnc2_gm") + value("mnc2_gmbs"), value("mnc2_gds"), value("mnm2_gds"))
    assert abs(20 * math.log10(hand) - value("dc_gain_db")) < 2.0


def test_input_capacitance_against_gate_charge(operating_point):
    value = operating_point.__getitem__

    # the common source follows inn by gm over the conductances into it, which shields part of cgs
    follow = value("minn_gm") / (value("minn_gm") + value("minp_gm") + value("minn_gmbs") + value("minp_gmbs"))

    # the folding node swings with the PMOS cascode loaded at its drain by the lower side of the
    # output (NMOS cascode on its mirror) in parallel with the output capacitor at the probe frequency
    lower = (1 / value("mnm2_gds") + 1 / value("mnc2_gds")
             + (value("mnc2_gm") + value("mnc2_gmbs")) / (value("mnc2_gds") * value("mnm2_gds")))
    load = 1 / (1 / lower + 2j * math.pi * PROBE_HZ * LOAD_F)
    upward = (1 + load * value("mpc2_gds")) / (value("mpc2_gm") + value("mpc2_gmbs") + value("mpc2_gds"))
    folding = 1 / (value("minn_gds") + value("mps2_gds") + 1 / upward)
    # the in-phase part of the swing multiplies the gate-drain capacitance
    swing = (value("minn_gm") * (1 - follow) * folding).real

    gate_source = -value("minn_cgs") + value("minn_cgso")
    gate_drain = -value("minn_cgd") + value("minn_cgdo")
    hand = (gate_source * (1 - follow) + gate_drain * (1 + swing) - value("minn_cgb")) * 1e15
    assert hand == pytest.approx(value("cp_ff"), rel=0.3)
