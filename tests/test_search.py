import math

import numpy as np
import pytest

from contra_mode import optimise

# SYNTHETIC PROBLEM
# Two devices whose mismatch terms fall as one over the root of their gate areas, k / sqrt(w l). The process
# definition holds 3 sqrt(sum s^2), the pseudo worst case holds 3 sum |s|, and the least area of each is known in
# closed form: (k1 + k2)^2 (3 / limit)^2 for the first, (k1^(2/3) + k2^(2/3))^3 (3 / limit)^2 for the second.
K = (2.0, 1.0)
LIMIT = 1.0
ROW = optimise.Row("synthetic", "mismatch", "max", LIMIT, "", LIMIT)
SPACE = optimise.Space([
    optimise.Variable("one.w", 0.15, 10.0, 0.01), optimise.Variable("one.l", 0.13, 10.0, 0.01),
    optimise.Variable("two.w", 0.15, 10.0, 0.01), optimise.Variable("two.l", 0.13, 10.0, 0.01),
    optimise.Variable("two.ng", 1, 8, 1, "count"),
])


@pytest.fixture(autouse=True)
def synthetic_row(monkeypatch):
    monkeypatch.setitem(optimise.SCALES, ROW.name, ROW.scale)
    monkeypatch.setitem(optimise.UNITS, ROW.name, ROW.unit)


def process_optimum():
    return (K[0] + K[1]) ** 2 * (3 / LIMIT) ** 2


def worst_case_optimum():
    return (K[0] ** (2 / 3) + K[1] ** (2 / 3)) ** 3 * (3 / LIMIT) ** 2


class Synthetic:
    """Stands in for the benches: the area and the one row of a mode, with no simulation."""

    def __init__(self, mode, fail=None):
        self.mode, self.fail = mode, fail
        self.keys = [(ROW, "synthetic")]

    def __call__(self, job, map_corners=map):
        index, x = job
        one, two = x[0] * x[1], x[2] * x[3] * x[4]
        result = optimise.Result(index, [float(value) for value in x], one + two)
        if self.fail and self.fail(x):
            result.reason = "synthetic: the run failed"
            return result
        terms = [K[0] / math.sqrt(one), K[1] / math.sqrt(two)]
        if self.mode == "process":
            value = 3 * math.sqrt(sum(term ** 2 for term in terms))
        else:
            value = 3 * sum(terms)
        result.margins = {("synthetic", "synthetic"): ROW.margin(value)}
        return result


def search(mode, seed=1, evaluations=1500, local=0.4, fail=None, method="nelder"):
    problem = optimise.SizingProblem(Synthetic(mode, fail), lambda function, jobs: [function(job) for job in jobs],
                                     space=SPACE)
    problem.local_map = map
    start = np.array([5.0, 5.0, 5.0, 5.0, 4])
    sampling = optimise.initial(start, 20, seed, SPACE)
    optimise.pymoo_loop(problem, evaluations, seed, sampling, False, None, lambda line: None, local, method)
    return problem


@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("mode, optimum", [("process", process_optimum()), ("worstcase", worst_case_optimum())])
def test_search_finds_the_known_optimum(mode, optimum, seed):
    best = optimise.best_so_far(search(mode, seed).results)
    assert best.feasible
    assert optimum * (1 - 1e-6) <= best.area <= optimum * 1.01


def test_refinement_methods_compared(capsys):
    # pymoo's NelderMead against its Hooke and Jeeves on the grid, after the same GA: the least area over optimum,
    # worst of three seeds; the figures are printed for doc/optimiser.rst
    lines, worst = [], {}
    for method in ("nelder", "pattern"):
        for mode, optimum in (("process", process_optimum()), ("worstcase", worst_case_optimum())):
            excess = [optimise.best_so_far(search(mode, seed, 1500, 0.3, method=method).results).area / optimum - 1
                      for seed in (1, 2, 3)]
            worst[(method, mode)] = max(excess)
            lines.append(f"{method} {mode}: " + " ".join(f"{100 * value:.2f} %" for value in excess))
    with capsys.disabled():
        print("\n" + "\n".join(lines))
    assert worst[("nelder", "worstcase")] <= worst[("pattern", "worstcase")]
    assert max(worst.values()) < 0.05


def test_process_optimum_not_above_the_worst_case_one():
    process = optimise.best_so_far(search("process").results)
    worst = optimise.best_so_far(search("worstcase").results)
    assert process_optimum() < worst_case_optimum()
    assert process.area <= worst.area


def test_local_search_improves_on_the_ga_alone():
    alone = optimise.best_so_far(search("process", local=0.0, evaluations=400).results)
    refined = optimise.best_so_far(search("process", local=0.5, evaluations=400).results)
    assert refined.area < alone.area


@pytest.mark.parametrize("method", ["nelder", "pattern"])
def test_local_search_converges_before_a_large_budget(method):
    problem = search("process", evaluations=20000, local=0.95, method=method)
    assert len(problem.results) < 20000
    assert optimise.best_so_far(problem.results).area <= process_optimum() * 1.05


def test_pattern_search_ends_after_an_exploration_at_the_least_steps():
    problem = optimise.SizingProblem(Synthetic("process"), lambda function, jobs: [function(job) for job in jobs],
                                     space=SPACE)
    start = np.array([5.0, 5.0, 5.0, 5.0, 4])
    problem._evaluate(np.array([SPACE.internal(start)]), {})
    search = optimise.GridPatternSearch(SPACE, init_delta=0.1, x0=np.array([SPACE.internal(start)]))
    search.setup(problem, termination=optimise.NoTermination(), seed=1)
    while not search.converged and len(problem.results) < 2000:
        infills = search.infill()
        if infills is None:
            search.advance()
            continue
        search.evaluator.eval(problem, infills)
        search.advance(infills=infills)
    assert search.converged and len(problem.results) < 2000
    center = SPACE.external(search._center.X)
    assert np.all(search._rho * search._delta <= SPACE.least_steps(center) * (1 + 1e-9))


