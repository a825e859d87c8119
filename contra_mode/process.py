import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench, cmrr, kit, operating, runner

INSTANCE = re.compile(r"^(XM\w*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
MODEL = re.compile(r"\bsg13_lv_[np]mos\b", re.I)
VALUE_UM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)u$")
DUT = "xdut"  # the cell's instance name in every bench


@dataclass(frozen=True)
class Device:
    instance: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float  # um, over all fingers
    l: float  # um
    ng: int
    line: str

    @property
    def polarity(self):
        return +1 if self.model.endswith("nmos") else -1

    def sigmas(self, table):
        """One sigma of each mismatch parameter, as the kit's mismatch library scales it (m = 1)."""
        entry = table[self.model]
        area = self.w * self.l
        return {"vt": entry["delvto"] / math.sqrt(area), "mobility": entry["factuo"] / math.sqrt(area),
                "w": entry["dw"] * 1e6, "l": entry["dl"] * 1e6}


def extracted_transistors(cell_text):
    """Transistor instances not written as one XM line a device, as an extracted netlist places fingers."""
    statements = re.sub(r"\n\s*\+", " ", cell_text).splitlines()
    return [fields[0] for fields in (statement.split() for statement in statements)
            if fields and fields[0][:1].upper() == "X" and fields[0][:2].upper() != "XM" and MODEL.search(" ".join(fields[1:]))]


def devices(cell_text, where="the cell netlist"):
    """The transistors of a schematic cell netlist, in their order."""
    others = extracted_transistors(cell_text)
    if others:
        shown = ", ".join(others[:3]) + (", ..." if len(others) > 3 else "")
        raise runner.SimulationError(
            f"{where} has transistors not named XM ({len(others)}: {shown}), as an extracted netlist has; "
            "the sensitivity run moves each device of the schematic and needs the schematic netlist "
            "(one XM line a transistor, as cells/bbamp.spice)")
    found = []
    for line in cell_text.splitlines():
        match = INSTANCE.match(line.strip())
        if not match:
            if line.strip().upper().startswith("XM"):
                raise runner.SimulationError(f"a transistor line that can't be read: {line.strip()!r}")
            continue
        instance, drain, gate, source, bulk, model, rest = match.groups()
        values = dict(item.split("=", 1) for item in rest.split() if "=" in item)
        if "m" in values:
            raise runner.SimulationError(f"{instance} has m=, which the sensitivity run does not scale")
        try:
            w, l = (float(VALUE_UM.match(values[key])[1]) for key in ("w", "l"))
            ng = int(values.get("ng", "1"))
        except (KeyError, TypeError, ValueError):
            raise runner.SimulationError(f"{instance}: w and l in um and a whole ng are needed, got {rest!r}") from None
        found.append(Device(instance, drain, gate, source, bulk, model, w, l, ng, line.strip()))
    if not found:
        raise runner.SimulationError(f"{where} has no sg13_lv transistor")
    return found


def variables(shapes, table):
    """(instance, parameter) of every mismatch variable of the transistors, in the sensitivity run's order."""
    return [(device.instance, parameter) for device in shapes for parameter in device.sigmas(table)]


def perturb(cell_text, device, parameter, sigma):
    """The cell netlist and the control lines for one device with one parameter moved by +sigma.

    The threshold moves by a source in series with the gate, positive sigma making |VT| larger, so
    the NMOS gate sees sigma less and the PMOS gate sigma more. Mobility is the PSP instance's factuo.
    """
    if device.line not in cell_text:
        raise runner.SimulationError(f"{device.instance} is not in the cell netlist")
    control = []
    if parameter == "vt":
        node = f"vt_{device.instance.lower()}"
        fields = device.line.split()
        fields[2] = node
        line = " ".join(fields) + f"\nV{node} {node} {device.gate} dc {-device.polarity * sigma:.9g}"
    elif parameter == "mobility":
        line = device.line
        control.append(f"alter @n.{DUT}.{device.instance.lower()}.n{device.model}[factuo]={1 + sigma:.12g}")
    elif parameter in ("w", "l"):
        value = getattr(device, parameter) + sigma
        line = re.sub(rf"\b{parameter}=\S+", f"{parameter}={value:.9g}u", device.line)
    else:
        raise runner.SimulationError(f"unknown mismatch parameter {parameter!r}")
    return cell_text.replace(device.line, line), control


