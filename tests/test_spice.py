from pathlib import Path
from types import SimpleNamespace

import pytest

from nundrift import kits, spice

CASES = Path(__file__).parent / "cases"


def test_divider_figure(tmp_path):
    result = spice.run((CASES / "divider.sp").read_text(), tmp_path)
    assert result.figures(["half"])["half"] == pytest.approx(1.2, rel=1e-6)
    assert "set num_threads=1" in (tmp_path / "deck.sp").read_text()
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_failed_measure_fails_the_run(tmp_path):
    deck = (CASES / "divider.sp").read_text().replace("print half", "meas dc nothing find v(mid) at=5")
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run(deck, tmp_path)


def test_broken_netlist_fails_the_run(tmp_path):
    deck = (CASES / "divider.sp").read_text().replace("r2 mid 0 2k", "r2 mid 0")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run((CASES / "divider.sp").read_text(), tmp_path)


def test_time_out(tmp_path):
    # A billion time steps outlast the limit however late the runner starts its clock. The plain
    # divider takes about 6 ms, and on a loaded machine it could end before the clock started.
    deck = (CASES / "divider.sp").read_text().replace("op\n", "tran 1n 1 0 1n\nop\n")
    with pytest.raises(spice.SpiceError, match="timed out"):
        spice.run(deck, tmp_path, timeout=0.5)


def test_figures_from_text():
    text = "gain_db             =  4.500000e+01\nugf_hz = 1.0e6\nnoise line\n"
    assert spice.parse_figures(text, ["gain_db", "ugf_hz"]) == {"gain_db": 45.0, "ugf_hz": 1e6}


def test_missing_figure():
    with pytest.raises(spice.SpiceError, match="no figure 'pm_deg'"):
        spice.parse_figures("gain_db = 45\n", ["gain_db", "pm_deg"])


@pytest.mark.parametrize("line", ["gain_db = 4.5e+0x1", "gain_db = abc", "gain_db = nan", "gain_db = inf"])
def test_garbled_figure(line):
    with pytest.raises(spice.SpiceError, match="gain_db"):
        spice.parse_figures(line + "\n", ["gain_db"])


def test_wrdata_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  a  b\n 0.0 1.0 2.0\n 0.1 1.5 2.5\n")
    assert spice.read_wrdata(path) == {"v-sweep": [0.0, 0.1], "a": [1.0, 1.5], "b": [2.0, 2.5]}


@pytest.mark.parametrize("body", [" v-sweep a\n 0.0 1.0 2.0\n", " v-sweep a\n 0.0 x\n", " v-sweep a\n"])
def test_wrdata_garbled(tmp_path, body):
    path = tmp_path / "sweep.txt"
    path.write_text(body)
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(path)


def test_wrdata_missing(tmp_path):
    with pytest.raises(spice.SpiceError, match="no wrdata output"):
        spice.read_wrdata(tmp_path / "none.txt")


# start-up lines

def test_init_lines_per_kit():
    sky130, sg13g2 = kits.load("sky130"), kits.load("sg13g2")
    assert spice.init_lines(sky130) == ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                                        "set ngbehavior=hsa", "set rndseed=1"]
    lines = spice.init_lines(sg13g2)
    assert lines[:4] == list(spice.COMMON_INIT) and lines[-1] == spice.SEED_INIT
    assert lines[4:-1] == sg13g2.init_lines() and all(line.startswith("osdi ") for line in lines[4:-1])


def test_init_lines_without_a_kit():
    assert spice.init_lines() == [*spice.COMMON_INIT, "set rndseed=1"]


def test_kit_without_init_lines_fails():
    with pytest.raises(spice.SpiceError, match="kit 'nokit' gives no ngspice start-up lines"):
        spice.init_lines(SimpleNamespace(NAME="nokit"))


def test_run_writes_the_kits_init(tmp_path):
    kit = kits.load("sky130")
    result = spice.run((CASES / "divider.sp").read_text(), tmp_path, kit=kit)
    assert result.figures(["half"])["half"] == pytest.approx(1.2, rel=1e-6)
    assert (tmp_path / ".spiceinit").read_text() == "\n".join(spice.init_lines(kit)) + "\n"


def test_kit_without_spiceinit_fails(tmp_path):
    kit = kits.load("sky130")
    with pytest.raises(spice.SpiceError, match="without a .spiceinit"):
        spice.run((CASES / "divider.sp").read_text(), tmp_path, spiceinit=False, kit=kit)


def test_missing_osdi_folder_fails_the_run(tmp_path, monkeypatch):
    (tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(spice.SpiceError, match="kit 'sg13g2': no OSDI modules in .*osdi"):
        spice.run((CASES / "divider.sp").read_text(), tmp_path / "run", kit=kits.load("sg13g2"))
    assert not (tmp_path / "run" / "deck.out").exists()
