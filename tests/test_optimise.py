import csv
import math
import subprocess

import numpy as np
import pytest

from contra_mode import batch, bench, cli, kit, optimise, process, runner, sizing
from contra_mode.layout import bbamp as layout
from contra_mode.layout import tech
from conftest import CASES, ROOT

HAND = ROOT / "design/bbamp_hand.toml"
CELL = ROOT / "cells/bbamp.spice"
LOCKED = ("tt", "slow", "fast")
ALL = [corner.name for corner in kit.corners()]


def hand_vector():
    return optimise.vector_of(sizing.load(HAND))


def passing(corner, **changes):
    """Figures of one corner that pass every row with room, with some changed."""
    values = {"idd": 20.0, "vos_mv": 0.0, "balance_mv": 0.0, "gain_db": 70.0, "ugb_mhz": 5.0, "pm_deg": 75.0,
              "cmrr_inv": 1e-4, "cmrr_inv_imag": 0.0, "psrr_db": 70.0}
    process_db = changes.pop("process_db", None)
    offset = changes.pop("offset_3sigma_mv", None)
    values.update(changes)
    figures = batch.Figures(corner, values)
    if corner in LOCKED:
        if process_db is not None:
            values["cmrr_inv"] = 10 ** (-process_db / 20) / 2
            figures.terms = [process.Term("XM1", "vt", 1.0, values["cmrr_inv"] / 3)]
        else:
            figures.terms = [process.Term("XM1", "vt", 1.0, 1e-5)]
        figures.offset_terms = [(offset if offset is not None else 3.0) / 3]
    return figures


def feasible(results):
    found = optimise.margins(results, ALL, LOCKED)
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
    ("offset_3sigma_mv", 4.9, 5.1, "fast"),
])
def test_just_inside_is_feasible_and_just_past_is_not(name, inside, past, corner):
    good = corner_set(**{corner: {name: inside}})
    bad = corner_set(**{corner: {name: past}})
    key = (next(row.name for row in optimise.ROWS if row.figure == name), corner)
    assert optimise.margins(good, ALL, LOCKED)[key] > 0
    assert feasible(good)
    assert optimise.margins(bad, ALL, LOCKED)[key] < 0
    assert not feasible(bad)


def test_stepped_rows_are_held_at_the_process_cmrr_corners_only():
    assert optimise.stepped_corners() == LOCKED
    keys = optimise.constraints(ALL, LOCKED)
    assert ("process_cmrr", "ss_bcs") not in [(row.name, corner) for row, corner in keys]
    assert len(keys) == 6 * 7 + 2 * 3


@pytest.mark.parametrize("case,words", [("none.toml", "limits file missing"), ("config_garbled.toml", "not valid TOML"),
                                        ("wiring_small.toml", "has no process_cmrr row")])
def test_bad_limits_file_fails(case, words):
    with pytest.raises(optimise.OptimiseError, match=words):
        optimise.stepped_corners(CASES / case)


def test_missing_figure_is_an_error():
    results = corner_set()
    del results["ff_wcs"].values["pm_deg"]
    with pytest.raises(runner.SimulationError, match="pm_deg at ff_wcs"):
        optimise.margins(results, ALL, LOCKED)
    del results["ss_cold"]
    with pytest.raises(runner.SimulationError, match="no figures at ss_cold"):
        optimise.margins(results, ALL, LOCKED)


def test_worst_margin_in_both_orders():
    one = {("phase_margin", "tt"): 6.5, ("balance", "slow"): 0.1}  # 10 % and 2 % of their scales
    two = dict(reversed(list(one.items())))
    assert optimise.worst(one) == optimise.worst(two) == (("balance", "slow"), 0.1)
    three = {("phase_margin", "tt"): 0.65, ("balance", "slow"): 2.0}
    assert optimise.worst(three)[0] == ("phase_margin", "tt")
    with pytest.raises(optimise.OptimiseError):
        optimise.worst({})


def result(index, area, current, margin=1.0, reason=""):
    return optimise.Result(index, [], area, current, {("phase_margin", "tt"): margin}, reason=reason)


