import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import kit

TABLE = "libs.tech/klayout/tech/sg13g2.lyp"
NEEDED = ("Activ.drawing", "pSD.drawing", "Cont.drawing", "Metal1.drawing", "GatPoly.drawing")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
TEXTS = ("text", "pin", "label")
OTHER_DEVICES = ("MIM.drawing", "PolyRes.drawing")  # capacitors and poly resistors, beside the transistors
LARGEST_GAP = 50.0  # um


class RuleError(RuntimeError):
    """The check can't run: a missing or unreadable file or layer."""


def kit_layers(path=None):
    """{"Activ.drawing": (1, 0), ...} from the kit's layer table."""
    path = Path(path) if path else kit.pdk_root() / TABLE
    if not path.is_file():
        raise RuleError(f"the kit's layer table is missing: {path}")
    pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", path.read_text(errors="replace"))
    if not pairs:
        raise RuleError(f"{path}: no layer can be read from it")
    return {name.strip(): (int(number), int(datatype)) for name, number, datatype in pairs}


def read(path):
    """The layout and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"layout missing: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: can't be read as a layout ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, where the check needs one")
    return layout, tops[0]


@dataclass
class Gap:
    size: float  # um, between the tap ends that it parts
    x: float
    y: float


@dataclass
class Ring:
    name: str
    net: str
    kind: str
    devices: int = 0  # of its kind in the layout
    inside: int = 0  # of those, in the ring's holes
    closed: bool = False
    found: bool = False
    gaps: list = field(default_factory=list)
    nets: list = field(default_factory=list)  # the labels that the ring's taps reach
    distance: float = None  # um, least from a device of its kind to the ring
    place: tuple = None
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return self.found and self.closed and self.nets == [self.net] and not self.problems

    def lines(self):
        head = f"{self.name} ({self.kind}, to be on {self.net}):"
        if not self.found:
            return [f"{head} FAIL " + "; ".join(self.problems)]
        state = "closed" if self.closed else "open"
        gaps = ", ".join(f"{gap.size:.3f} um at ({gap.x:.3f}, {gap.y:.3f})" for gap in self.gaps) or "none"
        largest = f", largest {max(gap.size for gap in self.gaps):.3f} um" if self.gaps else ""
        nets = " and ".join(self.nets) if self.nets else "no label"
        where = f" at ({self.place[0]:.3f}, {self.place[1]:.3f})" if self.place else ""
        distance = f"{self.distance:.3f} um{where}" if self.distance is not None else "none"
        verdict = "PASS" if self.passed else "FAIL"
        lines = [f"{head} {verdict} {state}; gaps {gaps}{largest}; net {nets}; {self.inside} of {self.devices} devices inside; "
                 f"least distance from a device {distance}"]
        lines += [f"  {problem}" for problem in self.problems]
        return lines


class Checker:
    def __init__(self, layout, top, layers, where):
        self.layout, self.top, self.layers, self.where = layout, top, layers, where
        for name in NEEDED:
            if self.region(name).is_empty():
                number, datatype = self._pair(name)
                raise RuleError(f"{where}: layer {name} ({number}/{datatype}) is missing, so there is no ring to check")

    def _pair(self, name):
        if name not in self.layers:
            raise RuleError(f"the kit's layer table has no {name}")
        return self.layers[name]

    def index(self, name):
        return self.layout.find_layer(*self._pair(name))

    def region(self, name):
        index = self.index(name)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def optional(self, name):
        return self.region(name) if name in self.layers else db.Region()

    def run(self):
        activ, psd, nwell = self.region("Activ.drawing"), self.region("pSD.drawing"), self.optional("NWell.drawing")
        gates = self.region("GatPoly.drawing") & activ
        transistors = activ.interacting(gates)
        pmos = transistors & nwell
        others = db.Region()
        for name in OTHER_DEVICES:
            others += self.optional(name)
        everything = (transistors + others).merged()
        # taps that touch at a corner only stay two pieces, so that a ring joined at a point is open there
        p_taps = ((activ & psd) - nwell).merged(True, 0)
        n_taps = ((activ & nwell) - psd).merged(True, 0)
        rings = [self.ring("substrate ring", "VSS", "p+ tap", p_taps, everything)]
        if not pmos.is_empty():
            rings.append(self.ring("well ring", "VDD", "n+ tap", n_taps, pmos))
        return rings

    # ONE RING

    def ring(self, name, net, kind, taps, devices):
        ring = Ring(name, net, kind, devices=devices.count())
        if devices.is_empty():
            ring.problems.append("no device to enclose")
            return ring
        if taps.is_empty():
            ring.problems.append(f"no {kind} in the layout, so there is no ring to check")
            return ring
        piece, _ = enclosing(taps, devices)
        if piece is not None:
            ring.found = ring.closed = True
        else:
            size = least_closing(taps, devices, self.layout.dbu)
            if size is None:
                ring.problems.append(f"its {kind} encloses no device, even with its gaps up to {LARGEST_GAP:g} um closed, so there "
                                     "is no ring, or it is open at a corner, where this check finds no gap")
                return ring
            ring.found = True
            piece, _ = enclosing(taps.sized(size).sized(-size), devices)
            ring.gaps = gaps(taps, piece, self.layout.dbu)
            if not ring.gaps:
                ring.problems.append("it closes only when its taps are sized, yet no gap parts its inside from its outside")
        ring.nets = self.nets(taps & db.Region(piece))
        ring.inside = devices.inside(holes(piece)).count()
        outside = devices - devices.inside(holes(piece))
        if not outside.is_empty():
            box = outside.bbox()
            ring.problems.append(f"{outside.count()} devices lie outside the ring, the first at "
                                 f"({box.center().x * self.layout.dbu:.3f}, {box.center().y * self.layout.dbu:.3f})")
        ring.distance, ring.place = least_distance(devices, taps & db.Region(piece), self.layout.dbu)
        return ring

    def nets(self, ring_taps):
        """The labels that the ring's taps reach through contacts, vias and metal."""
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        taps = l2n.make_layer("taps")
        taps.insert(ring_taps)
        contacts = l2n.make_layer(self.index("Cont.drawing"), "contacts")
        l2n.connect(taps)
        l2n.connect(contacts)
        l2n.connect(taps, contacts)
        below = contacts
        texts = []
        for number, metal in enumerate(METALS):
            name = f"{metal}.drawing"
            if name not in self.layers or self.index(name) is None:
                break
            layer = l2n.make_layer(self.index(name), metal)
            l2n.connect(layer)
            l2n.connect(below, layer)
            for purpose in TEXTS:
                text = f"{metal}.{purpose}"
                if text in self.layers and self.index(text) is not None:
                    label = l2n.make_text_layer(self.index(text), f"{metal}_{purpose}")
                    l2n.connect(layer, label)
                    texts.append(label)
            if number == len(VIAS):
                break
            via = f"{VIAS[number]}.drawing"
            if via not in self.layers or self.index(via) is None:
                break
            below = l2n.make_layer(self.index(via), VIAS[number])
            l2n.connect(below)
            l2n.connect(layer, below)
        l2n.extract_netlist()
        names = set()
        for polygon in ring_taps.each():
            point = inner_point(polygon)
            net = l2n.probe_net(taps, point)
            if net is None:
                continue
            for label in texts:
                for text in l2n.shapes_of_net(net, label, True).each():
                    names.add(text.string)
        return sorted(names)


