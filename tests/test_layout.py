import os
import subprocess
import sys

import klayout.db as db
import pytest

from contra_mode import sizing
from contra_mode.layout import bbamp, tech
from contra_mode.netlist import PORTS
from conftest import ROOT

GOOD = (ROOT / "design/bbamp_hand.toml").read_text()  # the hand sizing, a fixed input


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "bbamp.gds"
    width, height = bbamp.build(ROOT / "design/bbamp.toml", gds)
    layout = db.Layout()
    layout.read(str(gds))
    return layout, width, height


def texts(layout, metal, datatype):
    number, _ = tech.LAYERS[metal]
    top = layout.top_cell()
    index = layout.find_layer(number, datatype)
    if index is None:
        return set()
    return {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}


def test_one_top_cell_named_bbamp(built):
    layout, *_ = built
    assert [cell.name for cell in layout.top_cells()] == ["bbamp"]


def test_every_port_labelled_on_metal_in_top_cell(built):
    layout, *_ = built
    pins = set().union(*(texts(layout, metal, tech.PIN) for metal in tech.METALS))
    assert pins == set(PORTS)


def test_probed_nets_labelled_in_top_cell(built):
    layout, *_ = built
    names = set().union(*(texts(layout, metal, tech.TEXT) for metal in tech.METALS))
    assert {"stage1", "mirror"} <= names


def test_size_is_reported_and_within_the_area_row(built):
    layout, width, height = built
    box = layout.top_cell().dbbox()
    assert (width, height) == pytest.approx((box.width(), box.height()))
    assert width * height <= 6000


def test_capacitor_too_small_for_its_tap_is_refused(tmp_path):
    path = tmp_path / "small.toml"
    path.write_text(GOOD.replace("[cc]\nw = 26.0\nl = 26.0", "[cc]\nw = 2.0\nl = 2.0"))
    assert path.read_text() != GOOD
    with pytest.raises(sizing.SizingError, match=r"\[cc\].*'w' = 2.0 lies outside 5.0"):
        bbamp.build(path, tmp_path / "small.gds")
    design = sizing.parse(GOOD)
    small = sizing.Sizing("small", design.transistors, sizing.Passive(3.0, 3.0), design.rz)
    with pytest.raises(bbamp.LayoutError, match="capacitor"):
        bbamp.refuse_undrawable(small)


def test_missing_sizing_file_builds_nothing(tmp_path):
    with pytest.raises(Exception, match="missing"):
        bbamp.build(tmp_path / "none.toml", tmp_path / "none.gds")
    assert not (tmp_path / "none.gds").exists()


@pytest.mark.parametrize("width,ok", [("0.29", True), ("0.295", False), ("0.3", True), ("0.305", True)])
def test_narrow_finger_off_grid_is_refused(width, ok):
    design = sizing.parse(GOOD.replace("[bias]\nw = 4.0\nl = 8.0\nng = 1", f"[bias]\nw = {width}\nl = 8.0\nng = 1"))
    assert design.transistors["bias"].w == float(width)
    if ok:
        bbamp.refuse_undrawable(design)
    else:
        with pytest.raises(bbamp.LayoutError, match=r"\[bias\].*295 nm"):
            bbamp.refuse_undrawable(design)


def test_pcell_library_keeps_out_of_the_shared_temporary_folder(tmp_path):
    # A folder where the library would write its pre-processed module makes a shared write fail.
    (tmp_path / "bondpad_code_pre.py").mkdir()
    code = "from contra_mode.layout import tech; tech.load_library()"
    done = subprocess.run([sys.executable, "-c", code], env={**os.environ, "TMPDIR": str(tmp_path)},
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["bondpad_code_pre.py"]
