import csv
import math
import re
import subprocess
import time
import tomllib
from dataclasses import dataclass, field
from fractions import Fraction
from multiprocessing.pool import ThreadPool
from pathlib import Path

import numpy as np
from pymoo.algorithms.moo.nsga2 import NSGA2
from pymoo.algorithms.soo.nonconvex.ga import GA
from pymoo.algorithms.soo.nonconvex.nelder import NelderMead
from pymoo.algorithms.soo.nonconvex.pattern import PatternSearch, calc_sign, exploration_move, pattern_move
from pymoo.core.individual import Individual
from pymoo.core.population import Population
from pymoo.core.problem import Problem
from pymoo.core.replacement import is_better
from pymoo.core.repair import Repair
from pymoo.core.termination import NoTermination
from pymoo.parallelization.starmap import StarmapParallelization

from . import batch, kit, netlist, runner, sizing
from .layout import bbamp as layout

ROOT = kit.ROOT
FAILED = 1e3  # every constraint of a candidate whose run failed, in units of the row's scale
WIRING_FLOOR = 20.0  # fF on stage1, mirror and OUT until an extraction gives more
WIRED_NETS = ("stage1", "mirror", "OUT")
POPULATION = 40
START_SPREAD = 3.0  # the first generation's draws lie within this factor of the start design
LOCAL_SHARE = 0.6  # of the budget, for the local search after the GA
LOCAL_DELTA = 0.1  # Hooke and Jeeves' first step, a share of each coordinate's range
FAMILY_REACH = 0.5  # a family's best within this share of the best area gets its own local search
FAMILY_STARTS = 4
LOCAL_METHODS = ("nelder", "pattern")  # pymoo's NelderMead, or its Hooke and Jeeves with grid steps
LOCAL_METHOD = "nelder"
ASKS_PER_EVALUATION = 20  # a run that asks this many times its budget without reaching it fails


class OptimiseError(ValueError):
    pass


# VARIABLES
# The sink and the bias diode are counts of the tail's unit and the second-stage device is a count of the mirror's
# fingers, so that the first stage stays balanced over the corners: the second stage's count is trim times the one
# that gives it the mirror's current density. Widths and lengths snap to STEP, a multiple of the layout's grid.
STEP = 0.01  # um
PASSIVE_STEP = 0.1  # um
CAPACITOR = (sizing.LIMITS["cc_side"][0], 50.0)  # um a side
RESISTOR = (2.0, 80.0)  # um long, at the start design's width
TRIM = (0.8, 1.25)


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    step: float  # 1 for a count
    scale: str = "log"  # log, linear or count: how the search moves it


def variables():
    finger, length = sizing.LIMITS["w_finger"], sizing.LIMITS["l"]
    return [
        Variable("pair.finger", *finger, STEP), Variable("pair.l", *length, STEP), Variable("pair.ng", 1, 16, 1, "count"),
        Variable("mirror.finger", *finger, STEP), Variable("mirror.l", *length, STEP),
        Variable("mirror.ng", 1, 16, 1, "count"), Variable("second.trim", *TRIM, 0.01, "linear"),
        Variable("unit.finger", *finger, STEP), Variable("unit.l", *length, STEP),
        Variable("tail.ng", 1, 16, 1, "count"), Variable("sink.ng", 1, 32, 1, "count"), Variable("bias.ng", 1, 8, 1, "count"),
        Variable("cc.w", *CAPACITOR, PASSIVE_STEP), Variable("cc.l", *CAPACITOR, PASSIVE_STEP),
        Variable("rz.l", *RESISTOR, PASSIVE_STEP),
    ]


VARIABLES = variables()
NAMES = [variable.name for variable in VARIABLES]


def grid(variable):
    """The least and greatest whole count of the variable's step inside its bounds."""
    return math.ceil(round(variable.low / variable.step, 6)), math.floor(round(variable.high / variable.step, 6))


def snap(x):
    """The nearest vector that the layout generator draws, inside the bounds."""
    return SPACE.snap(x)


