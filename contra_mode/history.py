import csv
import math
from pathlib import Path

from . import kit
from .evaluation import check_objective, every_key, stepped_corners
from .space import NAMES, OptimiseError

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