def with_control(deck_text, control):
    if not control:
        return deck_text
    if deck_text.count(".control\n") != 1:
        raise runner.SimulationError("the bench needs exactly one .control section")
    return deck_text.replace(".control\n", ".control\n" + "\n".join(control) + "\n")


# SENSITIVITY

@dataclass
class Term:
    instance: str
    parameter: str
    sigma: float
    change: float  # of Acm/Adm


@dataclass
class Report:
    corner: str
    ratio: float  # nominal Acm/Adm of the amplifier, vd = INP - INN
    terms: list = field(default_factory=list)

    @property
    def d(self):
        return cmrr.paper_d(self.ratio)

    @property
    def sigma_x(self):
        return math.sqrt(sum(term.change**2 for term in self.terms))

    @property
    def process(self):
        return cmrr.process_cmrr(self.d, self.sigma_x)

    @property
    def process_db(self):
        return cmrr.db(self.process)

    def worst_case(self, expected):
        """The pseudo worst case CMRR of Sec. II from the terms, which must hold each expected variable once."""
        have = [(term.instance, term.parameter) for term in self.terms]
        missing = [key for key in expected if key not in have]
        if missing:
            raise runner.SimulationError(f"no sensitivity of {missing[0][0]} {missing[0][1]} at {self.corner} "
                                         f"({len(missing)} of {len(expected)} variables missing)")
        extra = [key for key in have if have.count(key) > 1 or key not in expected]
        if extra:
            raise runner.SimulationError(f"{extra[0][0]} {extra[0][1]} at {self.corner} is not one expected variable "
                                         "with one sensitivity")
        try:
            return cmrr.pseudo_worst_case(self.d, [term.change for term in self.terms])
        except cmrr.CmrrError as error:
            zero = [f"{term.instance} {term.parameter}" for term in self.terms if term.change == 0]
            raise runner.SimulationError(f"at {self.corner}: {error}" + (f" ({zero[0]})" if zero else "")) from None

    def worst_case_db(self, expected):
        return cmrr.db(self.worst_case(expected))

    def directions(self):
        """+1 or -1 sigma for each term in order: the pseudo worst case's move of that variable."""
        return cmrr.adverse_directions(self.ratio, [term.change for term in self.terms])

    def largest(self, count=5):
        return sorted(self.terms, key=lambda term: abs(term.change), reverse=True)[:count]


def sensitivity(corner, folder, cell=None, workers=None):
    """Acm/Adm at the corner, and its change for each mismatch parameter of each transistor at +1 sigma."""
    cell_text = bench.cell_text(cell)
    shapes = devices(cell_text, str(cell or "cells/bbamp.spice"))
    table = kit.mismatch()
    deck_text = bench.text("cm")
    jobs, keys = [(bench.compose(deck_text, corner, cell_text), Path(folder, "nominal"))], [None]
    for device in shapes:
        for parameter, sigma in device.sigmas(table).items():
            moved, control = perturb(cell_text, device, parameter, sigma)
            jobs.append((bench.compose(with_control(deck_text, control), corner, moved),
                         Path(folder, f"{device.instance.lower()}_{parameter}")))
            keys.append((device.instance, parameter, sigma))
    ratios = [_figure(output, "cmrr_inv") for output in runner.run_many(jobs, workers)]
    report = Report(corner.name, ratios[0])
    for key, ratio in zip(keys[1:], ratios[1:]):
        report.terms.append(Term(*key, ratio - ratios[0]))
    return report


# MONTE CARLO

@dataclass
class Samples:
    corner: str
    seeds: list
    ratio: np.ndarray  # Acm/Adm of each sample
    offset_mv: np.ndarray

    @property
    def mean(self):
        return float(self.ratio.mean())

    @property
    def sigma(self):
        return float(self.ratio.std(ddof=1))

    @property
    def process(self):
        return cmrr.process_cmrr(self.mean, self.sigma)

    @property
    def process_db(self):
        return cmrr.db(self.process)

    @property
    def offset_3sigma_mv(self):
        return abs(float(self.offset_mv.mean())) + 3 * float(self.offset_mv.std(ddof=1))


