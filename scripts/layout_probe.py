"""Layouts of sizings drawn around the committed one, each built, put through the sign-off's DRC and LVS and the
project's ring check, with its box against its active area:  .venv/bin/python scripts/layout_probe.py build/probe
"""
import argparse
import json
import subprocess
import sys
from multiprocessing.pool import ThreadPool
from pathlib import Path

import klayout.db as db

from contra_mode import search, sizing, space
from contra_mode.layout import rules

ROOT = Path(__file__).resolve().parent.parent

CONFIG = """include = "signoff/bbamp.limits.toml"
name = "{name}"

[[cell]]
name = "bbamp"
layout = "{gds}"
schematic = "{netlist}"
ports = "VDD VSS INP INN OUT IBIAS"
parasitics = "rc"
"""


def draws(count, seed):
    """Sizing texts of count draws around the committed sizing, as the optimiser's first generation makes them."""
    start = sizing.load(ROOT / "design/bbamp.toml")
    vectors = search.initial(space.vector_of(start), count + 1, seed)[1:]
    return [space.sizing_text(vector, start.rz.w, f"# probe draw {index + 1}, seed {seed}")
            for index, vector in enumerate(vectors)]


def statuses(path):
    """{"drc": ..., "lvs": ...} from a sign-off report; a missing or unreadable report, or a check missing from it,
    is written down as such, never as a pass."""
    try:
        checks = json.loads(Path(path).read_text())["checks"]
        return {check: checks[check]["status"] if check in checks else "not run" for check in ("drc", "lvs")}
    except FileNotFoundError:
        return dict.fromkeys(("drc", "lvs"), "no report")
    except (ValueError, KeyError, TypeError):
        return dict.fromkeys(("drc", "lvs"), "unreadable report")


def table(found):
    """The probe's lines and whether any sizing failed; a sizing passes only where it was drawn and DRC, LVS and the
    ring check all passed."""
    lines = ["| sizing | active area (um2) | box (um) | box (um2) | box / active area | DRC | LVS | rings |",
             "|---|---|---|---|---|---|---|---|"]
    failed, ratios = not found, []
    for name, active, box, drc, lvs, rings, reason in found:
        if box is None:
            lines.append(f"| {name} | {active:.1f} | not drawn: {reason} | | | {drc} | {lvs} | {rings} |")
            failed = True
            continue
        ratios.append((box.area() / active, name))
        lines.append(f"| {name} | {active:.1f} | {box.width():.2f} x {box.height():.2f} | {box.area():.1f} | "
                     f"{box.area() / active:.2f} | {drc} | {lvs} | {rings} |")
        failed |= (drc, lvs, rings) != ("pass", "pass", "pass")
    if ratios:
        worst = max(ratios)
        lines.append(f"worst box / active area: {worst[0]:.2f} ({worst[1]})")
    lines.append("probe: " + ("FAIL" if failed else "PASS"))
    return lines, failed


def probe(job):
    """(name, active area, box, DRC, LVS, rings, reason) of one sizing."""
    name, text, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    paths = {key: folder / f"bbamp.{key}" for key in ("toml", "spice", "gds")}
    paths["toml"].write_text(text)
    design = sizing.load(paths["toml"])
    built = subprocess.run([sys.executable, "-m", "contra_mode", "build", "--sizing", str(paths["toml"]),
                            "--netlist", str(paths["spice"]), "--gds", str(paths["gds"])],
                           cwd=ROOT, capture_output=True, text=True)
    if built.returncode:
        return name, design.active_area, None, "not run", "not run", "not run", built.stderr.strip().splitlines()[-1]
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    box = layout.top_cell().dbbox()
    config = folder / "signoff.toml"
    relative = {key: path.resolve().relative_to(ROOT).as_posix() for key, path in paths.items()}
    config.write_text(CONFIG.format(name=name, gds=relative["gds"], netlist=relative["spice"]))
    report = ROOT / "build/signoff" / name / "report.json"
    report.unlink(missing_ok=True)
    subprocess.run(["signoff", "run", str(config.resolve().relative_to(ROOT)), "--only", "drc,lvs"], cwd=ROOT,
                   capture_output=True, text=True)
    status = statuses(report)
    try:
        rings = "pass" if all(ring.passed for ring in rules.check(paths["gds"])) else "fail"
    except rules.RuleError as error:
        rings = f"fail ({error})"
    return name, design.active_area, box, status["drc"], status["lvs"], rings, ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--count", type=int, default=12)
    parser.add_argument("--seed", type=int, default=5)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--sizing", type=Path, action="append", default=[], help="a sizing file to probe beside the draws")
    arguments = parser.parse_args(argv)
    jobs = [(f"probe-{index + 1}", text, arguments.folder / f"{index + 1}") for index, text in enumerate(draws(arguments.count, arguments.seed))]
    jobs += [(f"probe-{path.stem}", path.read_text(), arguments.folder / path.stem) for path in arguments.sizing]
    with ThreadPool(arguments.workers) as pool:
        found = pool.map(probe, jobs)
    lines, failed = table(found)
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