# SEARCH SPACE
# The search moves widths, lengths and the passives' sides on a log scale, because the sizes span two decades, and
# the trim and the counts as they are. A count stays whole: the repair snaps every vector before it is run.
class Space:
    def __init__(self, variables, family=None):
        self.variables = list(variables)
        self.family = family  # x -> a key of the design's family, whose whole counts the local search keeps
        self.log = np.array([variable.scale == "log" for variable in self.variables])
        self.step = np.array([variable.step for variable in self.variables])
        self.low = np.array([variable.low for variable in self.variables])
        self.high = np.array([variable.high for variable in self.variables])

    def snap(self, x):
        """The nearest vector on the grid, inside the bounds."""
        x = np.asarray(x, dtype=float).copy()
        for index, variable in enumerate(self.variables):
            low, high = grid(variable)
            count = min(max(round(x[index] / variable.step), low), high)
            x[index] = round(count * variable.step, 6)
        return x

    def internal(self, x):
        """The search's coordinates of a design vector."""
        x = np.asarray(x, dtype=float)
        return np.where(self.log, np.log(np.maximum(x, 1e-12)), x)

    def external(self, u):
        """The snapped design vector of search coordinates."""
        u = np.asarray(u, dtype=float)
        return self.snap(np.where(self.log, np.exp(np.minimum(u, 50.0)), u))

    def bounds(self):
        return self.internal(self.low), self.internal(self.high)

    def least_steps(self, x):
        """The smallest move of each search coordinate that changes the snapped design at x."""
        x = np.asarray(x, dtype=float)
        return np.where(self.log, np.log1p(self.step / np.maximum(x, self.step)), self.step)


def current_ratio(x):
    """The tail's current over IBIAS, as a fraction of the two counts."""
    value = dict(zip(NAMES, x))
    return Fraction(int(round(value["tail.ng"])), int(round(value["bias.ng"])))


SPACE = Space(VARIABLES, current_ratio)


def check_vector(x):
    values = np.asarray(x, dtype=float) if _numeric(x) else None
    if values is None or values.shape != (len(VARIABLES),):
        raise OptimiseError(f"a candidate is a vector of {len(VARIABLES)} numbers ({', '.join(NAMES)}), got {x!r}")
    for value, variable in zip(values, VARIABLES):
        if not math.isfinite(value):
            raise OptimiseError(f"{variable.name} = {value} is not a finite number")
        if not variable.low - 1e-9 <= value <= variable.high + 1e-9:
            raise OptimiseError(f"{variable.name} = {value:g} lies outside {variable.low:g} to {variable.high:g}")
    return values


def _numeric(x):
    try:
        np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        return False
    return True


def second_fingers(mirror, tail, sink, trim):
    """Fingers of the second-stage device: trim times those that carry the sink's current at the mirror's density."""
    return max(1, round(trim * 2 * mirror * sink / tail))


def roles(x):
    """(finger width, length, fingers) of each role, and the capacitor's sides and the resistor's length."""
    value = dict(zip(NAMES, check_vector(x)))
    count = {name: int(round(value[f"{name}.ng"])) for name in ("pair", "mirror", "tail", "sink", "bias")}
    count["second"] = second_fingers(count["mirror"], count["tail"], count["sink"], value["second.trim"])
    shape = {"pair": "pair", "mirror": "mirror", "second": "mirror", "tail": "unit", "sink": "unit", "bias": "unit"}
    found = {role: (value[f"{shape[role]}.finger"], value[f"{shape[role]}.l"], count[role]) for role in sizing.TRANSISTORS}
    return found, (value["cc.w"], value["cc.l"]), value["rz.l"]


def sizing_text(x, rz_width, header=""):
    transistors, capacitor, length = roles(x)
    lines = [header] if header else []
    for role, (finger, l, fingers) in transistors.items():
        lines += [f"[{role}]", f"w = {_um(finger * fingers)}", f"l = {_um(l)}", f"ng = {fingers}", ""]
    lines += ["[cc]", f"w = {_um(capacitor[0])}", f"l = {_um(capacitor[1])}", "",
              "[rz]", f"w = {_um(rz_width)}", f"l = {_um(length)}"]
    return "\n".join(lines) + "\n"


def _um(value):
    value = round(value, 6)
    return f"{value:.1f}" if value == int(value) else f"{value:.6g}"


def design_of(x, rz_width):
    return sizing.parse(sizing_text(x, rz_width), "candidate")


