"""Cost of one optimiser candidate: designs drawn around the hand sizing, each at every corner.

Run it from a checkout with that checkout's package first on the path, so that two commits can be measured side by
side on the same cores:  PYTHONPATH=. python scripts/candidate_cost.py 14 7 build/cost
"""
import math
import resource
import sys
import time
from multiprocessing.pool import ThreadPool

import numpy as np

from contra_mode import evaluation, kit, sizing, space


def draws(start, count, seed=1):
    """The start and draws within a factor of two of it, the trim within 10 %, the same in every checkout."""
    rng = np.random.default_rng(seed)
    names = [variable.name for variable in space.VARIABLES]
    spread = np.array([math.log(1.1) if name == "second.trim" else math.log(2) for name in names])
    low = np.array([variable.low for variable in space.VARIABLES])
    high = np.array([variable.high for variable in space.VARIABLES])
    found = [space.snap(start)]
    while len(found) < count:
        found.append(space.snap(np.clip(start * np.exp(rng.uniform(-spread, spread)), low, high)))
    return found


def main(count, workers, folder):
    start = sizing.load(kit.ROOT / "design/bbamp_hand.toml")
    designs = draws(space.vector_of(start), count)
    wiring = dict.fromkeys(evaluation.WIRED_NETS, 20.0)  # fF, the floor, so that two checkouts run the same circuits
    candidate = evaluation.Evaluation(folder, wiring, tuple(kit.corners()), evaluation.stepped_corners(), start.rz.w)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = time.monotonic()
    with ThreadPool(workers) as pool:
        results = pool.map(candidate, list(enumerate(designs)))
    wall = time.monotonic() - began
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    failed = sum(bool(result.reason) for result in results)
    fallbacks = sum(getattr(result, "fallbacks", 0) for result in results)
    print(f"{kit.ROOT}: {count} candidates on {workers} workers, {wall:.1f} s wall, {cpu:.1f} s of ngspice CPU, "
          f"{cpu / count:.2f} s a candidate, {failed} failed, {fallbacks} operating points by stepping")
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: candidate_cost.py COUNT WORKERS FOLDER")
    sys.exit(main(int(sys.argv[1]), int(sys.argv[2]), sys.argv[3]))