def test_unknown_local_search_fails():
    with pytest.raises(optimise.OptimiseError, match="no local search named 'simplex'"):
        search("process", evaluations=60, local=0.5, method="simplex")


def test_a_failed_run_is_infeasible_and_never_the_best():
    # the first device fails to run below 60 um2, which holds the process optimum (54 um2 of it), so the search
    # meets failed designs of less area than any that runs
    problem = search("process", evaluations=600, fail=lambda x: x[0] * x[1] < 60.0)
    failed = [result for result in problem.results if result.reason]
    assert failed and not any(result.feasible for result in failed)
    best = optimise.best_so_far(problem.results)
    assert not best.reason and best.feasible and best.x[0] * best.x[1] >= 60.0
    assert min(result.area for result in failed) < best.area


# SEARCH SPACE

def test_counts_stay_whole_and_sizes_on_the_grid():
    u = SPACE.internal(np.array([1.234, 0.5, 2.0, 3.0, 3.0])) + np.array([0.001, 0.0, 0.0, 0.0, 0.4])
    x = SPACE.external(u)
    assert x[4] == 3 and x[0] == pytest.approx(1.24)
    assert SPACE.external(SPACE.internal(x)) == pytest.approx(x)


def test_log_coordinates_of_a_size():
    x = np.array([0.2, 2.0, 8.0, 0.13, 5])
    assert SPACE.internal(x)[:4] == pytest.approx(np.log(x[:4]))
    assert SPACE.internal(x)[4] == 5


@pytest.mark.parametrize("value, step", [(0.5, math.log(1.02)), (5.0, math.log(1.002))])
def test_least_step_moves_the_snapped_design_by_one_grid_step(value, step):
    x = np.array([value, 1.0, 1.0, 1.0, 2])
    least = SPACE.least_steps(x)
    assert least[0] == pytest.approx(step)
    assert least[4] == 1
    moved = SPACE.external(SPACE.internal(x) + least * np.array([1, 0, 0, 0, 1]))
    assert moved[0] == pytest.approx(value + 0.01) and moved[4] == 3
    short = SPACE.external(SPACE.internal(x) + least * 0.4)
    assert short[0] == pytest.approx(value)


def test_best_so_far_prefers_feasible_then_least_area_in_both_orders():
    small = optimise.Result(0, [], 10.0, margins={("a", "tt"): -0.1})
    large = optimise.Result(1, [], 20.0, margins={("a", "tt"): 0.1})
    larger = optimise.Result(2, [], 30.0, margins={("a", "tt"): 0.2})
    assert optimise.best_so_far([small, large, larger]) is large
    assert optimise.best_so_far([larger, large, small]) is large


def test_a_design_just_past_its_limit_is_never_the_best():
    past = optimise.Result(0, [], 10.0, margins={("a", "tt"): -1e-9})
    inside = optimise.Result(1, [], 10.5, margins={("a", "tt"): 0.0})
    assert optimise.best_so_far([past, inside]) is inside
    assert optimise.best_so_far([inside, past]) is inside


def test_best_so_far_without_a_feasible_design_takes_least_violation_in_both_orders():
    near = optimise.Result(0, [], 50.0, margins={("a", "tt"): -0.1})
    far = optimise.Result(1, [], 10.0, margins={("a", "tt"): -0.3})
    broken = optimise.Result(2, [], 5.0, reason="tt: failed")
    assert optimise.best_so_far([near, far, broken]) is near
    assert optimise.best_so_far([broken, far, near]) is near
    assert optimise.best_so_far([broken]) is None


def test_cache_answers_a_repeated_design_without_a_new_evaluation():
    problem = optimise.SizingProblem(Synthetic("process"), lambda function, jobs: [function(job) for job in jobs],
                                     space=SPACE)
    u = SPACE.internal(np.array([1.0, 1.0, 1.0, 1.0, 2]))
    out = {}
    problem._evaluate(np.array([u, u + 1e-4, u]), out)
    assert len(problem.results) == 1
    assert out["F"].shape == (3, 1) and out["F"][0][0] == out["F"][2][0]


def family_result(index, area, tail, bias, feasible=True):
    x = dict.fromkeys(optimise.NAMES, 1.0)
    x.update({"tail.ng": tail, "bias.ng": bias})
    margin = 0.1 if feasible else -0.1
    return optimise.Result(index, [x[name] for name in optimise.NAMES], area, margins={("a", "tt"): margin})


def test_family_starts_take_the_best_of_each_ratio_in_both_orders():
    results = [family_result(0, 500.0, 2, 1), family_result(1, 450.0, 3, 1), family_result(2, 470.0, 4, 2),
               family_result(3, 560.0, 1, 1), family_result(4, 700.0, 5, 1), family_result(5, 300.0, 1, 1, False)]
    for order in (results, results[::-1]):
        starts = optimise.family_starts(order, optimise.SPACE)
        # 4:2 is the family of 2:1, and 5:1 lies past the reach; the infeasible 1:1 is never a start
        assert [start.index for start in starts] == [1, 2, 3]


def test_family_reach_is_a_share_of_the_best_area():
    just = family_result(1, 100.0 * (1 + optimise.FAMILY_REACH), 2, 1)
    past = family_result(2, 100.0 * (1 + optimise.FAMILY_REACH) + 0.01, 1, 1)
    starts = optimise.family_starts([family_result(0, 100.0, 3, 1), just, past], optimise.SPACE)
    assert [start.index for start in starts] == [0, 1]
