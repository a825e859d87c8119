import os
import re
import subprocess
import sys
from types import SimpleNamespace

import klayout.db as db
import pytest

from contra_mode import cli, sizing, space
from contra_mode.layout import bbamp, footprint, tech
from contra_mode.netlist import PORTS
from conftest import CASES, ROOT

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
    for rows in (1, 2, 3, 4):
        drawn = bbamp.bias_rows(design, rows)
        assert {name: sum(row.count(name) for row in drawn) for name in counts} == counts
    upper, lower = bbamp.bias_rows(design, 2)
    assert abs(len(upper) - len(lower)) <= 1


R7 = CASES / "sizing_r7.toml"  # the sizing of run R7, a fixed input


@pytest.fixture(scope="module")
def amplifier():
    design = sizing.load(ROOT / "design/bbamp.toml")
    return bbamp.choose(design)


def instances(row):
    return [instance for instance, _ in row.blocks]


def centroids(amplifier):
    centres = {}
    for row in amplifier.pair:
        for instance, block in row.blocks:
            if instance:
                centre = (block.x + (block.left + block.right) / 2, block.y + block.height / 2)
                centres.setdefault(instance, []).append(centre)
    return centres, {name: tuple(sum(axis) / len(points) for axis in zip(*points)) for name, points in centres.items()}


def test_pair_is_common_centroid_with_a_dummy_at_each_row_end(amplifier):
    upper, lower = amplifier.pair
    assert instances(upper) == [None, "XM1", "XM2", "XM2", "XM1", None]
    assert instances(lower) == [None, "XM2", "XM1", "XM1", "XM2", None]
    centres, mean = centroids(amplifier)
    assert len(centres["XM1"]) == len(centres["XM2"]) == 4
    assert mean["XM1"] == pytest.approx(mean["XM2"], abs=1)  # nm


@pytest.mark.parametrize("rows", [1, 2, 3])
def test_pair_units_stacked_in_rows_stay_common_centroid(rows):
    # Six fingers a device: twelve drawn fingers, three a unit, in one to three PCell rows.
    tech.load_library()
    design = sizing.parse(GOOD.replace("[pair]\nw = 16.0\nl = 8.0\nng = 2", "[pair]\nw = 18.0\nl = 2.0\nng = 6"))
    assert bbamp.pair_units(design) == (1.5, 3)
    *_, drawn = bbamp.draw(design, bbamp.Plan(1, 3, rows, False, True))
    assert [len(block.units) for _, block in drawn.pair[0].blocks[1:-1]] == [rows] * 4
    _, mean = centroids(drawn)
    assert mean["XM1"] == pytest.approx(mean["XM2"], abs=1)


def test_mirror_interdigitated_and_every_row_ends_in_dummies(amplifier):
    mirror = instances(amplifier.pmos)[:-1]
    fingers = sizing.load(ROOT / "design/bbamp.toml").transistors["mirror"].ng
    assert mirror == [None] + ["XM3", "XM4", "XM4", "XM3"] * (fingers // 2) + [None]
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


# FLOORPLAN

def test_tracks_run_over_their_rows(amplifier):
    for row in amplifier.every:
        assert row.tracks
        for track in row.tracks:
            assert row.y + tech.LANDING // 2 <= track.y <= row.y + row.slot - tech.LANDING // 2, (row.name, track.net)
        heights = [track.y for track in row.tracks]
        assert all(upper - lower >= bbamp.TRACK_PITCH - tech.GRID for lower, upper in zip(heights, heights[1:]))


def test_well_between_the_bias_rows_and_the_pair(amplifier):
    well_bottom, _, _, well_top = amplifier.well
    assert all(row.y + row.slot < well_bottom for row in amplifier.bias)
    assert all(row.y > well_top for row in amplifier.pair)


def test_bias_gates_share_a_bus_and_one_column(amplifier):
    # IBIAS reaches its track through the first unit's gate and the diode's drain only.
    for row in amplifier.bias:
        first = next(block for instance, block in row.blocks if instance)
        ends = [first.x + first.gate_x] + [block.x + block.drain_x for instance, block in row.blocks if instance == "XM8"]
        assert row.track("IBIAS").right == max(ends)


def test_capacitor_lies_inside_the_ring_and_fed_from_an_output_track(built):
    layout, *_ = built
    top = layout.top_cell()
    mim = db.Region(top.begin_shapes_rec(layout.layer(36, 0)))
    via4 = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["Via4"])))
    metal5 = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["Metal5"]))).merged()
    inner, box = top.bbox().enlarged(-2000, -2000), mim.bbox()
    assert mim.count() == 1 and inner.contains(box.p1) and inner.contains(box.p2)
    assert not via4.is_empty() and (via4 - metal5).is_empty() and (via4 & mim).is_empty()


