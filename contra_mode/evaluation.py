import math
import re
import time
import tomllib
from dataclasses import dataclass, field
from multiprocessing.pool import ThreadPool
from pathlib import Path

import numpy as np
from pymoo.core.problem import Problem

from . import batch, kit, netlist, runner, sizing
from .layout import bbamp as layout
from .space import SPACE, OptimiseError, design_of

ROOT = kit.ROOT
FAILED = 1e3  # every constraint of a candidate whose run failed, in units of the row's scale
WIRING_FLOOR = 20.0  # fF on stage1, mirror and OUT until an extraction gives more
WIRED_NETS = ("stage1", "mirror", "OUT")


# WIRING

def wiring(path=None):
    """Capacitance in fF on each wired net: the last extraction's (design/wiring.toml) where it is over the floor."""
    path = Path(path or ROOT / "design/wiring.toml")
    if not path.is_file():
        raise OptimiseError(f"wiring file missing: {path}")
    try:
        table = tomllib.loads(path.read_text()).get("wiring")
    except tomllib.TOMLDecodeError as error:
        raise OptimiseError(f"{path}: not valid TOML ({error})") from None
    if not isinstance(table, dict) or set(table) != set(WIRED_NETS):
        raise OptimiseError(f"{path}: [wiring] must give exactly {', '.join(WIRED_NETS)} in fF")
    found = {}
    for net in WIRED_NETS:
        value = table[net]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 1e4:
            raise OptimiseError(f"{path}: {net} must be a capacitance in fF, not {value!r}")
        found[net] = max(WIRING_FLOOR, float(value))
    return found


def extracted_wiring(netlist_path):
    """Total capacitance in fF from each wired net to every other net, in a netlist that signoff extracted."""
    path = Path(netlist_path)
    if not path.is_file():
        raise OptimiseError(f"extracted netlist missing: {path}")
    totals = dict.fromkeys(WIRED_NETS, 0.0)
    count = 0
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][:1].upper() != "C":
            continue
        if len(fields) < 4:
            raise OptimiseError(f"{path}: a capacitor line that can't be read: {line.strip()!r}")
        nets = [node.split("__")[0] for node in fields[1:3]]
        try:
            value = float(fields[3])
        except ValueError:
            raise OptimiseError(f"{path}: a capacitor line that can't be read: {line.strip()!r}") from None
        count += 1
        if nets[0] != nets[1]:
            for net in nets:
                if net in totals:
                    totals[net] += value * 1e15
    if not count:
        raise OptimiseError(f"{path} has no capacitor, so it was not extracted with capacitance")
    return totals


def wired_cell(design, capacitance):
    """The schematic netlist with the estimated wiring as capacitors to VSS inside the subcircuit."""
    text = netlist.subcircuit(design)
    lines = [f"Cwire_{net.lower()} {net} VSS {value:.6g}f" for net, value in capacitance.items()]
    return text.replace(".ends bbamp", "\n".join(lines) + "\n.ends bbamp")


# ROWS

# The stretch row's 5 mV is a 3-sigma figure over samples, and the linear estimate reads low against it: at slow
# the sizing of run O1 read 4.71 mV here and 4.94 mV over 400 samples (5 %), and a 400-sample 3-sigma figure scatters
# by 3.5 % (one sigma). The optimiser holds 5 / (1.05 * 1.07) = 4.45 mV, rounded down.
OFFSET_HELD = 4.4  # mV


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    sense: str  # min, max or within
    limit: float
    unit: str
    scale: float
    stepped: bool = False  # needs the sensitivity steps, so held at the process CMRR row's corners only

    def margin(self, value):
        if self.sense == "min":
            return value - self.limit
        if self.sense == "max":
            return self.limit - value
        return self.limit - abs(value)


