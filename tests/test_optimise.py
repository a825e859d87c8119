import csv
import math
import re
import subprocess

import numpy as np
import pytest

from contra_mode import batch, bench, cli, evaluation, history, kit, netlist, operating, optimise, process, runner, search, sizing, space
from contra_mode.layout import bbamp as layout
from contra_mode.layout import tech
from conftest import CASES, ROOT

HAND = ROOT / "design/bbamp_hand.toml"
CELL = ROOT / "cells/bbamp.spice"
LOCKED = ("tt", "slow", "fast")
ALL = [corner.name for corner in kit.corners()]


def hand_vector():
    return space.vector_of(sizing.load(HAND))


def passing(corner, **changes):
    """Figures of one corner that pass every row with room, with some changed."""
    values = {"idd": 20.0, "vos_mv": 0.0, "balance_mv": 0.0, "gain_db": 70.0, "ugb_mhz": 5.0, "pm_deg": 75.0,
              "cmrr_inv": 1e-4, "cmrr_inv_imag": 0.0, "psrr_db": 70.0}
    process_db = changes.pop("process_db", None)
    process_db = changes.pop("worst_case_db", process_db)  # with one term the two definitions agree
    offset = changes.pop("offset_3sigma_mv", None)
    values.update(changes)
    figures = batch.Figures(corner, values)
    if corner in LOCKED:
        figures.variables = [("XM1", "vt")]
        if process_db is not None:
            values["cmrr_inv"] = 10 ** (-process_db / 20) / 2
            figures.terms = [process.Term("XM1", "vt", 1.0, values["cmrr_inv"] / 3)]
        else:
            figures.terms = [process.Term("XM1", "vt", 1.0, 1e-5)]
        figures.offset_terms = [(offset if offset is not None else 3.0) / 3]
    return figures


def feasible(results, mode="process"):
    found = evaluation.margins(results, ALL, LOCKED, mode)
    return all(value >= 0 for value in found.values())


def corner_set(**changes_at):
    return {name: passing(name, **changes_at.get(name, {})) for name in ALL}


# MARGINS
@pytest.mark.parametrize("name,inside,past,corner", [
    ("idd", 39.9, 40.1, "ff_hot_low"),
    ("gain_db", 61.1, 60.9, "ss_bcs"),
    ("ugb_mhz", 2.31, 2.29, "slow"),
    ("pm_deg", 65.1, 64.9, "ff_wcs"),
    ("balance_mv", 4.9, 5.1, "ss_cold"),
    ("balance_mv", -4.9, -5.1, "ss_cold"),
    ("psrr_db", 50.1, 49.9, "tt"),
    ("process_db", 62.6, 62.4, "slow"),
    ("offset_3sigma_mv", 4.3, 4.5, "fast"),
])
def test_just_inside_is_feasible_and_just_past_is_not(name, inside, past, corner):
    good = corner_set(**{corner: {name: inside}})
    bad = corner_set(**{corner: {name: past}})
    key = (next(row.name for row in evaluation.ROWS if row.figure == name), corner)
    assert evaluation.margins(good, ALL, LOCKED)[key] > 0
    assert feasible(good)
    assert evaluation.margins(bad, ALL, LOCKED)[key] < 0
    assert not feasible(bad)


@pytest.mark.parametrize("inside,past", [(60.01, 59.99)])
def test_worst_case_row_just_inside_and_just_past(inside, past):
    good = corner_set(slow={"worst_case_db": inside})
    bad = corner_set(slow={"worst_case_db": past})
    assert evaluation.margins(good, ALL, LOCKED, "worstcase")[("worst_case_cmrr", "slow")] == pytest.approx(0.01, abs=1e-9)
    assert feasible(good, "worstcase") and not feasible(bad, "worstcase")
    # 60.01 dB is under the process mode's 62.5 dB, so the same figures fail there
    assert not feasible(good)


def test_worst_case_mode_swaps_the_cmrr_row_only():
    process_rows, baseline_rows = evaluation.rows("process"), evaluation.rows("worstcase")
    assert [row.name for row in baseline_rows] == [row.name if row.name != "process_cmrr" else "worst_case_cmrr"
                                                   for row in process_rows]
    assert [row for row in baseline_rows if row.name != "worst_case_cmrr"] == \
        [row for row in process_rows if row.name != "process_cmrr"]
    assert evaluation.WORST_CASE.limit == 60.0 and evaluation.WORST_CASE.sense == "min" and evaluation.WORST_CASE.stepped
    keys = evaluation.constraints(ALL, LOCKED, "worstcase")
    assert [corner for row, corner in keys if row.name == "worst_case_cmrr"] == list(LOCKED)
    assert len(keys) == len(evaluation.constraints(ALL, LOCKED))


def test_unknown_mode_and_engine_fail(tmp_path):
    with pytest.raises(optimise.OptimiseError, match="no mode named 'worst'"):
        evaluation.rows("worst")
    with pytest.raises(optimise.OptimiseError, match="no mode named 'worst'"):
        optimise.optimise(2, 1, HAND, tmp_path, mode="worst")
    with pytest.raises(optimise.OptimiseError, match="no engine named 'hyperopt'"):
        optimise.optimise(2, 1, HAND, tmp_path, engine="hyperopt")
    with pytest.raises(optimise.OptimiseError, match="Pareto run is pymoo"):
        optimise.optimise(2, 1, HAND, tmp_path, engine="optuna", pareto=True)
    assert not (tmp_path / "area").exists()


