import math
import re
import shutil
import tempfile
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench, kit, netlist, process, runner

NOMINAL = ("idd", "vos_mv", "balance_mv", "gain_db", "ugb_mhz", "pm_deg", "cmrr_inv", "cmrr_inv_imag", "psrr_db")
COPIES = ("xfol", "xdut")  # the follower and the open-loop amplifier of benches/corner.sp
# Every operating point of a batched deck starts from node guesses and is solved to this tolerance. Without the
# guesses ngspice fell back to gmin stepping on most decks, and at its default tolerance the figures moved with the
# path that the solver took (0.27 dB of process CMRR at tt on the sizing of run O1, trial G1 of doc/optimiser.rst).
FALLBACK = re.compile(r"^Note: Starting (?:dynamic gmin|true gmin|source) stepping", re.M)
TOLERANCE = {"reltol": 1e-6, "vntol": 1e-10, "abstol": 1e-12}


@dataclass
class Step:
    instance: str
    parameter: str
    sigma: float
    polarity: int  # +1 for NMOS, -1 for PMOS
    nominal: float  # um for w and l, else unused

    def value(self, k):
        """The alter value with the parameter moved by k sigma."""
        if self.parameter == "vt":
            return f"{-self.polarity * k * self.sigma:.9g}"
        if self.parameter == "mobility":
            return f"{1 + k * self.sigma:.12g}"
        return f"{(self.nominal + k * self.sigma) * 1e-6:.12g}"

    @property
    def set_to(self):
        return self.value(1)

    @property
    def reset_to(self):
        return self.value(0)


@dataclass
class Figures:
    """One corner of one netlist: the dc, loop, cm and psrr figures, and the sensitivity terms where they were run."""

    corner: str
    values: dict
    terms: list = field(default_factory=list)  # process.Term, change of Acm/Adm
    offset_terms: list = field(default_factory=list)  # change of vos in mV, same order
    variables: list = field(default_factory=list)  # (instance, parameter) that the terms must cover
    fallbacks: int = 0  # operating points that needed gmin or source stepping

    def __getitem__(self, name):
        return self.values[name]

    @property
    def report(self):
        return process.Report(self.corner, self.values["cmrr_inv"], list(self.terms))

    @property
    def process_db(self):
        return self.report.process_db

    @property
    def worst_case_db(self):
        """The pseudo worst case CMRR of the paper's Sec. II from the same steps."""
        return self.report.worst_case_db(self.variables)

    @property
    def offset_3sigma_mv(self):
        """|vos| + 3 sigma of vos from the same steps, the linear estimate of the offset row's statistic."""
        return abs(self.values["vos_mv"]) + 3 * math.sqrt(sum(change**2 for change in self.offset_terms))


def with_gate_sources(cell_text, shapes):
    """Every transistor's gate behind its own 0 V source, which a step moves to shift |VT| as process.perturb does."""
    for device in shapes:
        node = f"vt_{device.instance.lower()}"
        fields = device.line.split()
        fields[2] = node
        cell_text = cell_text.replace(device.line, " ".join(fields) + f"\nV{node} {node} {device.gate} dc 0")
    return cell_text


# NODE GUESSES
# Each node of the cell is guessed from the sizing: the gate-source voltage of a diode-connected device of the same
# length at the same current a micron of width, read off a sweep of the kit's devices at the corner. Both copies
# follow the common-mode input at DC, so OUT and INN start there.
SWEEP_LENGTHS = (0.13, 0.2, 0.35, 0.6, 1.0, 2.0, 4.0, 10.0)  # um
BODY = 0.3  # V source to bulk of the pair's sweep
_tables, _table_lock = {}, threading.Lock()