ROWS = (
    Row("supply_current", "idd", "max", 40.0, "uA", 40.0),
    Row("dc_gain", "gain_db", "min", 61.0, "dB", 61.0),
    Row("unity_gain_bandwidth", "ugb_mhz", "min", 2.3, "MHz", 2.3),
    Row("phase_margin", "pm_deg", "min", 65.0, "deg", 65.0),
    Row("balance", "balance_mv", "within", 5.0, "mV", 5.0),
    Row("psrr", "psrr_db", "min", 50.0, "dB", 50.0),
    Row("process_cmrr", "process_db", "min", 62.5, "dB", 62.5, stepped=True),
    Row("offset_3sigma", "offset_3sigma_mv", "max", OFFSET_HELD, "mV", 5.0, stepped=True),
)
# The baseline's CMRR row: the pseudo worst case of the paper's Sec. II, every mismatch variable at 3 sigma in the
# direction that they add, held at 60 dB where the process CMRR row is held. Every other row stays as above.
WORST_CASE = Row("worst_case_cmrr", "worst_case_db", "min", 60.0, "dB", 60.0, stepped=True)
MODES = ("process", "worstcase")
SCALES = {row.name: row.scale for row in (*ROWS, WORST_CASE)}
UNITS = {row.name: row.unit for row in (*ROWS, WORST_CASE)}


def rows(mode="process"):
    """The constraint rows of a mode: the process CMRR row, or in its place the pseudo worst case."""
    if mode not in MODES:
        raise OptimiseError(f"no mode named {mode!r}; the modes are {', '.join(MODES)}")
    if mode == "process":
        return ROWS
    return tuple(WORST_CASE if row.name == "process_cmrr" else row for row in ROWS)


def specification(limits=None):
    """(path, table) of the limits file."""
    path = Path(limits or ROOT / "signoff/bbamp.limits.toml")
    if not path.is_file():
        raise OptimiseError(f"limits file missing: {path}")
    try:
        return path, tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise OptimiseError(f"{path}: not valid TOML ({error})") from None


def stepped_corners(limits=None):
    """The corners of the specification's process CMRR row."""
    path, table = specification(limits)
    for row in table.get("spec", []):
        if row.get("name") == "process_cmrr":
            return tuple(row["corners"])
    raise OptimiseError(f"{path} has no process_cmrr row")


BOX = "layout"  # the place of the box rows among the corners: the box is one figure for every corner
BOX_FIGURE = "bbamp.area_um2"  # the limits file's figure of the layout's bounding box
OBJECTIVES = ("area", "box")


def box_rows(limits=None):
    """The specification's rows on the layout's bounding box, each with its limit as read from the limits file."""
    path, table = specification(limits)
    found = []
    for row in table.get("spec", []):
        if row.get("figure") != BOX_FIGURE:
            continue
        limit = row.get("max")
        if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not limit > 0 or "min" in row:
            raise OptimiseError(f"{path}: the row {row.get('name')!r} on {BOX_FIGURE} must give a max above zero only")
        found.append(Row(row["name"], "box_um2", "max", float(limit), "um2", float(limit)))
    if not found:
        raise OptimiseError(f"{path} has no row on {BOX_FIGURE}")
    return tuple(found)


def constraints(corners, stepped, mode="process"):
    return [(row, corner) for row in rows(mode) for corner in corners if corner in stepped or not row.stepped]


def every_key(corners, stepped, mode="process", boxes=None):
    """(row, corner) of every constraint: the simulated rows at their corners, then the box rows."""
    return constraints(corners, stepped, mode) + [(row, BOX) for row in (boxes or box_rows())]


def scale(name):
    """The scale of a row by its name, the box rows' read from the limits file."""
    if name in SCALES:
        return SCALES[name]
    return next(row.scale for row in box_rows() if row.name == name)


def figure(figures, name):
    if name == "process_db":
        return figures.process_db
    if name == "offset_3sigma_mv":
        return figures.offset_3sigma_mv
    if name == "worst_case_db":
        return figures.worst_case_db
    return figures[name]


def margins(results, corners, stepped, mode="process"):
    """{(row name, corner): margin} for the figures of each corner; a missing corner or figure is an error."""
    found = {}
    for row, corner in constraints(corners, stepped, mode):
        if corner not in results:
            raise runner.SimulationError(f"no figures at {corner}")
        try:
            value = figure(results[corner], row.figure)
        except (KeyError, ZeroDivisionError) as error:
            raise runner.SimulationError(f"no {row.figure} at {corner} ({error})") from None
        if not math.isfinite(value):
            raise runner.SimulationError(f"{row.figure} = {value} at {corner}")
        found[(row.name, corner)] = row.margin(value)
    return found


