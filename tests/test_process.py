import math
import subprocess

import numpy as np
import pytest

from contra_mode import bench, cli, cmrr, kit, netlist, process, runner, sizing
from conftest import CASES, ROOT

CELL = ROOT / "cells/bbamp.spice"
EXTRACTED = CASES / "bbamp_extracted_style.spice"  # drawn from the hand sizing
HAND = CASES / "bbamp_hand.spice"
LOCKED = ("tt", "slow", "fast")
BAND = (0.716, 1.296)  # 99 % chi-square band of s/sigma for 39 degrees of freedom


@pytest.fixture(scope="module")
def reports(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sensitivity")
    return {name: process.sensitivity(kit.corner(name), folder / name) for name in LOCKED}


@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mc")
    return {name: process.monte_carlo(kit.corner(name), folder / name, 40) for name in LOCKED}


def run_deck(deck_text, folder, corner="tt", cell=CELL, wanted=()):
    return runner.figures(runner.run(bench.compose(deck_text, kit.corner(corner), cell.read_text()), folder), wanted)


# KIT MISMATCH LIBRARY
def test_mismatch_library_read():
    table = kit.mismatch(CASES / "mismatch_kit_like.lib")
    assert table["sg13_lv_nmos"] == {"delvto": 0.004, "factuo": 0.006, "dw": 5e-9, "dl": 3e-9}
    assert table["sg13_lv_pmos"]["delvto"] == 0.002


def test_kit_mismatch_library_is_complete():
    table = kit.mismatch()
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        assert set(table[model]) == set(kit.MISMATCH_KEYS)


@pytest.mark.parametrize("case,words", [("mismatch_garbled.lib", "can't be read"),
                                        ("mismatch_no_pmos_dl.lib", "no dl for sg13_lv_pmos"),
                                        ("mismatch_negative.lib", "must be positive"),
                                        ("none.lib", "mismatch library missing")])
def test_bad_mismatch_library_fails(case, words):
    with pytest.raises(kit.KitError, match=words):
        kit.mismatch(CASES / case)


def test_sigmas_scale_with_area():
    table = kit.mismatch(CASES / "mismatch_kit_like.lib")
    device = process.devices("XM1 d g s b sg13_lv_nmos w=4u l=2u ng=1\n")[0]
    sigmas = device.sigmas(table)
    assert sigmas["vt"] == pytest.approx(0.004 / math.sqrt(8))
    assert sigmas["mobility"] == pytest.approx(0.006 / math.sqrt(8))
    assert sigmas["w"] == pytest.approx(0.005) and sigmas["l"] == pytest.approx(0.003)


# NETLIST EDITS
def test_devices_of_the_hand_netlist():
    found = process.devices(HAND.read_text())
    assert [device.instance for device in found] == [f"XM{index}" for index in range(1, 9)]
    assert [device.polarity for device in found] == [1, 1, -1, -1, 1, -1, 1, 1]
    assert (found[4].w, found[4].l, found[4].ng) == (16.0, 8.0, 4)


def test_devices_of_the_committed_netlist_are_the_sizing_file():
    design = sizing.load(ROOT / "design/bbamp.toml")
    for device, (instance, role, *_) in zip(process.devices(CELL.read_text()), netlist.CONNECTIONS):
        transistor = design.transistors[role]
        assert (device.instance, device.w, device.l, device.ng) == (instance, transistor.w, transistor.l, transistor.ng)


@pytest.mark.parametrize("text,words", [("XM1 d g s b sg13_lv_nmos w=4 l=2u\n", "w and l in um"),
                                        ("XM1 d g s b sg13_lv_nmos w=4u l=2u m=2\n", "m="),
                                        ("XM1 d g s sg13_lv_nmos w=4u l=2u\n", "can't be read"),
                                        ("R1 a b 1k\n", "no sg13_lv transistor")])
def test_bad_netlist_fails(text, words):
    with pytest.raises(runner.SimulationError, match=words):
        process.devices(text)


def test_threshold_source_sense():
    text = "XM1 d g s b sg13_lv_nmos w=4u l=2u ng=1\nXM2 d2 g2 s2 b2 sg13_lv_pmos w=4u l=2u ng=1\n"
    nmos, pmos = process.devices(text)
    moved, _ = process.perturb(text, nmos, "vt", 0.001)
    assert "XM1 d vt_xm1 s b" in moved and "Vvt_xm1 vt_xm1 g dc -0.001" in moved
    moved, _ = process.perturb(text, pmos, "vt", 0.001)
    assert "Vvt_xm2 vt_xm2 g2 dc 0.001" in moved


def test_unknown_parameter_fails():
    device = process.devices(CELL.read_text())[0]
    with pytest.raises(runner.SimulationError, match="unknown mismatch parameter"):
        process.perturb(CELL.read_text(), device, "tox", 0.01)


@pytest.mark.parametrize("instance", ["XM5", "XM3"])
def test_threshold_source_moves_as_the_kit_delvto(needs_ngspice, tmp_path, instance):
    cell_text = CELL.read_text()
    device = {each.instance: each for each in process.devices(cell_text)}[instance]
    deck = (ROOT / "benches/cm.sp").read_text()
    nominal = run_deck(deck, tmp_path / "nominal", wanted=("cmrr_inv",))["cmrr_inv"]
    moved, _ = process.perturb(cell_text, device, "vt", 1e-3)
    (tmp_path / "moved.spice").write_text(moved)
    by_source = run_deck(deck, tmp_path / "source", cell=tmp_path / "moved.spice")["cmrr_inv"] - nominal
    alter = f"alter @n.xdut.{instance.lower()}.n{device.model}[delvto]=1e-3"
    by_kit = run_deck(process.with_control(deck, [alter]), tmp_path / "kit")["cmrr_inv"] - nominal
    assert abs(by_kit) > 1e-6
    assert by_source == pytest.approx(by_kit, rel=0.02)


def test_mobility_alter_moves_the_current(needs_ngspice, tmp_path):
    deck = (CASES / "nmos_current.sp").read_text()
    nominal = run_deck(deck, tmp_path / "nominal", cell=CASES / "empty.spice")["id_ua"]
    altered = process.with_control(deck, ["alter @n.xm1.nsg13_lv_nmos[factuo]=1.01"])
    moved = run_deck(altered, tmp_path / "moved", cell=CASES / "empty.spice")["id_ua"]
    assert 0.005 < moved / nominal - 1 < 0.0101


def test_alter_of_a_missing_device_fails(needs_ngspice, tmp_path):
    deck = process.with_control((ROOT / "benches/cm.sp").read_text(), ["alter @n.xdut.xm9.nsg13_lv_nmos[factuo]=1.01"])
    with pytest.raises(runner.SimulationError, match="no such device"):
        run_deck(deck, tmp_path / "missing")


# THE TOOL'S d AGAINST A SECOND METHOD
def test_d_against_transfer_function(needs_ngspice, reports, tmp_path):
    figures = run_deck((CASES / "transfer_follower.sp").read_text(), tmp_path / "tf", wanted=("ratio_tf",))
    tool = cmrr.amplifier_ratio(reports["tt"].d)
    assert math.copysign(1, tool) == math.copysign(1, figures["ratio_tf"])
    assert 0.7 <= tool / figures["ratio_tf"] <= 1.4


@pytest.mark.parametrize("cell", [CELL, CASES / "bbamp_balanced.spice"], ids=["committed", "balanced"])
def test_eq16_with_gdl_on_a_balanced_netlist(needs_ngspice, tmp_path, cell):
    closed = process.closed_forms(kit.corner("tt"), tmp_path / "op", cell)
    assert abs(closed.balance_mv) <= 5
    simulated = process.sensitivity(kit.corner("tt"), tmp_path / "sensitivity", cell).ratio
    assert math.copysign(1, closed.ratio_eq16) == math.copysign(1, simulated)
    assert 0.7 <= simulated / closed.ratio_eq16 <= 1.4


# SENSITIVITY AGAINST SAMPLES
@pytest.mark.parametrize("corner", LOCKED)
def test_sigma_x_against_samples(needs_ngspice, reports, samples, corner):
    ratio = samples[corner].sigma / reports[corner].sigma_x
    assert BAND[0] <= ratio <= BAND[1]


@pytest.mark.parametrize("corner", LOCKED)
def test_process_cmrr_against_samples(needs_ngspice, reports, samples, corner):
    assert abs(reports[corner].process_db - samples[corner].process_db) <= 3


def test_samples_differ_and_repeat(needs_ngspice, samples, tmp_path):
    tt = samples["tt"]
    assert len(set(tt.ratio.tolist())) == 40
    again = process.monte_carlo(kit.corner("tt"), tmp_path / "again", 3)
    assert again.ratio.tolist() == tt.ratio[:3].tolist()
    assert again.offset_mv.tolist() == tt.offset_mv[:3].tolist()


def test_sigma_x_is_the_root_sum_of_squares():
    report = process.Report("tt", -2e-4, [process.Term("XM1", "vt", 1e-3, 3e-5), process.Term("XM2", "l", 1e-3, -4e-5)])
    assert report.sigma_x == pytest.approx(5e-5)
    assert report.d == pytest.approx(2e-4)
    assert report.process == pytest.approx(1 / (3 * 5e-5 + 2e-4))
    assert [term.instance for term in report.largest(2)] == ["XM2", "XM1"]
    report.terms.reverse()
    assert [term.instance for term in report.largest(2)] == ["XM2", "XM1"]


def report_of(*changes, ratio=1e-4):
    names = [("XM1", "vt"), ("XM2", "vt"), ("XM1", "l")]
    return process.Report("slow", ratio, [process.Term(name, parameter, 1.0, change)
                                          for (name, parameter), change in zip(names, changes)])


def test_worst_case_of_a_report_by_hand():
    # |Acm/Adm| + 3 (|s1| + |s2| + |s3|) = 1e-4 + 3 (1e-5 + 3e-5 + 2e-5) = 2.8e-4
    report = report_of(1e-5, -3e-5, 2e-5)
    expected = [("XM1", "vt"), ("XM2", "vt"), ("XM1", "l")]
    assert report.worst_case(expected) == pytest.approx(1 / 2.8e-4, rel=1e-12)
    assert report.worst_case_db(list(reversed(expected))) == pytest.approx(cmrr.db(1 / 2.8e-4), rel=1e-12)
    assert report.directions() == [1.0, -1.0, 1.0]
    assert report_of(1e-5, -3e-5, 2e-5, ratio=-1e-4).directions() == [-1.0, 1.0, -1.0]


@pytest.mark.parametrize("changes,expected,words", [
    ((1e-5, 3e-5), [("XM1", "vt"), ("XM2", "vt"), ("XM1", "l")], "no sensitivity of XM1 l at slow"),
    ((1e-5, 3e-5, 2e-5), [("XM1", "vt"), ("XM2", "vt")], "XM1 l at slow is not one expected variable"),
    ((1e-5, 0.0, 2e-5), [("XM1", "vt"), ("XM2", "vt"), ("XM1", "l")], r"is zero.*\(XM2 vt\)"),
])
def test_worst_case_with_a_missing_extra_or_zero_variable_fails(changes, expected, words):
    with pytest.raises(runner.SimulationError, match=words):
        report_of(*changes).worst_case(expected)


def test_variables_are_every_device_and_parameter():
    shapes = process.devices(HAND.read_text())
    found = process.variables(shapes, kit.mismatch())
    assert len(found) == 4 * len(shapes) == len(set(found))
    assert found[:4] == [(shapes[0].instance, name) for name in ("vt", "mobility", "w", "l")]


def test_least_in_both_orders():
    low = process.Report("slow", 1e-3, [process.Term("XM1", "vt", 1e-3, 1e-4)])
    high = process.Report("fast", 1e-4, [process.Term("XM1", "vt", 1e-3, 1e-5)])
    assert process.least([low, high]).corner == "slow"
    assert process.least([high, low]).corner == "slow"
    with pytest.raises(runner.SimulationError, match="no corner"):
        process.least([])


def test_sample_figures_by_hand():
    sample = process.Samples("tt", [1, 2, 3], np.array([1e-4, 2e-4, 3e-4]), np.array([-1.0, 0.0, 1.0]))
    assert sample.sigma == pytest.approx(1e-4)
    assert sample.process == pytest.approx(1 / 5e-4)
    assert sample.offset_3sigma_mv == pytest.approx(3.0)


def test_histogram_counts_every_sample():
    ratio = np.random.default_rng(1).normal(3e-4, 2e-5, 40)
    rows = process.histogram(process.Samples("tt", list(range(40)), ratio, np.zeros(40)), -3e-4, 2e-5)
    assert sum(seen for *_, seen, _ in rows) == 40
    assert sum(expected for *_, expected in rows) == pytest.approx(40)
    assert all(expected == pytest.approx(5) for *_, expected in rows)


def test_histogram_bin_against_eq_37_by_hand_where_c_lies_under_one():
    # d = -3 and sigma_x = 0.2 put c = 1/|y| near 0.33, so every edge of the bins lies under 1. Eq. 37,
    # P(c > c_hat) = Phi((1/c_hat - d) / sigma_x) + Phi((1/c_hat + d) / sigma_x) - 1, written here with erf: the third
    # bin expects 40 x (P(c > low) - P(c > high)) samples, which for bins of equal probability is 40 / 8 = 5.
    d, sigma_x = -3.0, 0.2
    ratio = np.random.default_rng(2).normal(d, sigma_x, 40)
    rows = process.histogram(process.Samples("tt", list(range(40)), ratio, np.zeros(40)), d, sigma_x)
    assert all(high < 1 for _, high, *_ in rows[:-1])

    def tail(c_hat):
        phi = lambda z: 0.5 * (1 + math.erf(z / math.sqrt(2)))  # noqa: E731
        return phi((1 / c_hat - d) / sigma_x) + phi((1 / c_hat + d) / sigma_x) - 1

    low, high, _, expected = rows[2]
    assert expected == pytest.approx(40 * (tail(low) - tail(high)), rel=1e-9)
    assert expected == pytest.approx(5, rel=1e-6)
    assert rows[0][3] == pytest.approx(5, rel=1e-6)


# EXTRACTED NETLIST
def test_monte_carlo_on_an_extracted_style_netlist(needs_ngspice, tmp_path):
    extracted = process.monte_carlo(kit.corner("tt"), tmp_path / "extracted", 4, EXTRACTED)
    schematic = process.monte_carlo(kit.corner("tt"), tmp_path / "schematic", 4, HAND)
    assert len(extracted.ratio) == len(extracted.offset_mv) == len(schematic.ratio) == 4
    assert len(set(extracted.ratio.tolist())) == 4 and len(set(extracted.offset_mv.tolist())) == 4
    assert extracted.mean == pytest.approx(schematic.mean, rel=0.15)


def test_sensitivity_refuses_an_extracted_netlist(tmp_path):
    with pytest.raises(runner.SimulationError, match=r"bbamp_extracted_style.spice has transistors not named XM \(37: X0, X1, X2, ...\), as an extracted netlist"):
        process.sensitivity(kit.corner("tt"), tmp_path, EXTRACTED)


@pytest.mark.parametrize("text", ["XM1 d g s b sg13_lv_nmos w=4u l=2u ng=1\nX0 d g s b sg13_lv_nmos w=4u l=2u\n",
                                  "X0 d g s b sg13_lv_nmos w=4u l=2u\nXM1 d g s b sg13_lv_nmos w=4u l=2u ng=1\n",
                                  "XM1 d g s b sg13_lv_nmos w=4u l=2u ng=1\nX0 d g s b\n+ sg13_lv_pmos w=4u l=2u\n"])
def test_transistors_beside_the_schematic_names_fail(text):
    with pytest.raises(runner.SimulationError, match=r"has transistors not named XM \(1: X0\)"):
        process.devices(text)


def test_passives_and_wires_are_not_transistors():
    text = EXTRACTED.read_text()
    assert process.extracted_transistors(text) == [f"X{index}" for index in range(37)]
    assert process.extracted_transistors(CELL.read_text()) == []


def test_mc_command_on_an_extracted_style_netlist(needs_ngspice, tmp_path, capsys):
    code = cli.main(["mc", "--samples", "2", "--corner", "tt", "--netlist", str(EXTRACTED), "--runs", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 0
    assert f"from the schematic {CELL}" in out
    assert "| tt | 2 |" in out


def test_cmrr_command_prints_the_pseudo_worst_case(needs_ngspice, reports, tmp_path, capsys):
    assert cli.main(["cmrr", "--corner", "slow", "--runs", str(tmp_path)]) == 0
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("| slow |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    report = reports["slow"]
    variables = process.variables(process.devices(CELL.read_text()), kit.mismatch())
    assert cells[9] == f"{report.worst_case_db(variables):.2f} dB"
    assert float(cells[10]) == pytest.approx(sum(abs(term.change) for term in report.terms) / report.sigma_x, abs=0.01)
    simulated = float(cells[11].split()[0])
    assert simulated == pytest.approx(math.copysign(1 / report.worst_case(variables), report.ratio), rel=0.15)
    assert report.worst_case_db(variables) < report.process_db


def test_cmrr_command_refuses_an_extracted_netlist(tmp_path, capsys):
    code = cli.main(["cmrr", "--corner", "tt", "--netlist", str(EXTRACTED), "--runs", str(tmp_path)])
    captured = capsys.readouterr()
    assert code == 2
    assert "needs the schematic netlist" in captured.err
    assert "| corner |" not in captured.out


def test_mc_command_on_a_missing_netlist(tmp_path, capsys):
    code = cli.main(["mc", "--samples", "2", "--corner", "tt", "--netlist", str(tmp_path / "none.spice"), "--runs", str(tmp_path)])
    assert code == 2
    assert "cell netlist missing" in capsys.readouterr().err


def test_monte_carlo_on_a_cut_netlist_fails(needs_ngspice, tmp_path):
    lines = EXTRACTED.read_text().splitlines()
    (tmp_path / "cut.spice").write_text("\n".join(lines[:20]) + "\n")
    with pytest.raises(runner.SimulationError, match="ngspice failed"):
        process.monte_carlo(kit.corner("tt"), tmp_path / "runs", 2, tmp_path / "cut.spice")


def test_make_mc_passes_the_netlist():
    command = ["make", "-n", "mc", "SAMPLES=3", f"NETLIST={EXTRACTED}"]
    lines = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=True).stdout.splitlines()
    assert any(line.endswith(f"mc --samples 3 --netlist {EXTRACTED}") for line in lines)


def test_too_few_samples_fail(tmp_path):
    with pytest.raises(runner.SimulationError, match="2 or more"):
        process.monte_carlo(kit.corner("tt"), tmp_path, 1)


# RUNNER
def test_runner_in_a_parent_with_another_kit(needs_ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    figures = run_deck((CASES / "nmos_current.sp").read_text(), tmp_path / "id", cell=CASES / "empty.spice")
    assert figures["id_ua"] == pytest.approx(18.8, rel=0.01)


def test_runner_with_an_empty_kit_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no ihp-sg13g2 under PDK_ROOT"):
        runner.run("title\n.end\n", tmp_path / "run")


def test_failed_run_among_many_is_an_error(needs_ngspice, tmp_path):
    good = bench.compose((ROOT / "benches/dc.sp").read_text(), kit.corner("tt"), CELL.read_text())
    bad = good.replace("xdut VDD VSS INP OUT OUT IBIAS bbamp", "xdut VDD VSS INP OUT OUT IBIAS nosuchcell")
    outputs = runner.run_many([(good, tmp_path / "good"), (bad, tmp_path / "bad")])
    assert runner.figures(outputs[0], ("idd",))["idd"] > 0
    assert isinstance(outputs[1], runner.SimulationError)
    with pytest.raises(runner.SimulationError):
        process._figure(outputs[1], "cmrr_inv")


def test_runs_may_not_share_a_folder(tmp_path):
    with pytest.raises(runner.SimulationError, match="share"):
        runner.run_many([("a\n.end\n", tmp_path / "one"), ("b\n.end\n", tmp_path / "one")])


def test_failed_measure_is_an_error(needs_ngspice, tmp_path):
    deck = (ROOT / "benches/loop.sp").read_text().replace("when tdb=0 cross=1", "when tdb=-500 cross=1")
    with pytest.raises(runner.SimulationError, match="failed|out of interval"):
        run_deck(deck, tmp_path / "loop")


def test_missing_figure_is_an_error():
    with pytest.raises(runner.SimulationError, match="printed no cmrr_inv"):
        runner.figures("cmrr_db = 70\n", ("cmrr_inv",))
