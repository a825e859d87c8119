import itertools
import math
import time
from functools import partial

import numpy as np
import pytest

from contra_mode import evaluation, search, space

# SYNTHETIC PROBLEM
# Two devices whose mismatch terms fall as one over the root of their gate areas, k / sqrt(w l). The process
# definition holds 3 sqrt(sum s^2), the pseudo worst case holds 3 sum |s|, and the least area of each is known in
# closed form: (k1 + k2)^2 (3 / limit)^2 for the first, (k1^(2/3) + k2^(2/3))^3 (3 / limit)^2 for the second.
K = (2.0, 1.0)
LIMIT = 1.0
ROW = evaluation.Row("synthetic", "mismatch", "max", LIMIT, "", LIMIT)
SPACE = space.Space([
    space.Variable("one.w", 0.15, 10.0, 0.01), space.Variable("one.l", 0.13, 10.0, 0.01),
    space.Variable("two.w", 0.15, 10.0, 0.01), space.Variable("two.l", 0.13, 10.0, 0.01),
    space.Variable("two.ng", 1, 8, 1, "count"),
])


@pytest.fixture(autouse=True)
def synthetic_row(monkeypatch):
    monkeypatch.setitem(evaluation.SCALES, ROW.name, ROW.scale)
    monkeypatch.setitem(evaluation.UNITS, ROW.name, ROW.unit)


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
        result = evaluation.Result(index, [float(value) for value in x], one + two)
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


def run_search(mode, seed=1, evaluations=1500, local=0.8, fail=None):
    problem = evaluation.SizingProblem(Synthetic(mode, fail), lambda function, jobs: [function(job) for job in jobs],
                                       space=SPACE)
    start = np.array([5.0, 5.0, 5.0, 5.0, 4])
    sampling = search.initial(start, 20, seed, SPACE)
    search.pymoo_loop(problem, evaluations, seed, sampling, False, None, lambda line: None, local)
    return problem


@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("mode, optimum", [("process", process_optimum()), ("worstcase", worst_case_optimum())])
def test_search_finds_the_known_optimum(mode, optimum, seed):
    best = evaluation.best_so_far(run_search(mode, seed).results)
    assert best.feasible
    assert optimum * (1 - 1e-6) <= best.area <= optimum * 1.01


def test_process_optimum_not_above_the_worst_case_one():
    process = evaluation.best_so_far(run_search("process").results)
    worst = evaluation.best_so_far(run_search("worstcase").results)
    assert process_optimum() < worst_case_optimum()
    assert process.area <= worst.area


def test_local_phase_improves_on_the_ga_alone():
    alone = evaluation.best_so_far(run_search("process", local=0.0, evaluations=400).results)
    refined = evaluation.best_so_far(run_search("process", local=0.5, evaluations=400).results)
    assert refined.area < alone.area


def test_local_phase_ends_before_a_large_budget():
    problem = run_search("process", evaluations=20000, local=0.95)
    assert len(problem.results) < 20000
    assert evaluation.best_so_far(problem.results).area <= process_optimum() * 1.01


def test_a_failed_run_is_infeasible_and_never_the_best():
    # the first device fails to run below 60 um2, which holds the process optimum (54 um2 of it), so the search
    # meets failed designs of less area than any that runs
    problem = run_search("process", evaluations=600, fail=lambda x: x[0] * x[1] < 60.0)
    failed = [result for result in problem.results if result.reason]
    assert failed and not any(result.feasible for result in failed)
    best = evaluation.best_so_far(problem.results)
    assert not best.reason and best.feasible and best.x[0] * best.x[1] >= 60.0
    assert min(result.area for result in failed) < best.area


def test_a_failed_run_is_never_the_best_of_a_polish():
    # the polish alone, from a feasible start, where every design of less area than the start fails to run
    problem = evaluation.SizingProblem(Synthetic("process", fail=lambda x: x[0] * x[1] * x[2] * x[3] < 600.0),
                                       lambda function, jobs: [function(job) for job in jobs], space=SPACE)
    start = problem.designs([np.array([6.0, 5.0, 5.0, 5.0, 4])])[0]
    found = search.Solvers(problem).run([partial(search.polish, problem, start, 200)])[0]
    failed = [result for result in problem.results if result.reason]
    assert failed and min(result.area for result in failed) < found.area
    assert found.feasible and not found.reason