def vector_of(design):
    """The variables of a design whose sink and bias diode share the tail's unit and whose second stage the mirror's."""
    t = design.transistors
    finger = {role: t[role].w / t[role].ng for role in t}
    for role, unit in (("second", "mirror"), ("sink", "tail"), ("bias", "tail")):
        if not (math.isclose(finger[role], finger[unit], rel_tol=1e-6) and math.isclose(t[role].l, t[unit].l, rel_tol=1e-6)):
            raise OptimiseError(f"{design.source}: [{role}] is not drawn from the fingers of [{unit}], "
                                "which the optimiser's variables need")
    base = 2 * t["mirror"].ng * t["sink"].ng / t["tail"].ng
    x = np.array([finger["pair"], t["pair"].l, t["pair"].ng, finger["mirror"], t["mirror"].l, t["mirror"].ng,
                  t["second"].ng / base, finger["tail"], t["tail"].l, t["tail"].ng, t["sink"].ng, t["bias"].ng,
                  design.cc.w, design.cc.l, design.rz.l])
    if second_fingers(t["mirror"].ng, t["tail"].ng, t["sink"].ng, snap(x)[6]) != t["second"].ng:
        raise OptimiseError(f"{design.source}: [second] has {t['second'].ng} fingers, which no trim gives")
    return x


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
ENGINES = ("pymoo", "optuna")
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
        index, x = job
        result = Result(index, [float(value) for value in x], math.nan)
        try:
            design = design_of(x, self.rz_width)
        except (OptimiseError, sizing.SizingError) as error:
            result.reason = f"sizing: {error}"
            return result
        result.area = design.active_area
        began = time.perf_counter()
        try:
            result.box, result.plan = self.box_of(design)
        except layout.LayoutError as error:
            result.reason = f"layout: {_short(error)}"
            return result
        finally:
            result.box_seconds = time.perf_counter() - began
        boxed = {(row.name, BOX): row.margin(result.box) for row in self.boxes}
        cell_text = wired_cell(design, self.capacitance)
        outcomes = list(map_corners(lambda corner: self.corner(index, corner, cell_text), self.corners))
        results = {}
        for corner, outcome in zip(self.corners, outcomes):
            if isinstance(outcome, Exception):
                result.reason = f"{corner.name}: {_short(outcome)}"
                return result
            results[corner.name] = outcome
        names = [corner.name for corner in self.corners]
        try:
            result.margins = margins(results, names, self.stepped, self.mode) | boxed
        except runner.SimulationError as error:
            result.reason = _short(error)
            return result
        result.current = max(results[name]["idd"] for name in names)
        result.fallbacks = sum(figures.fallbacks for figures in results.values())
        for name, figures in results.items():
            result.figures[name] = dict(figures.values)
            if name in self.stepped:
                result.figures[name].update(process_db=figures.process_db, offset_3sigma_mv=figures.offset_3sigma_mv,
                                            sigma_x=figures.report.sigma_x)
                if self.mode == "worstcase":
                    result.figures[name]["worst_case_db"] = figures.worst_case_db
        return result

    def corner(self, index, corner, cell_text):
        try:
            return batch.run(corner, Path(self.folder, f"{index:05d}", corner.name), cell_text,
                             with_steps=corner.name in self.stepped)
        except (runner.SimulationError, kit.KitError) as error:
            return error


def _short(error):
    return re.sub(r"\s+", " ", str(error))[:300]


def local_pool(workers=None):
    """pymoo's starmap parallelisation over threads: each thread waits on its own ngspice runs."""
    pool = ThreadPool(workers or runner.cores())
    return StarmapParallelization(pool.starmap), pool


class SizingProblem(Problem):
    """The sizing problem in the search's coordinates. A design already run is answered from the cache and does not
    count as an evaluation."""

    def __init__(self, evaluation, parallel, objectives=("area",), space=None):
        self.evaluation, self.parallel, self.objectives = evaluation, parallel, objectives
        self.space = space or SPACE
        self.keys = evaluation.keys
        self.corner_map = None  # while set, a candidate's corners run at once through it (the local search)
        self.local_map = None  # the pool's map that the local search sets as corner_map
        low, high = self.space.bounds()
        super().__init__(n_var=len(self.space.variables), n_obj=len(objectives), n_ieq_constr=len(self.keys), xl=low, xu=high)
        self.results, self.seen = [], {}

    def _evaluate(self, U, out, *args, **kwargs):
        designs = [self.space.external(u) for u in U]
        jobs = []
        for x in designs:
            key = tuple(x)
            if key not in self.seen and all(key != tuple(job[1]) for job in jobs):
                jobs.append((len(self.results) + len(jobs), x))
        if self.corner_map is not None:
            fresh = [self.evaluation(job, self.corner_map) for job in jobs]
        else:
            fresh = self.parallel(self.evaluation, jobs) if jobs else []
        for result in fresh:
            self.seen[tuple(result.x)] = result
        self.results += fresh
        found = [self.seen[tuple(x)] for x in designs]
        out["F"] = np.array([self.objective_values(result) for result in found])
        out["G"] = np.array([self.constraint_values(result) for result in found])

    def new_designs(self, infills):
        """How many designs of the individuals, or of one individual, have not been run yet."""
        individuals = [infills] if isinstance(infills, Individual) else list(infills)
        return len({tuple(self.space.external(each.X)) for each in individuals} - set(self.seen))

    def objective_values(self, result):
        values = {"area": result.area, "box": result.box, "current": result.current}
        return [values[name] if math.isfinite(values[name]) else FAILED * 1e3 for name in self.objectives]

    def constraint_values(self, result):
        if result.reason:
            return [FAILED] * len(self.keys)
        return [-result.margins[(row.name, corner)] / row.scale for row, corner in self.keys]


