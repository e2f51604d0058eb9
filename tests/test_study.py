import importlib.util
from pathlib import Path

import pytest

from nundrift import kits, sizes

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.load("sg13g2")

spec = importlib.util.spec_from_file_location("ota_sg13g2_study", ROOT / "study" / "ota_sg13g2" / "run.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


@pytest.fixture
def variant(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "BUILD", tmp_path / "build")

    def add(name, text):
        path = tmp_path / f"{name}.spice"
        path.write_text(text)
        monkeypatch.setitem(study.VARIANTS, name, path)
        return name
    return add


def test_chosen_cell_gives_the_sizing_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "BUILD", tmp_path / "build")
    figures = study.measure(KIT, "chosen", "tt")
    committed = sizes.load(ROOT / "design" / "sg13g2" / "sizes.toml")[1]["figures"]
    assert figures["dc_gain_db"] == pytest.approx(committed["dc_gain_db_tt"], abs=0.01)
    assert figures["cp_ff"] == pytest.approx(committed["cp_ff_tt"], abs=0.01)


def test_missing_variant_file_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(study.VARIANTS, "gone", tmp_path / "gone.spice")
    with pytest.raises(study.StudyError, match="no subcircuit file"):
        study.measure(KIT, "gone", "tt")


def test_file_without_the_cell_fails(variant):
    name = variant("other", ".subckt amp inp inn out ibias vdd vss\n.ends amp\n")
    with pytest.raises(study.StudyError, match="one .subckt ota"):
        study.measure(KIT, name, "tt")


def test_dead_cell_fails_with_its_name(variant):
    # an output tied to ground gives no unity-gain crossing, so a figure is missing
    name = variant("dead", ".subckt ota inp inn out ibias vdd vss\nrdead out vss 1\n.ends ota\n")
    with pytest.raises(study.StudyError, match="dead at tt"):
        study.measure(KIT, name, "tt")


def test_unknown_variant_fails():
    with pytest.raises(study.StudyError, match="unknown variant nokit_variant"):
        study.main(["nokit_variant"])