def worst(found):
    """The (row, corner) of least margin relative to its row's scale, and that margin."""
    if not found:
        raise OptimiseError("no margin to compare")
    key = min(found, key=lambda item: (found[item] / scale(item[0]), item))
    return key, found[key]


# EVALUATION

@dataclass
class Result:
    index: int
    x: list
    area: float
    current: float = math.nan  # greatest supply current over the corners, uA
    margins: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)  # corner: {name: value}
    reason: str = ""
    fallbacks: int = 0  # operating points solved by gmin or source stepping
    box: float = math.nan  # um2, the layout's bounding box of the plan of least box
    plan: str = ""  # that plan
    box_seconds: float = 0.0  # wall time that the box took

    @property
    def feasible(self):
        return not self.reason and all(value >= 0 for value in self.margins.values())


def layout_box(design):
    """(box in um2, plan) of the plan of least box, from the footprints of the layout generator's PCells."""
    box, plans = layout.least_box(design)
    return box.area() * 1e-6, str(plans[0])


@dataclass
class Evaluation:
    """One candidate: its layout's box first, then every corner, one ngspice run a corner, in the candidate's own run
    folder. A candidate that the layout generator refuses runs no simulation and makes no folder."""

    folder: str
    capacitance: dict
    corners: tuple  # kit.Corner
    stepped: tuple  # names
    rz_width: float
    mode: str = "process"
    boxes: tuple = field(default_factory=box_rows)  # the box rows
    box_of: object = layout_box  # design: (box in um2, plan)

    @property
    def keys(self):
        return every_key([corner.name for corner in self.corners], self.stepped, self.mode, self.boxes)

    def __call__(self, job, map_corners=map):
        """The candidate's result; map_corners runs its corners, one after another unless given a pool's map."""
        return self.many([job], map_corners)[0]

    def many(self, jobs, map_corners=map):
        """The results of several candidates, every corner of every candidate through one map."""
        prepared = [self.prepare(job) for job in jobs]
        runs = [(result.index, corner, cell_text) for result, cell_text in prepared if cell_text for corner in self.corners]
        outcomes = iter(list(map_corners(lambda run: self.corner(*run), runs)))
        for result, cell_text in prepared:
            if cell_text:
                self.finish(result, [next(outcomes) for _ in self.corners])
        return [result for result, _ in prepared]

    def prepare(self, job):
        """(result, the wired cell's netlist) of a candidate; a candidate that can't be sized or drawn comes back with its
        reason and no netlist."""
        index, x = job
        result = Result(index, [float(value) for value in x], math.nan)
        try:
            design = design_of(x, self.rz_width)
        except (OptimiseError, sizing.SizingError) as error:
            result.reason = f"sizing: {error}"
            return result, None
        result.area = design.active_area
        began = time.perf_counter()
        try:
            result.box, result.plan = self.box_of(design)
        except layout.LayoutError as error:
            result.reason = f"layout: {_short(error)}"
            return result, None
        finally:
            result.box_seconds = time.perf_counter() - began
        return result, wired_cell(design, self.capacitance)

    def finish(self, result, outcomes):
        """The candidate's margins from the outcome of each corner, in the order of the corners."""
        results = {}
        for corner, outcome in zip(self.corners, outcomes):
            if isinstance(outcome, Exception):
                result.reason = f"{corner.name}: {_short(outcome)}"
                return
            results[corner.name] = outcome
        names = [corner.name for corner in self.corners]
        boxed = {(row.name, BOX): row.margin(result.box) for row in self.boxes}
        try:
            result.margins = margins(results, names, self.stepped, self.mode) | boxed
        except runner.SimulationError as error:
            result.reason = _short(error)
            return
        result.current = max(results[name]["idd"] for name in names)
        result.fallbacks = sum(figures.fallbacks for figures in results.values())
        for name, figures in results.items():
            result.figures[name] = dict(figures.values)
            if name in self.stepped:
                result.figures[name].update(process_db=figures.process_db, offset_3sigma_mv=figures.offset_3sigma_mv,
                                            sigma_x=figures.report.sigma_x)
                if self.mode == "worstcase":
                    result.figures[name]["worst_case_db"] = figures.worst_case_db

    def corner(self, index, corner, cell_text):
        try:
            return batch.run(corner, Path(self.folder, f"{index:05d}", corner.name), cell_text,
                             with_steps=corner.name in self.stepped)
        except (runner.SimulationError, kit.KitError) as error:
            return error