class Snap(Repair):
    """Every search vector moved onto the coordinates of its snapped design."""

    def _do(self, problem, X, **kwargs):
        return np.array([problem.space.internal(problem.space.external(u)) for u in X])


class GridPatternSearch(PatternSearch):
    """pymoo's Hooke and Jeeves search, with each move at least one grid step of its coordinate. It has converged
    when an exploration at the least steps finds nothing better."""

    def __init__(self, space, **kwargs):
        super().__init__(**kwargs)
        self.space, self.converged, self._least = space, False, False

    def _floored(self, point):
        least = self.space.least_steps(self.space.external(point.X))
        self._least = bool(np.all(self._rho * self._delta <= least * (1 + 1e-9)))
        return np.maximum(self._delta, least / self._rho)

    def _next(self):
        if not is_better(self._explr, self._center):
            if self._least:
                self.converged = True
                return
            self.n_not_improved += 1
            self._rho = self.init_rho ** self.n_not_improved
            delta = self._floored(self._center)
            self._explr = yield from exploration_move(self.problem, self._center, self._sign, delta, self._rho,
                                                      random_state=self.random_state)
        else:
            self._direction = self._explr.X - self._center.X
            self._center = self._explr
            self._trial = yield pattern_move(self.problem, self._center, self._direction, self.step_size)
            self._sign = calc_sign(self._direction)
            delta = self._floored(self._trial)
            self._explr = yield from exploration_move(self.problem, self._trial, self._sign, delta, self._rho,
                                                      random_state=self.random_state)
        self.pop = Population.create(self._center, self._explr)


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
    local: float = None  # the local search's share, where it was given
    label: str = ""
    objective: str = "area"

    def best(self):
        feasible = [result for result in self.results if result.feasible]
        return least(feasible, self.objective) if feasible else None

    @property
    def box_seconds(self):
        """Wall time that the candidates' boxes took, in all."""
        return sum(result.box_seconds for result in self.results)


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
        raise OptimiseError(f"the local search's share of the budget must lie from 0 to 1, got {local!r}")
    if local and (engine != "pymoo" or pareto):
        raise OptimiseError("the local search follows pymoo's GA on the area only")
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
    problem.local_map = owned.map if owned is not None else None
    population = min(population, evaluations)
    sampling = initial(vector_of(start_design), population, seed)
    history = folder / "history.csv"
    began = time.monotonic()
    echo(f"optimise: {engine}, {mode} mode, least {objective}, {evaluations} evaluations, seed {seed}, population {population}, "
         f"{workers or runner.cores()} workers, {len(problem.keys)} constraints at {', '.join(corner.name for corner in chosen)}")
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
              start=str(start) if start else None, local=local, objective=objective)
    if pareto:
        run.front = front(problem.results)
        write_history(folder / "front.csv", run.front, "front", mode=mode)
    return run


def pymoo_loop(problem, evaluations, seed, sampling, pareto, history, echo, local=None, method=None):
    """pymoo's GA (or NSGA-II) in the search's coordinates, then for a single objective the local search from its best
    with the share of the budget that local gives (LOCAL_SHARE by default)."""
    local = (0 if pareto else LOCAL_SHARE) if local is None else local
    space = problem.space
    kind = NSGA2 if pareto else GA
    algorithm = kind(pop_size=len(sampling), sampling=np.array([space.internal(x) for x in sampling]), repair=Snap(),
                     eliminate_duplicates=True)
    algorithm.setup(problem, termination=NoTermination(), seed=seed)
    global_budget = max(min(len(sampling), evaluations), evaluations - int(round(local * evaluations)))  # the first generation whole
    generation, asks = 0, 0
    while len(problem.results) < global_budget:
        offspring = algorithm.ask()
        asks += len(offspring)
        if asks > ASKS_PER_EVALUATION * evaluations:
            raise OptimiseError(f"the GA asked {asks} times and proposed only {len(problem.results)} new candidates")
        offspring = offspring[:global_budget - len(problem.results)]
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
        refine(problem, evaluations, seed, history, echo, generation, method or LOCAL_METHOD)