def test_committed_sizing_of_run_r7_fits_in_2000_um2(tmp_path):
    width, height = bbamp.build(R7, tmp_path / "r7.gds")
    assert width * height <= 2000


def test_every_plan_frames_no_smaller_than_its_bound_and_the_pruned_search_finds_the_least():
    design = sizing.load(R7)
    every = [row for row in bbamp.measure(design, every=True) if row[1]]
    assert len(every) > 100
    for plan, box, _ in every:
        amplifier = bbamp.Amplifier(design, plan)
        assert amplifier.arrange().area() <= box.area(), plan
    pruned = [row for row in bbamp.measure(design) if row[1]]
    assert len(pruned) < len(every)
    assert min(box.area() for _, box, _ in pruned) == min(box.area() for _, box, _ in every)


# THE BOX WITHOUT DRAWING
# The optimiser holds the box that the footprints of the kit's PCells give; the build draws it. Every plan of three
# sizings, each written by contra-mode build --plan and read back, has the box of its frame to the nanometre.

REVIEW = ROOT / "tests/fixtures/sizing_review_450.toml"  # the design review's 450.8 um2 design


@pytest.mark.parametrize("path", [ROOT / "design/bbamp.toml", ROOT / "design/bbamp_hand.toml", REVIEW],
                         ids=["committed", "hand", "review_450"])
def test_every_plan_built_has_the_box_that_its_footprints_give(path, tmp_path, capsys):
    design = sizing.load(path)
    framed = bbamp.measure(design, every=True)
    assert len(framed) == len(bbamp.plans(design))
    least, tied = bbamp.least_box(design)
    for plan, box, reason in framed:
        gds = tmp_path / "plan.gds"
        code = cli.main(["build", "--sizing", str(path), "--netlist", str(tmp_path / "plan.spice"), "--gds", str(gds),
                         "--plan", str(plan)])
        if box is None:
            assert code == 2 and reason in capsys.readouterr().err, plan
            continue
        assert code == 0, plan
        capsys.readouterr()
        layout = db.Layout()
        layout.read(str(gds))
        assert layout.top_cell().bbox() == box, plan
        assert box.area() >= least.area()
        assert (box.area() == least.area()) == (plan in tied)
        gds.unlink()


def test_the_least_box_is_the_box_that_build_writes(tmp_path, capsys):
    for path in (ROOT / "design/bbamp.toml", REVIEW):
        gds = tmp_path / "least.gds"
        assert cli.main(["build", "--sizing", str(path), "--netlist", str(tmp_path / "least.spice"), "--gds", str(gds)]) == 0
        layout = db.Layout()
        layout.read(str(gds))
        assert layout.top_cell().bbox() == bbamp.least_box(sizing.load(path))[0]


def test_a_footprint_against_the_kits_pcell():
    # A row of n fingers is as wide as one finger and n - 1 pitches: seven fingers of 0.5 um by 0.4 um, built whole.
    tech.load_library()
    layout = bbamp.sheet()
    canvas = tech.Canvas(layout, layout.create_cell("one"))
    for kind, finger, length, fingers in (("nmos", 500, 400, 7), ("pmos", 200, 130, 5), ("nmos", 2350, 2980, 12)):
        cell = canvas.pcell(kind, w=tech.microns(finger * fingers / 1000), l=tech.microns(length / 1000), ng=fingers)
        active = tech.shapes(layout, cell, "Activ")
        assert footprint.FOOTPRINTS.mos(kind, finger, length, fingers) == \
            (max(box.right for box in active), max(box.top for box in active)), (kind, finger, length, fingers)
    cell = canvas.pcell("cmim", w=tech.microns(13.2), l=tech.microns(22.6))
    assert footprint.FOOTPRINTS.capacitor(13200, 22600) == (cell.bbox(), tech.shapes(layout, cell, "TopMetal1")[0].left)
    cell = canvas.pcell("rppd", w=tech.microns(0.5), l=tech.microns(11.7), b=0)
    assert footprint.FOOTPRINTS.resistor(500, 11700) == cell.bbox()


