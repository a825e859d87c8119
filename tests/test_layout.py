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


# PLACEMENT

@pytest.mark.parametrize("ng", [1, 2, 3, 4, 6, 8])
def test_pair_splits_into_four_units_a_device(ng):
    design = sizing.parse(GOOD.replace("[pair]\nw = 16.0\nl = 8.0\nng = 2", f"[pair]\nw = 8.0\nl = 8.0\nng = {ng}"))
    assert design.transistors["pair"].ng == ng
    finger, fingers = bbamp.pair_units(design)
    assert (fingers * 4) % ng == 0  # each drawn finger is a whole share of one of the sizing's
    assert finger * fingers * 4 == pytest.approx(8.0, rel=bbamp.PAIR_ROUNDING)


def test_pair_rounding_past_its_share_is_refused():
    # 0.9 um in four fingers of 0.225 um, which the 10 nm grid under 0.3 um rounds to 0.22 um, 2.2 % short.
    design = sizing.parse(GOOD.replace("[pair]\nw = 16.0\nl = 8.0\nng = 2", "[pair]\nw = 0.9\nl = 8.0\nng = 1"))
    with pytest.raises(bbamp.LayoutError, match=r"\[pair\].*0.88 um for 0.9 um"):
        bbamp.refuse_undrawable(design)


def test_interdigitated_orders():
    assert bbamp.two_way(1) == "AB" and bbamp.two_way(2) == "ABBA" and bbamp.two_way(3) == "ABBAAB"
    upper, lower = bbamp.centred({"XM8": 1, "XM5": 2, "XM7": 9}, 2)
    assert upper == ["XM7", "XM7", "XM8", "XM5", "XM7", "XM7"] and lower == ["XM7", "XM7", "XM5", "XM7", "XM7", "XM7"]
    # the tail's two units mirrored through the array's centre, (2.5, 0.5)
    assert (upper.index("XM5") + lower.index("XM5")) / 2 == 2.5
    assert bbamp.centred({"XM8": 1, "XM5": 2, "XM7": 4}, 1) == [["XM7", "XM7", "XM5", "XM8", "XM5", "XM7", "XM7"]]
    # the insertion order of unequal counts does not change the placement
    assert bbamp.centred({"XM7": 4, "XM5": 2, "XM8": 1}, 1) == bbamp.centred({"XM8": 1, "XM5": 2, "XM7": 4}, 1)


def test_bias_rows_share_each_device():
    design = sizing.load(ROOT / "design/bbamp.toml")
    counts = {"XM5": design.transistors["tail"].ng, "XM7": design.transistors["sink"].ng, "XM8": design.transistors["bias"].ng}
    for rows in (1, 2):
        drawn = bbamp.bias_rows(design, rows)
        assert {name: sum(row.count(name) for row in drawn) for name in counts} == counts
    upper, lower = bbamp.bias_rows(design, 2)
    assert abs(len(upper) - len(lower)) <= 1


@pytest.fixture(scope="module")
def amplifier():
    tech.load_library()
    design = sizing.load(ROOT / "design/bbamp.toml")
    return bbamp.draw(design, 1, 2, False)[2]


def instances(row):
    return [instance for instance, _ in row.blocks]


def test_pair_is_common_centroid_with_a_dummy_at_each_row_end(amplifier):
    upper, lower = amplifier.pair
    assert instances(upper) == [None, "XM1", "XM2", "XM2", "XM1", None]
    assert instances(lower) == [None, "XM2", "XM1", "XM1", "XM2", None]
    centres = {}
    for row in amplifier.pair:
        for instance, block in row.blocks:
            if instance:
                centre = (block.x + (block.left + block.right) / 2, block.y + block.height / 2)
                centres.setdefault(instance, []).append(centre)
    mean = {name: tuple(sum(axis) / len(points) for axis in zip(*points)) for name, points in centres.items()}
    assert len(centres["XM1"]) == len(centres["XM2"]) == 4
    assert mean["XM1"] == pytest.approx(mean["XM2"], abs=1)  # nm


def test_mirror_interdigitated_and_every_row_ends_in_dummies(amplifier):
    assert instances(amplifier.pmos)[:6] == [None, "XM3", "XM4", "XM4", "XM3", None]
    for row in [amplifier.pmos] + amplifier.pair + amplifier.bias:
        names = instances(row)
        if row is amplifier.pmos:
            names = names[:-1]  # the second stage stands beside the mirror
        assert names[0] is None and names[-1] is None and None not in names[1:-1]
    bias = [name for row in amplifier.bias for name in instances(row) if name]
    assert sorted(set(bias)) == ["XM5", "XM7", "XM8"]


def test_dummies_are_the_size_of_their_neighbours(amplifier):
    for row in [amplifier.pmos] + amplifier.pair + amplifier.bias:
        blocks = [block for _, block in row.blocks]
        if row is amplifier.pmos:
            blocks = blocks[:-1]  # the second stage, after the mirror's right dummy
        for dummy, neighbour in ((blocks[0], blocks[1]), (blocks[-1], blocks[-2])):
            assert (dummy.finger_width, dummy.length) == (neighbour.finger_width, neighbour.length)