def sweep_deck(corner):
    lines = ["gate-source voltage against drain current of diode-connected devices, 1 um wide"]
    kinds = (("n", "sg13_lv_nmos", 0.0), ("b", "sg13_lv_nmos", BODY), ("p", "sg13_lv_pmos", 0.0))
    lines.append("Vg g 0 0")
    lines.append(f"Vbody body 0 {-BODY}")
    for kind, model, body in kinds:
        for index, length in enumerate(SWEEP_LENGTHS):
            name = f"{kind}{index}"
            if kind == "p":
                lines.append(f"XM{name} 0 0 s{name} g {model} w=1u l={length}u ng=1")
                lines.append(f"V{name} g s{name} 0")
            else:
                bulk = "body" if body else "0"
                lines.append(f"XM{name} d{name} d{name} 0 {bulk} {model} w=1u l={length}u ng=1")
                lines.append(f"V{name} g d{name} 0")
    names = [f"{kind}{index}" for kind, *_ in kinds for index in range(len(SWEEP_LENGTHS))]
    lines += [".control", "dc vg 0 1.2 0.005",
              "wrdata sweep.txt " + " ".join(f"i(v{name})" for name in names), ".endc", ".end"]
    return bench.compose("\n".join(lines), corner, ""), names


def vgs_table(corner):
    """{kind: (gate voltages, log of current a um at each sweep length)} at a corner, swept once a process."""
    with _table_lock:
        if corner in _tables:
            return _tables[corner]
        deck, names = sweep_deck(corner)
        folder = Path(tempfile.mkdtemp(prefix="contra-mode-vgs-"))
        try:
            runner.run(deck, folder)
            path = folder / "sweep.txt"
            if not path.is_file():
                raise runner.SimulationError(f"the device sweep at {corner.name} wrote no sweep.txt")
            data = np.loadtxt(path, ndmin=2)
        finally:
            shutil.rmtree(folder, ignore_errors=True)
        if data.shape[1] != 2 * len(names):
            raise runner.SimulationError(f"the device sweep at {corner.name} wrote {data.shape[1]} columns, "
                                         f"not {2 * len(names)}")
        voltage = data[:, 0]
        currents = np.log(np.maximum(np.abs(data[:, 1::2]), 1e-30))
        table = {kind: (voltage, currents[:, index * len(SWEEP_LENGTHS):(index + 1) * len(SWEEP_LENGTHS)])
                 for index, kind in enumerate("nbp")}
        _tables[corner] = table
        return table


def gate_voltage(table, kind, current, width, length):
    """Gate-source voltage of a diode-connected device carrying current (A) over width and length in um."""
    voltage, logs = table[kind]
    target = math.log(max(current / width, 1e-30))
    at = [float(np.interp(target, np.maximum.accumulate(logs[:, column]), voltage)) for column in range(logs.shape[1])]
    return float(np.interp(math.log(length), np.log(SWEEP_LENGTHS), at))


def nodesets(corner, shapes):
    """.nodeset lines for both copies, from the sizing and the corner."""
    role = {instance: role for instance, role, *_ in netlist.CONNECTIONS}
    device = {role[shape.instance]: shape for shape in shapes if shape.instance in role}
    missing = sorted({"pair", "mirror", "tail", "bias"} - set(device))
    if missing:
        raise runner.SimulationError(f"no {missing[0]} device in the cell, so its nodes can't be guessed")
    table = vgs_table(corner)
    vdd, vcm, ibias = corner.vdd, float(corner.param("vcm")), float(corner.param("ibias"))
    ratio = (device["tail"].w / device["tail"].l) / (device["bias"].w / device["bias"].l)
    half = ibias * ratio / 2
    guess = {
        "ibias": gate_voltage(table, "n", ibias, device["bias"].w, device["bias"].l),
        "tail": vcm - gate_voltage(table, "b", half, device["pair"].w, device["pair"].l),
        "mirror": vdd - gate_voltage(table, "p", half, device["mirror"].w, device["mirror"].l),
    }
    guess["stage1"] = guess["comp"] = guess["mirror"]
    values = {"fibias": guess["ibias"], "ibias": guess["ibias"]}
    values.update({name: vcm for name in ("fout", "finn", "out", "inn")})
    for copy in COPIES:
        values.update({f"{copy}.{node}": guess[node] for node in ("tail", "mirror", "stage1", "comp")})
    return ".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in values.items())


def solver_options(scale=1.0):
    """The .option line of the batched decks; scale below 1 tightens every tolerance."""
    return ".option " + " ".join(f"{name}={value * scale:.3g}" for name, value in TOLERANCE.items())