def holes(polygon):
    """The region inside a polygon's holes."""
    return db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)


def enclosing(taps, devices):
    """(the piece of taps whose holes hold the most devices, how many). Where no piece holds one, the holed piece
    of the largest hull, with 0; (None, 0) where no piece has a hole."""
    best, most, largest = None, 0, 0
    for polygon in taps.each():
        if polygon.holes() == 0:
            continue
        held = devices.inside(holes(polygon)).count()
        area = db.Polygon(list(polygon.each_point_hull())).area()
        if held > most or (held == most == 0 and area > largest):
            best, most, largest = polygon, held, area
    return best, most


def least_closing(taps, devices, dbu):
    """The least size, in database units, by which sizing the taps up and down again makes a piece that holds a
    device; None when no size up to half LARGEST_GAP does. A closing too large fills the ring's own hole, so the
    size grows by a quarter at a time from 1 nm and is then halved down between the last two."""
    def holds(size):
        return enclosing(taps.sized(size).sized(-size), devices)[1] > 0

    low, high, limit = 0, 1, int(round(LARGEST_GAP / 2 / dbu))
    while not holds(high):
        if high >= limit:
            return None
        low, high = high, min(limit, max(high + 1, int(high * 1.25)))
    while high - low > 1:
        middle = (low + high) // 2
        if holds(middle):
            high = middle
        else:
            low = middle
    return high