def test_worst_case_figure_is_the_reports():
    figures = passing("slow")
    figures.terms = [process.Term("XM1", "vt", 1.0, 2e-5), process.Term("XM2", "vt", 1.0, -5e-5)]
    figures.variables = [("XM1", "vt"), ("XM2", "vt")]
    # |1e-4| + 3 (2e-5 + 5e-5) = 3.1e-4
    assert evaluation.figure(figures, "worst_case_db") == pytest.approx(-20 * math.log10(3.1e-4), rel=1e-12)
    figures.variables.append(("XM3", "vt"))
    with pytest.raises(runner.SimulationError, match="no sensitivity of XM3 vt"):
        evaluation.figure(figures, "worst_case_db")


def test_stepped_rows_are_held_at_the_process_cmrr_corners_only():
    assert evaluation.stepped_corners() == LOCKED
    keys = evaluation.constraints(ALL, LOCKED)
    assert ("process_cmrr", "ss_bcs") not in [(row.name, corner) for row, corner in keys]
    assert len(keys) == 6 * 7 + 2 * 3


@pytest.mark.parametrize("case,words", [("none.toml", "limits file missing"), ("config_garbled.toml", "not valid TOML"),
                                        ("wiring_small.toml", "has no process_cmrr row")])
def test_bad_limits_file_fails(case, words):
    with pytest.raises(optimise.OptimiseError, match=words):
        evaluation.stepped_corners(CASES / case)


def test_missing_figure_is_an_error():
    results = corner_set()
    del results["ff_wcs"].values["pm_deg"]
    with pytest.raises(runner.SimulationError, match="pm_deg at ff_wcs"):
        evaluation.margins(results, ALL, LOCKED)
    del results["ss_cold"]
    with pytest.raises(runner.SimulationError, match="no figures at ss_cold"):
        evaluation.margins(results, ALL, LOCKED)


def test_worst_margin_in_both_orders():
    one = {("phase_margin", "tt"): 6.5, ("balance", "slow"): 0.1}  # 10 % and 2 % of their scales
    two = dict(reversed(list(one.items())))
    assert evaluation.worst(one) == evaluation.worst(two) == (("balance", "slow"), 0.1)
    three = {("phase_margin", "tt"): 0.65, ("balance", "slow"): 2.0}
    assert evaluation.worst(three)[0] == ("phase_margin", "tt")
    with pytest.raises(optimise.OptimiseError):
        evaluation.worst({})


def result(index, area, current, margin=1.0, reason=""):
    return evaluation.Result(index, [], area, current, {("phase_margin", "tt"): margin}, reason=reason)


def test_least_area_and_current_in_both_orders():
    a, b = result(0, 100.0, 30.0), result(1, 120.0, 20.0)
    for order in ([a, b], [b, a]):
        assert evaluation.least(order, "area") is a
        assert evaluation.least(order, "current") is b
    with pytest.raises(optimise.OptimiseError):
        evaluation.least([], "area")


def test_best_is_feasible_only():
    low_but_failing = result(0, 50.0, 10.0, margin=-0.01)
    failed = result(1, 40.0, 10.0, reason="tt: ngspice failed")
    good = result(2, 90.0, 30.0)
    run = optimise.Run(1, 3, [low_but_failing, failed, good], 0.0, 1, None, 0.5)
    assert run.best() is good
    assert not failed.feasible and not low_but_failing.feasible


def test_front_in_both_orders():
    a, b, c = result(0, 100.0, 30.0), result(1, 120.0, 20.0), result(2, 130.0, 25.0)
    for order in ([a, b, c], [c, b, a]):
        assert evaluation.front(order) == [a, b]


# OBJECTIVE AND VARIABLES
def test_objective_of_the_hand_sizing_is_its_active_area_by_hand():
    # pair 2 x 16 x 8, mirror 2 x 10 x 1, tail 16 x 8, second 60 x 1, sink 48 x 8, bias 4 x 8, cc 26 x 26, rz 0.5 x 30
    by_hand = 256 + 20 + 128 + 60 + 384 + 32 + 676 + 15
    design = space.design_of(hand_vector(), 0.5)
    assert design.active_area == pytest.approx(by_hand)
    problem = evaluation.SizingProblem.__new__(evaluation.SizingProblem)
    problem.objectives = ("area",)
    assert problem.objective_values(evaluation.Result(0, [], design.active_area, 20.0)) == [pytest.approx(by_hand)]


def test_tied_roles_follow_their_units():
    transistors, _, _ = space.roles(hand_vector())
    assert transistors["second"] == (5.0, 1.0, 12) and transistors["sink"] == (4.0, 8.0, 12)
    x = hand_vector()
    x[space.NAMES.index("sink.ng")] = 6  # half the sink, half the second stage
    assert space.roles(x)[0]["second"][2] == 6
    x[space.NAMES.index("second.trim")] = 1.2
    assert space.roles(x)[0]["second"][2] == 7


def test_start_design_with_an_untied_role_is_refused():
    design = sizing.load(HAND)
    loose = dict(design.transistors)
    loose["sink"] = sizing.Transistor("sink", "sg13_lv_nmos", 48.0, 4.0, 12)
    with pytest.raises(optimise.OptimiseError, match=r"\[sink\] is not drawn from the fingers of \[tail\]"):
        space.vector_of(sizing.Sizing("loose", loose, design.cc, design.rz))