def steps(shapes, table):
    """The sensitivity steps of process.sensitivity, as alter pairs: +1 sigma, then back."""
    found = []
    for device in shapes:
        for parameter, sigma in device.sigmas(table).items():
            nominal = getattr(device, parameter) if parameter in ("w", "l") else 0.0
            found.append(Step(device.instance, parameter, sigma, device.polarity, nominal))
    return found


def _target(copy, step, shapes):
    device = next(each for each in shapes if each.instance == step.instance)
    instance = step.instance.lower()
    if step.parameter == "vt":
        return f"@v.{copy}.vvt_{instance}[dc]"
    key = "factuo" if step.parameter == "mobility" else step.parameter
    return f"@n.{copy}.{instance}.n{device.model}[{key}]"


class Script:
    """Control lines that keep count of the plots, so that each run's vectors are named by their plot."""

    def __init__(self):
        self.lines, self.count = [], {"op": 0, "ac": 0}

    def add(self, *lines):
        self.lines += lines

    def run(self, kind, line):
        self.count[kind] += 1
        self.lines.append(line)
        return f"{kind}{self.count[kind]}"

    def open_loop(self, prefix, psrr):
        """The cm bench's two runs, and the psrr bench's third; prints PREFIXcmrr_inv and the others.

        Every run goes first, because a vector made by let lives in the plot that was current then."""
        self.add("alter @vdp[acmag]=0.5", "alter @vdn[acmag]=0.5", "alter @vdn[acphase]=180")
        plots = [self.run("ac", "ac lin 1 1 1")]
        self.add("alter @vdp[acmag]=0", "alter @vdn[acmag]=0", "alter @vdn[acphase]=0", "alter @vcm[acmag]=1")
        plots.append(self.run("ac", "ac lin 1 1 1"))
        self.add("alter @vcm[acmag]=0")
        if psrr:
            self.add("alter @vdd[acmag]=1")
            plots.append(self.run("ac", "ac lin 1 1 1"))
            self.add("alter @vdd[acmag]=0")
        for index, plot in enumerate(plots, 1):
            self.add(f"let vd{index} = {plot}.v(inp)-{plot}.v(inn)", f"let vc{index} = ({plot}.v(inp)+{plot}.v(inn))/2",
                     f"let vo{index} = {plot}.v(out)")
        self.add("let ratio = (vd1*vo2-vd2*vo1)/(vo1*vc2-vo2*vc1)", f"let {prefix}cmrr_inv = real(ratio)")
        if not psrr:
            self.add(f"print {prefix}cmrr_inv")
            return
        self.add("let adm = (vo1*vc2-vo2*vc1)/(vd1*vc2-vd2*vc1)", "let acm = (vd1*vo2-vd2*vo1)/(vd1*vc2-vd2*vc1)",
                 "let psrr_ratio = (vo3-adm*vd3-acm*vc3)/adm",
                 "let cmrr_inv_imag = imag(ratio)", "let cmrr_db = -db(ratio)", "let psrr_db = -db(psrr_ratio)",
                 f"print {prefix}cmrr_inv cmrr_inv_imag cmrr_db psrr_db")


def control(shapes, planned):
    script = Script()

    # dc
    script.run("op", "op")
    script.add("let idd = -i(vddf)*1e6", "let vos_mv = (v(fout)-v(finp))*1e3",
               "let balance_mv = (v(xfol.stage1)-v(xfol.mirror))*1e3", "print idd vos_mv balance_mv")

    # loop
    script.add("alter @vprobe[acmag]=1")
    first = script.run("ac", "ac dec 40 1 1g")
    script.add("alter @vprobe[acmag]=0", "alter @iprobe[acmag]=1")
    second = script.run("ac", "ac dec 40 1 1g")
    script.add(f"let vout1 = {first}.v(fout)", f"let iprobe2 = {second}.i(vprobe)",
               "let t = (iprobe2-vout1)/(1+vout1-iprobe2)", "let tdb = db(t)", "let tph = 180/pi*cph(t)",
               "meas ac gain_db find tdb at=1", "meas ac ugb find frequency when tdb=0 cross=1",
               "meas ac phase_ugb find tph when tdb=0 cross=1", "let ugb_mhz = ugb/1e6", "let pm_deg = 180+phase_ugb",
               "print gain_db ugb_mhz pm_deg", "alter @iprobe[acmag]=0")

    # cm and psrr
    script.open_loop("", psrr=True)

    # sensitivity
    for index, step in enumerate(planned):
        script.add(f"* step {index}: {step.instance} {step.parameter}")
        script.add(*(f"alter {_target(copy, step, shapes)}={step.set_to}" for copy in COPIES))
        script.run("op", "op")
        script.add(f"let step{index}_vos = (v(fout)-v(finp))*1e3", f"print step{index}_vos")
        script.open_loop(f"step{index}_", psrr=False)
        script.add(*(f"alter {_target(copy, step, shapes)}={step.reset_to}" for copy in COPIES))
    return script.lines


