import pytest

from contra_mode import bench, kit, runner
from conftest import CASES


def test_child_gets_the_kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    assert runner.environment()["PDK"] == "ihp-sg13g2"
    assert runner.simulator().spice_exe[:3] == ["env", "PDK=ihp-sg13g2", "OMP_NUM_THREADS=1"]


def test_spiceinit_is_the_kits_with_one_thread():
    text = runner.spiceinit()
    kits = (kit.pdk_root() / "libs.tech/ngspice/.spiceinit").read_text()
    assert text.startswith(kits.rstrip("\n"))
    assert "set num_threads=1" in text.splitlines()


def test_missing_kit_spiceinit_refuses(tmp_path, monkeypatch):
    osdi = tmp_path / "ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi.mkdir(parents=True)
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        (osdi / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=r"kit's .spiceinit is missing"):
        runner.spiceinit()


def test_relative_run_folder(needs_ngspice, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    figures = bench.run("dc", kit.corner("tt"), "runs/dc", cell=CASES / "operating_point.spice")
    assert figures["idd"] == pytest.approx(11.0, rel=1e-3)


def test_missing_osdi_refuses(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2/libs.tech/ngspice/osdi").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="psp103.osdi"):
        runner.spiceinit()


def test_missing_model_library_refuses(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2/libs.tech/ngspice/models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="cornerMOSlv.lib"):
        kit.model_lines(kit.corner("tt"))


def test_missing_kit_refuses(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no ihp-sg13g2"):
        kit.model_folder()


def test_failed_simulation_raises(needs_ngspice, tmp_path):
    broken = "bbamp broken\nxdut VDD VSS INP INN OUT IBIAS nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(runner.SimulationError):
        bench.run("dc", kit.corner("tt"), tmp_path / "broken", cell=CASES / "linear_1e4.spice", deck_text=broken)


def test_corners_follow_the_table():
    names = [corner.name for corner in kit.corners()]
    assert names == ["tt", "slow", "fast", "ss_bcs", "ff_wcs", "ss_cold", "ff_hot_low"]
    slow = kit.corner("slow")
    assert (slow.process, slow.vdd, slow.temp, slow.res, slow.cap) == ("ss", 1.08, 85.0, "wcs", "wcs")
    with pytest.raises(kit.KitError):
        kit.corner("nokit")


@pytest.mark.parametrize("name,expected", [
    ("ss_bcs", ("ss", 1.08, 85.0, "bcs", "bcs", 0.8e-6)),
    ("ff_wcs", ("ff", 1.32, -40.0, "wcs", "wcs", 1.2e-6)),
    ("ss_cold", ("ss", 1.08, -40.0, "typ", "typ", 0.8e-6)),
    ("ff_hot_low", ("ff", 1.08, 85.0, "typ", "typ", 1.2e-6)),
])
def test_crossings_cross_the_locked_corners(name, expected):
    each = kit.corner(name)
    assert (each.process, each.vdd, each.temp, each.res, each.cap, each.param("ibias")) == expected
    assert each.param("vcm") == 0.6


@pytest.mark.parametrize("case,words", [("config_garbled.toml", "not valid TOML"),
                                        ("config_include_missing.toml", "sign-off file missing"),
                                        ("config_corner_twice.toml", "'slow' is given twice"),
                                        ("config_corner_incomplete.toml", "incomplete or garbled"),
                                        ("config_corner_params.toml", "incomplete or garbled")])
def test_bad_configuration_refuses(case, words):
    with pytest.raises(kit.KitError, match=words):
        kit.corners(CASES / case)


def test_missing_configuration_refuses(tmp_path):
    with pytest.raises(kit.KitError, match="sign-off file missing"):
        kit.corners(tmp_path / "none.toml")


def test_figures_parse_only_numbers():
    log = "idd = 12.5\nbad = nan\n  vos_mv = -1.5e-1\nnot a figure\n"
    assert runner.figures(log) == {"idd": 12.5, "vos_mv": -0.15}


def test_missing_cell_netlist_raises(tmp_path):
    with pytest.raises(runner.SimulationError, match="cell netlist missing"):
        bench.run("dc", kit.corner("tt"), tmp_path / "none", cell=tmp_path / "none.spice")


def test_missing_bench_raises(tmp_path):
    with pytest.raises(runner.SimulationError, match="bench missing"):
        bench.run("nosuchbench", kit.corner("tt"), tmp_path / "none")


def test_deck_without_title_raises():
    with pytest.raises(runner.SimulationError, match="title"):
        bench.compose("\nVdd VDD 0 1.2\n", kit.corner("tt"), "")