def test_the_mos_footprint_against_a_hand_calculation():
    # The kit's MOS PCell, from its rules Cnt.a, Cnt.c and Cnt.f: 0.07 um of active, a contact 0.16 um wide, 0.11 um
    # to the gate, the gate, 0.11 um, the next contact and 0.07 um of active. One finger of 2.35 um is
    # 0.07 + 0.16 + 0.11 + 2.35 + 0.11 + 0.16 + 0.07 = 3.03 um wide, and each finger more adds 2.35 + 0.11 + 0.16 + 0.11
    # = 2.73 um. The active is as tall as the finger.
    assert footprint.FOOTPRINTS.mos("nmos", 580, 2350, 1) == (3030, 580)
    assert footprint.FOOTPRINTS.mos("nmos", 580, 2350, 12) == (3030 + 11 * 2730, 580)


def test_a_pcell_that_differs_from_its_footprint_is_refused():
    tech.load_library()
    wrong = footprint.Footprints()
    wrong.found[("mos", "pmos", 4870, 700)] = (1000, 500, 4870)  # a pitch the kit's PCell does not draw
    layout = bbamp.sheet()
    design = sizing.load(R7)
    amplifier = bbamp.Amplifier(design, bbamp.Plan(1, 2, 1, False, True), tech.Canvas(layout, layout.create_cell("x")),
                                footprints=wrong)
    with pytest.raises(footprint.FootprintError, match="footprint gives"):
        amplifier.arrange()


def fake(area, cost):
    side = round(area ** 0.5 * 1000)
    cell = SimpleNamespace(bbox=lambda: db.Box(0, 0, side, side))
    return (None, True, "", SimpleNamespace(canvas=SimpleNamespace(cell=cell), plate_cost=cost, plan=(area, cost)))


@pytest.mark.parametrize("order", [1, -1])
def test_least_box_first_then_least_plate_cover(order):
    assert bbamp.least([fake(1600, 9.0), fake(1600, 4.0)][::order]).plan == (1600, 4.0)
    assert bbamp.least([fake(1600, 9.0), fake(1700, 1.0)][::order]).plan == (1600, 9.0)


def plate_problem(wire):
    """A stand-in amplifier with one output track, one other track and a plate of 6.2 um a side (5 um of MIM)."""
    out = bbamp.Track("OUT", 4000, 0, 100000)
    other = bbamp.Track("IBIAS", 5000, *wire)
    return SimpleNamespace(every=[SimpleNamespace(tracks=[out, other])], columns=[], rows_top=10000)


@pytest.mark.parametrize("wire,placed", [((40000, 46000), "left"), ((2000, 8000), "rightmost")])
def test_plate_placed_off_the_other_nets_wiring(wire, placed):
    problem = plate_problem(wire)
    x, y = bbamp.Amplifier._over(problem, 40000, 1600, 5000, 5000)
    assert y == 2200
    assert (x == 40000) == (placed == "rightmost")
    assert problem.plate_cost == 0


def test_plate_cover_against_a_hand_calculation():
    # The other track crosses every place: 6.2 um of plate over a track 0.24 um wide is 1.488 um2.
    problem = plate_problem((0, 100000))
    bbamp.Amplifier._over(problem, 40000, 1600, 5000, 5000)
    assert problem.plate_cost == pytest.approx(6.2 * 0.24, abs=1e-6)


def test_plate_with_no_output_track_beneath_is_refused():
    problem = plate_problem((0, 100000))
    problem.every[0].tracks[0].y = 20000
    with pytest.raises(bbamp.LayoutError, match="output track"):
        bbamp.Amplifier._over(problem, 40000, 1600, 5000, 5000)


def test_plan_with_an_empty_bias_row_is_refused():
    tech.load_library()
    design = sizing.load(R7)
    empty = next(count for count in range(1, 13) if not all(bbamp.bias_rows(design, count)))
    assert empty not in {plan.bias_rows for plan in bbamp.plans(design)}
    with pytest.raises(bbamp.LayoutError, match="empty"):
        bbamp.draw(design, bbamp.Plan(1, empty, 1, False, True))


@pytest.mark.parametrize("text", ["1,3,1,flat,over", "2,4,2,turned,beside"])
def test_plan_written_and_read(text):
    assert str(bbamp.Plan.parse(text)) == text


@pytest.mark.parametrize("text", ["1,3,flat,over", "0,3,1,flat,over", "1,3,1,round,over", "1,3,1,flat,under", "a,3,1,flat,over"])
def test_plan_garbled_is_refused(text, tmp_path, capsys):
    with pytest.raises(bbamp.LayoutError, match="SECOND,BIAS,PAIR"):
        bbamp.Plan.parse(text)
    assert bbamp.main([str(R7), str(tmp_path / "x.gds"), "--plan", text]) == 2
    assert "SECOND,BIAS,PAIR" in capsys.readouterr().err
    assert not (tmp_path / "x.gds").exists()