def preamble(corner, shapes, tolerance=1.0):
    return "\n" + nodesets(corner, shapes) + "\n" + solver_options(tolerance) + "\n"


def deck(corner, cell_text, planned, params=None, tolerance=1.0):
    shapes = process.devices(cell_text)
    circuit = bench.text("corner")
    body = (circuit.rstrip("\n") + "\n" + preamble(corner, shapes, tolerance) + "\n.control\n" +
            "\n".join(control(shapes, planned)) + "\n.endc\n.end\n")
    return bench.compose(body, corner, with_gate_sources(cell_text, shapes), params)


def parse(log, corner, planned, variables=()):
    wanted = list(NOMINAL) + [f"step{index}_{name}" for index in range(len(planned)) for name in ("vos", "cmrr_inv")]
    found = runner.figures(log, wanted)
    figures = Figures(corner.name, {name: found[name] for name in NOMINAL}, variables=list(variables))
    for index, step in enumerate(planned):
        figures.terms.append(process.Term(step.instance, step.parameter, step.sigma,
                                          found[f"step{index}_cmrr_inv"] - found["cmrr_inv"]))
        figures.offset_terms.append(found[f"step{index}_vos"] - found["vos_mv"])
    for name, value in figures.values.items():
        if not math.isfinite(value):
            raise runner.SimulationError(f"{name} = {value} at {corner.name}")
    return figures


def run(corner, folder, cell_text, with_steps=True, params=None, tolerance=1.0):
    """Every figure of one corner from one ngspice run."""
    shapes, table = process.devices(cell_text), kit.mismatch()
    planned = steps(shapes, table) if with_steps else []
    log = runner.run(deck(corner, cell_text, planned, params, tolerance), Path(folder))
    figures = parse(log, corner, planned, process.variables(shapes, table) if with_steps else ())
    figures.fallbacks = fallbacks(log)
    return figures


def fallbacks(log):
    """Operating points of a log that ngspice solved by gmin or source stepping, not directly."""
    return len(FALLBACK.findall(log))


def adverse(corner, folder, cell_text, directions, params=None):
    """Acm/Adm of the open-loop copy with every mismatch variable at 3 sigma at once, each in its given direction.

    The second simulation of the pseudo worst case: directions are +1 or -1 in the sensitivity steps' order."""
    shapes = process.devices(cell_text)
    planned = steps(shapes, kit.mismatch())
    if len(directions) != len(planned) or any(direction not in (1, -1) for direction in directions):
        raise runner.SimulationError(f"the adverse run needs +1 or -1 for each of the {len(planned)} variables, "
                                     f"got {list(directions)!r}")
    script = Script()
    for step, direction in zip(planned, directions):
        script.add(*(f"alter {_target(copy, step, shapes)}={step.value(3 * direction)}" for copy in COPIES))
    script.run("op", "op")
    script.add("let adverse_vos = (v(fout)-v(finp))*1e3", "print adverse_vos")
    script.open_loop("", psrr=False)
    body = (bench.text("corner").rstrip("\n") + "\n" + preamble(corner, shapes) + "\n.control\n" +
            "\n".join(script.lines) + "\n.endc\n.end\n")
    log = runner.run(bench.compose(body, corner, with_gate_sources(cell_text, shapes), params), Path(folder))
    return runner.figures(log, ("cmrr_inv", "adverse_vos"))
