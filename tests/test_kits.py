from pathlib import Path

import pytest

from nundrift import kits


def test_sky130_loads():
    kit = kits.load("sky130")
    assert kit.NAME == "sky130"
    assert kit.VDD == pytest.approx(1.8)
    assert kit.VREF == pytest.approx(0.9)
    assert set(kit.CORNERS) == {"tt", "slow", "fast"}


def test_unknown_kit_is_an_error():
    with pytest.raises(kits.UnknownKit, match="nokit"):
        kits.load("nokit")


def test_corners_match_the_specification():
    import tomllib
    from pathlib import Path

    limits = tomllib.loads(Path("signoff/nundrift_sky130.limits.toml").read_text())
    kit = kits.load("sky130")
    for corner in limits["corner"]:
        process, vdd, temp = kit.CORNERS[corner["name"]]
        assert (process, vdd, temp) == (corner["process"], corner["vdd"], corner["temp"])


def test_model_library_is_under_pdk_root():
    kit = kits.load("sky130")
    lines = kit.model_lines("tt")
    assert lines[0].startswith(".lib ") and lines[0].endswith(" tt")
    assert kit.model_library().is_file()


def test_missing_pdk_root_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(FileNotFoundError):
        kits.load("sky130").model_library()


def test_sg13g2_loads():
    kit = kits.load("sg13g2")
    assert kit.NAME == "sg13g2"
    assert kit.SIGNOFF_KIT == "ihp-sg13g2"
    assert kit.VDD == pytest.approx(1.2)
    assert kit.VREF == pytest.approx(0.6)
    assert (kit.NMOS, kit.PMOS, kit.MIM) == ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim")


def test_sg13g2_corners_match_its_limits():
    import tomllib
    from pathlib import Path

    limits = tomllib.loads(Path("signoff/nundrift_sg13g2.limits.toml").read_text())
    kit = kits.load("sg13g2")
    assert limits["kit"] == kit.SIGNOFF_KIT
    assert set(kit.CORNERS) == {corner["name"] for corner in limits["corner"]}
    for corner in limits["corner"]:
        process, vdd, temp = kit.CORNERS[corner["name"]]
        assert (process, vdd, temp) == (corner["process"], corner["vdd"], corner["temp"])
        assert kit.CAP_CORNERS[process] == corner.get("cap", "typ")


def test_sg13g2_model_files_are_under_pdk_root():
    kit = kits.load("sg13g2")
    root = kits.pdk_root()
    for path in (kit.model_file("cornerMOSlv.lib"), kit.model_file("cornerCAP.lib"), kit.osdi_file()):
        assert path.is_file()
        assert path.is_relative_to(root)


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
@pytest.mark.parametrize("mismatch", [False, True])
def test_sg13g2_model_lines_name_real_sections(process, mismatch):
    kit = kits.load("sg13g2")
    lines = kit.model_lines(process, mismatch)
    assert lines[1:] == kit.mim_model_lines(process, mismatch)
    for line in lines:
        keyword, path, section = line.split()
        assert keyword == ".lib"
        sections = [row.split()[1] for row in open(path) if row.upper().startswith(".LIB ")]
        assert section in sections
    assert lines[0].endswith(f" mos_{process}" + ("_mismatch" if mismatch else ""))
    assert lines[1].endswith("_mismatch") == mismatch


def test_sg13g2_init_loads_every_compiled_model():
    lines = kits.load("sg13g2").init_lines()
    folder = kits.load("sg13g2").model_folder() / "osdi"
    assert lines == [f"osdi {path}" for path in sorted(folder.glob("*.osdi"))]
    assert f"osdi {folder / 'psp103.osdi'}" in lines


def test_sky130_init_is_the_hspice_mode():
    assert kits.load("sky130").init_lines() == ["set ngbehavior=hsa"]


def test_sg13g2_missing_osdi_folder_is_an_error(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="no OSDI modules in .*ngspice/osdi"):
        kits.load("sg13g2").init_lines()


def test_sg13g2_unknown_process_is_an_error():
    with pytest.raises(ValueError, match="sf"):
        kits.load("sg13g2").mim_model_lines("sf")


def test_sg13g2_missing_pdk_root_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    kit = kits.load("sg13g2")
    for call in (lambda: kit.model_lines("tt"), kit.init_lines, lambda: kit.model_file("cornerCAP.lib")):
        with pytest.raises(FileNotFoundError):
            call()


def test_sg13g2_missing_model_file_is_an_error(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="cornerCAP.lib"):
        kits.load("sg13g2").mim_model_lines("tt")


def test_unknown_kit_lists_both_kits():
    with pytest.raises(kits.UnknownKit, match="sky130, sg13g2"):
        kits.load("nokit")


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_model_lines_load_from_the_model_folder(name):
    # run_folder.read_header accepts a run.sp's model lines only from this folder
    kit = kits.load(name)
    folder = kit.model_folder().resolve()
    for process in {process for process, _, _ in kit.CORNERS.values()}:
        for line in kit.model_lines(process):
            path = line.split()[1].strip("\"'")
            assert folder in Path(path).resolve().parents, line
