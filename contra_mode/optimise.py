import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, runner, sizing
from .evaluation import (BOX, Evaluation, SizingProblem, box_rows, check_objective, front, least, local_pool, rows,
                         stepped_corners, wiring)
from .history import write_history
from .search import POPULATION, budget_line, initial, optuna_loop, pymoo_loop
from .space import OptimiseError, sizing_text, vector_of

ROOT = kit.ROOT
ENGINES = ("pymoo", "optuna")


# RUN

@dataclass
class Run:
    seed: int
    evaluations: int
    results: list
    seconds: float
    workers: int
    history: Path
    rz_width: float  # um, the start design's, which every candidate keeps
    front: list = field(default_factory=list)
    mode: str = "process"
    engine: str = "pymoo"
    budget: int = 0
    population: int = POPULATION
    start: str = None  # the start design's path where it is not the hand sizing
    local: float = None  # the local phase's share of the budget, where it was given
    label: str = ""
    objective: str = "area"
    capacitance: dict = None  # fF on each wired net, that the candidates were run with

    def best(self):
        feasible = [result for result in self.results if result.feasible]
        return least(feasible, self.objective) if feasible else None

    @property
    def box_seconds(self):
        """Wall time that the candidates' boxes took, in all."""
        return sum(result.box_seconds for result in self.results)


def folder_name(mode, engine, pareto, objective="area"):
    if pareto:
        return "pareto"
    return ("area" if mode == "process" else mode) + ("" if objective == "area" else f"_{objective}") + \
        ("" if engine == "pymoo" else f"_{engine}")