def refine(problem, evaluations, seed, history, echo, generation=0, method=LOCAL_METHOD):
    """The local search, one design at a time with its corners at once. The simplex can't change a whole count, so it
    starts first from the best feasible design of each family (bbamp's tail-to-bias ratio) within FAMILY_REACH of the
    best, each with an equal share of what is left, then again from the best while a restart still gains."""
    if method not in LOCAL_METHODS:
        raise OptimiseError(f"no local search named {method!r}; the local searches are {', '.join(LOCAL_METHODS)}")
    problem.corner_map = problem.local_map
    try:
        state = {"generation": generation, "restart": 0}
        objective = problem.objectives[0]
        starts = family_starts(problem.results, problem.space, objective)
        if len(starts) > 1:
            share = (evaluations - len(problem.results)) // (len(starts) + 1)
            for start in starts:
                limit = min(evaluations, len(problem.results) + share)
                local_run(problem, start, limit, evaluations, seed, method, history, echo, state)
        while len(problem.results) < evaluations:
            start = best_so_far(problem.results, objective)
            if start is None:
                return
            local_run(problem, start, evaluations, evaluations, seed, method, history, echo, state)
            if best_so_far(problem.results, objective).index == start.index:
                return
    finally:
        problem.corner_map = None


def family_starts(results, space, objective="area"):
    """The best feasible result of each family by the objective, least first, for families within FAMILY_REACH of the
    best."""
    feasible = [result for result in results if result.feasible]
    if not feasible or space.family is None:
        return []
    value = lambda result: getattr(result, objective)  # noqa: E731
    best = {}
    for result in sorted(feasible, key=lambda result: (value(result), result.index)):
        best.setdefault(space.family(result.x), result)
    found = sorted(best.values(), key=lambda result: (value(result), result.index))
    return [result for result in found if value(result) <= value(found[0]) * (1 + FAMILY_REACH)][:FAMILY_STARTS]


def local_run(problem, start, limit, evaluations, seed, method, history, echo, state):
    """One local search from a result until it converges or the results reach limit."""
    mode = problem.evaluation.mode
    x0 = np.array([problem.space.internal(start.x)])
    if method == "nelder":
        search = NelderMead(x0=x0)
        search.setup(problem, seed=seed + state["restart"])
        search.converged = False
    else:
        search = GridPatternSearch(problem.space, init_delta=LOCAL_DELTA, x0=x0)
        search.setup(problem, termination=NoTermination(), seed=seed + state["restart"])
    asks = 0
    while len(problem.results) < limit and not search.converged:
        if method == "nelder" and search.termination.has_terminated():
            search.converged = True
            break
        infills = search.infill()
        if infills is None:
            search.advance()
            continue
        asks += 1
        if asks > ASKS_PER_EVALUATION * evaluations:
            raise OptimiseError(f"the local search asked {asks} times without converging")
        if problem.new_designs(infills) > limit - len(problem.results):
            break
        first = len(problem.results)
        search.evaluator.eval(problem, infills)
        search.advance(infills=infills)
        if len(problem.results) > first and history is not None:
            write_history(history, problem.results[first:], state["generation"], append=state["generation"] > 0,
                          mode=mode, phase="local")
            state["generation"] += 1
    objective = problem.objectives[0]
    echo(local_line(state["restart"], start, problem.results, best_so_far(problem.results, objective), search.converged,
                    objective))
    state["restart"] += 1


def best_so_far(results, objective="area"):
    """The feasible result of least objective, or with none feasible the one of least violation; None with no result."""
    feasible = [result for result in results if result.feasible]
    if feasible:
        return least(feasible, objective)
    ran = [result for result in results if not result.reason]
    if not ran:
        return None
    return min(ran, key=lambda result: (sum(max(0.0, -value) for value in result.margins.values()), result.index))


