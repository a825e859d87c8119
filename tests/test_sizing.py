import math

import pytest

from contra_mode import netlist, sizing
from conftest import ROOT

GOOD = (ROOT / "design/bbamp_hand.toml").read_text()  # the hand sizing, a fixed input


def replace(text, section, key, value):
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith("["):
            inside = line.strip() == f"[{section}]"
        if inside and line.split("=")[0].strip() == key:
            line = f"{key} = {value}" if value is not None else ""
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_design_file_loads():
    design = sizing.parse(GOOD)
    assert set(design.transistors) == set(sizing.TRANSISTORS)
    assert design.active_area > 0


def test_missing_file_names_the_path(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing.*nothing.toml"):
        sizing.load(tmp_path / "nothing.toml")


def test_garbled_file():
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.parse("[pair\nw = 4")


@pytest.mark.parametrize("section,key", [("pair", "l"), ("tail", "w"), ("cc", "w"), ("rz", "l")])
def test_missing_key_is_named(section, key):
    with pytest.raises(sizing.SizingError, match=rf"\[{section}\].*'{key}' is missing"):
        sizing.parse(replace(GOOD, section, key, None))


def test_missing_section_is_named():
    text = GOOD.replace("[sink]", "[sunk]")
    with pytest.raises(sizing.SizingError, match="'sunk'"):
        sizing.parse(text)
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("[cc]"))
    with pytest.raises(sizing.SizingError):
        sizing.parse(text)


@pytest.mark.parametrize("value", ['"4u"', "nan", "inf", "-1.0", "true"])
def test_garbled_value_is_named(value):
    with pytest.raises(sizing.SizingError, match=r"\[mirror\].*'w'"):
        sizing.parse(replace(GOOD, "mirror", "w", value))


def test_unknown_key_is_named():
    with pytest.raises(sizing.SizingError, match="'width'"):
        sizing.parse(GOOD.replace("[bias]\n", "[bias]\nwidth = 3\n"))


@pytest.mark.parametrize("value,ok", [("10.0", True), ("10.01", False), ("0.13", True), ("0.12", False)])
def test_length_range_edges(value, ok):
    text = replace(GOOD, "pair", "l", value)
    if ok:
        assert math.isclose(sizing.parse(text).transistors["pair"].l, float(value))
    else:
        with pytest.raises(sizing.SizingError, match=r"\[pair\].*'l'"):
            sizing.parse(text)


@pytest.mark.parametrize("fingers,ok", [("1", True), ("0", False), ("1.5", False)])
def test_finger_count(fingers, ok):
    text = replace(replace(GOOD, "bias", "w", "4.0"), "bias", "ng", fingers)
    if ok:
        assert sizing.parse(text).transistors["bias"].ng == 1
    else:
        with pytest.raises(sizing.SizingError, match="'ng'"):
            sizing.parse(text)


def test_finger_width_edge():
    assert sizing.parse(replace(replace(GOOD, "bias", "w", "10.0"), "bias", "ng", "1"))
    with pytest.raises(sizing.SizingError, match="finger"):
        sizing.parse(replace(replace(GOOD, "bias", "w", "10.02"), "bias", "ng", "1"))


def test_netlist_holds_kit_devices_only():
    text = netlist.subcircuit(sizing.parse(GOOD))
    instances = [line.split() for line in text.splitlines() if not line.startswith(".")]
    assert len(instances) == 10
    models = {[word for word in words if "=" not in word][-1] for words in instances}
    assert models == {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
    assert all(words[0].startswith("X") for words in instances)
    assert " m=" not in text


def test_capacitor_top_plate_on_comp():
    text = netlist.subcircuit(sizing.parse(GOOD))
    line = next(line for line in text.splitlines() if line.startswith("XC1"))
    assert line.split()[1:3] == ["comp", "OUT"]


@pytest.mark.parametrize("source,committed", [("design/bbamp.toml", "cells/bbamp.spice"),
                                              ("design/bbamp_hand.toml", "tests/cases/bbamp_hand.spice")])
def test_committed_netlist_is_generated(tmp_path, source, committed):
    out = tmp_path / "bbamp.spice"
    netlist.write(ROOT / source, out)
    assert out.read_text() == (ROOT / committed).read_text()