def test_vector_and_sizing_file_round_trip():
    x = hand_vector()
    assert np.array_equal(space.snap(x), x)
    design = sizing.parse(space.sizing_text(x, 0.5), "candidate")
    assert design == space.design_of(x, 0.5)
    assert design.transistors == sizing.load(HAND).transistors
    assert np.array_equal(space.vector_of(design), x)


def test_snap_lands_on_the_layout_grid_and_inside_the_bounds():
    x = hand_vector() + 0.0037
    x[0] = 0.01  # pair finger under the least
    snapped = space.snap(x)
    assert snapped[0] == sizing.LIMITS["w_finger"][0]
    for value, variable in zip(snapped, space.VARIABLES):
        assert variable.low <= value <= variable.high
        assert abs(value / variable.step - round(value / variable.step)) < 1e-6


def test_variable_limits_agree_with_the_layout_generator():
    assert sizing.LIMITS["w_finger"][0] == layout.LEAST_FINGER
    assert sizing.LIMITS["cc_side"][0] == layout.LEAST_CAPACITOR
    step = round(space.STEP * 1000)
    assert step % tech.GRID == 0 and step % 10 == 0  # a finger under 0.3 um must be on 10 nm
    assert round(space.PASSIVE_STEP * 1000) % 10 == 0
    for variable in space.VARIABLES:
        group, part = variable.name.split(".")
        key = {"cc": "cc_side", "rz": "rz_l"}.get(group, {"finger": "w_finger", "l": "l"}.get(part))
        if key:
            assert sizing.LIMITS[key][0] <= variable.low < variable.high <= sizing.LIMITS[key][1]


def test_least_capacitor_is_drawn_and_one_under_it_is_refused(tmp_path):
    x = hand_vector()
    x[space.NAMES.index("cc.w")] = x[space.NAMES.index("cc.l")] = space.CAPACITOR[0]
    path = tmp_path / "least.toml"
    path.write_text(space.sizing_text(x, 0.5))
    layout.build(path, tmp_path / "least.gds")
    design = sizing.load(path)
    under = sizing.Sizing("under", design.transistors, sizing.Passive(4.9, 5.0), design.rz)
    with pytest.raises(layout.LayoutError, match="capacitor"):
        layout.refuse_undrawable(under)


@pytest.mark.parametrize("x,words", [
    ([1.0, 2.0], "vector of 15 numbers"),
    ("pair", "vector of 15 numbers"),
    (None, "vector of 15 numbers"),
    ("nan", "pair.finger = nan"),
    ("big", "cc.w = 500 lies outside"),
])
def test_garbled_vector_fails(x, words):
    if x == "nan":
        x = hand_vector()
        x[0] = math.nan
    elif x == "big":
        x = hand_vector()
        x[space.NAMES.index("cc.w")] = 500.0
    with pytest.raises(optimise.OptimiseError, match=words):
        space.design_of(x, 0.5)


def test_garbled_vector_makes_the_candidate_infeasible_with_its_reason(tmp_path):
    candidate = evaluation.Evaluation(str(tmp_path), {"stage1": 20.0, "mirror": 20.0, "OUT": 20.0}, (), LOCKED, 0.5)
    found = candidate((0, [1.0, 2.0]))
    assert not found.feasible and found.reason.startswith("sizing:")