def test_least_area_and_current_in_both_orders():
    a, b = result(0, 100.0, 30.0), result(1, 120.0, 20.0)
    for order in ([a, b], [b, a]):
        assert optimise.least(order, "area") is a
        assert optimise.least(order, "current") is b
    with pytest.raises(optimise.OptimiseError):
        optimise.least([], "area")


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
        assert optimise.front(order) == [a, b]


# OBJECTIVE AND VARIABLES
def test_objective_of_the_hand_sizing_is_its_active_area_by_hand():
    # pair 2 x 16 x 8, mirror 2 x 10 x 1, tail 16 x 8, second 60 x 1, sink 48 x 8, bias 4 x 8, cc 26 x 26, rz 0.5 x 30
    by_hand = 256 + 20 + 128 + 60 + 384 + 32 + 676 + 15
    design = optimise.design_of(hand_vector(), 0.5)
    assert design.active_area == pytest.approx(by_hand)
    problem = optimise.SizingProblem.__new__(optimise.SizingProblem)
    problem.objectives = ("area",)
    assert problem.objective_values(optimise.Result(0, [], design.active_area, 20.0)) == [pytest.approx(by_hand)]


def test_tied_roles_follow_their_units():
    transistors, _, _ = optimise.roles(hand_vector())
    assert transistors["second"] == (5.0, 1.0, 12) and transistors["sink"] == (4.0, 8.0, 12)
    x = hand_vector()
    x[optimise.NAMES.index("sink.ng")] = 6  # half the sink, half the second stage
    assert optimise.roles(x)[0]["second"][2] == 6
    x[optimise.NAMES.index("second.trim")] = 1.2
    assert optimise.roles(x)[0]["second"][2] == 7


def test_start_design_with_an_untied_role_is_refused():
    design = sizing.load(HAND)
    loose = dict(design.transistors)
    loose["sink"] = sizing.Transistor("sink", "sg13_lv_nmos", 48.0, 4.0, 12)
    with pytest.raises(optimise.OptimiseError, match=r"\[sink\] is not drawn from the fingers of \[tail\]"):
        optimise.vector_of(sizing.Sizing("loose", loose, design.cc, design.rz))


def test_vector_and_sizing_file_round_trip():
    x = hand_vector()
    assert np.array_equal(optimise.snap(x), x)
    design = sizing.parse(optimise.sizing_text(x, 0.5), "candidate")
    assert design == optimise.design_of(x, 0.5)
    assert design.transistors == sizing.load(HAND).transistors
    assert np.array_equal(optimise.vector_of(design), x)


def test_snap_lands_on_the_layout_grid_and_inside_the_bounds():
    x = hand_vector() + 0.0037
    x[0] = 0.01  # pair finger under the least
    snapped = optimise.snap(x)
    assert snapped[0] == sizing.LIMITS["w_finger"][0]
    for value, variable in zip(snapped, optimise.VARIABLES):
        assert variable.low <= value <= variable.high
        assert abs(value / variable.step - round(value / variable.step)) < 1e-6


def test_variable_limits_agree_with_the_layout_generator():
    assert sizing.LIMITS["w_finger"][0] == layout.LEAST_FINGER
    assert sizing.LIMITS["cc_side"][0] == layout.LEAST_CAPACITOR
    step = round(optimise.STEP * 1000)
    assert step % tech.GRID == 0 and step % 10 == 0  # a finger under 0.3 um must be on 10 nm
    assert round(optimise.PASSIVE_STEP * 1000) % 10 == 0
    for variable in optimise.VARIABLES:
        group, part = variable.name.split(".")
        key = {"cc": "cc_side", "rz": "rz_l"}.get(group, {"finger": "w_finger", "l": "l"}.get(part))
        if key:
            assert sizing.LIMITS[key][0] <= variable.low < variable.high <= sizing.LIMITS[key][1]


def test_least_capacitor_is_drawn_and_one_under_it_is_refused(tmp_path):
    x = hand_vector()
    x[optimise.NAMES.index("cc.w")] = x[optimise.NAMES.index("cc.l")] = optimise.CAPACITOR[0]
    path = tmp_path / "least.toml"
    path.write_text(optimise.sizing_text(x, 0.5))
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
        x[optimise.NAMES.index("cc.w")] = 500.0
    with pytest.raises(optimise.OptimiseError, match=words):
        optimise.design_of(x, 0.5)


