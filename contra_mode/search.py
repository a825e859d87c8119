import math
import threading
from functools import partial

import cobyqa
import numpy as np
from pymoo.algorithms.moo.nsga2 import NSGA2
from pymoo.algorithms.soo.nonconvex.ga import GA
from pymoo.core.repair import Repair
from pymoo.core.termination import NoTermination
from scipy.optimize import Bounds, NonlinearConstraint

from .evaluation import UNITS, best_so_far, least, scale, worst
from .history import write_history
from .space import SPACE, VARIABLES, OptimiseError, grid, snap

POPULATION = 40
START_SPREAD = 3.0  # the first generation's draws lie within this factor of the start design
GLOBAL_SHARE = 0.15  # of the budget, for the GA; the polishes and the count moves take the rest
ASKS_PER_EVALUATION = 20  # a run that asks this many times its budget without reaching it fails
FAMILY_SCREENS = 8  # the GA's families that get a short polish
FAMILY_STARTS = 2  # of those, polished in full and climbed from
FAMILY_REACH = 1.0  # a family's best within this share of the best is screened
POLISH = 60  # designs that a polish asks for at most, those answered from the cache included
SCREEN = 16  # the same for the short polish that screens a count move
TOP = 2  # screened moves polished in full each round, one after another until one gains
GAIN = 0.005  # a restart or a count move is taken where it gains more than this share of the objective
RADIUS = (0.1, 0.002)  # COBYQA's first and last trust-region radius, in the search's coordinates
LOCAL_FAILED = 1.0  # each constraint of a failed candidate for the local solver: short by a whole row's scale


class Snap(Repair):
    """Every search vector moved onto the coordinates of its snapped design."""

    def _do(self, problem, X, **kwargs):
        return np.array([problem.space.internal(problem.space.external(u)) for u in X])


def initial(start, population, seed, space=None, factor=START_SPREAD):
    """The start design and draws around it: each size and count within a factor (log-uniform), the trim within 10 %."""
    space = space or SPACE
    rng = np.random.default_rng(seed)
    spread = np.array([math.log(1.1) if variable.scale == "linear" else math.log(factor) for variable in space.variables])
    rows = [space.snap(start)]
    while len(rows) < population:
        draw = space.snap(np.clip(start * np.exp(rng.uniform(-spread, spread)), space.low, space.high))
        if not any(np.array_equal(draw, row) for row in rows):
            rows.append(draw)
    return np.array(rows)


# GLOBAL SEARCH

def global_budget(evaluations, population, local=None):
    """The GA's evaluations: the budget less the local phase's share, and at least the first generation whole."""
    local = 1 - GLOBAL_SHARE if local is None else local
    return max(min(population, evaluations), evaluations - int(round(local * evaluations)))


def budget_line(evaluations, population, local=None, neighbours=12):
    """How a budget is spent: the GA, a screen of each leading family and a polish of the best of them, as many rounds
    of count moves as fit with neighbours screened each, and the rest on a last polish."""
    ga = global_budget(evaluations, population, local)
    families = min(FAMILY_SCREENS * SCREEN + FAMILY_STARTS * POLISH, evaluations - ga)
    fewest, most = neighbours * SCREEN + POLISH, neighbours * SCREEN + TOP * POLISH
    return (f"GA {ga}, families up to {families} ({FAMILY_SCREENS} screens of {SCREEN} and {FAMILY_STARTS} polishes of "
            f"{POLISH}), then rounds of count moves of {fewest} to {most} ({neighbours} screens and 1 or {TOP} polishes) "
            f"while one gains and a round fits, and the rest, {evaluations - ga - families} less the rounds, "
            "on a last polish")