def _short(error):
    return re.sub(r"\s+", " ", str(error))[:300]


class LocalPool:
    """Threads over every corner of every candidate of a batch: each thread waits on its own ngspice run. It takes the
    place of pymoo's parallelisation, which hands a whole candidate to a thread."""

    def __init__(self, workers=None):
        self.pool = ThreadPool(workers or runner.cores())

    def __call__(self, evaluation, jobs):
        if hasattr(evaluation, "many"):
            return evaluation.many(jobs, lambda function, runs: self.pool.map(function, runs, chunksize=1))
        return self.pool.map(evaluation, jobs, chunksize=1)

    def close(self):
        self.pool.close()


def local_pool(workers=None):
    """(parallel, the pool to close) on this machine."""
    parallel = LocalPool(workers)
    return parallel, parallel


class SizingProblem(Problem):
    """The sizing problem in the search's coordinates. A design already run is answered from the cache and does not
    count as an evaluation."""

    def __init__(self, evaluation, parallel, objectives=("area",), space=None):
        self.evaluation, self.parallel, self.objectives = evaluation, parallel, objectives
        self.space = space or SPACE
        self.keys = evaluation.keys
        low, high = self.space.bounds()
        super().__init__(n_var=len(self.space.variables), n_obj=len(objectives), n_ieq_constr=len(self.keys), xl=low, xu=high)
        self.results, self.seen = [], {}

    def designs(self, designs):
        """The result of each design vector; those not run yet are run together and numbered in their order."""
        designs = [self.space.snap(x) for x in designs]
        jobs = []
        for x in designs:
            key = tuple(x)
            if key not in self.seen and all(key != tuple(job[1]) for job in jobs):
                jobs.append((len(self.results) + len(jobs), x))
        fresh = list(self.parallel(self.evaluation, jobs)) if jobs else []
        for result in fresh:
            self.seen[tuple(result.x)] = result
        self.results += fresh
        return [self.seen[tuple(x)] for x in designs]

    def _evaluate(self, U, out, *args, **kwargs):
        found = self.designs([self.space.external(u) for u in U])
        out["F"] = np.array([self.objective_values(result) for result in found])
        out["G"] = np.array([self.constraint_values(result) for result in found])

    def objective_values(self, result):
        values = {"area": result.area, "box": result.box, "current": result.current}
        return [values[name] if math.isfinite(values[name]) else FAILED * 1e3 for name in self.objectives]

    def constraint_values(self, result, failed=FAILED):
        if result.reason:
            return [failed] * len(self.keys)
        return [-result.margins[(row.name, corner)] / row.scale for row, corner in self.keys]


def least(results, key):
    """The result of least active area, box or current; equal values go to the earlier evaluation."""
    if key not in ("area", "box", "current"):
        raise OptimiseError(f"no figure named {key!r} to rank by")
    results = list(results)
    if not results:
        raise OptimiseError("no candidate to choose from")
    return min(results, key=lambda result: (getattr(result, key), result.index))


def check_objective(objective):
    if objective not in OBJECTIVES:
        raise OptimiseError(f"no objective named {objective!r}; the objectives are {', '.join(OBJECTIVES)}")


def best_so_far(results, objective="area"):
    """The feasible result of least objective, or with none feasible the one of least violation; None with no result."""
    feasible = [result for result in results if result.feasible]
    if feasible:
        return least(feasible, objective)
    ran = [result for result in results if not result.reason]
    if not ran:
        return None
    return min(ran, key=lambda result: (sum(max(0.0, -value) for value in result.margins.values()), result.index))


def front(results):
    """The feasible results that no other feasible result beats in both area and current."""
    feasible = [result for result in results if result.feasible]
    kept = []
    for result in feasible:
        beaten = any(other.area <= result.area and other.current <= result.current and
                     (other.area < result.area or other.current < result.current) for other in feasible)
        if not beaten:
            kept.append(result)
    return sorted(kept, key=lambda result: (result.area, result.index))