def test_garbled_vector_makes_the_candidate_infeasible_with_its_reason(tmp_path):
    evaluation = optimise.Evaluation(str(tmp_path), {"stage1": 20.0, "mirror": 20.0, "OUT": 20.0}, (), LOCKED, 0.5)
    found = evaluation((0, [1.0, 2.0]))
    assert not found.feasible and found.reason.startswith("sizing:")


@pytest.mark.parametrize("budget", [0, -5, 2.5, True])
def test_budget_of_zero_fails(budget, tmp_path):
    with pytest.raises(optimise.OptimiseError, match="evaluation budget"):
        optimise.optimise(budget, 1, folder=tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(optimise.OptimiseError, match="no corner named 'ff_hot'"):
        optimise.optimise(2, 1, HAND, tmp_path, corners=("tt", "ff_hot"))


def test_command_refuses_a_zero_budget_and_an_unknown_option(capsys):
    assert cli.main(["optimise", "--evals", "0", "--seed", "1"]) == 2
    assert "evaluation budget must be a whole number of 1 or more" in capsys.readouterr().err
    with pytest.raises(SystemExit) as stop:
        cli.main(["optimise", "--evals", "4", "--seed", "1", "--generations", "3"])
    assert stop.value.code == 2
    assert "unrecognized arguments: --generations" in capsys.readouterr().err


def test_make_optimise_passes_budget_and_seed():
    lines = subprocess.run(["make", "-n", "optimise", "EVALS=12", "SEED=7"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.splitlines()
    assert any(line.endswith("optimise --evals 12 --seed 7") for line in lines)


# WIRING
def test_wiring_file_is_floored():
    found = optimise.wiring(CASES / "wiring_small.toml")
    assert found == {"stage1": 25.0, "mirror": 20.0, "OUT": 20.0}


@pytest.mark.parametrize("case,words", [("none.toml", "missing"), ("wiring_garbled.toml", "not valid TOML"),
                                        ("wiring_no_out.toml", "exactly stage1, mirror, OUT")])
def test_bad_wiring_file_fails(case, words):
    with pytest.raises(optimise.OptimiseError, match=words):
        optimise.wiring(CASES / case)


def test_extracted_wiring_against_the_sum_by_hand():
    # stage1: 2 + 3 (to VSS) + 0.5 (to OUT); mirror: 1.5 (to VDD), its own-net 4 fF left out; OUT: 10 + 0.5
    found = optimise.extracted_wiring(CASES / "wiring_extracted.spice")
    assert found == pytest.approx({"stage1": 5.5, "mirror": 1.5, "OUT": 10.5})


@pytest.mark.parametrize("case,words", [("none.spice", "missing"), ("empty.spice", "has no capacitor"),
                                        ("wiring_garbled.spice", "can't be read")])
def test_bad_extraction_fails(case, words):
    with pytest.raises(optimise.OptimiseError, match=words):
        optimise.extracted_wiring(CASES / case)


def test_wiring_goes_into_the_subcircuit():
    text = optimise.wired_cell(sizing.load(HAND), {"stage1": 21.0, "mirror": 20.0, "OUT": 28.5})
    lines = text.splitlines()
    assert lines[-1] == ".ends bbamp"
    assert "Cwire_stage1 stage1 VSS 21f" in lines and "Cwire_out OUT VSS 28.5f" in lines
    assert process.devices(text)


# THE BATCHED CORNER RUN
@pytest.fixture(scope="module")
def batched(tmp_path_factory):
    folder = tmp_path_factory.mktemp("batch")
    return {name: batch.run(kit.corner(name), folder / name, CELL.read_text()) for name in LOCKED}


@pytest.mark.parametrize("corner", LOCKED)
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
    evaluation = optimise.Evaluation(str(tmp_path), {"stage1": 20.0, "mirror": 20.0, "OUT": 20.0},
                                     tuple(kit.corners()), LOCKED, 0.5)
    found = evaluation((3, hand_vector()))
    assert found.reason == "ss_bcs: ngspice failed in somewhere: Timestep too small"
    assert not found.feasible and found.area > 0
    problem = optimise.SizingProblem(evaluation, lambda function, jobs: [function(job) for job in jobs])
    assert problem.constraint_values(found) == [optimise.FAILED] * len(problem.keys)


def test_missing_figure_makes_the_candidate_infeasible_with_its_reason(tmp_path, monkeypatch):
    def no_gain(corner, folder, cell_text, with_steps=True, params=None):
        figures = passing(corner.name)
        if corner.name == "fast":
            del figures.values["gain_db"]
        return figures

    monkeypatch.setattr(batch, "run", no_gain)
    evaluation = optimise.Evaluation(str(tmp_path), {"stage1": 20.0, "mirror": 20.0, "OUT": 20.0},
                                     tuple(kit.corners()), LOCKED, 0.5)
    found = evaluation((0, hand_vector()))
    assert "gain_db at fast" in found.reason and not found.feasible


@pytest.mark.parametrize("order", [("ss_cold", "ff_hot_low"), ("ff_hot_low", "ss_cold")])
def test_greatest_current_over_the_corners_in_both_orders(tmp_path, monkeypatch, order):
    currents = dict(zip(order, (31.0, 29.0)))

    def figures(corner, folder, cell_text, with_steps=True, params=None):
        return passing(corner.name, idd=currents.get(corner.name, 20.0))

    monkeypatch.setattr(batch, "run", figures)
    evaluation = optimise.Evaluation(str(tmp_path), {"stage1": 20.0, "mirror": 20.0, "OUT": 20.0},
                                     tuple(kit.corners()), LOCKED, 0.5)
    found = evaluation((0, hand_vector()))
    assert found.current == 31.0 and found.feasible


def test_hand_sizing_through_the_evaluation(needs_ngspice, tmp_path):
    evaluation = optimise.Evaluation(str(tmp_path), optimise.wiring(), tuple(kit.corners()), LOCKED, 0.5)
    found = evaluation((0, hand_vector()))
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
    run = optimise.optimise(4, 5, HAND, tmp_path, population=2, corners=("ff_wcs",), echo=lines.append)
    with open(run.history) as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["evaluation"]) for row in rows] == [0, 1, 2, 3]
    assert rows[0]["reason"] == "" and float(rows[0]["area_um2"]) == pytest.approx(sizing.load(HAND).active_area, abs=1e-3)
    assert len([line for line in lines if line.startswith("generation")]) == 2
    assert "best area" in lines[-1] and "worst margin" in lines[-1]


def test_dask_cluster_gives_the_local_figures(needs_ngspice, tmp_path):
    from dask.distributed import Client, LocalCluster
    from pymoo.parallelization.dask import DaskParallelization

    start = hand_vector()
    jobs = [(index, optimise.snap(x)) for index, x in enumerate(optimise.initial(start, 4, 3))]
    evaluation = optimise.Evaluation(str(tmp_path / "local"), optimise.wiring(), tuple(kit.corners()), LOCKED, 0.5)
    parallel, pool = optimise.local_pool(4)
    try:
        local = parallel(evaluation, jobs)
    finally:
        pool.close()
    evaluation.folder = str(tmp_path / "dask")
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=":0",
                      local_directory=str(tmp_path / "scratch")) as cluster, \
            Client(cluster) as client:
        remote = DaskParallelization(client)(evaluation, jobs)
    assert [result.index for result in remote] == [0, 1, 2, 3]
    for mine, theirs in zip(local, remote):
        assert mine.reason == theirs.reason
        assert mine.margins == theirs.margins
        assert mine.area == theirs.area


def test_pareto_run_writes_its_front(needs_ngspice, tmp_path):
    run = optimise.optimise(6, 2, HAND, tmp_path, population=3, pareto=True, corners=("ff_wcs",), echo=lambda line: None)
    assert run.front and all(result.feasible for result in run.front)
    assert run.front == optimise.front(run.results)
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
