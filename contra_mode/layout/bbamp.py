import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import netlist, sizing
from . import tech
from .mos import Block, split
from .tech import COLUMN, LANDING, nm, snap

ROLES = {row[0]: row[1] for row in netlist.CONNECTIONS}
SUPPLIES = ("VDD", "VSS")
LABELLED = ("stage1", "mirror")
PAIR_ROWS = ("ABBA", "BAAB")  # XM1 is A, XM2 is B; the second row crosses the first

TRACK_PITCH = 520
CHANNEL_MARGIN = 320
TAP = 1.0  # um, the width of every tap strip; an ntap1 narrower than this breaks NBL.a
TAP_GAP = 450  # a row's landings to a tap strip
WELL_TAP = 240  # NWell beyond an ntap1's active, from the PCell
WELL_GAP = 600  # NWell to an active outside it
COLUMN_CLEARANCE = 500
RESISTOR_GAP = 820  # rppd to rppd: SalBlock reaches 0.2 um beyond the body and needs 0.42 um space
RESISTOR_HEAD = 280  # body end to head centre
BLOCK_GAP = 600
RAIL_GAP = 300  # a tap rail's active to the ring's, so that their contacts keep apart; Metal1 joins them
RING_GAP = 600  # the resistor, the capacitor and the n-well ring to the substrate ring
LEAST_FINGER = 0.15  # um, the PCell's
LEAST_CAPACITOR = 5.0  # um a side; under about 3.5 um the comp tap and the output feed no longer fit beside each other
PAIR_ROUNDING = 0.005  # a split pair finger may round its total width by this share at most; LVS allows 1 %


class LayoutError(RuntimeError):
    pass


