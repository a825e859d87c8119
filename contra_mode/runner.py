import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|^Undefined parameter|no such command", re.M)


class SimulationError(RuntimeError):
    pass


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in kit.osdi_files()]
    return "\n".join(lines) + "\n"


def environment(folder):
    env = dict(os.environ)
    env["PDK"] = kit.KIT
    env["SPICE_USERINIT_DIR"] = str(folder)
    env["OMP_NUM_THREADS"] = "1"
    return env


def header(corner, params=None, seed=None):
    """Models, temperature and parameters of one corner, as the sign-off command writes them."""
    lines = kit.model_lines(corner, mismatch=seed is not None)
    lines += [f".option seed={seed or 1}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    merged = dict(corner.params)
    merged.update(params or {})
    lines += [f".param {name}={value}" for name, value in merged.items()]
    return "\n".join(lines) + "\n"


def run(deck, folder, minutes=10):
    """Run one deck with batch ngspice in its own folder and return the log."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / "deck.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(folder), capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {minutes} min in {folder}") from error
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {folder}: " + "; ".join(bad[:3] or [f"exit {done.returncode}"]))
    return log


def figures(log):
    """The lines 'name = number' of a log, last value of each name."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found
