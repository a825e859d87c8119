"""Cost of one optimiser candidate: the first designs of the seed-1 start population at every corner.

Run it from a checkout with that checkout's package first on the path, so that two commits can be measured side by
side on the same cores:  PYTHONPATH=. python scripts/candidate_cost.py 14 7 build/cost
"""
import resource
import sys
import time
from multiprocessing.pool import ThreadPool

from contra_mode import kit, optimise, sizing


def main(count, workers, folder):
    start = sizing.load(optimise.ROOT / "design/bbamp_hand.toml")
    designs = optimise.initial(optimise.vector_of(start), 40, 1)[:count]
    evaluation = optimise.Evaluation(folder, optimise.wiring(), tuple(kit.corners()), optimise.stepped_corners(),
                                     start.rz.w)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = time.monotonic()
    with ThreadPool(workers) as pool:
        results = pool.map(evaluation, list(enumerate(designs)))
    wall = time.monotonic() - began
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    failed = sum(bool(result.reason) for result in results)
    fallbacks = sum(getattr(result, "fallbacks", 0) for result in results)
    print(f"{optimise.ROOT}: {count} candidates on {workers} workers, {wall:.1f} s wall, {cpu:.1f} s of ngspice CPU, "
          f"{cpu / count:.2f} s a candidate, {failed} failed, {fallbacks} operating points by stepping")
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: candidate_cost.py COUNT WORKERS FOLDER")
    sys.exit(main(int(sys.argv[1]), int(sys.argv[2]), sys.argv[3]))