def fitted(length):
    """The least tap strip length, from length up in 10 nm steps, at which the PCell sets its end contacts at least
    200 nm in. It centres its contacts on a 340 nm pitch, so the inset runs from 70 nm to 240 nm and back; at a
    ring's corner a contact 70 nm in would lie 150 nm from the next strip's, under Cnt.b's 180 nm."""
    length = -(-length // 10) * 10
    while (length - 560) % 340 >= 80:
        length += 10
    return length


# UNITS AND THEIR ORDER

def finger_nm(width_um):
    """A finger width on the PCell's grid: 5 nm, and 10 nm under 0.3 um, where the PCell draws no contacts off it."""
    value = width_um * 1000
    step = 10 if value < 300 else tech.GRID
    return int(round(value / step) * step)


def pair_units(design):
    """(finger width in um, fingers a unit) of the input pair: four units a device, a finger split across
    rows where the device has fewer than four or a count that four does not divide."""
    pair = design.transistors["pair"]
    parts = 4 // math.gcd(pair.ng, 4)
    fingers = pair.ng * parts
    return finger_nm(pair.w / fingers) / 1000, fingers // 4


def two_way(count):
    """A and B interdigitated, count units each: ABBA ABBA ..."""
    return "".join("AB" if index % 2 == 0 else "BA" for index in range(count))


def centred(counts, rows):
    """Names of an array of rows, each device's units as close to the array's centre as the others allow:
    the device with the fewest units first, an odd unit on the free slot nearest the centre, and the rest in
    pairs mirrored through the centre, so that a device of even count is common-centroid."""
    total = sum(counts.values())
    columns = -(-total // rows)
    middle = ((columns - 1) / 2, (rows - 1) / 2)
    free = sorted(((column, row) for row in range(rows) for column in range(columns)),
                  key=lambda slot: (abs(slot[0] - middle[0]) + abs(slot[1] - middle[1]), slot[1], slot[0]))
    placed = {}
    for name in sorted(counts, key=lambda one: counts[one]):
        left = counts[name]
        while left:
            slot = free.pop(0)
            placed[slot] = name
            mirror = (columns - 1 - slot[0], rows - 1 - slot[1])
            if left % 2 == 0 and mirror in free:
                free.remove(mirror)
                placed[mirror] = name
                left -= 2
            else:
                left -= 1
    return [[placed[(column, row)] for column in range(columns) if (column, row) in placed] for row in range(rows)]


def bias_rows(design, rows):
    """Instance names of the bias mirror's rows, one finger a unit, placed about the array's centre."""
    counts = {name: design.transistors[ROLES[name]].ng for name in ("XM8", "XM5", "XM7")}
    return centred(counts, rows)


@dataclass
class Track:
    net: str
    y: int = 0
    left: int = None
    right: int = None

    def reach(self, x):
        self.left = x if self.left is None else min(self.left, x)
        self.right = x if self.right is None else max(self.right, x)


@dataclass
class Row:
    """Blocks side by side. Signal columns go to the row's own tracks, supply and dummy columns to its rail."""

    name: str
    blocks: list  # (instance or None for a dummy, Block)
    supply: str
    tracks: list = field(default_factory=list)
    y: int = 0
    rail: int = 0  # y of the rail's middle

    @property
    def height(self):
        return max(block.height for _, block in self.blocks)


class Amplifier:
    def __init__(self, design, canvas, xm6_rows, bias_row_count, turned=False):
        self.design, self.canvas = design, canvas
        self.xm6_rows, self.bias_row_count, self.turned = xm6_rows, bias_row_count, turned
        self.connections = {row[0]: dict(zip("DGSB", row[2:])) for row in netlist.CONNECTIONS}

    # ROWS

    def _unit(self, label, kind, finger, length, fingers=1):
        return Block(label, kind, finger, length, [fingers]).build(self.canvas)

    def _with_dummies(self, units, kind):
        first, last = units[0][1], units[-1][1]
        return ([(None, self._unit("dummy", kind, first.finger_width, first.length))] + units
                + [(None, self._unit("dummy", kind, last.finger_width, last.length))])

    def rows(self):
        design = self.design
        mirror = design.transistors["mirror"]
        finger = finger_nm(mirror.w / mirror.ng) / 1000
        pmos = [({"A": "XM3", "B": "XM4"}[letter], self._unit(letter, "pmos", finger, mirror.l)) for letter in two_way(mirror.ng)]
        pmos = self._with_dummies(pmos, "pmos")
        second = design.transistors["second"]
        pmos.append(("XM6", Block("XM6", "pmos", second.w / second.ng, second.l,
                                  split(second.ng, self.xm6_rows)).build(self.canvas)))
        pair_finger, pair_fingers = pair_units(design)
        pair_length = design.transistors["pair"].l
        pairs = []
        for pattern in PAIR_ROWS:
            units = [({"A": "XM1", "B": "XM2"}[letter], self._unit(letter, "nmos", pair_finger, pair_length, pair_fingers))
                     for letter in pattern]
            pairs.append(self._with_dummies(units, "nmos"))
        biases = []
        for names in bias_rows(design, self.bias_row_count):
            units = []
            for name in names:
                transistor = design.transistors[ROLES[name]]
                units.append((name, self._unit(name, "nmos", finger_nm(transistor.w / transistor.ng) / 1000, transistor.l)))
            biases.append(self._with_dummies(units, "nmos"))
        self.pmos = Row("pmos", pmos, supply="VDD")
        self.pair = [Row("pair upper", pairs[0], supply="VSS"), Row("pair lower", pairs[1], supply="VSS")]
        self.bias = [Row("bias upper", biases[0], supply="VSS")]
        if len(biases) > 1:
            self.bias.append(Row("bias lower", biases[1], supply="VSS"))
        for row in [self.pmos] + self.pair + self.bias:
            nets = {self.connections[instance][terminal] for instance, _ in row.blocks if instance for terminal in "GDS"}
            row.tracks = [Track(net) for net in sorted(nets - set(SUPPLIES), key=lambda net: (net != "OUT", net))]

    # DRAWING

    def draw(self):
        self.rows()
        canvas = self.canvas
        tap = nm(TAP)

        def channel(y, tracks):
            y += CHANNEL_MARGIN
            for track in tracks:
                track.y = y + COLUMN // 2
                y += TRACK_PITCH
            return y + CHANNEL_MARGIN - (TRACK_PITCH - COLUMN)

        # vertical plan, from the bottom
        y = tap
        lower_bias = self.bias[1] if len(self.bias) > 1 else None
        if lower_bias:
            y = max(channel(y, lower_bias.tracks), tap + TAP_GAP)
            lower_bias.y = y
            y += lower_bias.height + TAP_GAP
            bias_rail = y
            y += tap + TAP_GAP
        else:
            bias_rail = 0
            y += TAP_GAP
        for row in self.bias:
            row.rail = bias_rail + tap // 2
        upper_bias = self.bias[0]
        upper_bias.y = y
        y = channel(y + upper_bias.height, upper_bias.tracks + self.pair[1].tracks)
        self.pair[1].y = y
        y += self.pair[1].height + TAP_GAP
        pair_rail = y
        y += tap + TAP_GAP
        for row in self.pair:
            row.rail = pair_rail + tap // 2
        self.pair[0].y = y
        y = channel(y + self.pair[0].height, self.pair[0].tracks + self.pmos.tracks)
        well_bottom = y + WELL_GAP
        ring_bottom = well_bottom + WELL_TAP
        self.pmos.y = ring_bottom + tap + TAP_GAP
        ring_top = self.pmos.y + self.pmos.height + TAP_GAP

        # links at the left, then the rows
        linked = {}
        for row in self.pair + self.bias + [self.pmos]:
            for track in row.tracks:
                if track.net != "OUT":
                    linked.setdefault(track.net, []).append(track)
        linked = {net: tracks for net, tracks in sorted(linked.items()) if len(tracks) > 1}
        link_x = {net: tap + COLUMN_CLEARANCE + index * COLUMN_CLEARANCE for index, net in enumerate(linked)}
        start = snap(tap + COLUMN_CLEARANCE * (len(linked) + 1) + LANDING)
        start = max(start, tap + RING_GAP + WELL_TAP + tap + TAP_GAP)
        for row in [self.pmos] + self.pair + self.bias:
            x = start
            for _, block in row.blocks:
                block.draw(canvas, x, row.y)
                x += block.width + BLOCK_GAP
        rights = [block.x + block.right for row in [self.pmos] + self.pair + self.bias for _, block in row.blocks]

        # the n-well ring and its well; the PMOS row's supply columns go up to its top
        pmos_left = start - TAP_GAP - tap
        pmos_right = snap(max(block.x + block.right for _, block in self.pmos.blocks) + TAP_GAP)
        self.n_ring = self._ring("ntap1", pmos_left, ring_bottom, pmos_right + tap, ring_top + tap)
        self.pmos.rail = self.n_ring[3] - tap // 2
        well_top = self.n_ring[3] + WELL_TAP
        canvas.box("NWell", pmos_left - WELL_TAP, well_bottom, self.n_ring[2] + WELL_TAP, well_top)
        rights.append(self.n_ring[2])

        # columns
        for row in [self.pmos] + self.pair + self.bias:
            for instance, block in row.blocks:
                for terminal in "GDS":
                    net = self.connections[instance][terminal] if instance else row.supply
                    x, ys = block.column(terminal)
                    if net in SUPPLIES:
                        self._column(x, ys, row.rail)
                        canvas.stack("Metal1", "Metal3", x, row.rail)
                        continue
                    track = next(track for track in row.tracks if track.net == net)
                    self._column(x, ys, track.y)
                    self._cut("Via2", x, track.y)
                    track.reach(x)
        for net, tracks in linked.items():
            x = link_x[net]
            self._column(x, [track.y for track in tracks], tracks[0].y)
            for track in tracks:
                self._cut("Via2", x, track.y)
                track.reach(x)

        # the output trunk, the resistor and the capacitor
        self.trunk = snap(max(rights) + COLUMN_CLEARANCE + COLUMN)
        floor = tap + RING_GAP
        outs = [track for row in [self.pmos] + self.bias for track in row.tracks if track.net == "OUT"]
        for track in outs:
            track.reach(self.trunk)
            self._cut("Via2", self.trunk, track.y)
        stage1 = next(track for track in self.pmos.tracks if track.net == "stage1")
        comp_y, resistor_right = self._resistor(self.trunk + COLUMN_CLEARANCE + 400, stage1, floor)
        out_y, capacitor = self._capacitor(resistor_right, comp_y, floor)
        self._column(self.trunk, [track.y for track in outs], out_y)

        # the substrate ring, and a tap rail inside each NMOS tier
        right = snap(max(capacitor.right, resistor_right, self.trunk + LANDING) + RING_GAP)
        top = snap(max(well_top + WELL_GAP, capacitor.top + RING_GAP, stage1.y + 2000))
        if capacitor.bottom < floor:
            raise LayoutError("the capacitor reaches below the substrate ring")
        self.p_ring = self._ring("ptap1", 0, 0, right + tap, top + tap)
        rails = [pair_rail] + ([bias_rail] if lower_bias else [])
        for rail, rows in zip(rails, (self.pair, self.bias)):
            end = snap(max(block.x + block.right for row in rows for _, block in row.blocks) + 400)
            end = min(end, self.trunk - COLUMN_CLEARANCE)
            self._strip("ptap1", tap + RAIL_GAP, rail, end - tap - RAIL_GAP, horizontal=True)
            canvas.box("pSD", tap - 30, rail - 30, tap + RAIL_GAP + 30, rail + tap + 30)  # no pSD gap under pSD.b
            canvas.box("Metal1", 80, rail + 80, end - 80, rail + tap - 80)

        # tracks and their names
        named = set()
        for row in [self.pmos] + self.pair + self.bias:
            for track in row.tracks:
                if track.left is None:
                    continue
                canvas.box("Metal2", track.left - LANDING // 2, track.y - COLUMN // 2, track.right + LANDING // 2, track.y + COLUMN // 2)
                if (track.net in netlist.PORTS or track.net in LABELLED) and track.net not in named:
                    canvas.label("Metal2", track.net, track.left, track.y, port=track.net in netlist.PORTS)
                    named.add(track.net)
        canvas.label("Metal1", "VDD", pmos_left + tap // 2, (self.n_ring[1] + self.n_ring[3]) // 2, port=True)
        canvas.label("Metal1", "VSS", tap // 2, self.p_ring[3] // 2, port=True)

    def _ring(self, name, left, bottom, right, top):
        """A closed ring of tap strips one tap wide, its Metal1 drawn whole over the joints. The right and top
        edges move out until each strip's contacts keep clear of the joints; returns the ring's box."""
        tap = nm(TAP)
        right = left + fitted(right - left)
        top = bottom + 2 * tap + fitted(top - bottom - 2 * tap)
        self._strip(name, left, bottom, right - left, horizontal=True)
        self._strip(name, left, top - tap, right - left, horizontal=True)
        self._strip(name, left, bottom + tap, top - bottom - 2 * tap, horizontal=False)
        self._strip(name, right - tap, bottom + tap, top - bottom - 2 * tap, horizontal=False)
        inset = 80
        for box in ((left, bottom, right, bottom + tap), (left, top - tap, right, top),
                    (left, bottom, left + tap, top), (right - tap, bottom, right, top)):
            self.canvas.box("Metal1", box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset)
        return left, bottom, right, top

    def _strip(self, name, x, y, length, horizontal):
        length = length // 10 * 10
        device = self.canvas.pcell(name, w=tech.microns(TAP), l=tech.microns(length / 1000))
        if horizontal:
            self.canvas.place(device, x + length, y, rotation=1)
        else:
            self.canvas.place(device, x, y)
        return device

    def _column(self, x, ys, target):
        self.canvas.box("Metal3", x - COLUMN // 2, min(ys + [target]) - LANDING // 2, x + COLUMN // 2, max(ys + [target]) + LANDING // 2)

    def _cut(self, layer, x, y):
        self.canvas.centred(layer, x, y, tech.CUT, tech.CUT)

    def _resistor(self, x, stage1, floor):
        """The rppd as equal bars in series, hanging from the stage1 track. Returns the comp end's y and the right edge."""
        resistor = self.design.rz
        width, length = nm(resistor.w), nm(resistor.l)
        room = stage1.y - RESISTOR_HEAD - floor - 1000
        fewest = max(1, math.ceil(length / max(room, 2000)))
        bars = next((count for count in range(fewest, fewest + 50) if length % (10 * count) == 0), 1)
        bar = length // bars
        device = self.canvas.pcell("rppd", w=tech.microns(resistor.w), l=tech.microns(bar / 1000), b=0)
        origin_y = stage1.y - RESISTOR_HEAD - bar
        if origin_y - RESISTOR_HEAD - 300 < floor:
            raise LayoutError(f"the resistor's bars of {bar / 1000:g} um reach below the substrate ring")
        heads = (origin_y - RESISTOR_HEAD, origin_y + bar + RESISTOR_HEAD)
        pitch = width + RESISTOR_GAP
        for index in range(bars):
            self.canvas.place(device, x + index * pitch, origin_y)
            if index:
                joint = heads[index % 2 == 0]
                self.canvas.box("Metal1", x + (index - 1) * pitch + 20, joint - 150, x + index * pitch + width - 20, joint + 150)
        centre = x + width // 2
        self._cut("Via1", centre, stage1.y)
        stage1.reach(centre)
        end = heads[bars % 2 == 0]
        end_x = x + (bars - 1) * pitch + width // 2
        self._cut("Via1", end_x, end)
        self.comp = (end_x, end)
        return end, x + (bars - 1) * pitch + width + 200

    def _capacitor(self, x, comp_y, floor):
        """The cmim right of the resistor, its top plate tapped at comp_y. Returns the y of the output's Metal4
        feed and the capacitor's box."""
        canvas = self.canvas
        capacitor = self.design.cc
        across, up = (capacitor.l, capacitor.w) if self.turned else (capacitor.w, capacitor.l)
        device = canvas.pcell("cmim", w=tech.microns(across), l=tech.microns(up))
        island = x + 1200
        plate_left = snap(island + 310 + tech.METAL_SPACE + 100)
        mim_x = plate_left + tech.MIM_MARGIN
        height = nm(up)
        half = tech.TOP_METAL_WIDTH // 2
        top_metal = tech.shapes(canvas.layout, device, "TopMetal1")[0]
        low = comp_y - top_metal.top + half + 200
        high = comp_y - top_metal.bottom - half - 200
        if high < low:
            raise LayoutError(f"the capacitor is too small ({capacitor.w} x {capacitor.l} um) for a TopMetal1 tap")
        mim_y = min(max(floor + tech.MIM_MARGIN, low), high)
        transform = canvas.place(device, mim_x, mim_y)

        # comp: resistor end up to the top plate
        end_x, end_y = self.comp
        canvas.box("Metal2", end_x - LANDING // 2, end_y - COLUMN // 2, island + LANDING // 2, end_y + COLUMN // 2)
        canvas.stack("Metal2", "TopMetal1", island, end_y)
        canvas.box("TopMetal1", island - half, end_y - half, mim_x + top_metal.left + half, end_y + half)

        # output: Metal4 from the trunk into the bottom plate's margin
        feeds = [mim_y + height // 2, mim_y + 400, mim_y + height - 400]
        out_y = max(feeds, key=lambda y: min(abs(y - end_y), 2500))
        if abs(out_y - end_y) < 1500:
            raise LayoutError("no room on the capacitor for the output feed beside the comp tap")
        canvas.box("Metal4", self.trunk - LANDING // 2, out_y - 150, plate_left + tech.MIM_MARGIN // 2 + LANDING // 2, out_y + 150)
        canvas.cut("Metal4", plate_left + tech.MIM_MARGIN // 2, out_y)
        canvas.cut("Metal3", self.trunk, out_y)
        return out_y, device.bbox().transformed(transform)


def plans(design):
    """(rows of the second stage, rows of the bias mirror, capacitor turned) for every layout tried."""
    sides = (False, True) if design.cc.w != design.cc.l else (False,)
    second = design.transistors["second"].ng
    biases = (1, 2) if sum(design.transistors[role].ng for role in ("tail", "sink", "bias")) > 1 else (1,)
    return [(rows, bias, turned) for rows in range(1, min(second, 6) + 1) for bias in biases for turned in sides]


def draw(design, xm6_rows, bias_rows_count, turned):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("bbamp")
    amplifier = Amplifier(design, tech.Canvas(layout, top), xm6_rows, bias_rows_count, turned)
    amplifier.draw()
    return layout, top, amplifier


def refuse_undrawable(design):
    """A capacitor or finger under the least that is drawn. The PCell draws a finger under 0.3 um that is off the
    10 nm grid without contacts, and says nothing; a pair finger split across rows is rounded to the grid."""
    if min(design.cc.w, design.cc.l) < LEAST_CAPACITOR:
        raise LayoutError(f"the capacitor's sides ({design.cc.w} x {design.cc.l} um) are under {LEAST_CAPACITOR} um")
    for role, transistor in design.transistors.items():
        finger = nm(transistor.w / transistor.ng)
        if finger < nm(LEAST_FINGER):
            raise LayoutError(f"[{role}]: a finger of {finger} nm is under {LEAST_FINGER} um")
        if finger < 300 and finger % 10:
            raise LayoutError(f"[{role}]: a finger of {finger} nm is under 300 nm and off the 10 nm grid")
    pair = design.transistors["pair"]
    finger, fingers = pair_units(design)
    drawn = finger * fingers * 4
    if finger < LEAST_FINGER:
        raise LayoutError(f"[pair]: split into four units a device, a finger of {finger * 1000:.0f} nm is under {LEAST_FINGER} um")
    if abs(drawn - pair.w) > PAIR_ROUNDING * pair.w:
        raise LayoutError(f"[pair]: split into four units a device, the fingers on the grid give {drawn:g} um for {pair.w:g} um")


def build(sizing_path, gds_path):
    """Writes the smallest layout over the plans; returns its width and height in um."""
    design = sizing.load(sizing_path)
    refuse_undrawable(design)
    tech.load_library()
    best, problems = None, []
    for plan in plans(design):
        try:
            layout, top, _ = draw(design, *plan)
        except LayoutError as error:
            problems.append(str(error))
            continue
        if best is None or top.dbbox().area() < best[1].dbbox().area():
            best = (layout, top)
    if best is None:
        raise LayoutError("no placement works: " + "; ".join(dict.fromkeys(problems)))
    layout, top = best
    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    top.write(str(gds_path), options)
    box = top.dbbox()
    return box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m contra_mode.layout.bbamp", description="bbamp layout from a sizing file")
    parser.add_argument("sizing")
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)
    width, height = build(arguments.sizing, arguments.gds)
    print(f"width {width:.3f} um, height {height:.3f} um, area {width * height:.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