def pymoo_loop(problem, evaluations, seed, sampling, pareto, history, echo, local=None):
    """pymoo's GA (or NSGA-II) in the search's coordinates, then for a single objective the local phase with the share
    of the budget that local gives (1 - GLOBAL_SHARE by default)."""
    local = 0 if pareto and local is None else local
    space = problem.space
    kind = NSGA2 if pareto else GA
    algorithm = kind(pop_size=len(sampling), sampling=np.array([space.internal(x) for x in sampling]), repair=Snap(),
                     eliminate_duplicates=True)
    algorithm.setup(problem, termination=NoTermination(), seed=seed)
    ga = global_budget(evaluations, len(sampling), local)
    generation, asks = 0, 0
    while len(problem.results) < ga:
        offspring = algorithm.ask()
        asks += len(offspring)
        if asks > ASKS_PER_EVALUATION * evaluations:
            raise OptimiseError(f"the GA asked {asks} times and proposed only {len(problem.results)} new candidates")
        offspring = offspring[:ga - len(problem.results)]
        if len(offspring) == 0:
            raise OptimiseError("the algorithm proposed no new candidate")
        first = len(problem.results)
        algorithm.evaluator.eval(problem, offspring)
        algorithm.tell(infills=offspring)
        if history is not None:
            write_history(history, problem.results[first:], generation, append=generation > 0,
                          mode=problem.evaluation.mode)
        echo(generation_line(generation, problem.results, problem.results[first:], problem.objectives[0]))
        generation += 1
    if len(problem.results) < evaluations:
        refine(problem, evaluations, history, echo, generation)


# LOCAL SEARCH
# COBYQA (a trust-region solver on quadratic models, which takes the rows as constraints) moves the continuous sizes
# with the counts held. A count move is judged by its polish: every neighbour of the best design gets a short polish,
# then up to TOP of those a full one, one after another, and the first that gains more than GAIN is taken.