def gaps(taps, piece, dbu):
    """The patches of the closing that join the ring's inside to its outside, each sized between the tap ends
    that it parts."""
    hull = db.Region(db.Polygon(list(piece.each_point_hull())))
    inside = holes(piece)
    frame = hull.bbox().enlarged(10, 10)
    outside = db.Region(frame) - hull
    found = []
    for patch in (db.Region(piece) - taps).each():
        grown = db.Region(patch).sized(1)
        if not (grown.interacting(outside).count() and grown.interacting(inside).count()):
            continue
        box = patch.bbox()
        touches = {side: not (db.Region(strip) & taps).is_empty() for side, strip in (
            ("left", db.Box(box.left - 1, box.bottom, box.left, box.top)),
            ("right", db.Box(box.right, box.bottom, box.right + 1, box.top)),
            ("bottom", db.Box(box.left, box.bottom - 1, box.right, box.bottom)),
            ("top", db.Box(box.left, box.top, box.right, box.top + 1)))}
        if touches["left"] and touches["right"]:
            size = box.width()
        elif touches["bottom"] and touches["top"]:
            size = box.height()
        else:
            size = min(box.width(), box.height())
        found.append(Gap(size * dbu, box.center().x * dbu, box.center().y * dbu))
    return sorted(found, key=lambda gap: (-gap.size, gap.x, gap.y))


def least_distance(devices, ring, dbu):
    """(distance in um, (x, y) on the device) of the device nearest the ring."""
    pairs = devices.separation_check(ring, int(round(LARGEST_GAP * 4 / dbu)), shielded=False)
    best = None
    for pair in pairs.each():
        distance = pair.distance()
        if best is None or distance < best[0]:
            centre = pair.first.bbox().center()
            best = (distance, (centre.x * dbu, centre.y * dbu))
    if best is None:
        return None, None
    return best[0] * dbu, best[1]


def inner_point(polygon):
    """A point inside the polygon: the middle of its first trapezoid."""
    return polygon.decompose_trapezoids()[0].bbox().center()


def check(gds, table=None):
    """The rings of one layout; raises RuleError where the check can't run."""
    layers = kit_layers(table)
    layout, top = read(gds)
    return Checker(layout, top, layers, str(gds)).run()


def bounding_box(gds):
    """(width, height) in um of the layout's top cell."""
    _, top = read(gds)
    box = top.dbbox()
    return box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m contra_mode.layout.rules",
                                     description="the project's own layout check: the guard rings of each layout")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--table", help="the kit's layer table (default: the one under $PDK_ROOT)")
    arguments = parser.parse_args(argv)
    failed = False
    for gds in arguments.gds:
        print(f"layout check of {gds}")
        try:
            rings = check(gds, arguments.table)
            width, height = bounding_box(gds)
            print(f"box: {width:.3f} um x {height:.3f} um = {width * height:.1f} um2")
        except (RuleError, kit.KitError) as error:
            print(f"FAIL: {error}")
            failed = True
            continue
        for ring in rings:
            print("\n".join(ring.lines()))
            failed |= not ring.passed
        if len(rings) == 1:
            print("well ring: not checked, since the layout has no PMOS transistor")
    print("layout check: " + ("FAIL" if failed else "PASS") + " (guard rings; LU.b and wide-metal spacing are not built)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
