import pytest

from contra_mode import kit, operating


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    figures, rows = operating.table(kit.corner("tt"), tmp_path_factory.mktemp("op"))
    return figures, {instance: values for instance, _, values in rows}


def test_currents_obey_the_nodes(needs_ngspice, point):
    _, devices = point
    current = {name: abs(values["ids"]) for name, values in devices.items()}
    assert current["XM8"] == pytest.approx(1e-6, rel=1e-3)
    assert current["XM5"] == pytest.approx(current["XM1"] + current["XM2"], rel=1e-4)
    assert current["XM1"] == pytest.approx(current["XM3"], rel=1e-4)


@pytest.mark.xfail(strict=True, reason="a listed miss: the table gives channel currents, and on run CW2's sizing the "
                   "second stage's (151.65 um) exceeds the sink's by 1.24 nA, 1.07e-4 of 11.52 uA, while their drain "
                   "terminal currents agree to 3.4e-8 (test_drain_currents_of_the_second_stage_agree)")
def test_second_stage_channel_current_equals_the_sinks(needs_ngspice, point):
    _, devices = point
    assert abs(devices["XM6"]["ids"]) == pytest.approx(abs(devices["XM7"]["ids"]), rel=1e-4)


def test_drain_currents_of_the_second_stage_agree(needs_ngspice, point, tmp_path):
    # a zero-volt source in each drain on OUT gives the terminal currents, junctions included
    from contra_mode import bench, runner
    cell = (kit.ROOT / "cells/bbamp.spice").read_text()
    cell = cell.replace("XM6 OUT ", "Vdrain6 OUT6 OUT 0\nXM6 OUT6 ").replace("XM7 OUT ", "Vdrain7 OUT OUT7 0\nXM7 OUT7 ")
    deck = operating.deck().replace("print idd vos_mv balance_mv\n", "print idd vos_mv balance_mv\n"
                                    "let drain6 = i(v.xdut.vdrain6)\nlet drain7 = i(v.xdut.vdrain7)\nprint drain6 drain7\n")
    figures = runner.figures(runner.run(bench.compose(deck, kit.corner("tt"), cell), tmp_path))
    assert figures["drain6"] == pytest.approx(figures["drain7"], rel=1e-6)
    _, devices = point
    assert figures["drain6"] == pytest.approx(abs(devices["XM7"]["ids"]), rel=1e-4)


def test_terminal_voltages_land_in_their_columns(needs_ngspice, point):
    figures, devices = point
    assert abs(devices["XM7"]["vds"]) == pytest.approx(figures["node_out"], abs=1e-6)
    assert abs(devices["XM7"]["vgs"]) == pytest.approx(abs(devices["XM8"]["vgs"]), abs=1e-6)
    assert abs(devices["XM5"]["vds"]) == pytest.approx(figures["node_tail"], abs=1e-6)
    assert abs(devices["XM5"]["vds"]) != pytest.approx(abs(devices["XM5"]["vgs"]), abs=1e-3)


def test_diode_gm_against_a_second_run(needs_ngspice, point, tmp_path):
    from contra_mode import bench, runner
    _, devices = point
    step = 1e-9
    voltages = []
    for extra in (0.0, step):
        deck = (kit.ROOT / "benches/dc.sp").read_text().replace("Ibias VDD IBIAS {ibias}", f"Ibias VDD IBIAS {{ibias+{extra}}}")
        deck = deck.replace("print idd vos_mv balance_mv", "let node_bias = v(ibias)\nprint node_bias")
        log = runner.run(bench.compose(deck, kit.corner("tt"), (kit.ROOT / "cells/bbamp.spice").read_text()), tmp_path / f"s{extra}")
        voltages.append(runner.figures(log)["node_bias"])
    conductance = step / (voltages[1] - voltages[0])
    assert conductance == pytest.approx(devices["XM8"]["gm"] + devices["XM8"]["gds"], rel=0.02)