def test_plan_given_is_drawn(tmp_path, capsys):
    assert bbamp.main([str(R7), str(tmp_path / "beside.gds"), "--plan", "1,3,1,flat,beside"]) == 0
    beside = read_box(tmp_path / "beside.gds")
    assert f"{beside.width():.2f} um x {beside.height():.2f} um" in capsys.readouterr().out
    width, height = bbamp.build(R7, tmp_path / "least.gds")
    assert beside.area() > width * height


def read_box(path):
    layout = db.Layout()
    layout.read(str(path))
    assert len(layout.top_cells()) == 1 and layout.top_cell().name == "bbamp"
    return layout.top_cell().dbbox()


@pytest.mark.parametrize("name", ["design/bbamp.toml", "design/bbamp_hand.toml"])
def test_box_printed_by_build_equals_the_gds_read_back(name, tmp_path, capsys):
    gds = tmp_path / "out.gds"
    assert cli.main(["build", "--sizing", str(ROOT / name), "--netlist", str(tmp_path / "out.spice"), "--gds", str(gds)]) == 0
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("layout:"))
    width, height, area = (float(value) for value in re.findall(r"([0-9.]+) um2?", line.split(",", 1)[1]))
    box = read_box(gds)
    assert (width, height) == (pytest.approx(box.width(), abs=1e-3), pytest.approx(box.height(), abs=1e-3))
    assert area == pytest.approx(box.area(), abs=0.05)


def test_sizing_at_the_upper_counts_of_pair_and_sink_builds(tmp_path):
    # The sizing of run R7 with the optimiser's greatest pair and sink counts, its second stage grown with the sink.
    start = sizing.load(R7)
    x = space.vector_of(start)
    x[space.NAMES.index("pair.ng")] = 16
    x[space.NAMES.index("sink.ng")] = 32
    path = tmp_path / "upper.toml"
    path.write_text(space.sizing_text(space.snap(x), start.rz.w))
    design = sizing.load(path)
    assert (design.transistors["pair"].ng, design.transistors["sink"].ng) == (16, 32)
    width, height = bbamp.build(path, tmp_path / "upper.gds")
    print(f"upper counts: {width:.2f} um x {height:.2f} um = {width * height:.1f} um2 for {design.active_area:.1f} um2 active")
    assert width * height <= 6000


def test_build_command_refuses_a_garbled_plan_before_writing(tmp_path, capsys):
    netlist = tmp_path / "out.spice"
    arguments = ["build", "--sizing", str(R7), "--netlist", str(netlist), "--gds", str(tmp_path / "out.gds")]
    assert cli.main(arguments + ["--plan", "1,2,flat,over"]) == 2
    assert "SECOND,BIAS,PAIR" in capsys.readouterr().err
    assert cli.main(arguments + ["--plan", "1,2,1,turned,over", "--no-layout"]) == 2
    assert "--no-layout" in capsys.readouterr().err
    assert not netlist.exists()


def test_build_command_lists_the_plans_least_first_and_draws_the_plan_given(tmp_path, capsys):
    gds = tmp_path / "out.gds"
    arguments = ["build", "--sizing", str(R7), "--netlist", str(tmp_path / "out.spice"), "--gds", str(gds)]
    assert cli.main(arguments + ["--plans"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if re.match(r"\d+,\d+,\d+,(flat|turned),(over|beside): ", line)]
    areas = [float(re.search(r"= ([0-9.]+) um2", line)[1]) for line in lines if "refused" not in line]
    assert len(lines) == len(bbamp.plans(sizing.load(R7))) and areas == sorted(areas)
    assert read_box(gds).area() == pytest.approx(areas[0], abs=0.05)
    assert cli.main(arguments + ["--plan", "1,3,1,flat,beside"]) == 0
    assert read_box(gds).area() > areas[0]


@pytest.mark.xfail(strict=True, reason="a listed miss: the resistor is drawn as equal bars on the 10 nm grid, and 56.9 um "
                   "has no such split into bars short enough for the room under a short pair tier")
def test_a_resistor_of_an_awkward_length_under_a_short_pair_tier_is_drawn():
    # Evaluation 40 of run Q3: every plan is refused, so the optimiser counts this draw as infeasible.
    bbamp.least_box(sizing.load(CASES / "sizing_resistor_refused.toml"))