def check(evaluations, seed, corners=None, mode="process", engine="pymoo", pareto=False, local=None, objective="area"):
    """The run's settings and the kit, checked before anything is made; returns the corners the run holds."""
    check_objective(objective)
    if pareto and objective != "area":
        raise OptimiseError("the Pareto run ranks by active area and current; it takes no other objective")
    if local is not None and (isinstance(local, bool) or not isinstance(local, (int, float)) or not 0 <= local <= 1):
        raise OptimiseError(f"the local phase's share of the budget must lie from 0 to 1, got {local!r}")
    if local and (engine != "pymoo" or pareto):
        raise OptimiseError("the local phase follows pymoo's GA on a single objective only")
    if isinstance(evaluations, bool) or not isinstance(evaluations, int) or evaluations < 1:
        raise OptimiseError(f"the evaluation budget must be a whole number of 1 or more, got {evaluations!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise OptimiseError(f"the seed must be a whole number of 0 or more, got {seed!r}")
    rows(mode)
    if engine not in ENGINES:
        raise OptimiseError(f"no engine named {engine!r}; the engines are {', '.join(ENGINES)}")
    if pareto and (engine != "pymoo" or mode != "process"):
        raise OptimiseError("the Pareto run is pymoo's NSGA-II in the process mode only")
    try:
        named = set(kit.pick(list(corners))) if corners else None
    except kit.KitError as error:
        raise OptimiseError(str(error)) from None
    chosen = tuple(each for each in kit.corners() if named is None or each in named)
    runner.ready(chosen)
    kit.mismatch()
    stepped_corners()
    box_rows()
    return chosen


def optimise(evaluations, seed, start=None, folder=None, workers=None, parallel=None, population=POPULATION,
             pareto=False, corners=None, capacitance=None, echo=print, mode="process", engine="pymoo", local=None,
             objective="area"):
    if isinstance(population, bool) or not isinstance(population, int) or population < 1:
        raise OptimiseError(f"the population must be a whole number of 1 or more, got {population!r}")
    if workers is not None and (isinstance(workers, bool) or not isinstance(workers, int) or workers < 1):
        raise OptimiseError(f"the count of workers must be a whole number of 1 or more, got {workers!r}")
    chosen = check(evaluations, seed, corners, mode, engine, pareto, local, objective)
    start_design = sizing.load(start or ROOT / "design/bbamp_hand.toml")
    capacitance = capacitance or wiring()
    folder = Path(folder or ROOT / "build/optimise") / folder_name(mode, engine, pareto, objective)
    folder.mkdir(parents=True, exist_ok=True)
    evaluation = Evaluation(str(folder / "runs"), capacitance, chosen, stepped_corners(), start_design.rz.w, mode)
    owned = None
    if parallel is None:
        parallel, owned = local_pool(workers)
    objectives = ("area", "current") if pareto else (objective,)
    problem = SizingProblem(evaluation, parallel, objectives)
    population = min(population, evaluations)
    sampling = initial(vector_of(start_design), population, seed)
    history = folder / "history.csv"
    began = time.monotonic()
    echo(f"optimise: {engine}, {mode} mode, least {objective}, {evaluations} evaluations, seed {seed}, population {population}, "
         f"{workers or runner.cores()} workers, {len(problem.keys)} constraints at {', '.join(corner.name for corner in chosen)}")
    if engine == "pymoo" and not pareto:
        echo("budget: " + budget_line(evaluations, population, local))
    try:
        if engine == "optuna":
            optuna_loop(problem, evaluations, seed, sampling, pareto, history, echo)
        else:
            pymoo_loop(problem, evaluations, seed, sampling, pareto, history, echo, local)
    finally:
        if owned is not None:
            owned.close()
    run = Run(seed, len(problem.results), problem.results, time.monotonic() - began, workers or runner.cores(), history,
              start_design.rz.w, mode=mode, engine=engine, budget=evaluations, population=population,
              start=str(start) if start else None, local=local, objective=objective, capacitance=capacitance)
    if pareto:
        run.front = front(problem.results)
        write_history(folder / "front.csv", run.front, "front", mode=mode)
    return run


def command_line(run):
    """The command that repeats a run, with every option that differs from its default."""
    command = f"contra-mode optimise --evals {run.budget or run.evaluations} --seed {run.seed}"
    if run.start and Path(run.start).resolve() != (ROOT / "design/bbamp_hand.toml").resolve():
        shown = Path(run.start).resolve()
        command += f" --start {shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown}"
    command += f" --population {run.population}"
    if run.mode != "process":
        command += f" --mode {run.mode}"
    if run.engine != "pymoo":
        command += f" --engine {run.engine}"
    if run.local is not None:
        command += f" --local {run.local:g}"
    if run.objective != "area":
        command += f" --objective {run.objective}"
    return command


def commit():
    """The checkout's commit, marked where files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return head + (" with changes" if dirty else "")


def wiring_text(capacitance):
    if not capacitance:
        return "with no wiring given"
    return "with the wiring " + ", ".join(f"{net} {value:.2f} fF" for net, value in capacitance.items())


def design_text(result, run):
    label = f"run {run.label}" if run.label else "a run"
    header = (f"# Sizing of bbamp, generated by contra_mode.optimise in {label} at commit {commit()} "
              f"({command_line(run)}), evaluation {result.index} of that run, {wiring_text(run.capacitance)}, do not edit. "
              "Lengths and widths in um, w over all fingers.")
    if run.mode == "worstcase":
        header += ("\n# The baseline: its CMRR row is the pseudo worst case (every mismatch variable at 3 sigma in the "
                   "adverse direction), not the process CMRR. The signed-off cell is design/bbamp.toml.")
    header += (f"\n# Chosen for least {'active area' if run.objective == 'area' else 'bounding box'}: "
               f"{result.area:.1f} um2 active, box {result.box:.1f} um2 (plan {result.plan}).")
    return sizing_text(result.x, run.rz_width, header + "\n")


def margin_table(result, mode="process"):
    """Each constraint's margin at each corner, as a table."""
    order = [corner.name for corner in kit.corners()]
    names = sorted({corner for _, corner in result.margins if corner != BOX}, key=order.index)
    lines = ["| row | limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for row in rows(mode):
        cells = [f"{result.margins[(row.name, name)]:+.3g}" if (row.name, name) in result.margins else "" for name in names]
        sense = {"min": "at least", "max": "at most", "within": "within +/-"}[row.sense]
        lines.append(f"| {row.name} | {sense} {row.limit:g} {row.unit} | " + " | ".join(cells) + " |")
    for row in box_rows():
        if (row.name, BOX) in result.margins:
            value = f"{result.margins[(row.name, BOX)]:+.4g} (box, every corner)"
            lines.append(f"| {row.name} | at most {row.limit:g} {row.unit} | " + value + " |" + " |" * (len(names) - 1))
    return "\n".join(lines)