def local_line(restart, start, results, best, converged, objective="area"):
    state = "converged" if converged else "stopped at its budget"
    text = (f"local search {restart} from evaluation {start.index} ({getattr(start, objective):.1f} um2 {objective}): {state} "
            f"after {len(results)} evaluations")
    if best is None or not best.feasible:
        return text + ", no feasible candidate yet"
    return text + f", best {objective} {getattr(best, objective):.1f} um2 (evaluation {best.index}, {best.area:.1f} um2 active, box {best.box:.1f} um2)"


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


HISTORY_COLUMNS = ("evaluation", "generation", "phase", "feasible", "area_um2", "box_um2", "plan", "current_ua", "fallbacks",
                   "reason")  # then the variables and each constraint's margin


def write_history(path, results, generation, append=False, mode="process", phase="global"):
    names = [corner.name for corner in kit.corners()]
    keys = [(row.name, corner) for row, corner in every_key(names, stepped_corners(), mode)]
    with open(path, "a" if append else "w", newline="") as handle:
        writer = csv.writer(handle)
        if not append:
            writer.writerow([*HISTORY_COLUMNS, *NAMES, *[f"margin:{name}@{corner}" for name, corner in keys]])
        for result in results:
            writer.writerow([result.index, generation, phase, int(result.feasible), f"{result.area:.3f}", f"{result.box:.3f}",
                             result.plan, f"{result.current:.4f}", result.fallbacks, result.reason,
                             *[f"{value:g}" for value in result.x],
                             *[f"{result.margins[key]:.5g}" if key in result.margins else "" for key in keys]])


def _history_field(name, value):
    """A field of a history row as its number; margins may be empty, where the candidate failed to run."""
    if name in ("evaluation", "generation", "feasible", "fallbacks"):
        return int(value)
    if name.startswith("margin:") and value == "":
        return None
    if name in ("area_um2", "box_um2", "current_ua") or name in NAMES or name.startswith("margin:"):
        return float(value)
    return value


def read_history(path):
    """(evaluation, feasible, active area, box) of each row of a history file, which must hold evaluations 0 to n - 1
    in order.

    The header must hold every column of HISTORY_COLUMNS, and every row must have the header's count of fields and
    every numeric field must parse, so that a file of another kind or a cut row fails with its line number rather than
    giving a figure."""
    path = Path(path)
    if not path.is_file():
        raise OptimiseError(f"history file missing: {path}")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None) or []
        missing = [name for name in HISTORY_COLUMNS if name not in header]
        if missing:
            raise OptimiseError(f"{path}, line 1: the header has no column {missing[0]}, so it is not an optimiser's history")
        found = []
        for fields in reader:
            line = reader.line_num
            if len(fields) != len(header):
                raise OptimiseError(f"{path}, line {line}: {len(fields)} fields where the header has {len(header)}, "
                                    "so the row is cut or garbled")
            row = {}
            for name, value in zip(header, fields):
                try:
                    row[name] = _history_field(name, value)
                except ValueError:
                    raise OptimiseError(f"{path}, line {line}: {name} = {value!r} can't be read") from None
            index, feasible, area, box = row["evaluation"], row["feasible"], row["area_um2"], row["box_um2"]
            if index != len(found) or feasible not in (0, 1) or \
                    (feasible and not all(math.isfinite(value) and value > 0 for value in (area, box))):
                raise OptimiseError(f"{path}, line {line}: evaluation {len(found)} with 0 or 1 for feasible and, "
                                    "if feasible, an area and a box above zero is expected")
            found.append((index, bool(feasible), area, box))
    if not found:
        raise OptimiseError(f"{path} holds no evaluation")
    return found


def best_by_count(path, counts, objective="area"):
    """{N: (least feasible active area or box, its evaluation) among the first N evaluations}; None where none was
    feasible.

    A count beyond the run's length is an error, never the run's last figure."""
    check_objective(objective)
    rows = [(index, ok, area if objective == "area" else box) for index, ok, area, box in read_history(path)]
    found = {}
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise OptimiseError(f"a count of evaluations must be a whole number of 1 or more, got {count!r}")
        if count > len(rows):
            raise OptimiseError(f"{path} holds {len(rows)} evaluations, fewer than {count}")
        feasible = [(area, index) for index, ok, area in rows[:count] if ok]
        found[count] = min(feasible) if feasible else None
    return found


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


def design_text(result, run):
    label = f"run {run.label}" if run.label else "a run"
    header = (f"# Sizing of bbamp, generated by contra_mode.optimise in {label} at commit {commit()} "
              f"({command_line(run)}), evaluation {result.index} of that run, do not edit. "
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