def monte_carlo(corner, folder, samples=40, cell=None, first_seed=1, workers=None):
    """The cm and dc benches with the kit's mismatch models, sample k drawn with seed first_seed + k.

    Any netlist of the cell serves, the extracted one too, since the kit's models draw every instance.
    """
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise runner.SimulationError(f"samples must be a whole number of 2 or more, got {samples!r}")
    cell_text = bench.cell_text(cell)
    seeds = [first_seed + index for index in range(samples)]
    jobs = []
    for seed in seeds:
        for name in ("cm", "dc"):
            jobs.append((bench.compose(bench.text(name), corner, cell_text, seed=seed), Path(folder, f"{name}_{seed}")))
    outputs = runner.run_many(jobs, workers)
    ratio = [_figure(output, "cmrr_inv") for output in outputs[0::2]]
    offset = [_figure(output, "vos_mv") for output in outputs[1::2]]
    return Samples(corner.name, seeds, np.array(ratio), np.array(offset))


def histogram(samples, d, sigma_x, bins=8):
    """Counts of c = 1/|y| in bins of equal probability under eq. 32, against the counts it expects."""
    count = len(samples.ratio)
    edges = [cmrr.cmrr_quantile(index / bins, d, sigma_x) for index in range(1, bins)]
    edges = [0.0] + edges + [math.inf]
    c = 1 / np.abs(samples.ratio)
    rows = []
    for low, high in zip(edges[:-1], edges[1:]):
        seen = int(((c > low) & (c <= high)).sum())
        expected = count * (cmrr.cmrr_tail(low, d, sigma_x) if low > 0 else 1.0)
        expected -= count * (cmrr.cmrr_tail(high, d, sigma_x) if math.isfinite(high) else 0.0)
        rows.append((low, high, seen, expected))
    return rows


# CLOSED FORMS

@dataclass
class ClosedForms:
    ratio_eq16: float  # eq. 16 with the load's gdl, mapped to the amplifier
    sigma_eq24: float  # derived again
    balance_mv: float


def closed_forms(corner, folder, cell=None):
    figures, rows = operating.table(corner, folder, cell)
    values = {instance: value for instance, _, value in rows}
    pair, load, tail = values["XM2"], values["XM4"], values["XM5"]
    table = kit.mismatch()
    shapes = {device.instance: device for device in devices(bench.cell_text(cell), str(cell or "cells/bbamp.spice"))}
    gmi, gdi, gml, gdl, go = pair["gm"], pair["gds"], load["gm"], load["gds"], tail["gds"]
    ratio = cmrr.amplifier_ratio(cmrr.deterministic_cmrr_inv(gmi, gml, gdi, go, gdl))
    pair_shape, load_shape = shapes["XM2"], shapes["XM4"]
    arguments = dict(gmi=gmi, gdi=gdi, go=go, w_in=pair_shape.w, l_in=pair_shape.l, w_load=load_shape.w,
                     l_load=load_shape.l, vov_in=_overdrive(pair), vov_load=_overdrive(load), sigma_w=table["sg13_lv_nmos"]["dw"] * 1e6,
                     sigma_l=table["sg13_lv_nmos"]["dl"] * 1e6,
                     sigma_vt_in=pair_shape.sigmas(table)["vt"], sigma_vt_load=load_shape.sigmas(table)["vt"])
    return ClosedForms(ratio, cmrr.random_sigma(**arguments), figures["balance_mv"])


def least(reports):
    """The report or sample set of lowest process CMRR."""
    reports = list(reports)
    if not reports:
        raise runner.SimulationError("no corner was run")
    return min(reports, key=lambda report: report.process_db)


# HELPERS

def _overdrive(values):
    """2 Id/gm, the square-law overdrive that gives the device's own gm; the pair runs near weak inversion."""
    return 2 * abs(values["ids"]) / values["gm"]


def _figure(output, name):
    if isinstance(output, Exception):
        raise output
    return runner.figures(output, (name,))[name]
