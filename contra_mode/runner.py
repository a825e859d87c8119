import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import kit

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|^Undefined parameter|no such command|no such device|"
                   r"^\s*meas\w*\s.*failed|is not available or has zero length|could not find a valid modelname", re.M)
OWN_SETTINGS = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
GUARD_MINUTES = 10


class SimulationError(RuntimeError):
    pass


def cores():
    return max(1, len(os.sched_getaffinity(0)))


def spiceinit():
    """The kit's .spiceinit with our own settings after it."""
    kit.osdi_files()
    path = kit.pdk_root() / "libs.tech/ngspice/.spiceinit"
    if not path.is_file():
        raise kit.KitError(f"the kit's .spiceinit is missing: {path}")
    return path.read_text().rstrip("\n") + "\n\n* contra-mode\n" + "\n".join(OWN_SETTINGS) + "\n"


def ready(corners, mismatch=False):
    """Stop before the first run where ngspice or a part of the kit that the corners need is missing."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    spiceinit()
    for corner in corners:
        kit.model_lines(corner)
        if mismatch:
            kit.model_lines(corner, mismatch=True)
    if mismatch:
        kit.mismatch()


def environment():
    """What every ngspice child is started with, besides the parent's environment."""
    return {"PDK": kit.KIT, "OMP_NUM_THREADS": "1"}


def header(corner, params=None, seed=None):
    """Models, temperature and parameters of one corner, as the sign-off command writes them."""
    lines = kit.model_lines(corner, mismatch=seed is not None)
    lines += [f".option seed={seed or 1}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    merged = dict(corner.params)
    merged.update(params or {})
    lines += [f".param {name}={value}" for name, value in merged.items()]
    return "\n".join(lines) + "\n"


def simulator():
    """spicelib's ngspice, started through env so that each child gets the kit's name."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice is not on PATH")
    prefix = ["env"] + [f"{name}={value}" for name, value in environment().items()]
    return type("KitNgspice", (NGspiceSimulator,), {"spice_exe": prefix + [executable], "_compatibility_mode": None})


def run(deck, folder, minutes=GUARD_MINUTES):
    """Run one deck with batch ngspice in its own folder and return its output."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / "deck.sp"
    path.write_text(deck)
    for stale in ("deck.log", "deck.exe.log", "deck.raw"):
        (folder / stale).unlink(missing_ok=True)
    try:
        code = simulator().run(path, timeout=minutes * 60, cwd=folder, exe_log=True)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past the {minutes} min guard in {folder}") from error
    log = "".join(part.read_text(errors="replace") for part in (folder / "deck.log", folder / "deck.exe.log")
                  if part.is_file())
    (folder / "run.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if code != 0 or bad:
        last = [line.strip() for line in log.splitlines() if line.strip()][-1:]
        raise SimulationError(f"ngspice failed in {folder}: " + "; ".join(bad[:3] or [f"exit {code}"] + last))
    return log


def run_many(jobs, workers=None):
    """Run (deck, folder) pairs over every core, one thread each. Returns each output or its SimulationError."""
    jobs = list(jobs)
    folders = [Path(folder).resolve() for _, folder in jobs]
    if len(set(folders)) != len(folders):
        raise SimulationError("two runs share one run folder")

    def one(job):
        try:
            return run(*job)
        except (SimulationError, kit.KitError) as error:
            return error

    with ThreadPoolExecutor(max_workers=workers or cores()) as pool:
        return list(pool.map(one, jobs))


def figures(log, wanted=()):
    """The lines 'name = number' of a log, last value of each name. A wanted name that is missing is an error."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SimulationError("the run printed no " + ", ".join(missing))
    return found
