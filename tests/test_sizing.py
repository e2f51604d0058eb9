import re
import shutil
import subprocess
import types
from pathlib import Path

import pytest

from nundrift import cli, kits, sizes, sizing, switches

ROOT = sizing.BENCH.parents[1]
COMMITTED = ROOT / "design" / "sky130" / "sizes.toml"
PASSING = {"dc_gain_db": 46.0, "gain_low_db": 45.0, "gain_high_db": 44.0, "pm_deg": 80.0, "pm_light_deg": 80.0,
           "ugf_hz": 8e5, "cp_ff": 12.0, "supply_ua": 17.0,
           "settle_rise_us": 1.5, "settle_fall_us": 1.2}


def results(**changes):
    found = {corner: dict(PASSING) for corner in sizing.CORNER_NAMES}
    for key, value in changes.items():
        name, corner = key.rsplit("__", 1)
        found[corner][name] = value
    return found


@pytest.mark.parametrize("values, lowest, expected", [
    ({"tt": 45.0, "slow": 41.0, "fast": 48.0}, True, ("slow", 41.0)),
    ({"tt": 45.0, "slow": 48.0, "fast": 41.0}, True, ("fast", 41.0)),
    ({"tt": 45.0, "slow": 41.0, "fast": 48.0}, False, ("fast", 48.0)),
    ({"tt": 45.0, "slow": 48.0, "fast": 41.0}, False, ("slow", 48.0)),
    ({"tt": 45.0, "slow": 45.0}, True, ("tt", 45.0)),
])
def test_worst(values, lowest, expected):
    assert sizing.worst(values, lowest) == expected


def test_worst_of_nothing():
    with pytest.raises(sizing.SizingError):
        sizing.worst({})


def test_passing_results():
    assert sizing.unmet(results()) == []


@pytest.mark.parametrize("change, words", [
    ({"dc_gain_db__fast": 39.9}, "dc_gain_db = 39.9 at fast (min 40)"),
    ({"dc_gain_db__tt": 52.1}, "dc_gain_db = 52.1 at tt (max 52)"),
    ({"dc_gain_db__slow": 42.9}, "at slow (aim 43)"),
    ({"gain_low_db__slow": 39.9}, "gain_low_db"),
    ({"gain_high_db__tt": 39.9}, "gain_high_db"),
    ({"pm_deg__fast": 59.9}, "pm_deg"),
    ({"ugf_hz__slow": 4.9e5}, "ugf_hz"),
    ({"cp_ff__fast": 20.1}, "cp_ff"),
    ({"supply_ua__slow": 25.1}, "supply_ua"),
    ({"settle_rise_us__slow": 1.91}, "settle_rise_us = 1.91 at slow (max 1.9)"),
    ({"settle_fall_us__tt": 1.91}, "settle_fall_us = 1.91 at tt (max 1.9)"),
])
def test_each_limit(change, words):
    assert any(words in line for line in sizing.unmet(results(**change)))


@pytest.mark.parametrize("change", [{"dc_gain_db__fast": 40.0}, {"dc_gain_db__tt": 52.0}, {"dc_gain_db__slow": 43.0},
                                    {"cp_ff__tt": 20.0}, {"supply_ua__tt": 25.0}, {"pm_deg__tt": 60.0},
                                    {"settle_rise_us__fast": 1.9}, {"settle_fall_us__slow": 1.9}])
def test_limits_are_inclusive(change):
    assert sizing.unmet(results(**change)) == []


def test_cascode_gain_by_hand():
    # upper 0.5 + 0.5 + 40 * 0.5 / 2 = 11 Mohm, lower 1 + 1 + 50 = 52 Mohm, 9.079 Mohm in parallel
    gain = sizing.cascode_gain(50e-6, 1e-6, 1e-6, 40e-6, 2e-6, 50e-6, 1e-6, 1e-6)
    assert gain == pytest.approx(50e-6 * 9.0794e6, rel=1e-4)


def test_missing_figure_is_a_clear_error():
    found = results()
    del found["fast"]["settle_fall_us"]
    with pytest.raises(sizing.SizingError, match="settle_fall_us at fast"):
        sizing.unmet(found)


def test_folding_swing_by_hand():
    # lower 1 + 1 + 30 = 32 Mohm; into the PMOS cascode (32 + 2) / (1 + 40) = 0.8293 Mohm;
    # 20 uS over 0.1 + 0.2 + 1.2059 uS gives 13.28
    swing = sizing.folding_swing(20e-6, 0.1e-6, 0.2e-6, 20e-6, 0.5e-6, 30e-6, 1e-6, 1e-6)
    assert swing == pytest.approx(13.281, rel=1e-3)
    # a stiffer PMOS cascode (gm 40 uS) lowers the swing
    assert sizing.folding_swing(20e-6, 0.1e-6, 0.2e-6, 40e-6, 0.5e-6, 30e-6, 1e-6, 1e-6) < swing