# COUNT MOVES
# Two devices of fingers of at most 4 um x 2.5 um, each finger with 2 um2 of its own beside its gate, so that the
# counts set the area: the least is at 6 and 3 fingers, 54 and 27 um2 of gate and 18 um2 of overhead.
FINGER = (4.0, 2.5)
OVERHEAD = 2.0
COUNTED = space.Space([
    space.Variable("one.w", 0.15, FINGER[0], 0.01), space.Variable("one.l", 0.13, FINGER[1], 0.01),
    space.Variable("one.ng", 1, 16, 1, "count"),
    space.Variable("two.w", 0.15, FINGER[0], 0.01), space.Variable("two.l", 0.13, FINGER[1], 0.01),
    space.Variable("two.ng", 1, 16, 1, "count"),
], widths={"one.ng": "one.w", "two.ng": "two.w"})


class Counted:
    """The process row of the synthetic problem over two devices of whole fingers, each finger with its overhead."""

    keys = [(ROW, "synthetic")]
    mode = "process"

    def __call__(self, job, map_corners=map):
        index, x = job
        gates = [x[0] * x[1] * x[2], x[3] * x[4] * x[5]]
        result = evaluation.Result(index, [float(value) for value in x], sum(gates) + OVERHEAD * (x[2] + x[5]))
        value = 3 * math.sqrt(sum((k / math.sqrt(gate)) ** 2 for k, gate in zip(K, gates)))
        result.margins = {("synthetic", "synthetic"): ROW.margin(value)}
        return result


def counted_optimum():
    """The least area over every pair of counts up to 12, each from a scan of the first gate at 0.001 um2 with the
    second gate the least that holds the row."""
    best = math.inf
    bound = (LIMIT / 3) ** 2
    for one, two in itertools.product(range(1, 13), repeat=2):
        most = [count * FINGER[0] * FINGER[1] for count in (one, two)]
        for first in np.arange(K[0] ** 2 / bound + 1e-3, most[0], 1e-3):
            rest = bound - K[0] ** 2 / first
            second = K[1] ** 2 / rest
            if second <= most[1]:
                best = min(best, first + second + OVERHEAD * (one + two))
    return best


def test_counted_optimum_by_hand():
    # the gates of the continuous optimum, (k1 + k2) k_i (3 / limit)^2 = 54 and 27 um2, fit 6 and 3 fingers of 10 um2
    assert counted_optimum() == pytest.approx(81.0 + OVERHEAD * 9, rel=1e-4)


@pytest.mark.parametrize("start", [[3.0, 2.0, 9, 3.6, 2.5, 3], [4.0, 2.5, 4, 4.0, 2.5, 2]],
                         ids=["three_above", "three_below_infeasible"])
def test_count_moves_reach_the_counted_optimum(start):
    problem = evaluation.SizingProblem(Counted(), lambda function, jobs: [function(job) for job in jobs], space=COUNTED)
    problem.designs([np.array(start)])
    search.refine(problem, 1500, None, lambda line: None)
    best = evaluation.best_so_far(problem.results)
    assert len(problem.results) <= 1500
    assert best.feasible and COUNTED.counts(best.x) == (6, 3)
    assert best.area <= counted_optimum() * 1.01


def test_neighbours_move_one_count_and_keep_its_width():
    x = np.array([3.0, 2.0, 9, 3.6, 2.5, 1])
    found = {COUNTED.counts(y): y for y in COUNTED.neighbours(x)}
    # the second count is at its least, so it has one neighbour
    assert set(found) == {(8, 1), (10, 1), (9, 2)}
    assert found[(8, 1)][0] == pytest.approx(3.38)  # 3 x 9 / 8 on the 0.01 um grid
    assert found[(9, 2)][3] == pytest.approx(1.8)


