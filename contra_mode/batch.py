import math
from dataclasses import dataclass, field
from pathlib import Path

from . import bench, kit, process, runner

NOMINAL = ("idd", "vos_mv", "balance_mv", "gain_db", "ugb_mhz", "pm_deg", "cmrr_inv", "cmrr_inv_imag", "psrr_db")
COPIES = ("xfol", "xdut")  # the follower and the open-loop amplifier of benches/corner.sp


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


def deck(corner, cell_text, planned, params=None):
    shapes = process.devices(cell_text)
    circuit = bench.text("corner")
    body = circuit.rstrip("\n") + "\n\n.control\n" + "\n".join(control(shapes, planned)) + "\n.endc\n.end\n"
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


def run(corner, folder, cell_text, with_steps=True, params=None):
    """Every figure of one corner from one ngspice run."""
    shapes, table = process.devices(cell_text), kit.mismatch()
    planned = steps(shapes, table) if with_steps else []
    log = runner.run(deck(corner, cell_text, planned, params), Path(folder))
    return parse(log, corner, planned, process.variables(shapes, table) if with_steps else ())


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
    body = bench.text("corner").rstrip("\n") + "\n\n.control\n" + "\n".join(script.lines) + "\n.endc\n.end\n"
    log = runner.run(bench.compose(body, corner, with_gate_sources(cell_text, shapes), params), Path(folder))
    return runner.figures(log, ("cmrr_inv", "adverse_vos"))
