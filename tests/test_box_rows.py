"""The optimiser holds the layout's bounding box against the specification's area rows, refuses a candidate that the
layout generator can't draw before any simulation, and ranks every choice by the run's objective."""

import math
from pathlib import Path

import pytest

from contra_mode import batch, cli, evaluation, history, kit, optimise, search, sizing, space
from contra_mode.layout import bbamp as layout
from conftest import CASES, ROOT
from test_optimise import LOCKED, hand_vector, passing

REVIEW = ROOT / "tests/fixtures/sizing_review_450.toml"
R7 = CASES / "sizing_r7.toml"  # the sizing of run R7, a fixed input
WIRES = {"stage1": 20.0, "mirror": 20.0, "OUT": 20.0}


def everywhere(corner, folder, cell_text, with_steps=True, params=None):
    return passing(corner.name)


def evaluator(tmp_path, box=None):
    found = evaluation.Evaluation(str(tmp_path / "runs"), WIRES, tuple(kit.corners()), LOCKED, 0.5)
    if box is not None:
        found.box_of = lambda design: (box, "1,2,1,flat,over")
    return found


# THE ROWS

def test_the_box_rows_are_read_from_the_limits_file():
    rows = {row.name: row for row in evaluation.box_rows()}
    assert set(rows) == {"area", "area_stretch"}
    assert (rows["area"].limit, rows["area_stretch"].limit) == (6000.0, 4000.0)
    assert all(row.sense == "max" and row.unit == "um2" for row in rows.values())


@pytest.mark.parametrize("box,binding,stretch", [(6000.0, True, False), (6000.1, False, False),
                                                 (4000.0, True, True), (4000.1, True, False)])
def test_a_stubbed_box_just_inside_and_just_past_each_row(box, binding, stretch, tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "run", everywhere)
    found = evaluator(tmp_path, box)((0, hand_vector()))
    assert not found.reason and found.box == box
    assert (found.margins[("area", evaluation.BOX)] >= 0) == binding
    assert (found.margins[("area_stretch", evaluation.BOX)] >= 0) == stretch
    assert found.feasible == (binding and stretch)
    problem = evaluation.SizingProblem(evaluator(tmp_path, box), lambda function, jobs: [function(job) for job in jobs])
    values = dict(zip([f"{row.name}@{corner}" for row, corner in problem.keys], problem.constraint_values(found)))
    assert values["area_stretch@layout"] == pytest.approx((box - 4000.0) / 4000.0)


def limits_with(tmp_path, old, new):
    text = (ROOT / "signoff/bbamp.limits.toml").read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old,new,words", [
    ('figure = "bbamp.area_um2"\nmax = 6000', 'figure = "bbamp.area_um2"\nmax = "big"', "must give a max above zero"),
    ('figure = "bbamp.area_um2"\nmax = 4000', 'figure = "bbamp.area_um2"\nmin = 1\nmax = 4000', "must give a max above zero"),
    ('figure = "bbamp.area_um2"', 'figure = "bbamp.width_um"', None),
])
def test_a_garbled_or_missing_box_row_fails(old, new, words, tmp_path):
    path = limits_with(tmp_path, old, new)
    if words is None:  # one of the two rows renamed away: the other is held alone
        text = path.read_text().replace('figure = "bbamp.area_um2"', 'figure = "bbamp.width_um"')
        path.write_text(text)
        words = "has no row on bbamp.area_um2"
    with pytest.raises(optimise.OptimiseError, match=words):
        evaluation.box_rows(path)
    with pytest.raises(optimise.OptimiseError, match="limits file missing"):
        evaluation.box_rows(tmp_path / "none.toml")


def test_the_box_is_the_layouts_least_box_of_run_r7s_sizing(tmp_path, monkeypatch):
    # run R7's sizing draws 49.58 um x 31.86 um = 1579.6188 um2 (make build); its box margins follow by hand.
    monkeypatch.setattr(batch, "run", everywhere)
    found = evaluator(tmp_path)((0, space.vector_of(sizing.load(R7))))
    assert found.box == pytest.approx(49.58 * 31.86, abs=1e-6)
    assert found.margins[("area", evaluation.BOX)] == pytest.approx(6000 - 1579.6188, abs=1e-6)
    assert found.margins[("area_stretch", evaluation.BOX)] == pytest.approx(4000 - 1579.6188, abs=1e-6)
    assert found.plan in {"1,2,1,flat,over", "1,2,1,turned,over"} and 0 < found.box_seconds < 5