def test_neighbours_move_the_tail_and_sink_together_at_their_ratio():
    x = dict.fromkeys(space.NAMES, 1.0)
    x.update({"tail.ng": 2, "sink.ng": 12, "bias.ng": 1, "second.trim": 1.0, "pair.ng": 2, "mirror.ng": 4,
              "cc.w": 10.0, "cc.l": 10.0, "rz.l": 10.0})
    vector = np.array([x[name] for name in space.NAMES])
    moves = [dict(zip(space.NAMES, y)) for y in space.SPACE.neighbours(vector)]
    together = [(move["tail.ng"], move["sink.ng"]) for move in moves if move["tail.ng"] != 2 and move["sink.ng"] != 12]
    assert together == [(1, 6), (3, 18)]
    assert len(moves) == 11  # five counts up and down, but the bias diode is at its least, and the two together


def ranked(index, area, margin=0.1, reason=""):
    return evaluation.Result(index, [], area, margins={(ROW.name, "tt"): margin}, reason=reason)


def test_the_better_of_two_moves_is_taken_in_both_orders():
    current = ranked(0, 500.0)
    small, large = ranked(1, 450.0), ranked(2, 480.0)
    assert search.choose_move(current, [small, large]) is small
    assert search.choose_move(current, [large, small]) is small


def test_a_move_that_gains_less_than_the_threshold_is_not_taken():
    current = ranked(0, 500.0)
    short = ranked(1, 500.0 * (1 - search.GAIN) + 0.01)
    past = ranked(2, 500.0 * (1 - search.GAIN) - 0.01)
    assert search.choose_move(current, [short]) is None
    assert search.choose_move(current, [short, past]) is past


def test_an_infeasible_or_failed_move_is_never_taken_from_a_feasible_design():
    current = ranked(0, 500.0)
    assert search.choose_move(current, [ranked(1, 100.0, margin=-1e-9), ranked(2, 90.0, reason="tt: failed")]) is None


def test_from_an_infeasible_design_the_move_of_least_violation_is_taken_in_both_orders():
    current = ranked(0, 500.0, margin=-0.5)
    near, far = ranked(1, 600.0, margin=-0.1), ranked(2, 400.0, margin=-0.3)
    assert search.choose_move(current, [near, far]) is near
    assert search.choose_move(current, [far, near]) is near


def counted_result(index, area, counts, margin=0.1):
    x = [3.0, 2.0, counts[0], 3.6, 2.5, counts[1]]
    return evaluation.Result(index, x, area, margins={(ROW.name, "tt"): margin})


@pytest.mark.parametrize("order", [1, -1])
def test_a_move_of_each_kind_is_polished_in_both_orders(order):
    # from 9 and 3 fingers, the first count keeps its width in COUNTED and the second does not here
    kinds = space.Space(COUNTED.variables, widths={"one.ng": "one.w"})
    current = counted_result(0, 100.0, (9, 3))
    fingers = [counted_result(1, 95.0, (8, 3)), counted_result(2, 96.0, (10, 3))]
    other = [counted_result(3, 99.0, (9, 4)), counted_result(4, 98.0, (9, 2))]
    screened = (fingers + other)[::order]
    assert [result.index for result in search.chosen(kinds, current, screened)] == [1, 4]
    assert [result.index for result in search.chosen(kinds, current, screened, top=3)] == [1, 4, 2]
    assert [result.index for result in search.chosen(kinds, current, fingers[::order])] == [1, 2]


def test_solvers_number_their_designs_whatever_the_timing():
    def run(delays):
        def slow(function, jobs):
            time.sleep(delays.pop(0) if delays else 0.0)
            return [function(job) for job in jobs]
        problem = evaluation.SizingProblem(Counted(), slow, space=COUNTED)
        starts = problem.designs([np.array([3.0, 2.0, 9, 3.6, 2.5, 3]), np.array([2.0, 2.0, 12, 3.0, 2.5, 4])])
        search.Solvers(problem).run([partial(search.polish, problem, start, 40) for start in starts])
        return [(result.index, tuple(result.x)) for result in problem.results]

    assert run([0.0] * 5) == run([0.02, 0.0, 0.01, 0.03, 0.0])


