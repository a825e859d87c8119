import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

from . import cmrr, kit, netlist, runner, sizing

ROOT = kit.ROOT
SIZINGS = {"design/bbamp.toml": "make netlist", "design/bbamp_worstcase.toml": "make baseline"}


class UsageError(ValueError):
    pass


# ARGUMENT TYPES

def count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is below 1")
    return value


def terms(text):
    value = int(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{value} is below 0")
    return value


def share(text):
    value = float(text)
    if not 0 <= value <= 1:
        raise argparse.ArgumentTypeError(f"{value:g} lies outside 0 to 1")
    return value


# PATHS
# Every path is checked before the first run, so that a long run never fails at its end on a folder it cannot write.

def needed(path, what):
    if not Path(path).is_file():
        raise UsageError(f"{what} missing: {path}")


def writable(path, folder=False):
    """Refuses a path that can't be written, without making anything."""
    path = Path(path)
    if folder and path.exists() and not path.is_dir():
        raise UsageError(f"{path}: is a file, not a folder")
    if not folder and path.is_dir():
        raise UsageError(f"{path}: is a folder, not a file")
    existing = path if folder and path.is_dir() else path.parent
    while not existing.exists():
        existing = existing.parent
    if not existing.is_dir():
        raise UsageError(f"{path}: can't be made, because {existing} is a file")
    try:
        with tempfile.TemporaryFile(dir=existing):
            pass
    except OSError as error:
        raise UsageError(f"{path}: can't be written ({error.strerror or error})") from None
    if path.is_file() and not os.access(path, os.W_OK):
        raise UsageError(f"{path}: can't be written (no write permission)")


def device_table(design):
    rows = ["| instance | device | W (um) | L (um) | fingers |", "|---|---|---|---|---|"]
    for instance, role, *_ in netlist.CONNECTIONS:
        device = design.transistors[role]
        rows.append(f"| {instance} | {device.device} | {device.w:g} | {device.l:g} | {device.ng} |")
    rows.append(f"| XR1 | rppd | {design.rz.w:g} | {design.rz.l:g} | 1 |")
    rows.append(f"| XC1 | cap_cmim | {design.cc.w:g} | {design.cc.l:g} | 1 |")
    return "\n".join(rows)


def build(arguments):
    design = sizing.load(arguments.sizing)
    writable(arguments.netlist)
    plan = None
    if arguments.no_layout and (arguments.plan or arguments.plans):
        raise UsageError("--plan and --plans draw layouts, which --no-layout leaves out")
    if not arguments.no_layout:
        from .layout import bbamp as layout
        kit.corners()
        writable(arguments.gds)
        try:
            plan = layout.Plan.parse(arguments.plan) if arguments.plan else None
            layout.refuse_undrawable(design)
        except layout.LayoutError as error:
            raise UsageError(f"{arguments.sizing}: {error}, so it can't be laid out") from None
    design = netlist.write(arguments.sizing, arguments.netlist)
    print(f"netlist: {arguments.netlist}")
    print(device_table(design))
    print(f"active area (gates, capacitor, resistor): {design.active_area:.0f} um2")
    if arguments.no_layout:
        return 0
    try:
        if arguments.plans:
            print("\n".join(layout.listing(design)))
        width, height = layout.build(arguments.sizing, arguments.gds, plan)
    except layout.LayoutError as error:
        raise UsageError(f"{arguments.sizing}: no layout is drawn ({error})") from None
    print(f"layout: {arguments.gds}, {width:.3f} um x {height:.3f} um = {width * height:.1f} um2")
    return 0


def _corners(arguments, mismatch=False):
    """The corners asked for, each name checked and the kit made ready before any run."""
    corners = kit.pick(arguments.corner) if arguments.corner else kit.corners()
    runner.ready(corners, mismatch)
    writable(arguments.runs, folder=True)
    return corners


def bench(arguments):
    from . import bench as benches
    for deck in arguments.bench:
        benches.text(deck)
    benches.cell_text(arguments.netlist)
    for corner in _corners(arguments):
        for deck in arguments.bench:
            figures = benches.run(deck, corner, Path(arguments.runs, corner.name, deck), cell=arguments.netlist)
            print(f"{deck} {corner.name}: " + ", ".join(f"{key}={value:.6g}" for key, value in figures.items()))
    return 0


def operating_point(arguments):
    from . import bench as benches
    from . import operating
    benches.cell_text(arguments.netlist)
    for corner in _corners(arguments):
        print(operating.report(corner, Path(arguments.runs, corner.name, "op"), arguments.netlist))
    return 0


def process_cmrr(arguments):
    from . import batch, process
    from . import bench as benches
    cell_text = benches.cell_text(arguments.netlist)
    variables = process.variables(process.devices(cell_text, arguments.netlist), kit.mismatch())
    corners = _corners(arguments)
    print(f"process CMRR of {arguments.netlist}: d from the nominal cm bench, sigma_x from one run for each "
          "mismatch parameter of each transistor at +1 sigma")
    print("pseudo worst case (Sec. II): (|Acm/Adm| + 3 sum |s|)^-1 from the same steps, and Acm/Adm simulated with "
          "every variable at 3 sigma at once in the direction its step gives")
    print("| corner | Acm/Adm | sigma_x | process CMRR | eq. 16 with gdl | eq. 16 / tool | eq. 24 | eq. 24 / tool | balance (mV) "
          "| pseudo worst case | sum abs(s) / sigma_x | all at 3 sigma, simulated |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    reports = []
    for corner in corners:
        report = process.sensitivity(corner, Path(arguments.runs, corner.name, "sensitivity"), arguments.netlist)
        closed = process.closed_forms(corner, Path(arguments.runs, corner.name, "op"), arguments.netlist)
        moved = batch.adverse(corner, Path(arguments.runs, corner.name, "adverse"), cell_text, report.directions())
        reports.append(report)
        spread = sum(abs(term.change) for term in report.terms) / report.sigma_x
        print(f"| {corner.name} | {report.ratio:+.4e} | {report.sigma_x:.4e} | {report.process_db:.2f} dB | "
              f"{closed.ratio_eq16:+.4e} | {closed.ratio_eq16 / report.ratio:.2f}x | {closed.sigma_eq24:.4e} | "
              f"{closed.sigma_eq24 / report.sigma_x:.2f}x | {closed.balance_mv:+.2f} | {report.worst_case_db(variables):.2f} dB | "
              f"{spread:.2f} | {moved['cmrr_inv']:+.4e} ({cmrr.db(1 / abs(moved['cmrr_inv'])):.2f} dB) |")
    worst = process.least(reports)
    print(f"least process CMRR: {worst.process_db:.2f} dB at {worst.corner} "
          f"(|d| = {abs(worst.d):.4e}, 3 sigma_x = {3 * worst.sigma_x:.4e})")
    if arguments.terms:
        for report in reports:
            print(f"largest terms at {report.corner} (change of Acm/Adm at +1 sigma, share of sigma_x^2): " + ", ".join(
                f"{term.instance} {term.parameter} {term.change:+.2e} {term.change**2 / report.sigma_x**2:.0%}"
                for term in report.largest(arguments.terms)))
    return 0


def monte_carlo(arguments):
    from . import bench as benches
    from . import process
    schematic = arguments.schematic
    if schematic is None:
        extracted = process.extracted_transistors(benches.cell_text(arguments.netlist))
        schematic = str(ROOT / "cells/bbamp.spice") if extracted else arguments.netlist
    needed(schematic, "schematic netlist")
    process.devices(benches.cell_text(schematic), schematic)
    corners = _corners(arguments, mismatch=True)
    print(f"Monte Carlo of {arguments.netlist}: {arguments.samples} samples a corner, seeds {arguments.seed} to "
          f"{arguments.seed + arguments.samples - 1}, the kit's mismatch models")
    print(f"tool's d and sigma_x from the schematic {schematic}")
    rows = []
    for corner in corners:
        folder = Path(arguments.runs, corner.name)
        samples = process.monte_carlo(corner, folder / "mc", arguments.samples, arguments.netlist, arguments.seed)
        report = process.sensitivity(corner, folder / "sensitivity", schematic)
        rows.append((corner, samples, report))
        print(f"\n{corner.name}: mean Acm/Adm {samples.mean:+.4e}, sigma {samples.sigma:.4e}, "
              f"process CMRR {samples.process_db:.2f} dB, 3-sigma offset {samples.offset_3sigma_mv:.2f} mV")
        print(f"  tool: Acm/Adm {report.ratio:+.4e}, sigma_x {report.sigma_x:.4e}, {report.process_db:.2f} dB; "
              f"sigma / sigma_x = {samples.sigma / report.sigma_x:.3f}")
        print("  c = 1/|Acm/Adm| in bins of equal probability under eq. 32 (tool's d and sigma_x)")
        for low, high, seen, expected in process.histogram(samples, report.d, report.sigma_x):
            print(f"  {low:9.1f} to {high:9.1f} | {seen:4d} {'#' * seen:<12.12s} expected {expected:6.1f}")
    print()
    print("| corner | samples | mean Acm/Adm | sigma | process CMRR | tool | sigma / sigma_x | 3-sigma offset (mV) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, samples, report in rows:
        print(f"| {corner.name} | {len(samples.ratio)} | {samples.mean:+.4e} | {samples.sigma:.4e} | "
              f"{samples.process_db:.2f} dB | {report.process_db:.2f} dB | {samples.sigma / report.sigma_x:.3f} | "
              f"{samples.offset_3sigma_mv:.2f} |")
    least = process.least(samples for _, samples, _ in rows)
    print(f"least process CMRR from the samples: {least.process_db:.2f} dB at {least.corner} "
          f"({cmrr.db(1e3):.0f} dB is the specification's limit)")
    return 0


def optimise(arguments):
    from . import optimise as optimiser
    try:
        return _optimise(arguments, optimiser)
    except optimiser.OptimiseError as error:
        print(f"contra-mode: {error}", file=sys.stderr)
        return 2


def _optimise(arguments, optimiser):
    optimiser.check(arguments.evals, arguments.seed, arguments.corner, arguments.mode, arguments.engine,
                    arguments.pareto, arguments.local, arguments.objective)
    folder = Path(arguments.runs, optimiser.folder_name(arguments.mode, arguments.engine, arguments.pareto,
                                                        arguments.objective))
    writable(folder, folder=True)
    out = Path(arguments.out or folder / "best.toml")
    writable(out)
    previous = None
    if arguments.out and out.exists():
        try:
            previous = sizing.load(out)
        except sizing.SizingError as error:
            raise UsageError(f"{out} is there and is not a sizing file, so it is not replaced ({error})") from None

    run = optimiser.optimise(arguments.evals, arguments.seed, arguments.start, arguments.runs, arguments.workers,
                             population=arguments.population, pareto=arguments.pareto, corners=arguments.corner,
                             mode=arguments.mode, engine=arguments.engine, local=arguments.local,
                             objective=arguments.objective)
    run.label = arguments.label or ""
    print(f"{run.evaluations} evaluations in {run.seconds:.0f} s on {run.workers} workers, history in {run.history}")
    boxed = [result for result in run.results if result.box_seconds]
    if boxed:
        print(f"layout boxes: {len(boxed)} candidates, {run.box_seconds:.2f} s of wall time in all, "
              f"{run.box_seconds / len(boxed):.4f} s a candidate")
    failed = [result for result in run.results if result.reason]
    if failed:
        print(f"{len(failed)} candidates failed to run and count as infeasible, the first: evaluation {failed[0].index}, "
              f"{failed[0].reason}")
    best = run.best()
    if best is None:
        print(f"contra-mode: no feasible candidate; {out} is not written", file=sys.stderr)
        return 1
    if arguments.pareto:
        print(f"front of {len(run.front)} designs in {Path(run.history).with_name('front.csv')}")
        for label, result in (("least area", optimiser.least(run.front, "area")),
                              ("least current", optimiser.least(run.front, "current"))):
            print(f"{label}: evaluation {result.index}, {result.area:.1f} um2, {result.current:.2f} uA")
            print(optimiser.sizing_text(result.x, run.rz_width))
        return 0
    print(f"least {run.objective}: evaluation {best.index}, {best.area:.1f} um2 active, box {best.box:.1f} um2 "
          f"(plan {best.plan}), greatest current {best.current:.2f} uA")
    print("margins (figure less limit, in the row's unit) at each corner:")
    print(optimiser.margin_table(best, run.mode))
    if arguments.corner:
        print(f"{out} not written: the run held {', '.join(arguments.corner)} only, and a sizing must hold all seven corners")
        return 0

    # A committed sizing is replaced only when named with --out, and never by a larger one unless asked.
    text = optimiser.design_text(best, run)
    found = sizing.parse(text, str(out))
    kept = folder / "best.toml"
    if out.resolve() != kept.resolve():
        kept.write_text(text)
        print(f"wrote {kept}")
    if previous is not None and not arguments.allow_larger:
        kept_figure, new_figure = (figure_of(design, run.objective) for design in (previous, found))
        if new_figure > kept_figure:
            name = "active area" if run.objective == "area" else "box"
            print(f"contra-mode: {out} is not replaced: its {name} {kept_figure:.1f} um2 is less than the "
                  f"run's {new_figure:.1f} um2 (--allow-larger replaces it)", file=sys.stderr)
            return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    shown = out.resolve().relative_to(ROOT).as_posix() if out.resolve().is_relative_to(ROOT) else None
    if shown in SIZINGS:
        print(f"its netlist is now stale: {SIZINGS[shown]} writes it")
    return 0


def figure_of(design, objective):
    """A sizing's figure under an objective, in um2: its active area, or the least box its layout draws (a sizing
    that can't be laid out has an endless box)."""
    from . import evaluation
    if objective == "area":
        return design.active_area
    try:
        return evaluation.layout_box(design)[0]
    except evaluation.layout.LayoutError:
        return math.inf


def history(arguments):
    from . import history as optimiser
    counts = arguments.counts
    name = "area" if arguments.objective == "area" else "box"
    print("| run | evaluations | " + " | ".join(f"least feasible {name} in the first {count} (um2)" for count in counts) + " |")
    print("|---|---|" + "---|" * len(counts))
    for path in arguments.history:
        try:
            length = len(optimiser.read_history(path))
            found = optimiser.best_by_count(path, [count for count in counts if count <= length], arguments.objective)
        except optimiser.OptimiseError as error:
            print(f"contra-mode: {error}", file=sys.stderr)
            return 2
        cells = []
        for count in counts:
            if count not in found:
                cells.append("not run")
            elif found[count] is None:
                cells.append("none feasible")
            else:
                cells.append(f"{found[count][0]:.1f} (evaluation {found[count][1]})")
        print(f"| {path} | {length} | " + " | ".join(cells) + " |")
    return 0


def wiring(arguments):
    from . import evaluation as optimiser
    writable(arguments.out)
    try:
        totals = optimiser.extracted_wiring(arguments.netlist)
    except optimiser.OptimiseError as error:
        print(f"contra-mode: {error}", file=sys.stderr)
        return 2
    source = Path(arguments.netlist).resolve()
    shown = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
    lines = ["# Wiring capacitance in fF, total from each net to every other, generated by contra-mode wiring from",
             f"# {shown}. The optimiser uses {optimiser.WIRING_FLOOR:g} fF where this is less.", "[wiring]"]
    lines += [f"{net} = {value:.2f}" for net, value in totals.items()]
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[2:]))
    print(f"wrote {arguments.out}")
    return 0


def paper(arguments):
    from . import paper as reproduction
    print(reproduction.report(arguments.seed, arguments.samples, arguments.large))
    if arguments.derivation:
        from . import derivation
        print()
        print(derivation.summary())
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="contra-mode")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("build", help="netlist and layout from the sizing file")
    command.add_argument("--sizing", default=str(ROOT / "design/bbamp.toml"))
    command.add_argument("--netlist", default=str(ROOT / "cells/bbamp.spice"))
    command.add_argument("--gds", default=str(ROOT / "build/gds/bbamp.gds"))
    command.add_argument("--no-layout", action="store_true")
    command.add_argument("--plan", help="draw this plan rather than the least box, written as SECOND,BIAS,PAIR,flat|turned,over|beside")
    command.add_argument("--plans", action="store_true", help="print the box of every plan, least first (all are drawn)")
    command.set_defaults(run=build)

    command = commands.add_parser("bench", help="run benches on the schematic outside sign-off")
    command.add_argument("bench", nargs="+")
    command.add_argument("--corner", action="append")
    command.add_argument("--netlist", default=str(ROOT / "cells/bbamp.spice"))
    command.add_argument("--runs", default=str(ROOT / "build/runs"))
    command.set_defaults(run=bench)

    command = commands.add_parser("op", help="operating point of every transistor in the follower")
    command.add_argument("--corner", action="append")
    command.add_argument("--netlist", default=str(ROOT / "cells/bbamp.spice"))
    command.add_argument("--runs", default=str(ROOT / "build/runs"))
    command.set_defaults(run=operating_point)

    command = commands.add_parser("cmrr", help="the tool's process CMRR with the closed forms beside it")
    command.add_argument("--corner", action="append")
    command.add_argument("--netlist", default=str(ROOT / "cells/bbamp.spice"))
    command.add_argument("--runs", default=str(ROOT / "build/runs"))
    command.add_argument("--terms", type=terms, default=0, help="print the N largest mismatch terms of each corner")
    command.set_defaults(run=process_cmrr)

    command = commands.add_parser("mc", help="Monte Carlo of the netlist with the kit's mismatch models")
    command.add_argument("--samples", type=count, default=40)
    command.add_argument("--seed", type=count, default=1, help="seed of the first sample")
    command.add_argument("--corner", action="append")
    command.add_argument("--netlist", default=str(ROOT / "cells/bbamp.spice"), help="any netlist of the cell, extracted too")
    command.add_argument("--schematic", help="the schematic for the tool's figures (default: the netlist itself, "
                         "or cells/bbamp.spice where the netlist is extracted)")
    command.add_argument("--runs", default=str(ROOT / "build/runs"))
    command.set_defaults(run=monte_carlo)

    command = commands.add_parser("optimise", help="least-area sizing at seven corners, written under the run folder")
    command.add_argument("--evals", type=count, required=True, help="evaluation budget")
    command.add_argument("--seed", type=int, required=True)
    command.add_argument("--start", default=str(ROOT / "design/bbamp_hand.toml"), help="the design the first generation is drawn around")
    command.add_argument("--out", help="the sizing file written, besides best.toml in the run folder (default: that file "
                         "only); an existing sizing of less area is kept")
    command.add_argument("--allow-larger", action="store_true", help="replace the --out sizing even where its area is less")
    command.add_argument("--mode", default="process", help="process: the process CMRR row; worstcase: the baseline, "
                         "whose CMRR row is the pseudo worst case")
    command.add_argument("--engine", default="pymoo", help="pymoo (its GA) or optuna (TPE with constraints)")
    command.add_argument("--population", type=count, default=40)
    command.add_argument("--local", type=share, help="the local phase's share of the budget (default 0.8; 0 for the GA alone)")
    command.add_argument("--objective", default="area", choices=("area", "box"),
                         help="area: least active area (the default); box: least bounding box of the layout, under the same rows")
    command.add_argument("--label", help="the run's label, written into the sizing file's first line")
    command.add_argument("--workers", type=count, help="ngspice runs at once (default: every core)")
    command.add_argument("--corner", action="append", help="only these corners (a study; the sizing file needs all seven)")
    command.add_argument("--pareto", action="store_true", help="area and supply current, the front written to build/optimise")
    command.add_argument("--runs", default=str(ROOT / "build/optimise"))
    command.set_defaults(run=optimise)

    command = commands.add_parser("history", help="least feasible area after given counts of evaluations")
    command.add_argument("history", nargs="+", help="history.csv of an optimiser run")
    command.add_argument("--counts", type=count, nargs="+", default=[250, 500, 1000, 2000])
    command.add_argument("--objective", default="area", choices=("area", "box"), help="rank by active area or by box")
    command.set_defaults(run=history)

    command = commands.add_parser("wiring", help="wiring capacitance of stage1, mirror and OUT from an extraction")
    command.add_argument("--netlist", default=str(ROOT / "build/signoff/bbamp/netlists/bbamp.spice"))
    command.add_argument("--out", default=str(ROOT / "design/wiring.toml"))
    command.set_defaults(run=wiring)

    command = commands.add_parser("paper", help="the paper's Tables 2 and 3 from the equation core")
    command.add_argument("--seed", type=int, default=1)
    command.add_argument("--samples", type=int, default=200)
    command.add_argument("--large", type=int, default=1_000_000)
    command.add_argument("--derivation", action="store_true", help="also solve the first stage with sympy")
    command.set_defaults(run=paper)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (UsageError, sizing.SizingError, kit.KitError, cmrr.CmrrError, runner.SimulationError) as error:
        print(f"contra-mode: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