# A CANDIDATE THAT CAN'T BE DRAWN

def pair_of_three(tmp_path):
    """The hand sizing with a pair of 1.83 um x 3 fingers a device, in bounds and on the grid, which the layout
    splits into 12 fingers of 0.46 um: 5.52 um for 5.49 um, over the rounding the layout allows."""
    text = (ROOT / "design/bbamp_hand.toml").read_text()
    old = "[pair]\nw = 16.0\nl = 8.0\nng = 2"
    assert old in text
    path = tmp_path / "pair.toml"
    path.write_text(text.replace(old, "[pair]\nw = 5.49\nl = 8.0\nng = 3"))
    return path


def test_a_pair_that_the_layout_refuses_is_infeasible_and_runs_nothing(tmp_path, monkeypatch):
    ran = []
    monkeypatch.setattr(batch, "run", lambda corner, folder, *rest, **keywords: ran.append(folder) or passing(corner.name))
    x = space.vector_of(sizing.load(pair_of_three(tmp_path)))
    found = evaluator(tmp_path)((0, x))
    assert found.reason.startswith("layout: [pair]: split into four units a device") and "5.52 um for 5.49 um" in found.reason
    assert not found.feasible and ran == [] and not (tmp_path / "runs").exists()
    problem = evaluation.SizingProblem(evaluator(tmp_path), lambda function, jobs: [function(job) for job in jobs])
    assert problem.constraint_values(found) == [evaluation.FAILED] * len(problem.keys)


def test_a_run_holding_an_undrawable_start_goes_on_and_never_takes_it(tmp_path, monkeypatch):
    def making(corner, folder, *rest, **keywords):
        Path(folder).mkdir(parents=True)  # as ngspice's run would
        return passing(corner.name)

    monkeypatch.setattr(batch, "run", making)
    run = optimise.optimise(8, 3, pair_of_three(tmp_path), tmp_path / "out", population=4, echo=lambda line: None, local=0)
    first = run.results[0]
    assert first.x == list(space.snap(space.vector_of(sizing.load(pair_of_three(tmp_path)))))
    assert first.reason.startswith("layout: ") and run.evaluations == 8
    assert not (tmp_path / "out/area/runs/00000").exists() and (tmp_path / "out/area/runs/00001").exists()
    assert run.best() is not None and run.best() is not first
    assert evaluation.best_so_far(run.results) is not first
    rows = history.read_history(run.history)
    assert len(rows) == 8 and rows[0][1] is False


# ONE OBJECTIVE

def ranked(index, area, box):
    return evaluation.Result(index, [], area, 20.0, {("phase_margin", "tt"): 1.0}, box=box, plan="1,2,1,flat,over")


@pytest.mark.parametrize("order", [1, -1])
def test_area_and_box_in_opposite_orders_under_each_objective(order):
    small, boxed = ranked(0, 450.8, 2803.7), ranked(1, 505.1, 1579.6)
    results = [small, boxed][::order]
    assert evaluation.least(results, "area") is small and evaluation.least(results, "box") is boxed
    assert evaluation.best_so_far(results, "area") is small and evaluation.best_so_far(results, "box") is boxed
    for objective, best in (("area", small), ("box", boxed)):
        run = optimise.Run(1, 2, results, 0.0, 1, None, 0.5, objective=objective)
        assert run.best() is best
        line = search.generation_line(0, results, results, objective)
        assert f"best {objective} {getattr(best, objective):.1f} um2 (evaluation {best.index}" in line
    with pytest.raises(optimise.OptimiseError, match="no figure named 'volume'"):
        evaluation.least(results, "volume")


@pytest.mark.parametrize("order", [1, -1])
def test_families_start_from_their_best_by_the_objective(order):
    class Families:
        family = staticmethod(lambda x: x[0])
    one = [evaluation.Result(0, [1], 450.8, 20.0, {}, box=2803.7), evaluation.Result(1, [1], 460.0, 20.0, {}, box=2000.0)]
    two = [evaluation.Result(2, [2], 505.1, 20.0, {}, box=1579.6)]
    results = (one + two)[::order]
    assert [result.index for result in search.family_starts(results, Families, "area")] == [0, 2]
    assert [result.index for result in search.family_starts(results, Families, "box")] == [2, 1]


