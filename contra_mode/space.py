import math
from dataclasses import dataclass

import numpy as np

from . import sizing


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
    def __init__(self, variables, family=None, widths=None, together=()):
        self.variables = list(variables)
        self.family = family  # x -> a key of the design's family, the GA's designs of which share one polish
        self.widths = dict(widths or {})  # a count: the finger width whose product with it a move of the count keeps
        self.together = tuple(together)  # pairs of counts that also move together, keeping their ratio
        self.log = np.array([variable.scale == "log" for variable in self.variables])
        self.count = np.array([variable.scale == "count" for variable in self.variables])
        self.step = np.array([variable.step for variable in self.variables])
        self.low = np.array([variable.low for variable in self.variables])
        self.high = np.array([variable.high for variable in self.variables])
        self.index = {variable.name: index for index, variable in enumerate(self.variables)}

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

    def counts(self, x):
        return tuple(int(round(value)) for value in np.asarray(x, dtype=float)[self.count])

    def neighbours(self, x):
        """The designs one count move from x: each count one finger up and down (a count with a finger width keeps
        their product), then each pair of self.together moved by one finger of the first at their ratio."""
        x = self.snap(x)
        found = []

        def add(y):
            y = self.snap(y)
            if self.counts(y) != self.counts(x) and not any(np.array_equal(y, other) for other in found):
                found.append(y)

        for index in np.flatnonzero(self.count):
            name = self.variables[index].name
            for step in (-1, 1):
                value = x[index] + step
                if not self.low[index] <= value <= self.high[index]:
                    continue
                y = x.copy()
                y[index] = value
                if name in self.widths:
                    width = self.index[self.widths[name]]
                    y[width] = x[width] * x[index] / value
                add(y)
        for first, second in self.together:
            i, j = self.index[first], self.index[second]
            for step in (-1, 1):
                value = x[i] + step
                other = round(x[j] * value / x[i])
                if self.low[i] <= value <= self.high[i] and self.low[j] <= other <= self.high[j]:
                    y = x.copy()
                    y[i], y[j] = value, other
                    add(y)
        return found


    def keeps_width(self, x, y):
        """Whether every count that differs between x and y is one whose move keeps its finger width."""
        changed = [self.variables[index].name for index in np.flatnonzero(self.count)
                   if round(x[index]) != round(y[index])]
        return bool(changed) and all(name in self.widths for name in changed)


def currents(x):
    """The tail's, the sink's and the bias diode's counts, which set the two stages' currents from IBIAS."""
    value = dict(zip(NAMES, x))
    return tuple(int(round(value[name])) for name in ("tail.ng", "sink.ng", "bias.ng"))


SPACE = Space(VARIABLES, currents, widths={"pair.ng": "pair.finger", "mirror.ng": "mirror.finger"},
              together=[("tail.ng", "sink.ng")])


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
