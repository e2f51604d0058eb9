import importlib.util
from pathlib import Path

import pytest

from nundrift import kits

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("crossings_sg13g2", ROOT / "study" / "integrator_sg13g2" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)
KIT = crossings.KIT
DECK = "title\n.lib a mos_ss\n.lib b cap_wcs\n.temp -40\n.param vdd=1.08\n.param vref={vdd/2}\n"


# model lines
def test_paired_section_gives_the_kits_lines():
    assert crossings.model_lines(KIT, "ss", "wcs") == KIT.model_lines("ss")
    assert crossings.model_lines(KIT, "ff", "bcs") == KIT.model_lines("ff")


def test_passive_crossing_keeps_the_mos_section_and_swaps_the_capacitors():
    low, high = crossings.model_lines(KIT, "ss", "bcs"), crossings.model_lines(KIT, "ff", "wcs")
    assert low[0] == KIT.model_lines("ss")[0] and low[1].endswith("cornerCAP.lib cap_bcs")
    assert high[0] == KIT.model_lines("ff")[0] and high[1].endswith("cornerCAP.lib cap_wcs")


def test_unknown_capacitor_section_fails():
    with pytest.raises(crossings.CrossingError, match="no section 'cap_nokit'"):
        crossings.model_lines(KIT, "ss", "nokit")


def test_model_block_is_replaced_once():
    deck = crossings.replace_models(DECK, [".lib a mos_ss", ".lib b cap_wcs"], [".lib a mos_ss", ".lib b cap_bcs"])
    assert crossings.header_lines(deck) == [".lib a mos_ss", ".lib b cap_bcs", ".temp -40", ".param vdd=1.08"]


@pytest.mark.parametrize("deck, count", [("title\n.lib b cap_wcs\n", 0), (DECK + ".lib a mos_ss\n.lib b cap_wcs\n", 2)])
def test_model_block_missing_or_twice_fails(deck, count):
    with pytest.raises(crossings.CrossingError, match=f"model lines {count} times"):
        crossings.replace_models(deck, [".lib a mos_ss", ".lib b cap_wcs"], [])


# supply
def test_supply_replaces_the_one_vdd_line():
    deck = crossings.set_supply(DECK, 1.32)
    assert ".param vdd=1.32" in deck.splitlines() and "vdd=1.08" not in deck
    assert ".param vref={vdd/2}" in deck.splitlines()


@pytest.mark.parametrize("deck, count", [("title\n.param vref=0.6\n", 0), (DECK + ".param vdd=1.2\n", 2),
                                         (DECK + ".param vs=0.43 vdd=1.2\n", 2)])
def test_zero_or_two_vdd_lines_fail(deck, count):
    with pytest.raises(crossings.CrossingError, match=f"has {count} .param lines that set vdd"):
        crossings.set_supply(deck, 1.08)


def test_vdd_line_with_other_parameters_fails():
    with pytest.raises(crossings.CrossingError, match="sets more than vdd"):
        crossings.set_supply("title\n.param vdd=1.2 vref=0.6\n", 1.08)


def test_crossing_deck_loads_the_swapped_section_at_its_supply_and_temperature():
    crossing = crossings.Crossing("slow_low_caps", "slow", 1.08, 125, "bcs")
    lines = crossings.header_lines(crossings.crossing_deck(crossing, "int_offset"))
    # the record names the kits' folder as $PDK_ROOT
    root = str(kits.pdk_root().resolve())
    models = [line.replace(root, "$PDK_ROOT") for line in KIT.model_lines("ss")]
    assert lines == [models[0], models[1].replace("cap_wcs", "cap_bcs"), ".temp 125", ".param vdd=1.08"]
    assert all("$PDK_ROOT/ihp-sg13g2/" in line for line in lines[:2])


# limits
LIMITS = {"int_step.step_error_pct": (None, 1.0), "int_step.supply_ua": (None, 40),
          "int_offset.offset_ratio": (0.6667, 1.5)}
MET = {"int_step.step_error_pct": 1.0, "int_step.supply_ua": 40, "int_offset.offset_ratio": 0.6667}


def test_figures_at_the_limits_meet_them():
    assert crossings.misses(MET, LIMITS) == []
    assert crossings.misses({**MET, "int_offset.offset_ratio": 1.5}, LIMITS) == []


@pytest.mark.parametrize("figure, value, words", [("int_step.step_error_pct", 1.001, "over 1"),
                                                  ("int_step.supply_ua", 40.01, "over 40"),
                                                  ("int_offset.offset_ratio", 0.6666, "under 0.6667"),
                                                  ("int_offset.offset_ratio", 1.5001, "over 1.5")])
def test_figure_just_past_a_limit_is_a_miss(figure, value, words):
    found = crossings.misses({**MET, figure: value}, LIMITS)
    assert len(found) == 1 and figure in found[0] and words in found[0]


def test_negative_step_error_is_held_as_a_magnitude():
    step = crossings.Run(crossings.CROSSINGS[0], "int_step", {"step_error_signed_pct": -1.001, "supply_ua": 20})
    offset = crossings.Run(crossings.CROSSINGS[0], "int_offset", {"offset_ratio": 1.0, "ota_gain": 300})
    found = crossings.misses(crossings.row_figures([step, offset]), LIMITS)
    assert found == ["int_step.step_error_pct = 1.001, over 1"]


def test_failed_run_is_an_error_and_a_miss():
    step = crossings.Run(crossings.CROSSINGS[0], "int_step", error="ngspice timed out")
    offset = crossings.Run(crossings.CROSSINGS[0], "int_offset", {"offset_ratio": 1.0, "ota_gain": 300})
    found = crossings.misses(crossings.row_figures([step, offset]), LIMITS)
    assert found == ["int_step.step_error_pct: no figure, its run failed",
                     "int_step.supply_ua: no figure, its run failed"]
    assert crossings.cell(step, "supply_ua", ".2f") == "error"


def test_limits_come_from_the_specification():
    assert crossings.read_limits() == LIMITS


@pytest.mark.parametrize("text, words", [("", "no row 'step_error_corners'"),
                                         ('[[spec]]\nname = "step_error_corners"\nfigure = "int_step.nokit"\n'
                                          "max = 1.0\n", "holds 'int_step.nokit'")])
def test_missing_or_garbled_limit_row_fails(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(crossings.CrossingError, match=words):
        crossings.read_limits(path)


# passives in the cells
def test_committed_cells_hold_no_resistor():
    crossings.without_resistors()


def test_cell_with_a_resistor_fails(tmp_path):
    folder = tmp_path / "design" / KIT.NAME
    folder.mkdir(parents=True)
    (folder / "ota.spice").write_text(".subckt ota a b\n.ends ota\n")
    (folder / "integrator.spice").write_text(".subckt integrator a b\nxr1 a b rppd w=1u l=2u\n.ends integrator\n")
    with pytest.raises(crossings.CrossingError, match="integrator.spice line 2 holds a resistor"):
        crossings.without_resistors(tmp_path)