def test_an_unknown_objective_and_a_box_pareto_run_are_refused():
    with pytest.raises(optimise.OptimiseError, match="the objectives are area, box"):
        optimise.check(4, 1, objective="volume")
    with pytest.raises(optimise.OptimiseError, match="takes no other objective"):
        optimise.check(4, 1, pareto=True, objective="box")


def stub_run(design_path, objective):
    """optimise.optimise replaced by a run whose one feasible result is the design at design_path."""
    design = sizing.load(design_path)
    box, plans = layout.least_box(design)

    def run(evaluations, seed, start, runs, *arguments, **keywords):
        Path(runs, optimise.folder_name("process", "pymoo", False, objective)).mkdir(parents=True)
        result = evaluation.Result(0, list(space.vector_of(design)), design.active_area, 20.0, {},
                                 box=box.area() * 1e-6, plan=str(plans[0]))
        return optimise.Run(1, 1, [result], 0.0, 1, Path("history.csv"), 0.5, budget=1, objective=objective)
    return run


@pytest.mark.parametrize("kept,found,objective,replaced", [
    (REVIEW, R7, "area", False), (REVIEW, R7, "box", True),
    (R7, REVIEW, "area", True), (R7, REVIEW, "box", False)])
def test_the_guard_of_make_size_ranks_by_the_objective(kept, found, objective, replaced, tmp_path, monkeypatch, capsys):
    # The review's design has the less active area (450.8 against 505.1 um2) and the larger box (2803.7 against
    # 1579.6 um2), so each objective keeps the other file.
    out = tmp_path / "bbamp.toml"
    out.write_text(kept.read_text())
    monkeypatch.setattr(optimise, "optimise", stub_run(found, objective))
    code = cli.main(["optimise", "--evals", "1", "--seed", "1", "--runs", str(tmp_path / "runs"), "--out", str(out),
                     "--objective", objective])
    text = capsys.readouterr()
    assert code == (0 if replaced else 1)
    now = sizing.load(out)
    assert math.isclose(now.active_area, sizing.load(found if replaced else kept).active_area)
    if not replaced:
        name = "active area" if objective == "area" else "box"
        assert f"is not replaced: its {name}" in text.err
    else:
        assert f"Chosen for least {'active area' if objective == 'area' else 'bounding box'}" in out.read_text()


def test_the_sizing_header_names_the_objective():
    result = ranked(4, 505.1, 1579.6)
    result.x = list(hand_vector())
    run = optimise.Run(2, 200, [result], 0.0, 1, None, 0.5, budget=200, objective="box", label="B7")
    text = optimise.design_text(result, run)
    assert "(contra-mode optimise --evals 200 --seed 2 --population 40 --objective box)" in text.splitlines()[0]
    assert text.splitlines()[1] == "# Chosen for least bounding box: 505.1 um2 active, box 1579.6 um2 (plan 1,2,1,flat,over)."


# HISTORY

@pytest.mark.parametrize("case,column", [("history_four_columns.csv", "phase"), ("history_no_area.csv", "area_um2")])
def test_a_history_without_the_optimisers_columns_fails_with_its_line(case, column, capsys):
    with pytest.raises(optimise.OptimiseError, match=f"line 1: the header has no column {column}"):
        history.read_history(CASES / case)
    assert cli.main(["history", str(CASES / case), "--counts", "1"]) == 2
    assert f"line 1: the header has no column {column}" in capsys.readouterr().err


def test_least_box_by_count_of_evaluations(capsys):
    # history_box_order.csv: the areas fall as 100, 90, 80 while the boxes rise as 2000, 2500, 3000.
    assert history.best_by_count(CASES / "history_box_order.csv", [1, 3]) == {1: (100.0, 0), 3: (80.0, 2)}
    assert history.best_by_count(CASES / "history_box_order.csv", [1, 3], "box") == {1: (2000.0, 0), 3: (2000.0, 0)}
    assert cli.main(["history", str(CASES / "history_box_order.csv"), "--counts", "3", "--objective", "box"]) == 0
    assert "| 3 | 2000.0 (evaluation 0) |" in capsys.readouterr().out
