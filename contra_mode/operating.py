from pathlib import Path

from . import bench, kit, netlist, runner, sizing

QUANTITIES = ("ids", "gm", "gds", "vgs", "vds", "vth", "cgg")


def device_name(instance, role):
    return f"@n.xdut.{instance.lower()}.n{sizing.TRANSISTORS[role][0]}"


def deck():
    """The dc bench with every transistor's operating point printed after its own figures."""
    text = (kit.ROOT / "benches/dc.sp").read_text()
    lines = []
    for instance, role, *_ in netlist.CONNECTIONS:
        for quantity in QUANTITIES:
            lines.append(f"let {instance.lower()}_{quantity} = {device_name(instance, role)}[{quantity}]")
    names = [f"{instance.lower()}_{quantity}" for instance, *_ in netlist.CONNECTIONS for quantity in QUANTITIES]
    lines.append("print " + " ".join(names))
    lines += ["let node_stage1 = v(xdut.stage1)", "let node_mirror = v(xdut.mirror)", "let node_tail = v(xdut.tail)",
              "let node_out = v(out)", "print node_stage1 node_mirror node_tail node_out"]
    marker = "print idd vos_mv balance_mv\n"
    if marker not in text:
        raise runner.SimulationError("benches/dc.sp no longer prints its figures on one line")
    return text.replace(marker, marker + "\n".join(lines) + "\n")


def table(corner, folder, cell=None):
    cell = Path(cell or kit.ROOT / "cells/bbamp.spice")
    log = runner.run(bench.compose(deck(), corner, cell.read_text()), folder)
    figures = runner.figures(log)
    rows = []
    for instance, role, *_ in netlist.CONNECTIONS:
        values = {quantity: figures[f"{instance.lower()}_{quantity}"] for quantity in QUANTITIES}
        rows.append((instance, role, values))
    return figures, rows


def report(corner, folder, cell=None):
    figures, rows = table(corner, folder, cell)
    out = [f"operating point at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C)",
           "| instance | role | Id (uA) | gm (uS) | gds (uS) | gm/Id (1/V) | gm/gds | Vgs (V) | Vds (V) | Vth (V) | Cgg (fF) |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for instance, role, value in rows:
        current = abs(value["ids"])
        out.append(f"| {instance} | {role} | {current * 1e6:.3f} | {value['gm'] * 1e6:.2f} | {value['gds'] * 1e6:.4f} | "
                   f"{value['gm'] / current:.1f} | {value['gm'] / value['gds']:.0f} | {abs(value['vgs']):.3f} | "
                   f"{abs(value['vds']):.3f} | {abs(value['vth']):.3f} | {value['cgg'] * 1e15:.1f} |")
    out.append(f"idd = {figures['idd']:.3f} uA, balance = {figures['balance_mv']:.2f} mV, vos = {figures['vos_mv']:.3f} mV")
    return "\n".join(out)
