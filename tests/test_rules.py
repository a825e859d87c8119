import importlib.util

import pytest

from contra_mode import sizing
from contra_mode.layout import bbamp, rules
from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("ring_cases", CASES / "ring_cases.py")
ring_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_cases)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings")
    return {name: ring_cases.write(folder, name) for name in ring_cases.CASES}


def substrate(path):
    rings = rules.check(path)
    assert rings[0].name == "substrate ring"
    return rings[0]


# THE DRAWN CASES

def test_clean_ring_passes(drawn, capsys):
    ring = substrate(drawn["clean"])
    assert ring.passed and ring.closed and ring.gaps == [] and ring.nets == ["VSS"]
    assert rules.main([str(drawn["clean"])]) == 0
    assert "well ring: not checked, since the layout has no PMOS transistor" in capsys.readouterr().out


def test_box_printed_against_a_hand_calculation(drawn, capsys):
    # Ten squares of 1 um a side, each with pSD 0.03 um beyond it: 10.06 um by 10.06 um.
    assert rules.main([str(drawn["clean"])]) == 0
    assert f"box: 10.060 um x 10.060 um = {10.06 * 10.06:.1f} um2" in capsys.readouterr().out.splitlines()


def test_least_distance_against_a_hand_calculation(drawn):
    # The ring's inner edges lie at 1 um and 9 um, the device's active spans 3.5 um to 5.5 um by 4.5 um to 5.5 um:
    # min(3.5 - 1, 9 - 5.5, 4.5 - 1, 9 - 5.5) = 2.5 um, on the device's left edge, whose middle is (3.5, 5.0).
    ring = substrate(drawn["clean"])
    hand = min(3.5 - 1.0, 9.0 - 5.5, 4.5 - 1.0, 9.0 - 5.5)
    assert ring.distance == pytest.approx(hand, abs=1e-3)
    assert ring.place == pytest.approx((3.5, 5.0), abs=1e-3)


def test_ring_with_a_gap_of_one_tap_fails_and_gives_its_size_and_place(drawn, capsys):
    ring = substrate(drawn["gap_one_tap"])
    assert not ring.passed and ring.found and not ring.closed
    assert [(gap.size, gap.x, gap.y) for gap in ring.gaps] == [pytest.approx((1.0, 4.5, 9.5), abs=1e-3)]
    assert rules.main([str(drawn["gap_one_tap"])]) == 1
    out = capsys.readouterr().out
    assert "substrate ring (p+ tap, to be on VSS): FAIL open; gaps 1.000 um at (4.500, 9.500), largest 1.000 um" in out
    assert out.rstrip().endswith("layout check: FAIL (guard rings; LU.b and wide-metal spacing are not built)")


def test_gap_just_past_none_fails(drawn):
    ring = substrate(drawn["gap_narrow"])
    assert not ring.passed and not ring.closed
    assert [(gap.size, gap.x, gap.y) for gap in ring.gaps] == [pytest.approx((0.1, 4.95, 9.5), abs=1e-3)]


def test_ring_open_at_a_corner_fails(drawn):
    ring = substrate(drawn["gap_at_corner"])
    assert not ring.passed


@pytest.mark.xfail(strict=True, reason="listed miss: a gap at a ring's corner fails as no ring, without its size and place")
def test_ring_open_at_a_corner_gives_its_gap(drawn):
    ring = substrate(drawn["gap_at_corner"])
    assert [(gap.size, gap.x, gap.y) for gap in ring.gaps] == [pytest.approx((1.0, 0.5, 0.5), abs=1e-3)]


def test_ring_on_the_wrong_net_fails(drawn, capsys):
    ring = substrate(drawn["wrong_net"])
    assert ring.closed and ring.nets == ["VDD"] and not ring.passed
    assert rules.main([str(drawn["wrong_net"])]) == 1
    assert "net VDD;" in capsys.readouterr().out


def test_ring_that_reaches_no_label_fails(drawn, capsys):
    ring = substrate(drawn["no_label"])
    assert ring.closed and ring.nets == [] and not ring.passed
    assert rules.main([str(drawn["no_label"])]) == 1
    assert "net no label;" in capsys.readouterr().out


def test_device_outside_the_ring_fails(drawn):
    ring = substrate(drawn["device_outside"])
    assert not ring.passed
    assert any("outside the ring" in problem for problem in ring.problems)


@pytest.mark.parametrize("name", ["gaps_small_then_large", "gaps_large_then_small"])
def test_two_unequal_gaps_report_the_larger(drawn, name, capsys):
    ring = substrate(drawn[name])
    assert sorted(gap.size for gap in ring.gaps) == pytest.approx([1.0, 2.0], abs=1e-3)
    assert ring.gaps[0].size == pytest.approx(2.0, abs=1e-3)
    rules.main([str(drawn[name])])
    assert "largest 2.000 um" in capsys.readouterr().out


# INPUTS THAT CAN'T BE CHECKED

def test_empty_gds_fails(drawn, capsys):
    with pytest.raises(rules.RuleError, match=r"layer Activ.drawing \(1/0\) is missing"):
        rules.check(drawn["empty"])
    assert rules.main([str(drawn["empty"])]) == 1
    assert "FAIL:" in capsys.readouterr().out


def test_gds_without_the_tap_layer_fails(drawn):
    with pytest.raises(rules.RuleError, match=r"layer pSD.drawing \(14/0\) is missing"):
        rules.check(drawn["no_tap_layer"])


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    with pytest.raises(rules.RuleError, match="can't be read"):
        rules.check(path)
    assert rules.main([str(path)]) == 1


def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="layout missing"):
        rules.check(tmp_path / "none.gds")


def test_missing_or_empty_layer_table_fails(drawn, tmp_path):
    with pytest.raises(rules.RuleError, match="layer table is missing"):
        rules.check(drawn["clean"], tmp_path / "none.lyp")
    (tmp_path / "empty.lyp").write_text("<layer-properties></layer-properties>\n")
    with pytest.raises(rules.RuleError, match="no layer can be read"):
        rules.check(drawn["clean"], tmp_path / "empty.lyp")


def test_layer_numbers_come_from_the_kit_table():
    layers = rules.kit_layers()
    assert layers["Activ.drawing"] == ring_cases.ACTIV and layers["pSD.drawing"] == ring_cases.PSD
    assert layers["Metal1.text"] == ring_cases.TEXT


# THE BUILT LAYOUT

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    bbamp.build(ROOT / "design/bbamp.toml", folder / "bbamp.gds")
    return folder / "bbamp.gds"


def test_built_layout_has_both_rings_closed_on_their_nets(built):
    substrate_ring, well_ring = rules.check(built)
    assert substrate_ring.passed and substrate_ring.nets == ["VSS"]
    assert well_ring.name == "well ring" and well_ring.passed and well_ring.nets == ["VDD"]
    mirror = sizing.load(ROOT / "design/bbamp.toml").transistors["mirror"].ng
    assert well_ring.devices == 2 * mirror + 3  # the mirror's units, two dummies and the second stage
