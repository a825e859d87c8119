import argparse
import sys
from pathlib import Path

from . import cmrr, kit, netlist, sizing

ROOT = kit.ROOT


def device_table(design):
    rows = ["| instance | device | W (um) | L (um) | fingers |", "|---|---|---|---|---|"]
    for instance, role, *_ in netlist.CONNECTIONS:
        device = design.transistors[role]
        rows.append(f"| {instance} | {device.device} | {device.w:g} | {device.l:g} | {device.ng} |")
    rows.append(f"| XR1 | rppd | {design.rz.w:g} | {design.rz.l:g} | 1 |")
    rows.append(f"| XC1 | cap_cmim | {design.cc.w:g} | {design.cc.l:g} | 1 |")
    return "\n".join(rows)


def build(arguments):
    design = netlist.write(arguments.sizing, arguments.netlist)
    print(f"netlist: {arguments.netlist}")
    print(device_table(design))
    print(f"active area (gates, capacitor, resistor): {design.active_area:.0f} um2")
    if arguments.no_layout:
        return 0
    from .layout import bbamp as layout
    width, height = layout.build(arguments.sizing, arguments.gds)
    print(f"layout: {arguments.gds}, {width:.2f} um x {height:.2f} um = {width * height:.0f} um2")
    return 0


def bench(arguments):
    from . import bench as benches
    for name in arguments.corner or [corner.name for corner in kit.corners()]:
        corner = kit.corner(name)
        for deck in arguments.bench:
            figures = benches.run(deck, corner, Path(arguments.runs, name, deck), cell=arguments.netlist)
            print(f"{deck} {name}: " + ", ".join(f"{key}={value:.6g}" for key, value in figures.items()))
    return 0


def operating_point(arguments):
    from . import operating
    for name in arguments.corner or [corner.name for corner in kit.corners()]:
        print(operating.report(kit.corner(name), Path(arguments.runs, name, "op"), arguments.netlist))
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

    command = commands.add_parser("paper", help="the paper's Tables 2 and 3 from the equation core")
    command.add_argument("--seed", type=int, default=1)
    command.add_argument("--samples", type=int, default=200)
    command.add_argument("--large", type=int, default=1_000_000)
    command.add_argument("--derivation", action="store_true", help="also solve the first stage with sympy")
    command.set_defaults(run=paper)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (sizing.SizingError, kit.KitError, cmrr.CmrrError) as error:
        print(f"contra-mode: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