def test_kit_without_the_corners():
    kit = types.SimpleNamespace(NAME="nokit", CORNERS={"tt": ("tt", 1.8, 27)})
    with pytest.raises(sizing.SizingError, match="must define the corners"):
        sizing.kit_corners(kit)


def test_unknown_kit(capsys):
    assert cli.main(["size", "--kit", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_garbled_sizes_fail_the_build(tmp_path, capsys):
    (tmp_path / "design" / "sky130").mkdir(parents=True)
    (tmp_path / "design" / "sky130" / "sizes.toml").write_text('kit = "sky130"\n[device.mtail]\nw = "wide"\n')
    assert cli.main(["build", "--kit", "sky130", "--root", str(tmp_path)]) == 2
    assert "nundrift:" in capsys.readouterr().err


def test_failed_simulation_is_a_clear_error(tmp_path, monkeypatch):
    broken = tmp_path / "ota_ac.sp"
    broken.write_text(sizing.BENCH.read_text().replace("meas ac ugf_hz when gain=0 fall=1", "meas ac ugf_hz when gain=500 fall=1"))
    monkeypatch.setattr(sizing, "BENCH", broken)
    _, found = sizes.read_ota(COMMITTED)
    with pytest.raises(sizing.spice.SpiceError, match="ugf_hz"):
        sizing.check(kits.load("sky130"), found, tmp_path / "run")


def test_missing_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "BENCH", tmp_path / "none.sp")
    _, found = sizes.read_ota(COMMITTED)
    with pytest.raises(sizing.SizingError, match="no testbench"):
        sizing.bench_deck(kits.load("sky130"), found, "tt")


def test_sizing_rebuilds_the_committed_file(tmp_path):
    kit = kits.load("sky130")
    found, figures = sizing.size_ota(kit, tmp_path / "sizing")
    integrator, switches = sizing.size_integrator(kit, tmp_path / "sizing", figures)
    built = tmp_path / "sizes.toml"
    sizes.write_ota(built, kit.NAME, found, f"nundrift size --kit {kit.NAME}", figures, integrator, switches)
    assert built.read_text() == COMMITTED.read_text()
    assert not sizing.unmet({corner: {name: figures[f"{name}_{corner}"] for name in sizing.BENCH_FIGURES}
                             for corner in sizing.CORNER_NAMES})


def test_x_switch_of_another_kind_fails(tmp_path, monkeypatch):
    # a stand-in of SKY130's constants whose x switch is a PMOS alone; the switch sizing is
    # replaced, since the kind is checked on its result
    sky130 = kits.load("sky130")
    nokit = types.SimpleNamespace(**{name: getattr(sky130, name) for name in dir(sky130) if not name.startswith("__")})
    nokit.NAME, nokit.X_SWITCH_KIND = "nokit", "p"
    monkeypatch.setitem(sizing.RANDOM_SHARE, "nokit", sizing.RANDOM_SHARE["sky130"])
    settled = types.SimpleNamespace(width=0.84, charge=2e-15, ron=2e3)
    monkeypatch.setattr(switches, "size_switches", lambda *args, **keywords: ({"x": settled}, {}))
    figures = sizes.load(COMMITTED)[1]["figures"]
    with pytest.raises(sizing.SizingError, match="kit 'nokit' gives the x switch as 'p', and it must be 'n' or 'tg'"):
        sizing.size_integrator(nokit, tmp_path / "sizing", figures)


@pytest.mark.parametrize("kit_name, patch", [("sky130", "ota_pair_shrunk.patch"),
                                              ("sg13g2", "ota_pair_shrunk_sg13g2.patch")])
def test_shrunk_pair_fault_drops_the_gain(kit_name, patch, tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "design", copy / "design")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True,
                   capture_output=True)
    _, found = sizes.read_ota(copy / "design" / kit_name / "sizes.toml")
    _, committed = sizes.read_ota(ROOT / "design" / kit_name / "sizes.toml")
    assert found["minn"].total_width < committed["minn"].total_width
    kit = kits.load(kit_name)
    run = sizing.spice.run(sizing.bench_deck(kit, found, "slow"), tmp_path / "slow", kit=kit)
    assert run.figures(["dc_gain_db"])["dc_gain_db"] < 40


# random offset

MATCHED = types.SimpleNamespace(NAME="matched", VTH_MISMATCH={
    "n": {"avt": 3e-3, "per_l": (0.1, 0.9), "per_w": (0.0, 1.0), "per_area": (0.0, 1.0)},
    "p": {"avt": 6e-3},
})
OFFSET_SIZES = {"minn": sizing.ota.Size(2.0, 0.5, 2), "mps2": sizing.ota.Size(1.0, 4.0, 4),
                "mnm2": sizing.ota.Size(1.0, 1.0, 1)}
OFFSET_PLAN = sizing.Plan(4e-6, 8, ())