def refine(problem, evaluations, history, echo, generation=0):
    """The local phase: a short polish from the best design of each of the GA's leading families and a full one of the
    best of those, then count moves from each polished family in turn while one gains and a round fits in the budget,
    then a last polish of the best with what is left."""
    space, objective = problem.space, problem.objectives[0]
    left = lambda: evaluations - len(problem.results)  # noqa: E731
    state = {"generation": generation, "phase": "polish", "spent": {}}

    def record(results):
        state["spent"][state["phase"]] = state["spent"].get(state["phase"], 0) + len(results)
        if history is not None:
            write_history(history, results, state["generation"], append=state["generation"] > 0,
                          mode=problem.evaluation.mode, phase=state["phase"])
        state["generation"] += 1

    solvers = Solvers(problem, record)
    screen = partial(polish, problem, cap=SCREEN, points=screen_points(space), restarts=False)
    starts = family_starts(problem.results, space, objective)
    if not starts:
        start = best_so_far(problem.results, objective)
        if start is None:
            echo("local search: no candidate ran, so there is nothing to polish")
            return
        starts = [start]
    if len(starts) > FAMILY_STARTS and len(starts) * (SCREEN + 1) + FAMILY_STARTS * POLISH <= left():
        screened = solvers.run([partial(screen, start) for start in starts])
        for start, found in zip(starts, screened):
            echo(local_line(f"screen of family {space.counts(start.x)}", start, found, problem.results, objective))
        starts = sorted(screened, key=partial(rank, objective=objective))[:FAMILY_STARTS]
    cap = min(POLISH, left() // len(starts))
    polished = solvers.run([partial(polish, problem, start, cap) for start in starts])
    for start, found in zip(starts, polished):
        echo(local_line(f"polish of family {space.counts(start.x)}", start, found, problem.results, objective))
    visited = {space.counts(result.x) for result in polished}

    state["phase"] = "move"
    for number, start in enumerate(sorted(polished, key=partial(rank, objective=objective))):
        climb(problem, start, solvers, screen, visited, left, echo, number)
    best = min(problem.results, key=partial(rank, objective=objective))

    state["phase"] = "final"
    if left() > screen_points(space):
        found = solvers.run([partial(polish, problem, best, left())])[0]
        echo(local_line("last polish", best, found, problem.results, objective))
    echo("local phase spent " + ", ".join(f"{count} evaluations on {phase}" for phase, count in state["spent"].items()))


def climb(problem, best, solvers, screen, visited, left, echo, number=0):
    """Count moves from best while one gains more than GAIN and a round fits in what is left; returns the climb's best.
    The chosen screens are polished in full one after another, and the first that gains is taken."""
    space, objective = problem.space, problem.objectives[0]
    round_count = 0
    while True:
        neighbours = [x for x in space.neighbours(best.x) if space.counts(x) not in visited]
        if not neighbours or len(neighbours) * (SCREEN + 1) + POLISH > left():  # COBYQA moves a start on a bound inward
            return best
        screened = solvers.run([partial(start_at, x, screen) for x in neighbours])
        visited |= {space.counts(x) for x in neighbours}
        found, move = [], None
        for start in chosen(space, best, screened, objective):
            if move is not None or POLISH > left():
                break
            found += solvers.run([partial(polish, problem, start, POLISH)])
            move = choose_move(best, found, objective)
        echo(move_line(space, f"{number}.{round_count}", best, screened, found, move, problem.results, objective))
        round_count += 1
        if move is None:
            return best
        best = move


def chosen(space, current, screened, objective="area", top=TOP):
    """The screens to polish in full: the best move of the counts that keep a finger width (pair, mirror) and the best
    of the others, then the next best of either while fewer than top. Ranked together, the first kind tends to win,
    since those moves start from a design as good as the one they leave."""
    ranked = sorted(screened, key=partial(rank, objective=objective))
    kind = lambda result: space.keeps_width(current.x, result.x)  # noqa: E731
    found = []
    for keeps in (True, False):
        found += [result for result in ranked if kind(result) == keeps][:1]
    found = sorted(found[:top], key=partial(rank, objective=objective))
    found += [result for result in ranked if all(result is not other for other in found)][:top - len(found)]
    return found


def screen_points(space):
    """The interpolation points of a screen's model: the least that COBYQA takes, so that it steps soon."""
    return int(np.sum(~space.count)) + 2


def start_at(x, task, ask):
    """task from the result of the design x."""
    return task(start=ask(x), ask=ask)


def polish(problem, start, cap, ask, points=None, restarts=True):
    """COBYQA on the continuous sizes of start with its counts held, asking for at most cap designs, again from its
    best while a restart gains more than GAIN. Returns the best result it has seen, start included."""
    space, objective = problem.space, problem.objectives[0]
    free = ~space.count
    low, high = space.bounds()
    bounds = Bounds(low[free], high[free])
    points = max(int(free.sum()) + 2, min(points or 2 * int(free.sum()) + 1, cap - 1))  # COBYQA takes n + 2 at least
    reference = getattr(start, objective)
    reference = reference if math.isfinite(reference) and reference > 0 else 1.0
    best, used = start, 0
    while cap - used > points:
        base = space.internal(best.x)
        seen = {}

        def result_of(v):
            u = base.copy()
            u[free] = v
            x = space.external(u)
            if tuple(x) not in seen:
                seen[tuple(x)] = ask(x)
            return seen[tuple(x)]

        def objective_value(v):
            value = getattr(result_of(v), objective)
            return value / reference if math.isfinite(value) else 2.0

        def constraint_value(v):
            return -np.array(problem.constraint_values(result_of(v), LOCAL_FAILED))

        outcome = cobyqa.minimize(objective_value, base[free], bounds=bounds,
                                  constraints=[NonlinearConstraint(constraint_value, 0.0, np.inf)],
                                  options={"maxfev": cap - used, "nb_points": points, "radius_init": RADIUS[0],
                                           "radius_final": RADIUS[1], "disp": False})
        used += max(1, outcome.nfev)
        found = min([best, *seen.values()], key=partial(rank, objective=objective))
        gained = better(found, best, objective)
        best = found
        if not (restarts and gained):
            break
    return best


def violation(result):
    """The sum of every row's shortfall in units of its scale; infinite for a candidate that failed."""
    if result.reason:
        return math.inf
    return sum(max(0.0, -value) / scale(name) for (name, _), value in result.margins.items())


def rank(result, objective="area"):
    """Sort key: feasible designs by objective, then the others by violation, then by evaluation."""
    if result.feasible:
        return (0, getattr(result, objective), result.index)
    return (1, violation(result), result.index)


def better(new, old, objective="area", gain=GAIN):
    """Whether new beats old: a feasible design an infeasible one, a feasible one by more than gain of old's objective,
    an infeasible one by less violation."""
    if new is None or new.reason:
        return False
    if old is None or old.reason:
        return True
    if new.feasible != old.feasible:
        return new.feasible
    if new.feasible:
        return getattr(new, objective) < getattr(old, objective) * (1 - gain)
    return violation(new) < violation(old)


def choose_move(current, found, objective="area", gain=GAIN):
    """The best of found (feasible first, then least objective or violation) where it beats current by better's rule;
    None otherwise."""
    ran = [result for result in found if not result.reason]
    if not ran:
        return None
    move = min(ran, key=partial(rank, objective=objective))
    return move if better(move, current, objective, gain) else None


def family_starts(results, space, objective="area"):
    """The best feasible result of each family by the objective, least first, for at most FAMILY_SCREENS families
    within FAMILY_REACH of the best."""
    feasible = [result for result in results if result.feasible]
    if not feasible or space.family is None:
        return []
    value = lambda result: getattr(result, objective)  # noqa: E731
    best = {}
    for result in sorted(feasible, key=lambda result: (value(result), result.index)):
        best.setdefault(space.family(result.x), result)
    found = sorted(best.values(), key=lambda result: (value(result), result.index))
    return [result for result in found if value(result) <= value(found[0]) * (1 + FAMILY_REACH)][:FAMILY_SCREENS]


# SOLVERS SIDE BY SIDE
# COBYQA asks for one design at a time. To keep the cores busy, several solvers run at once, each in a thread of its
# own, but only one of them computes at any time: a round hands the turn to each live solver in order until it asks
# for a design or ends, then runs every design asked for together. The results and their numbering are then the
# same whatever the timing of the runs, and the solver's own code never runs in two threads at once.

class Cancelled(Exception):
    pass


class Slot:
    def __init__(self, task, cached):
        self.task, self.cached = task, cached
        self.resume, self.posted = threading.Semaphore(0), threading.Semaphore(0)
        self.request = self.answer = self.value = self.error = None
        self.done = self.cancelled = False

    def main(self):
        self.resume.acquire()
        try:
            if not self.cancelled:
                self.value = self.task(ask=self.ask)
        except BaseException as error:  # handed to the coordinator, which raises it
            self.error = error
        finally:
            self.done = True
            self.posted.release()

    def ask(self, x):
        found = self.cached(x)
        if found is not None:
            return found
        self.request = x
        self.posted.release()
        self.resume.acquire()
        if self.cancelled:
            raise Cancelled()
        return self.answer

    def turn(self):
        self.resume.release()
        self.posted.acquire()

    def cancel(self):
        self.cancelled = True
        self.resume.release()


class Solvers:
    def __init__(self, problem, record=None):
        self.problem, self.record = problem, record

    def cached(self, x):
        return self.problem.seen.get(tuple(self.problem.space.snap(x)))

    def run(self, tasks):
        """The value of each task(ask), where ask(x) gives the result of the design vector x."""
        slots = [Slot(task, self.cached) for task in tasks]
        threads = [threading.Thread(target=slot.main, daemon=True) for slot in slots]
        for thread in threads:
            thread.start()
        try:
            while any(not slot.done for slot in slots):
                for slot in slots:
                    if not slot.done:
                        slot.turn()
                asking = [slot for slot in slots if not slot.done]
                if not asking:
                    break
                first = len(self.problem.results)
                for slot, result in zip(asking, self.problem.designs([slot.request for slot in asking])):
                    slot.answer = result
                if self.record is not None and len(self.problem.results) > first:
                    self.record(self.problem.results[first:])
        except BaseException:
            for slot in slots:
                slot.cancel()
            raise
        finally:
            for thread in threads:
                thread.join(timeout=0 if any(slot.cancelled for slot in slots) else None)
        for slot in slots:
            if slot.error is not None:
                raise slot.error
        return [slot.value for slot in slots]


def local_line(name, start, best, results, objective="area"):
    text = f"{name} from evaluation {start.index}"
    if start.feasible:
        text += f" ({getattr(start, objective):.1f} um2 {objective})"
    text += f": {len(results)} evaluations so far"
    if best is None or not best.feasible:
        return text + ", no feasible candidate"
    return text + (f", best {objective} {getattr(best, objective):.1f} um2 (evaluation {best.index}, "
                   f"{best.area:.1f} um2 active, box {best.box:.1f} um2)")


def move_line(space, label, current, screened, found, move, results, objective="area"):
    feasible = sum(result.feasible for result in screened)
    text = f"count moves {label}: {len(screened)} neighbours screened ({feasible} feasible), "
    polished = ", ".join(f"{space.counts(result.x)} {getattr(result, objective):.1f}" if result.feasible
                         else f"{space.counts(result.x)} infeasible" for result in found)
    text += f"polished {polished}; "
    if move is None:
        return text + f"no move gains {100 * GAIN:g} % on {getattr(current, objective):.1f} um2, {len(results)} evaluations"
    return text + (f"moved to evaluation {move.index}, {getattr(move, objective):.1f} um2 {objective} "
                   f"({move.area:.1f} um2 active, box {move.box:.1f} um2), {len(results)} evaluations")


# OPTUNA
# The same problem through Optuna's TPE sampler with its constraints: each variable is a whole count of its step
# between the bounds that snap gives, the start population is enqueued first, and each batch of the population's
# size is asked, run through the same evaluation and told in order, so that a seed gives one run whatever the
# number of workers. A candidate that repeats an earlier one is told the earlier figures and does not count.


def trial_params(x):
    """The Optuna parameters (counts of each variable's step) of a snapped vector."""
    return {variable.name: int(round(value / variable.step)) for value, variable in zip(snap(x), VARIABLES)}


def trial_vector(trial):
    return np.array([round(trial.suggest_int(variable.name, *grid(variable)) * variable.step, 6) for variable in VARIABLES])


def sampler(seed, population):
    import optuna
    return optuna.samplers.TPESampler(seed=seed, n_startup_trials=population, multivariate=True, constant_liar=True)


def optuna_loop(problem, evaluations, seed, sampling, pareto, history, echo):
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize", sampler=sampler(seed, len(sampling)))
    for x in sampling:
        study.enqueue_trial(trial_params(x))
    seen = {}
    asks, batch, mode = 0, 0, problem.evaluation.mode
    while len(problem.results) < evaluations:
        if asks >= ASKS_PER_EVALUATION * evaluations:
            raise OptimiseError(f"Optuna asked {asks} times and proposed only {len(problem.results)} new candidates")
        count = min(len(sampling), evaluations - len(problem.results))
        trials = [study.ask() for _ in range(count)]
        asks += count
        vectors = [trial_vector(trial) for trial in trials]
        fresh, keys = [], []
        for x in vectors:
            key = tuple(x)
            if key not in seen and key not in keys:
                keys.append(key)
                fresh.append(x)
        first = len(problem.results)
        if fresh:
            out = {}
            problem._evaluate(np.array([problem.space.internal(x) for x in fresh]), out)
            for key, f, g in zip(keys, out["F"], out["G"]):
                seen[key] = (float(f[0]), [float(value) for value in g])
        for trial, x in zip(trials, vectors):
            value, constraint = seen[tuple(x)]
            for (row, corner), each in zip(problem.keys, constraint):
                trial.set_constraint(f"{row.name}@{corner}", each)
            study.tell(trial, value)
        if fresh:
            write_history(history, problem.results[first:], batch, append=batch > 0, mode=mode)
            echo(generation_line(batch, problem.results, problem.results[first:], problem.objectives[0]))
            batch += 1


def generation_line(generation, results, latest, objective="area"):
    feasible = [result for result in results if result.feasible]
    text = (f"generation {generation}: {len(results)} evaluations, {sum(result.feasible for result in latest)} of {len(latest)} "
            f"feasible ({len(feasible)} in all)")
    if not feasible:
        return text + ", no feasible candidate yet"
    best = least(feasible, objective)
    (name, corner), value = worst(best.margins)
    unit = UNITS.get(name, "um2")
    return text + (f", best {objective} {getattr(best, objective):.1f} um2 (evaluation {best.index}, {best.area:.1f} um2 active, "
                   f"box {best.box:.1f} um2, worst margin {value:+.3g} {unit} {name} at {corner})")
