import math
import shutil
import types
from pathlib import Path

import pytest

from nundrift import cli, gmid, kits, sizes, sizing
from nundrift.sizing import cascode_gain
from test_ota_bench import bench_operating_point

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.load("sg13g2")
COMMITTED = ROOT / "design" / "sg13g2" / "sizes.toml"
DEVICES = ("minn", "mps2", "mpc2", "mnc2", "mnm2")
# PSP names the body transconductance gmb
PARAMETERS = ("gm", "gds", "gmb")


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    return bench_operating_point(KIT, DEVICES, PARAMETERS, tmp_path_factory.mktemp("ota_sg13g2"))


def test_gain_against_hand_calculation(operating_point):
    value = operating_point.__getitem__
    hand = cascode_gain(value("minn_gm"), value("minn_gds"), value("mps2_gds"),
                        value("mpc2_gm") + value("mpc2_gmb"), value("mpc2_gds"),
                        value("mnc2_gm") + value("mnc2_gmb"), value("mnc2_gds"), value("mnm2_gds"))
    print(f"hand {20 * math.log10(hand):.2f} dB, bench {value('dc_gain_db'):.2f} dB")
    assert abs(20 * math.log10(hand) - value("dc_gain_db")) < 2.0


def test_table_estimate_against_the_bench():
    # the tables are taken at 0.4 V across the device, where the folding sources (about 0.2 V in
    # the OTA) conduct less at their drain, so the estimate runs high: 4.5 dB at tt, and up to
    # 7.6 dB at fast, where the sizing's loop corrects it by the bench figure
    data = sizes.load(COMMITTED)[1]["figures"]
    difference = data["estimated_gain_db_tt"] - data["dc_gain_db_tt"]
    assert 0 < difference < 6.0


def test_bench_figures_meet_the_sizing_targets():
    data = sizes.load(COMMITTED)[1]["figures"]
    results = {corner: {name: data[f"{name}_{corner}"] for name in sizing.BENCH_FIGURES}
               for corner in sizing.CORNER_NAMES}
    assert sizing.unmet(results, KIT) == []
    # the wider range of the SKY130 rows is out of reach at the slow corner
    assert results["slow"]["gain_low_db"] < 40 and results["slow"]["gain_high_db"] < 40


def test_sizing_rebuilds_the_committed_file(tmp_path):
    found, figures = sizing.size_ota(KIT, tmp_path / "sizing")
    integrator, switch_table = sizing.size_integrator(KIT, tmp_path / "sizing", figures)
    built = tmp_path / "sizes.toml"
    sizes.write_ota(built, KIT.NAME, found, f"nundrift size --kit {KIT.NAME}", figures, integrator, switch_table)
    assert built.read_text() == COMMITTED.read_text()


def test_build_writes_the_netlist_without_a_layout(tmp_path, capsys):
    shutil.copytree(ROOT / "design" / "sg13g2", tmp_path / "design" / "sg13g2")
    assert cli.main(["build", "--kit", "sg13g2", "--root", str(tmp_path)]) == 0
    assert "no layout generator" in capsys.readouterr().out
    built = tmp_path / "build" / "sg13g2" / "spice" / "ota.spice"
    assert built.read_text() == (ROOT / "design" / "sg13g2" / "ota.spice").read_text()
    assert " ng=" in built.read_text() and " nf=" not in built.read_text()
    assert not (tmp_path / "build" / "sg13g2" / "gds").exists()


def test_gmid_tables_of_the_kit(tmp_path):
    tables = gmid.build(KIT, tmp_path, ["tt"])
    # PSP's NMOS has far less intrinsic gain than its PMOS at the same length
    nmos = gmid.curve(tables, "tt", "n", 1.0, 1.0).at_gm_id(15)
    pmos = gmid.curve(tables, "tt", "p", 1.0, 1.0).at_gm_id(15)
    assert 20 < 15 / nmos["gds_id"] < 40
    assert 100 < 15 / pmos["gds_id"] < 200
    # weak-inversion peak near 1/(n kT/q), under the ideal 38.7/V at 27 C
    peak = max(gmid.curve(tables, "tt", "n", 1.0, 2.0).gm_id)
    assert 25 < peak < 38.7


def test_settings_of_a_kit():
    assert sizing.setting(KIT, "PSOURCE_HEADROOM") == 0.2
    assert sizing.setting(kits.load("sky130"), "PSOURCE_HEADROOM") == sizing.PSOURCE_HEADROOM
    assert sizing.setting(KIT, "ROLES")["pair"] == sizing.Role("n", 2.0, 0.5, 22.0)
    with pytest.raises(sizing.SizingError, match="not a sizing setting"):
        sizing.setting(KIT, "BRANCH")


@pytest.mark.parametrize("roles, message", [
    ({**sizing.ROLES, "pair": ("n", 2.0)}, "bad OTA roles"),
    ({name: role for name, role in sizing.ROLES.items() if name != "mirror"}, "no OTA role mirror"),
])
def test_garbled_roles_fail(roles, message):
    kit = types.SimpleNamespace(NAME="nokit", OTA_SETTINGS={"ROLES": roles})
    with pytest.raises(sizing.SizingError, match=message):
        sizing.setting(kit, "ROLES")