def test_threshold_sigma_by_hand():
    # 3 mV um over sqrt(4 x 0.5) times (0.1/0.5 + 0.9) for the nfet; 6 mV um over 4 um for the pfet
    assert sizing.threshold_sigma(MATCHED, "n", OFFSET_SIZES["minn"]) == pytest.approx(3e-3 / 2**0.5 * 1.1)
    assert sizing.threshold_sigma(MATCHED, "p", OFFSET_SIZES["mps2"]) == pytest.approx(1.5e-3)


def test_offset_estimate_by_hand(monkeypatch):
    # gm/ID 20 at 4 uA for the pair (80 uS), 10 at 9 uA for the sources (90 uS) and 8 at 5 uA
    # for the mirror (40 uS)
    gm_id = {"minn": 20.0, "mps2": 10.0, "mnm2": 8.0}
    monkeypatch.setattr(sizing, "operating_point",
                        lambda tables, corner, kind, size, current: {"gm_id": gm_id[next(
                            name for name, one in OFFSET_SIZES.items() if one == size)]})
    found = sizing.offset_estimate(MATCHED, None, OFFSET_SIZES, OFFSET_PLAN)
    pair = 2**0.5 * 3e-3 / 2**0.5 * 1.1 * 1e3
    source = 2**0.5 * 1.5e-3 * 90 / 80 * 1e3
    mirror = 2**0.5 * 3e-3 * 1.0 * 40 / 80 * 1e3
    assert found["pair"] == pytest.approx(pair)
    assert found["psource"] == pytest.approx(source)
    assert found["mirror"] == pytest.approx(mirror)
    assert found["total"] == pytest.approx((pair**2 + source**2 + mirror**2) ** 0.5)


@pytest.mark.parametrize("total, missed", [(3.76, True), (3.75, False), (3.2, False)])
def test_offset_aim(total, missed):
    estimate = {"total": total, "pair": 3.0, "psource": 1.0, "mirror": 1.0}
    found = sizing.offset_missed(estimate, 3.75)
    assert (found is not None) == missed
    if missed:
        assert "3.76 mV over the aim of 3.75 mV" in found


@pytest.mark.parametrize("table, words", [
    ({"n": {"avt": 3e-3}}, "no pfet threshold mismatch"),
    ({"n": {"avt": "3.356e-3"}, "p": {"avt": 6e-3}}, "nfet avt must be a number"),
    ({"n": {"avt": 3e-3}, "p": {"avt": -6e-3}}, "pfet avt must be a number"),
    ({"n": {"avt": 3e-3, "per_l": (0.1,)}, "p": {"avt": 6e-3}}, "nfet per_l must be a (coefficient, constant) pair"),
    ({"n": {"avt": 3e-3, "per_lenght": (0.1, 0.9)}, "p": {"avt": 6e-3}}, "unknown nfet mismatch entries per_lenght"),
    ("3e-3", "gives no threshold mismatch coefficients"),
])
def test_garbled_mismatch_coefficients(table, words):
    kit = types.SimpleNamespace(NAME="garbled", VTH_MISMATCH=table)
    with pytest.raises(sizing.SizingError, match=words.replace("(", r"\(").replace(")", r"\)")):
        for kind in ("n", "p"):
            sizing.threshold_sigma(kit, kind, OFFSET_SIZES["minn"])


def test_kit_without_mismatch_is_not_estimated():
    nokit = types.SimpleNamespace(NAME="nokit")
    assert not sizing.estimates_offset(nokit)
    with pytest.raises(sizing.SizingError, match="kit nokit gives no threshold mismatch coefficients"):
        sizing.threshold_sigma(nokit, "n", OFFSET_SIZES["minn"])
    assert not sizing.estimates_offset(kits.load("sg13g2"))
    assert sizing.estimates_offset(kits.load("sky130"))


def test_sky130_mismatch_follows_the_model_library():
    kit = kits.load("sky130")
    folder = kit.model_library().parent / "continuous"
    parameters = (folder / "models_global.spice").read_text()
    for kind, device in (("n", "nfet_01v8"), ("p", "pfet_01v8")):
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device} = ([0-9.e+-]+)", parameters)
        assert match, f"no mismatch parameter of {device} in {folder / 'models_global.spice'}"
        assert kit.VTH_MISMATCH[kind]["avt"] == float(match.group(1))
    models = (folder / "models_fet.spice").read_text()
    assert "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}" in models
    factors = kit.VTH_MISMATCH["n"]
    assert factors["per_l"] == pytest.approx((0.008 * 8, 0.992))
    assert factors["per_w"] == pytest.approx((0.035 * 7, 0.965))
    assert factors["per_area"] == pytest.approx((0.001 * 56, 0.999))


def test_committed_sky130_sizes_keep_the_offset_aim():
    _, found = sizes.read_ota(COMMITTED)
    figures = sizes.load(COMMITTED)[1]["figures"]
    assert figures["offset_sigma_estimated_mv"] <= sizing.OFFSET_AIM_MV
    assert found["mnm2"].l >= 1.0 and found["mps2"].l >= 1.0