def test_an_error_in_one_solver_reaches_the_caller():
    problem = evaluation.SizingProblem(Counted(), lambda function, jobs: [function(job) for job in jobs], space=COUNTED)

    def broken(ask):
        ask(np.array([3.0, 2.0, 9, 3.6, 2.5, 3]))
        raise ValueError("broken solver")

    with pytest.raises(ValueError, match="broken solver"):
        search.Solvers(problem).run([broken, lambda ask: ask(np.array([2.0, 2.0, 12, 3.0, 2.5, 4]))])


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
    small = evaluation.Result(0, [], 10.0, margins={("a", "tt"): -0.1})
    large = evaluation.Result(1, [], 20.0, margins={("a", "tt"): 0.1})
    larger = evaluation.Result(2, [], 30.0, margins={("a", "tt"): 0.2})
    assert evaluation.best_so_far([small, large, larger]) is large
    assert evaluation.best_so_far([larger, large, small]) is large


def test_a_design_just_past_its_limit_is_never_the_best():
    past = evaluation.Result(0, [], 10.0, margins={("a", "tt"): -1e-9})
    inside = evaluation.Result(1, [], 10.5, margins={("a", "tt"): 0.0})
    assert evaluation.best_so_far([past, inside]) is inside
    assert evaluation.best_so_far([inside, past]) is inside


def test_best_so_far_without_a_feasible_design_takes_least_violation_in_both_orders():
    near = evaluation.Result(0, [], 50.0, margins={("a", "tt"): -0.1})
    far = evaluation.Result(1, [], 10.0, margins={("a", "tt"): -0.3})
    broken = evaluation.Result(2, [], 5.0, reason="tt: failed")
    assert evaluation.best_so_far([near, far, broken]) is near
    assert evaluation.best_so_far([broken, far, near]) is near
    assert evaluation.best_so_far([broken]) is None


def test_cache_answers_a_repeated_design_without_a_new_evaluation():
    problem = evaluation.SizingProblem(Synthetic("process"), lambda function, jobs: [function(job) for job in jobs],
                                     space=SPACE)
    u = SPACE.internal(np.array([1.0, 1.0, 1.0, 1.0, 2]))
    out = {}
    problem._evaluate(np.array([u, u + 1e-4, u]), out)
    assert len(problem.results) == 1
    assert out["F"].shape == (3, 1) and out["F"][0][0] == out["F"][2][0]


def family_result(index, area, tail, sink, feasible=True):
    x = dict.fromkeys(space.NAMES, 1.0)
    x.update({"tail.ng": tail, "sink.ng": sink, "bias.ng": 1})
    margin = 0.1 if feasible else -0.1
    return evaluation.Result(index, [x[name] for name in space.NAMES], area, margins={("a", "tt"): margin})


def test_family_starts_take_the_best_of_each_family_in_both_orders():
    results = [family_result(0, 500.0, 2, 12), family_result(1, 450.0, 3, 9), family_result(2, 470.0, 2, 12),
               family_result(3, 560.0, 1, 6), family_result(4, 700.0, 4, 8), family_result(5, 300.0, 1, 4, False),
               family_result(6, 690.0, 5, 5), family_result(7, 901.0, 6, 6)]
    for order in (results, results[::-1]):
        starts = search.family_starts(order, space.SPACE)
        # 2 and 12 twice gives one start, 6 and 6 lies past the reach of twice the best, and the infeasible 1 and 4
        # is never a start
        assert [start.index for start in starts] == [1, 2, 3, 6, 4]


def test_family_starts_stop_at_their_count():
    results = [family_result(index, 100.0 + index, 1 + index, 1) for index in range(search.FAMILY_SCREENS + 2)]
    assert [start.index for start in search.family_starts(results[::-1], space.SPACE)] == \
        list(range(search.FAMILY_SCREENS))


def test_family_reach_is_a_share_of_the_best_area():
    just = family_result(1, 100.0 * (1 + search.FAMILY_REACH), 2, 12)
    past = family_result(2, 100.0 * (1 + search.FAMILY_REACH) + 0.01, 1, 6)
    starts = search.family_starts([family_result(0, 100.0, 3, 9), just, past], space.SPACE)
    assert [start.index for start in starts] == [0, 1]