@pytest.mark.parametrize("budget", [0, -5, 2.5, True])
def test_budget_of_zero_fails(budget, tmp_path):
    with pytest.raises(optimise.OptimiseError, match="evaluation budget"):
        optimise.optimise(budget, 1, folder=tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(optimise.OptimiseError, match="no corner named 'ff_hot'"):
        optimise.optimise(2, 1, HAND, tmp_path, corners=("tt", "ff_hot"))


def test_command_refuses_a_zero_budget_and_an_unknown_option(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["optimise", "--evals", "0", "--seed", "1"])
    assert stop.value.code == 2
    assert "argument --evals: 0 is below 1" in capsys.readouterr().err
    with pytest.raises(SystemExit) as stop:
        cli.main(["optimise", "--evals", "4", "--seed", "1", "--generations", "3"])
    assert stop.value.code == 2
    assert "unrecognized arguments: --generations" in capsys.readouterr().err


def test_make_optimise_passes_budget_and_seed():
    lines = subprocess.run(["make", "-n", "optimise", "EVALS=12", "SEED=7"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.splitlines()
    assert any(line.endswith("optimise --evals 12 --seed 7 --mode process --engine pymoo --objective area") for line in lines)
    lines = subprocess.run(["make", "-n", "optimise", "EVALS=12", "SEED=7", "MODE=worstcase", "ENGINE=optuna"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.splitlines()
    assert any(line.endswith("optimise --evals 12 --seed 7 --mode worstcase --engine optuna --objective area") for line in lines)


def test_run_folder_of_each_mode_and_engine():
    assert [optimise.folder_name(*case) for case in (("process", "pymoo", False), ("worstcase", "pymoo", False),
                                                     ("process", "optuna", False), ("process", "pymoo", True))] == \
        ["area", "worstcase", "area_optuna", "pareto"]


def test_committed_baseline_is_generated_and_netlisted():
    path = ROOT / "design/bbamp_worstcase.toml"
    assert path.read_text().startswith("# Sizing of bbamp, generated by contra_mode.optimise (make optimise EVALS=")
    assert "MODE=worstcase)" in path.read_text().splitlines()[0]
    cell = (ROOT / "cells/bbamp_worstcase.spice").read_text()
    assert cell == "* bbamp: generated by contra_mode.netlist from design/bbamp_worstcase.toml, do not edit\n" + \
        netlist.subcircuit(sizing.load(path))
    space.vector_of(sizing.load(path))


def test_sizing_file_names_start_population_and_local_share(tmp_path):
    found = evaluation.Result(3, list(hand_vector()), 1571.0)
    run = optimise.Run(2, 800, [found], 0.0, 1, None, 0.5, budget=800, population=20, local=0.5,
                       start=str(ROOT / "design/bbamp_worstcase.toml"), label="R9")
    (tmp_path / "bbamp.toml").write_text(optimise.design_text(found, run))
    first = (tmp_path / "bbamp.toml").read_text().splitlines()[0]
    assert ("in run R9 at commit " in first and
            "(contra-mode optimise --evals 800 --seed 2 --start design/bbamp_worstcase.toml --population 20 --local 0.5)"
            in first)


def test_sizing_file_names_its_wiring_on_the_first_line(tmp_path):
    found = evaluation.Result(3, list(hand_vector()), 1571.0)
    wires = {"stage1": 33.96, "mirror": 22.08, "OUT": 34.33}
    run = optimise.Run(2, 800, [found], 0.0, 1, None, 0.5, label="R9", capacitance=wires)
    first = optimise.design_text(found, run).splitlines()[0]
    assert "evaluation 3 of that run, with the wiring stage1 33.96 fF, mirror 22.08 fF, OUT 34.33 fF, do not edit" in first


def test_baseline_sizing_file_says_what_it_is(tmp_path):
    x = hand_vector()
    found = evaluation.Result(7, list(x), 1571.0)
    path = tmp_path / "bbamp_worstcase.toml"
    run = optimise.Run(1, 40, [found], 0.0, 1, None, 0.5, mode="worstcase", label="W9")
    path.write_text(optimise.design_text(found, run))
    text = path.read_text()
    assert text.startswith("# Sizing of bbamp, generated by contra_mode.optimise in run W9 at commit ")
    assert "(contra-mode optimise --evals 40 --seed 1 --population 40 --mode worstcase), evaluation 7 of that run" in text.splitlines()[0]
    assert "pseudo worst case" in text.splitlines()[1]
    assert sizing.load(path).active_area == pytest.approx(sizing.load(HAND).active_area)


# WIRING
def test_wiring_file_is_floored():
    found = evaluation.wiring(CASES / "wiring_small.toml")
    assert found == {"stage1": 25.0, "mirror": 20.0, "OUT": 20.0}


@pytest.mark.parametrize("case,words", [("none.toml", "missing"), ("wiring_garbled.toml", "not valid TOML"),
                                        ("wiring_no_out.toml", "exactly stage1, mirror, OUT")])
def test_bad_wiring_file_fails(case, words):
    with pytest.raises(optimise.OptimiseError, match=words):
        evaluation.wiring(CASES / case)


def test_extracted_wiring_against_the_sum_by_hand():
    # stage1: 2 + 3 (to VSS) + 0.5 (to OUT); mirror: 1.5 (to VDD), its own-net 4 fF left out; OUT: 10 + 0.5
    found = evaluation.extracted_wiring(CASES / "wiring_extracted.spice")
    assert found == pytest.approx({"stage1": 5.5, "mirror": 1.5, "OUT": 10.5})


@pytest.mark.parametrize("case,words", [("none.spice", "missing"), ("empty.spice", "has no capacitor"),
                                        ("wiring_garbled.spice", "can't be read")])
def test_bad_extraction_fails(case, words):
    with pytest.raises(optimise.OptimiseError, match=words):
        evaluation.extracted_wiring(CASES / case)


def test_wiring_goes_into_the_subcircuit():
    text = evaluation.wired_cell(sizing.load(HAND), {"stage1": 21.0, "mirror": 20.0, "OUT": 28.5})
    lines = text.splitlines()
    assert lines[-1] == ".ends bbamp"
    assert "Cwire_stage1 stage1 VSS 21f" in lines and "Cwire_out OUT VSS 28.5f" in lines
    assert process.devices(text)


# THE BATCHED CORNER RUN
@pytest.fixture(scope="module")
def batched(tmp_path_factory):
    folder = tmp_path_factory.mktemp("batch")
    return {name: batch.run(kit.corner(name), folder / name, CELL.read_text()) for name in LOCKED}


@pytest.mark.parametrize("corner", [pytest.param("tt", marks=pytest.mark.xfail(strict=True, reason=(
    "a listed miss: on run CW2's sizing at tt the two runs' nominal Acm/Adm (2.96e-4) differ by 1.7e-7, and the "
    "changes for XM3's and XM4's vt by 2.1e-7 and 1.7e-7, so sigma_x differs by 2.1e-3"))), "slow", "fast"])
def test_batched_d_and_sigma_x_against_one_run_a_step(needs_ngspice, batched, corner, tmp_path):
    report = process.sensitivity(kit.corner(corner), tmp_path)
    figures = batched[corner]
    assert figures.report.d == pytest.approx(report.d, rel=1e-3)
    assert figures.report.sigma_x == pytest.approx(report.sigma_x, rel=1e-3)
    assert [(term.instance, term.parameter) for term in figures.terms] == [(term.instance, term.parameter) for term in report.terms]


def test_batched_figures_against_the_benches(needs_ngspice, batched, tmp_path):
    figures = batched["slow"]
    corner = kit.corner("slow")
    dc = bench.run("dc", corner, tmp_path / "dc")
    loop = bench.run("loop", corner, tmp_path / "loop")
    psrr = bench.run("psrr", corner, tmp_path / "psrr")
    assert figures["idd"] == pytest.approx(dc["idd"], rel=1e-6)
    assert figures["balance_mv"] == pytest.approx(dc["balance_mv"], abs=1e-3)
    assert figures["vos_mv"] == pytest.approx(dc["vos_mv"], abs=1e-3)
    assert (figures["gain_db"], figures["ugb_mhz"], figures["pm_deg"]) == pytest.approx(
        (loop["gain_db"], loop["ugb_mhz"], loop["pm_deg"]), rel=1e-4)
    assert figures["psrr_db"] == pytest.approx(psrr["psrr_db"], abs=1e-3)


ROW_FIGURES = ("idd", "gain", "ugb_mhz", "pm_deg", "psrr", "d", "sigma_x", "offset_3sigma_mv")


def row_figures(figures):
    """The figures that the rows hold, gains as ratios so that 1e-3 relative is 0.009 dB."""
    return {"idd": figures["idd"], "gain": 10 ** (figures["gain_db"] / 20), "ugb_mhz": figures["ugb_mhz"],
            "pm_deg": figures["pm_deg"], "psrr": 10 ** (figures["psrr_db"] / 20), "d": figures.report.d,
            "sigma_x": figures.report.sigma_x, "offset_3sigma_mv": figures.offset_3sigma_mv}


def test_batched_figures_hold_at_a_tenfold_tighter_tolerance(needs_ngspice, batched, tmp_path):
    tight = batch.run(kit.corner("slow"), tmp_path, CELL.read_text(), tolerance=0.1)
    assert "reltol=1e-07" in (tmp_path / "deck.sp").read_text()
    found, reference = row_figures(batched["slow"]), row_figures(tight)
    for name in ROW_FIGURES:
        assert found[name] == pytest.approx(reference[name], rel=1e-3), name


@pytest.mark.parametrize("corner", LOCKED)
def test_batched_deck_solves_every_operating_point_directly(needs_ngspice, batched, corner):
    assert batched[corner].fallbacks == 0


def test_deck_without_guesses_counts_its_fallbacks(needs_ngspice, tmp_path, monkeypatch):
    # the same deck without the .nodeset and .option lines falls back to stepping on ngspice's own notes, so the
    # count of none above is a count of real notes
    monkeypatch.setattr(batch, "preamble", lambda corner, shapes, tolerance=1.0: "\n")
    figures = batch.run(kit.corner("tt"), tmp_path, CELL.read_text())
    assert ".nodeset" not in (tmp_path / "deck.sp").read_text()
    assert figures.fallbacks > 0


def test_fallbacks_are_counted_from_the_log():
    log = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
           "Note: Starting true gmin stepping\nNote: Starting source stepping\nidd = 1\n")
    assert batch.fallbacks(log) == 3
    assert batch.fallbacks("idd = 1\nNote: No compatibility mode selected!\n") == 0


def test_gate_voltage_against_a_hand_calculation():
    # a device of slope n Ut = 40 mV a e-fold and 1 nA a um at 0 V, the longer one 100 mV higher
    voltage = np.linspace(0.0, 1.2, 241)
    lengths = len(batch.SWEEP_LENGTHS)
    shift = np.array([0.0 if length < 1.0 else 0.1 for length in batch.SWEEP_LENGTHS])
    logs = math.log(1e-9) + (voltage[:, None] - shift[None, :]) / 0.04
    table = {"n": (voltage, logs)}
    assert logs.shape == (241, lengths)
    assert batch.gate_voltage(table, "n", 2e-7, 2.0, 0.6) == pytest.approx(0.04 * math.log(100), abs=1e-3)
    assert batch.gate_voltage(table, "n", 2e-7, 2.0, 2.0) == pytest.approx(0.04 * math.log(100) + 0.1, abs=1e-3)
    assert batch.gate_voltage(table, "n", 4e-7, 2.0, 0.6) > batch.gate_voltage(table, "n", 2e-7, 2.0, 0.6)


def test_node_guesses_against_the_solved_operating_point(needs_ngspice, tmp_path):
    corner = kit.corner("tt")
    text = CELL.read_text()
    line = batch.nodesets(corner, process.devices(text))
    guess = {name: float(value) for name, value in re.findall(r"v\(([\w.]+)\)=([-\d.]+)", line)}
    figures, _ = operating.table(corner, tmp_path, CELL)
    solved = {"ibias": figures["xm8_vgs"], "xdut.tail": figures["node_tail"], "xdut.mirror": figures["node_mirror"],
              "xdut.stage1": figures["node_stage1"], "out": figures["node_out"]}
    for node, value in solved.items():
        assert guess[node] == pytest.approx(value, abs=0.06), node
    assert guess["xdut.tail"] < guess["out"] < guess["xdut.mirror"] < corner.vdd


def test_node_guesses_need_the_bias_device():
    text = "\n".join(line for line in CELL.read_text().splitlines() if not line.startswith("XM8"))
    with pytest.raises(runner.SimulationError, match="no bias device"):
        batch.nodesets(kit.corner("tt"), process.devices(text))


def test_device_sweep_without_its_output_fails(monkeypatch):
    corner = kit.Corner("nosweep", "tt", 1.2, 27.0, params=(("ibias", 1e-6), ("vcm", 0.6)))
    monkeypatch.setattr(runner, "run", lambda deck, folder, minutes=None: "")
    with pytest.raises(runner.SimulationError, match="wrote no sweep.txt"):
        batch.vgs_table(corner)


@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_pseudo_worst_case_against_a_second_simulation(needs_ngspice, batched, corner, tmp_path):
    # every variable at 3 sigma at once in the direction its step gives: the linear sum within 15 %, same sign,
    # and the opposite directions far smaller, which a swapped sense or a factor of 2 would not give
    figures = batched[corner]
    report = figures.report
    linear = abs(report.ratio) + 3 * sum(abs(term.change) for term in report.terms)
    assert 1 / linear == pytest.approx(10 ** (figures.worst_case_db / 20), rel=1e-9)
    directions = report.directions()
    moved = batch.adverse(kit.corner(corner), tmp_path / "adverse", CELL.read_text(), directions)
    assert moved["cmrr_inv"] == pytest.approx(math.copysign(linear, report.ratio), rel=0.15)
    reversed_ = batch.adverse(kit.corner(corner), tmp_path / "reversed", CELL.read_text(), [-k for k in directions])
    assert abs(reversed_["cmrr_inv"]) < linear / 2


@pytest.mark.parametrize("directions,words", [([1] * 31, "for each of the 32 variables"), ([1] * 31 + [0], "got")])
def test_adverse_run_refuses_garbled_directions(directions, words, tmp_path):
    with pytest.raises(runner.SimulationError, match=words):
        batch.adverse(kit.corner("tt"), tmp_path, CELL.read_text(), directions)


def test_offset_estimate_against_the_monte_carlo(needs_ngspice, batched, tmp_path):
    samples = process.monte_carlo(kit.corner("tt"), tmp_path, 40)
    sigma_tool = math.sqrt(sum(change**2 for change in batched["tt"].offset_terms))
    assert 0.716 <= float(samples.offset_mv.std(ddof=1)) / sigma_tool <= 1.296  # 99 % chi-square band, 39 degrees
    assert batched["tt"].offset_3sigma_mv == pytest.approx(abs(batched["tt"]["vos_mv"]) + 3 * sigma_tool)


def test_broken_cell_fails_the_batched_run(needs_ngspice, tmp_path):
    text = CELL.read_text().replace(".ends bbamp", "XC9 comp OUT nosuchcap w=1u l=1u\n.ends bbamp")
    with pytest.raises(runner.SimulationError):
        batch.run(kit.corner("tt"), tmp_path, text, with_steps=False)


# EVALUATION
def test_failed_run_makes_the_candidate_infeasible_with_its_reason(tmp_path, monkeypatch):
    def broken(corner, folder, cell_text, with_steps=True, params=None):
        if corner.name == "ss_bcs":
            raise runner.SimulationError("ngspice failed in somewhere: Timestep too small")
        return passing(corner.name)

    monkeypatch.setattr(batch, "run", broken)
    candidate = evaluation.Evaluation(str(tmp_path), {"stage1": 20.0, "mirror": 20.0, "OUT": 20.0},
                                     tuple(kit.corners()), LOCKED, 0.5)
    found = candidate((3, hand_vector()))
    assert found.reason == "ss_bcs: ngspice failed in somewhere: Timestep too small"
    assert not found.feasible and found.area > 0
    problem = evaluation.SizingProblem(candidate, lambda function, jobs: [function(job) for job in jobs])
    assert problem.constraint_values(found) == [evaluation.FAILED] * len(problem.keys)


def test_missing_figure_makes_the_candidate_infeasible_with_its_reason(tmp_path, monkeypatch):
    def no_gain(corner, folder, cell_text, with_steps=True, params=None):
        figures = passing(corner.name)
        if corner.name == "fast":
            del figures.values["gain_db"]
        return figures

    monkeypatch.setattr(batch, "run", no_gain)
    candidate = evaluation.Evaluation(str(tmp_path), {"stage1": 20.0, "mirror": 20.0, "OUT": 20.0},
                                     tuple(kit.corners()), LOCKED, 0.5)
    found = candidate((0, hand_vector()))
    assert "gain_db at fast" in found.reason and not found.feasible


@pytest.mark.parametrize("order", [("ss_cold", "ff_hot_low"), ("ff_hot_low", "ss_cold")])
def test_greatest_current_over_the_corners_in_both_orders(tmp_path, monkeypatch, order):
    currents = dict(zip(order, (31.0, 29.0)))

    def figures(corner, folder, cell_text, with_steps=True, params=None):
        return passing(corner.name, idd=currents.get(corner.name, 20.0))

    monkeypatch.setattr(batch, "run", figures)
    candidate = evaluation.Evaluation(str(tmp_path), {"stage1": 20.0, "mirror": 20.0, "OUT": 20.0},
                                     tuple(kit.corners()), LOCKED, 0.5)
    found = candidate((0, hand_vector()))
    assert found.current == 31.0 and found.feasible


def test_hand_sizing_through_the_evaluation(needs_ngspice, tmp_path):
    candidate = evaluation.Evaluation(str(tmp_path), evaluation.wiring(), tuple(kit.corners()), LOCKED, 0.5)
    found = candidate((0, hand_vector()))
    assert not found.reason
    assert set(found.figures) == set(ALL)
    assert found.current == pytest.approx(max(figures["idd"] for figures in found.figures.values()))
    wired = found.figures["tt"]["pm_deg"]
    bare = bench.run("loop", kit.corner("tt"), tmp_path / "bare", cell=ROOT / "tests/cases/bbamp_hand.spice")["pm_deg"]
    assert wired < bare  # the wiring costs phase margin


# RUNS
def test_same_seed_gives_the_same_best_candidate(needs_ngspice, tmp_path):
    runs = [optimise.optimise(6, 11, HAND, tmp_path / str(index), population=3, corners=("tt", "ff_wcs"), echo=lambda line: None)
            for index in range(2)]
    assert [result.x for result in runs[0].results] == [result.x for result in runs[1].results]
    best = [run.best() for run in runs]
    assert best[0] is not None and best[0].x == best[1].x
    other = optimise.optimise(3, 12, HAND, tmp_path / "other", population=3, corners=("ff_wcs",), echo=lambda line: None)
    assert [result.x for result in other.results][1:] != [result.x for result in runs[0].results][1:3]


def test_history_is_written_with_one_row_an_evaluation(needs_ngspice, tmp_path):
    lines = []
    run = optimise.optimise(4, 5, HAND, tmp_path, population=2, corners=("ff_wcs",), echo=lines.append, local=0)
    with open(run.history) as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["evaluation"]) for row in rows] == [0, 1, 2, 3]
    assert {row["phase"] for row in rows} == {"global"} and {row["fallbacks"] for row in rows} == {"0"}
    assert rows[0]["reason"] == "" and float(rows[0]["area_um2"]) == pytest.approx(sizing.load(HAND).active_area, abs=1e-3)
    assert len([line for line in lines if line.startswith("generation")]) == 2
    assert "best area" in lines[-1] and "worst margin" in lines[-1]


def test_local_search_rows_follow_the_ga_in_the_history(needs_ngspice, tmp_path):
    lines = []
    run = optimise.optimise(24, 5, HAND, tmp_path, population=4, corners=("ff_wcs",), echo=lines.append, local=0.75)
    with open(run.history) as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["evaluation"]) for row in rows] == list(range(run.evaluations))
    assert {row["phase"] for row in rows[:6]} == {"global"} and {row["phase"] for row in rows[6:]} <= {"polish", "move", "final"}
    assert len(rows) > 6 and any(line.startswith("polish of family") for line in lines)


def test_dask_cluster_gives_the_local_figures(needs_ngspice, tmp_path):
    from dask.distributed import Client, LocalCluster
    from pymoo.parallelization.dask import DaskParallelization

    start = hand_vector()
    jobs = [(index, space.snap(x)) for index, x in enumerate(search.initial(start, 4, 3))]
    candidate = evaluation.Evaluation(str(tmp_path / "local"), evaluation.wiring(), tuple(kit.corners()), LOCKED, 0.5)
    parallel, pool = evaluation.local_pool(4)
    try:
        local = parallel(candidate, jobs)
    finally:
        pool.close()
    candidate.folder = str(tmp_path / "dask")
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=":0",
                      local_directory=str(tmp_path / "scratch")) as cluster, \
            Client(cluster) as client:
        remote = DaskParallelization(client)(candidate, jobs)
    assert [result.index for result in remote] == [0, 1, 2, 3]
    for mine, theirs in zip(local, remote):
        assert mine.reason == theirs.reason
        assert mine.margins == theirs.margins
        assert mine.area == theirs.area


def test_pareto_run_writes_its_front(needs_ngspice, tmp_path):
    run = optimise.optimise(6, 2, HAND, tmp_path, population=3, pareto=True, corners=("ff_wcs",), echo=lambda line: None)
    assert run.front and all(result.feasible for result in run.front)
    assert run.front == evaluation.front(run.results)
    with open(tmp_path / "pareto/front.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["evaluation"]) for row in rows] == [result.index for result in run.front]
    assert (tmp_path / "pareto/history.csv").is_file() and not (tmp_path / "area").exists()


def test_worker_count_does_not_change_the_run(needs_ngspice, tmp_path):
    runs = [optimise.optimise(6, 4, HAND, tmp_path / str(workers), workers=workers, population=3, corners=("ff_wcs",),
                              echo=lambda line: None) for workers in (1, 4)]
    assert [(result.x, result.margins) for result in runs[0].results] == [(result.x, result.margins) for result in runs[1].results]


def test_study_on_some_corners_leaves_the_sizing_file_alone(needs_ngspice, tmp_path, capsys):
    out = tmp_path / "bbamp.toml"
    code = cli.main(["optimise", "--evals", "2", "--seed", "1", "--population", "2", "--corner", "ff_wcs",
                     "--runs", str(tmp_path), "--out", str(out)])
    assert code == 0 and not out.exists()
    assert "not written: the run held ff_wcs only" in capsys.readouterr().out


# OPTUNA
def capacitor_margin(corner, folder, cell_text, with_steps=True, params=None):
    """Figures whose phase margin grows with the capacitor's area, so that a least area must be traded for it."""
    import re
    w, l = (float(value) for value in re.search(r"cap_cmim w=([\d.]+)u l=([\d.]+)u", cell_text).groups())
    return passing(corner.name, pm_deg=60.0 + w * l / 100.0)


def test_optuna_with_the_same_seed_gives_the_same_best_candidate(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "run", capacitor_margin)
    quiet = dict(population=5, echo=lambda line: None, engine="optuna")
    runs = [optimise.optimise(30, 11, HAND, tmp_path / str(index), workers=workers, **quiet)
            for index, workers in enumerate((1, 4))]
    assert [result.x for result in runs[0].results] == [result.x for result in runs[1].results]
    best = [run.best() for run in runs]
    assert best[0] is not None and best[0].x == best[1].x and best[0].index >= 5  # found by TPE, not the start
    other = optimise.optimise(30, 12, HAND, tmp_path / "other", **quiet)
    assert [result.x for result in other.results][5:] != [result.x for result in runs[0].results][5:]
    assert (tmp_path / "0/area_optuna/history.csv").is_file()


def test_optuna_starts_from_pymoos_first_population(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "run", capacitor_margin)
    runs = {engine: optimise.optimise(8, 3, HAND, tmp_path, population=4, engine=engine, echo=lambda line: None)
            for engine in optimise.ENGINES}
    first = [[result.x for result in run.results[:4]] for run in runs.values()]
    assert first[0] == first[1] and first[0][0] == list(space.snap(hand_vector()))
    assert [result.index for result in runs["optuna"].results] == list(range(8))


def test_optuna_candidates_lie_on_the_grid_inside_the_bounds(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "run", capacitor_margin)
    run = optimise.optimise(20, 5, HAND, tmp_path, population=4, engine="optuna", echo=lambda line: None)
    for result in run.results:
        assert list(space.snap(result.x)) == result.x
        space.check_vector(result.x)


def test_optuna_that_proposes_only_repeats_fails_by_count(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "run", capacitor_margin)
    start = space.snap(hand_vector())
    monkeypatch.setattr(search, "trial_vector", lambda trial: [trial.suggest_int(variable.name, *space.grid(variable))
                                                                for variable in space.VARIABLES] and start)
    with pytest.raises(optimise.OptimiseError, match="Optuna asked 40 times and proposed only 1 new candidates"):
        optimise.optimise(2, 1, HAND, tmp_path, population=2, engine="optuna", echo=lambda line: None)


def test_optuna_tells_the_constraints(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "run", capacitor_margin)
    told = []
    original = search.optuna_loop

    def spy(problem, *arguments):
        import optuna
        tell = optuna.Study.tell

        def recording(study, trial, value, **keywords):
            frozen = tell(study, trial, value, **keywords)
            told.append((value, frozen.constraints))
            return frozen
        monkeypatch.setattr(optuna.Study, "tell", recording)
        return original(problem, *arguments)

    monkeypatch.setattr(optimise, "optuna_loop", spy)
    run = optimise.optimise(4, 1, HAND, tmp_path, population=4, engine="optuna", echo=lambda line: None)
    assert [value for value, _ in told] == [result.area for result in run.results]
    keys = evaluation.every_key(ALL, LOCKED)
    for (value, constraints), result in zip(told, run.results):
        assert sorted(constraints) == sorted(f"{row.name}@{corner}" for row, corner in keys)
        assert constraints["phase_margin@tt"] == pytest.approx(-result.margins[("phase_margin", "tt")] / 65.0)
        assert constraints["phase_margin@tt"] != 0


# HISTORY
def test_least_area_by_count_of_evaluations():
    found = history.best_by_count(CASES / "history_small.csv", [1, 2, 3, 4, 5, 6])
    # evaluation 1 (50 um2) is infeasible and 5 failed to size; 4 (70 um2) is counted from the fifth evaluation on
    assert found == {1: (100.0, 0), 2: (100.0, 0), 3: (80.0, 2), 4: (80.0, 2), 5: (70.0, 4), 6: (70.0, 4)}


def test_least_area_by_count_in_both_orders():
    small = history.best_by_count(CASES / "history_small.csv", [3, 5])
    reversed_ = history.best_by_count(CASES / "history_reversed.csv", [3, 5])
    assert small == {3: (80.0, 2), 5: (70.0, 4)}
    assert reversed_ == {3: (70.0, 2), 5: (70.0, 2)}


def test_count_of_none_feasible_and_past_the_run():
    assert history.best_by_count(CASES / "history_none_feasible.csv", [1, 2]) == {1: None, 2: None}
    with pytest.raises(optimise.OptimiseError, match="holds 6 evaluations, fewer than 7"):
        history.best_by_count(CASES / "history_small.csv", [7])
    with pytest.raises(optimise.OptimiseError, match="whole number of 1 or more"):
        history.best_by_count(CASES / "history_small.csv", [0])


@pytest.mark.parametrize("case,words", [("none.csv", "history file missing"), ("history_gap.csv", "line 3: evaluation 1"),
                                        ("history_garbled.csv", "line 3: feasible = 'yes' can't be read"),
                                        ("history_no_feasible_column.csv", "no column feasible"),
                                        ("history_feasible_nan.csv", "line 3: evaluation 1"), ("empty.spice", "no column")])
def test_bad_history_fails(case, words):
    with pytest.raises(optimise.OptimiseError, match=words):
        history.best_by_count(CASES / case, [1])


def test_history_command_says_not_run_past_the_run(capsys):
    code = cli.main(["history", str(CASES / "history_small.csv"), "--counts", "3", "6", "7"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert lines[-1].endswith("| 6 | 80.0 (evaluation 2) | 70.0 (evaluation 4) | not run |")
    assert cli.main(["history", str(CASES / "history_garbled.csv")]) == 2
