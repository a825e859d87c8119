import argparse
import copy
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import netlist, sizing
from . import footprint, tech
from .footprint import FOOTPRINTS, FootprintError
from .mos import GATE_METAL_INSET, POLY_BAR, Block, split
from .tech import COLUMN, LANDING, LayoutError, nm, snap

ROLES = {row[0]: row[1] for row in netlist.CONNECTIONS}
SUPPLIES = ("VDD", "VSS")
LABELLED = ("stage1", "mirror")
PAIR_ROWS = ("ABBA", "BAAB")  # XM1 is A, XM2 is B; the second row crosses the first
TRACK_ORDER = ("mirror", "INN", "tail", "OUT", "IBIAS", "INP", "stage1")  # bottom up; stage1 and mirror kept apart
LINK_ORDER = ("OUT", "INN", "IBIAS", "INP", "mirror", "tail", "stage1")  # from the left; neighbours share little height

TRACK_PITCH = 520
LINK_PITCH = 500
TAP = 1.0  # um, the width of every tap strip; an ntap1 narrower than this breaks NBL.a
TAP_GAP = 450  # a row's landings to a tap strip
ROW_GAP = 400  # two rows with no tap rail between them
WELL_TAP = 240  # NWell beyond an ntap1's active, from the PCell
WELL_GAP = 600  # NWell to an active outside it
RESISTOR_GAP = 820  # rppd to rppd: SalBlock reaches 0.2 um beyond the body and needs 0.42 um space
RESISTOR_HEAD = 280  # body end to head centre
RESISTOR_CLEARANCE = 900  # a tap rail's end to the resistor column
BLOCK_GAP = 600
RAIL_GAP = 300  # a tap rail's active to the ring's, so that their contacts keep apart; Metal1 joins them
RING_GAP = 600  # the resistor, the capacitor and the n-well ring to the substrate ring
MIM_SPACE = 600  # MIM.e, TopMetal1 beside the capacitor to its MIM
TOP_METAL_SPACE = 1640  # TM1.b
LEAST_FINGER = 0.15  # um, the PCell's
LEAST_CAPACITOR = footprint.LEAST_CAPACITOR / 1000  # um a side, the optimiser's least as well
PAIR_ROUNDING = 0.005  # a split pair finger may round its total width by this share at most; LVS allows 1 %
SECOND_ROWS = 8  # most PCell rows of the second stage
BIAS_ROWS = 12  # most rows of the bias array
PLATE_STEPS = 12  # places tried across and up for a capacitor over the rows
PAIR_ROWS_MOST = 4  # most PCell rows of a pair unit


@dataclass(frozen=True)
class Plan:
    second_rows: int  # PCell rows of the second stage's block
    bias_rows: int  # rows of the tail, sink and diode array
    pair_rows: int  # PCell rows of each unit of the input pair
    turned: bool  # the capacitor's w runs up
    over: bool  # the capacitor over the device rows, else right of every row

    def __str__(self):
        return (f"{self.second_rows},{self.bias_rows},{self.pair_rows},{'turned' if self.turned else 'flat'},"
                f"{'over' if self.over else 'beside'}")

    @classmethod
    def parse(cls, text):
        """A plan written as its string, such as 1,3,1,flat,over."""
        fields = text.split(",")
        if len(fields) != 5 or not all(field.isdigit() and int(field) > 0 for field in fields[:3]) \
                or fields[3] not in ("flat", "turned") or fields[4] not in ("over", "beside"):
            raise LayoutError("a plan is written as SECOND,BIAS,PAIR,flat|turned,over|beside (such as 1,3,1,flat,over), "
                              f"not {text!r}")
        return cls(int(fields[0]), int(fields[1]), int(fields[2]), fields[3] == "turned", fields[4] == "over")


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
    """A Metal4 line over its row."""

    net: str
    y: int = 0
    left: int = None
    right: int = None

    def reach(self, x):
        self.left = x if self.left is None else min(self.left, x)
        self.right = x if self.right is None else max(self.right, x)


@dataclass
class Row:
    """Blocks side by side with their tracks over them. Signal columns go to the row's tracks, supply and dummy
    columns to its rail."""

    name: str
    blocks: list  # (instance or None for a dummy, Block)
    supply: str
    tracks: list = field(default_factory=list)
    x: int = 0  # the left edge of the first block's landings
    y: int = 0
    slot: int = 0  # the row's height with its tracks
    rail: int = 0  # y of the rail's middle

    @property
    def height(self):
        return max(block.height for _, block in self.blocks)

    @property
    def width(self):
        return sum(block.width for _, block in self.blocks) + BLOCK_GAP * (len(self.blocks) - 1)

    @property
    def right(self):
        return self.x + self.width

    def track(self, net):
        return next(track for track in self.tracks if track.net == net)

    def place(self, y):
        """Sets the bottom at y and spreads the tracks evenly over the row, the outer two at its edges, since the
        coupling between neighbours falls with their space."""
        span = (len(self.tracks) - 1) * TRACK_PITCH + LANDING
        self.y, self.slot = y, max(self.height, span)
        room = self.slot - LANDING
        for index, track in enumerate(self.tracks):
            share = room * index // (len(self.tracks) - 1) if len(self.tracks) > 1 else room // 2
            track.y = snap(y + LANDING // 2 + share, up=False)


class Amplifier:
    """One plan of the amplifier. With a canvas it is drawn from the kit's PCells; without one it is sized from their
    footprints alone, with blocks shared through sized between the plans of one design."""

    def __init__(self, design, plan, canvas=None, footprints=None, sized=None):
        self.design, self.canvas, self.plan = design, canvas, plan
        self.footprints = footprints or FOOTPRINTS
        self.sized = {} if sized is None else sized
        self.connections = {row[0]: dict(zip("DGSB", row[2:])) for row in netlist.CONNECTIONS}

    # ROWS

    def _block(self, label, kind, finger, length, rows):
        if self.canvas is not None:
            return Block(label, kind, finger, length, rows).build(self.canvas, self.footprints)
        key = (kind, nm(finger), nm(length), tuple(rows))
        if key not in self.sized:
            self.sized[key] = Block(label, kind, finger, length, rows).size(self.footprints)
        return self.sized[key]

    def _unit(self, label, kind, finger, length, fingers=1):
        return self._block(label, kind, finger, length, [fingers])

    def _with_dummies(self, units, kind):
        first, last = units[0][1], units[-1][1]
        return ([(None, self._unit("dummy", kind, first.finger_width, first.length))] + units
                + [(None, self._unit("dummy", kind, last.finger_width, last.length))])

    def _lists(self, key, make):
        """The (instance, block) lists of a row, shared between the plans of one design when sized."""
        if self.canvas is not None:
            return make()
        if key not in self.sized:
            self.sized[key] = make()
        return self.sized[key]

    def _pmos(self):
        design = self.design
        mirror = design.transistors["mirror"]
        finger = finger_nm(mirror.w / mirror.ng) / 1000
        pmos = [({"A": "XM3", "B": "XM4"}[letter], self._unit(letter, "pmos", finger, mirror.l)) for letter in two_way(mirror.ng)]
        pmos = self._with_dummies(pmos, "pmos")
        second = design.transistors["second"]
        pmos.append(("XM6", self._block("XM6", "pmos", finger_nm(second.w / second.ng) / 1000, second.l,
                                        split(second.ng, self.plan.second_rows))))
        return pmos

    def _pairs(self):
        pair_finger, pair_fingers = pair_units(self.design)
        pair_length = self.design.transistors["pair"].l
        pairs = []
        for pattern in PAIR_ROWS:
            units = [({"A": "XM1", "B": "XM2"}[letter], self._block(letter, "nmos", pair_finger, pair_length,
                                                                    split(pair_fingers, self.plan.pair_rows)))
                     for letter in pattern]
            pairs.append(self._with_dummies(units, "nmos"))
        return pairs

    def _biases(self):
        found = []
        for index, names in enumerate(bias_rows(self.design, self.plan.bias_rows)):
            if not names:
                raise LayoutError(f"row {len(found) + 1} of the bias array's {self.plan.bias_rows} is empty")
            units = []
            for name in names:
                transistor = self.design.transistors[ROLES[name]]
                units.append((name, self._unit(name, "nmos", finger_nm(transistor.w / transistor.ng) / 1000, transistor.l)))
            found.append(self._with_dummies(units, "nmos"))
        return found

    def rows(self):
        plan = self.plan
        self.pmos = Row("pmos", self._lists(("pmos", plan.second_rows), self._pmos), supply="VDD")
        upper, lower = self._lists(("pair", plan.pair_rows), self._pairs)
        self.pair = [Row("pair upper", upper, supply="VSS"), Row("pair lower", lower, supply="VSS")]
        self.bias = [Row(f"bias {index + 1}", blocks, supply="VSS")
                     for index, blocks in enumerate(self._lists(("bias", plan.bias_rows), self._biases))]
        for row in self.every:
            nets = {self.connections[instance][terminal] for instance, _ in row.blocks if instance for terminal in "GDS"}
            row.tracks = [Track(net) for net in sorted(nets - set(SUPPLIES), key=TRACK_ORDER.index)]

    @property
    def every(self):
        return [self.pmos] + self.pair + self.bias

    # PLACES

    def arrange(self):
        """Builds the rows and sets every place that the rows fix. Returns a box in nm that the layout can't be smaller
        than, so that a plan can be passed over unframed."""
        self.rows()
        tap = nm(TAP)

        # vertical plan, from the bottom: the bias rows, the PMOS row in its well, the pair; two rows share a tap
        # rail, and an odd lowest bias row takes the substrate ring for its rail. The well in the middle keeps the
        # links of the output, stage1 and mirror short.
        self.rails = []
        rising = list(reversed(self.bias))
        y, gap = tap, TAP_GAP
        if len(rising) % 2:
            lone = rising.pop(0)
            lone.place(y + TAP_GAP)
            lone.rail = tap // 2
            y, gap = lone.y + lone.slot, ROW_GAP
        for lower, upper in [rising[index:index + 2] for index in range(0, len(rising), 2)]:
            y = self._tier(lower, upper, y + gap)
            gap = ROW_GAP
        well_bottom = y + WELL_GAP
        ring_bottom = well_bottom + WELL_TAP
        self.pmos.place(ring_bottom + tap + TAP_GAP)
        ring_top = ring_bottom + 2 * tap + fitted(self.pmos.y + self.pmos.slot + TAP_GAP - ring_bottom - tap)
        well_top = ring_top + WELL_TAP
        self.resistor_floor = well_top + WELL_GAP
        y = self._tier(self.pair[1], self.pair[0], well_top + WELL_GAP)
        self.rows_top = y + TAP_GAP
        self.well = (well_bottom, ring_bottom, ring_top, well_top)

        # links at the left, then the rows
        linked = {}
        for row in self.every:
            for track in row.tracks:
                linked.setdefault(track.net, []).append(track)
        self.linked = {net: linked[net] for net in LINK_ORDER if len(linked.get(net, [])) > 1}
        self.start = snap(tap + LINK_PITCH * (len(self.linked) + 1) + LANDING)
        self.start = max(self.start, tap + RING_GAP + WELL_TAP + tap + TAP_GAP)
        for row in self.every:
            row.x = self.start
        widest = max(row.width for row in self.every)
        self.arrange_bound = db.Box(0, 0, self.start + widest + RING_GAP + tap, self.rows_top + tap)
        return self.arrange_bound

    def frame(self):
        """Sets every place that the drawing needs beyond the rows, from the footprints of the passives and taps: the
        n-well ring, the resistor, the capacitor's place or the grid it is placed on, the tap rails' ends and the
        substrate ring. Returns the layout's box in nm; the drawing is refused where its box differs."""
        tap = nm(TAP)
        design, footprints = self.design, self.footprints
        well_bottom, ring_bottom, ring_top, well_top = self.well
        self.pmos_left = self.start - TAP_GAP - tap
        self.n_ring = ring_box(self.pmos_left, ring_bottom, snap(self.pmos.right + TAP_GAP) + tap, ring_top)

        # the resistor in a column right of the pair, above the well, hanging from the stage1 track; over the rows,
        # the capacitor's plate must not reach past the ring at the left
        self.floor = tap + RING_GAP
        stage1 = self.pair[0].track("stage1")
        bars, bar = self.bars = self._bars(stage1, self.resistor_floor)
        width = nm(design.rz.w)
        pitch = width + RESISTOR_GAP
        x = snap(snap(max(row.right for row in self.pair) + 400) + RESISTOR_CLEARANCE)
        across, up = self._capacitor_sides()
        if self.plan.over:
            comp_offset = (bars - 1) * pitch + width // 2
            x = max(x, snap(self.floor + tech.MIM_MARGIN + across + TOP_METAL_SPACE + tech.TOP_METAL_WIDTH // 2 - comp_offset))
        self.resistor_place = (x, stage1.y - RESISTOR_HEAD - bar)
        body = footprints.resistor(width, bar)
        resistor = body.moved(*self.resistor_place) + body.moved(x + (bars - 1) * pitch, self.resistor_place[1])
        heads = (self.resistor_place[1] - RESISTOR_HEAD, self.resistor_place[1] + bar + RESISTOR_HEAD)
        self.comp = (x + (bars - 1) * pitch + width // 2, heads[bars % 2 == 0])

        # the capacitor on the floor, over the rows left of the comp end or right of every row; the comp end's
        # TopMetal1 keeps TM1.b's space from the top plate, so that the strap makes no notch
        plate, inset = footprints.capacitor(across, up)
        half = tech.TOP_METAL_WIDTH // 2
        comp_x = self.comp[0]
        self.plate_space = max(MIM_SPACE, TOP_METAL_SPACE - inset)
        if self.plan.over:
            xs, ys = plate_grid(comp_x - half - self.plate_space - across, self.floor, across, up, self.outs, self.rows_top)
            self.plate_bound = plate.moved(xs[0], ys[-1])  # every place on the grid lies left of and below this one
        else:
            beyond = max(self.n_ring[2], max(row.right for row in self.every) + 400) + RING_GAP + tech.MIM_MARGIN
            self.mim = (snap(max(comp_x + half + self.plate_space, beyond)), self.floor + tech.MIM_MARGIN)
            self.plate_bound = plate.moved(*self.mim)
            if not any(self.plate_bound.bottom + 300 <= out <= self.plate_bound.top - 300 for out in self.outs):
                raise LayoutError("no output track crosses the capacitor's plate")

        # the tap rails and the substrate ring
        self.rail_ends = [snap(max(row.right for row in rows) + 400) for _, rows in self.rails]
        right = snap(max([self.n_ring[2], resistor.right, self.plate_bound.right] + self.rail_ends
                         + [row.right for row in self.bias]) + RING_GAP)
        top = snap(max(self.rows_top, self.plate_bound.top + RING_GAP, resistor.top + RING_GAP))
        self.p_ring = ring_box(0, 0, right + tap, top + tap)
        self.box = db.Box(*self.p_ring).enlarged(footprints.tap_margin("ptap1"))
        return self.box

    @property
    def outs(self):
        return [track.y for row in self.every for track in row.tracks if track.net == "OUT"]

    # DRAWING

    def draw(self):
        canvas = self.canvas
        tap = nm(TAP)
        self.columns = []  # (net, Metal3 box)
        well_bottom, _, _, well_top = self.well
        for row in self.every:
            x = row.x
            for _, block in row.blocks:
                block.draw(canvas, x, row.y)
                x += block.width + BLOCK_GAP

        # the n-well ring and its well; the PMOS row's supply columns go up to its top
        self._ring("ntap1", self.n_ring)
        self.pmos.rail = self.n_ring[3] - tap // 2
        canvas.box("NWell", self.pmos_left - WELL_TAP, well_bottom, self.n_ring[2] + WELL_TAP, well_top)

        # columns to the tracks and rails, and the links
        for row in self.every:
            bussed = self._gate_bus(row)
            for instance, block in row.blocks:
                for terminal in "GDS":
                    net = self.connections[instance][terminal] if instance else row.supply
                    x, ys = block.column(terminal)
                    if net in SUPPLIES:
                        self._column(x, ys, row.rail, net)
                        canvas.stack("Metal1", "Metal3", x, row.rail)
                        continue
                    if terminal == "G" and any(block is other for other in bussed[1:]):
                        continue
                    track = row.track(net)
                    self._column(x, ys, track.y, net)
                    self._cut("Via3", x, track.y)
                    track.reach(x)
        for index, (net, tracks) in enumerate(self.linked.items()):
            x = tap + LINK_PITCH * (index + 1)
            self._column(x, [track.y for track in tracks], tracks[0].y, net)
            for track in tracks:
                self._cut("Via3", x, track.y)
                track.reach(x)

        self._resistor(self.pair[0].track("stage1"))
        self._capacitor()

        # the substrate ring, and the tap rails
        self._ring("ptap1", self.p_ring)
        for (rail, rows), end in zip(self.rails, self.rail_ends):
            self._strip("ptap1", tap + RAIL_GAP, rail, end - tap - RAIL_GAP, horizontal=True)
            canvas.box("pSD", tap - 30, rail - 30, tap + RAIL_GAP + 30, rail + tap + 30)  # no pSD gap under pSD.b
            canvas.box("Metal1", 80, rail + 80, end - 80, rail + tap - 80)

        # tracks and their names
        named = set()
        least = snap(tech.METAL_AREA / COLUMN) - LANDING
        for row in self.every:
            for track in row.tracks:
                if track.left is None:
                    continue
                if track.right - track.left < least:
                    track.reach(track.left + least)
                canvas.box("Metal4", track.left - LANDING // 2, track.y - COLUMN // 2, track.right + LANDING // 2, track.y + COLUMN // 2)
                if (track.net in netlist.PORTS or track.net in LABELLED) and track.net not in named:
                    canvas.label("Metal4", track.net, track.left, track.y, port=track.net in netlist.PORTS)
                    named.add(track.net)
        canvas.label("Metal1", "VDD", self.pmos_left + tap // 2, (self.n_ring[1] + self.n_ring[3]) // 2, port=True)
        canvas.label("Metal1", "VSS", tap // 2, self.p_ring[3] // 2, port=True)
        drawn = canvas.cell.bbox()
        if drawn != self.box:
            raise LayoutError(f"plan {self.plan}: the drawn box {drawn} differs from the box {self.box} that its frame gives")

    def _tier(self, lower, upper, y):
        """Two rows about a tap rail, from y up; returns the top."""
        tap = nm(TAP)
        lower.place(y)
        rail = lower.y + lower.slot + TAP_GAP
        upper.place(rail + tap + TAP_GAP)
        lower.rail = upper.rail = rail + tap // 2
        self.rails.append((rail, (lower, upper)))
        return upper.y + upper.slot

    def _gate_bus(self, row):
        """Where every unit of a row has its gate on one net at one height, a Metal1 bus along the gate bars joins
        them and only the first goes up to the track, which keeps that net's track off the row. Returns the blocks
        on the bus."""
        blocks = [block for instance, block in row.blocks if instance]
        nets = {self.connections[instance]["G"] for instance, _ in row.blocks if instance}
        if len(blocks) < 2 or len(nets) > 1 or any(len(block.units) > 1 for block in blocks):
            return []
        heights = {block.y + block.units[0].y + block.units[0].gate_y for block in blocks}
        if len(heights) > 1:
            return []
        bar = heights.pop()
        first, last = blocks[0], blocks[-1]
        self.canvas.box("Metal1", first.x + first.gate_x - LANDING // 2, bar + GATE_METAL_INSET,
                        last.x + last.gate_x, bar + POLY_BAR - GATE_METAL_INSET)
        return blocks

    def _ring(self, name, box):
        """A closed ring of tap strips one tap wide, its Metal1 drawn whole over the joints."""
        tap = nm(TAP)
        left, bottom, right, top = box
        self._strip(name, left, bottom, right - left, horizontal=True)
        self._strip(name, left, top - tap, right - left, horizontal=True)
        self._strip(name, left, bottom + tap, top - bottom - 2 * tap, horizontal=False)
        self._strip(name, right - tap, bottom + tap, top - bottom - 2 * tap, horizontal=False)
        inset = 80
        for box in ((left, bottom, right, bottom + tap), (left, top - tap, right, top),
                    (left, bottom, left + tap, top), (right - tap, bottom, right, top)):
            self.canvas.box("Metal1", box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset)

    def _strip(self, name, x, y, length, horizontal):
        length = length // 10 * 10
        device = self.canvas.pcell(name, w=tech.microns(TAP), l=tech.microns(length / 1000))
        if horizontal:
            self.canvas.place(device, x + length, y, rotation=1)
        else:
            self.canvas.place(device, x, y)
        return device

    def _column(self, x, ys, target, net):
        box = db.Box(x - COLUMN // 2, min(ys + [target]) - LANDING // 2, x + COLUMN // 2, max(ys + [target]) + LANDING // 2)
        self.canvas.box("Metal3", box.left, box.bottom, box.right, box.top)
        self.columns.append((net, box))

    def _cut(self, layer, x, y):
        self.canvas.centred(layer, x, y, tech.CUT, tech.CUT)

    # PASSIVES

    def _bars(self, stage1, floor):
        """(count, length in nm) of the resistor's equal bars, which hang from the stage1 track to the floor."""
        length = nm(self.design.rz.l)
        room = stage1.y - RESISTOR_HEAD - floor - 1000
        fewest = max(1, math.ceil(length / max(room, 2000)))
        bars = next((count for count in range(fewest, fewest + 50) if length % (10 * count) == 0), 1)
        bar = length // bars
        if stage1.y - 2 * RESISTOR_HEAD - bar - 300 < floor:
            raise LayoutError(f"the resistor's bars of {bar / 1000:g} um reach below the substrate ring")
        return bars, bar

    def _resistor(self, stage1):
        """The rppd as equal bars in series, hanging from the stage1 track where the frame put it."""
        resistor = self.design.rz
        width = nm(resistor.w)
        bars, bar = self.bars
        device = self.canvas.pcell("rppd", w=tech.microns(resistor.w), l=tech.microns(bar / 1000), b=0)
        if device.bbox() != self.footprints.resistor(width, bar):
            raise FootprintError(f"the rppd PCell of {bar} nm has the box {device.bbox()} where its footprint gives "
                                 f"{self.footprints.resistor(width, bar)}")
        x, origin_y = self.resistor_place
        heads = (origin_y - RESISTOR_HEAD, origin_y + bar + RESISTOR_HEAD)
        pitch = width + RESISTOR_GAP
        for index in range(bars):
            self.canvas.place(device, x + index * pitch, origin_y)
            if index:
                joint = heads[index % 2 == 0]
                self.canvas.box("Metal1", x + (index - 1) * pitch + 20, joint - 150, x + index * pitch + width - 20, joint + 150)
        centre = x + width // 2
        self.canvas.stack("Metal1", "Metal4", centre, stage1.y)
        stage1.reach(centre)

    def _capacitor_sides(self):
        """(across, up) of the MIM in nm."""
        capacitor = self.design.cc
        across, up = (capacitor.l, capacitor.w) if self.plan.turned else (capacitor.w, capacitor.l)
        return nm(across), nm(up)

    def _capacitor(self):
        """The cmim where the frame put it or, over the rows, on its grid where the plate covers the least other wiring;
        its top plate strapped to the comp end on TopMetal1 and its bottom plate fed from the output's tracks through
        Via4 in its margin."""
        canvas = self.canvas
        across, up = self._capacitor_sides()
        device = canvas.pcell("cmim", w=tech.microns(across / 1000), l=tech.microns(up / 1000))
        box, inset = self.footprints.capacitor(across, up)
        if (device.bbox(), canvas.shapes(device, "TopMetal1")[0].left) != (box, inset):
            raise FootprintError(f"the cmim PCell of {across} x {up} nm has the box {device.bbox()} where its footprint "
                                 f"gives {box}")
        half = tech.TOP_METAL_WIDTH // 2
        comp_x, comp_y = self.comp
        if self.plan.over:
            mim_x, mim_y = self._over(comp_x - half - self.plate_space - across, self.floor, across, up)
        else:
            mim_x, mim_y = self.mim
            self.plate_cost = 0
        transform = canvas.place(device, mim_x, mim_y)
        plate = device.bbox().transformed(transform)
        top_metal = canvas.shapes(device, "TopMetal1")[0].transformed(transform)

        # comp: the resistor's end up to TopMetal1, down or up to the top plate's height and into it
        strap_y = min(max(comp_y, top_metal.bottom + half + 200), top_metal.top - half - 200)
        canvas.stack("Metal1", "TopMetal1", comp_x, comp_y)
        canvas.box("TopMetal1", comp_x - half, min(comp_y, strap_y) - half, comp_x + half, max(comp_y, strap_y) + half)
        edge = top_metal.right - half if self.plan.over else top_metal.left + half
        canvas.box("TopMetal1", comp_x, strap_y - half, edge, strap_y + half)

        # output: Via4 from each output track that crosses the plate's margin
        margins = [plate.left + tech.MIM_MARGIN // 2, plate.right - tech.MIM_MARGIN // 2]
        if not self.plan.over:
            margins = margins[:1]
        for row in self.every:
            for track in row.tracks:
                if track.net != "OUT" or not plate.bottom + 300 <= track.y <= plate.top - 300:
                    continue
                for x in margins:
                    self._cut("Via4", x, track.y)
                    track.reach(x)

    def _over(self, rightmost, floor, across, up):
        """(x, y) of the MIM over the rows where its plate covers the least wiring of other nets than the output, as
        the overlap with their Metal4 tracks and a third of that with their Metal3 columns (the kit's plate-to-Metal4
        and plate-to-Metal3 capacitance per area are 67 and 23 aF/um2), on the grid of plate_grid."""
        margin = tech.MIM_MARGIN
        wires = [(track.net, db.Box(track.left - LANDING // 2, track.y - COLUMN // 2, track.right + LANDING // 2,
                                    track.y + COLUMN // 2), 3)
                 for row in self.every for track in row.tracks if track.left is not None]
        wires += [(net, box, 1) for net, box in self.columns]
        outs = [track.y for row in self.every for track in row.tracks if track.net == "OUT"]
        xs, ys = plate_grid(rightmost, floor, across, up, outs, self.rows_top)
        best = None
        for x in xs:
            for y in ys:
                plate = db.Box(x - margin, y - margin, x + across + margin, y + up + margin)
                cost = sum(weight * (plate & box).area() for net, box, weight in wires if net != "OUT" and plate.overlaps(box))
                if best is None or cost < best[0]:
                    best = (cost, x, y)
        self.plate_cost = best[0] / 3e6  # um2 of Metal4 alike
        return best[1], best[2]


def ring_box(left, bottom, right, top):
    """A tap ring's box from the least one asked for: the right and top edges move out until each strip's contacts keep
    clear of the joints."""
    tap = nm(TAP)
    return left, bottom, left + fitted(right - left), bottom + 2 * tap + fitted(top - bottom - 2 * tap)


def plate_grid(rightmost, floor, across, up, outs, rows_top):
    """(xs from the right, ys from the bottom) of the places of a MIM over the rows: PLATE_STEPS steps across from
    rightmost to the ring's margin and up from the floor to where its plate meets the rows' top, each y one where the
    plate crosses an output track, through which it is fed. No place on the grid reaches further right or up than
    the first x and the last y."""
    margin = tech.MIM_MARGIN
    highest = max(floor + margin, rows_top - RING_GAP - up - margin)
    lowest_x = floor + margin
    xs = sorted({snap(x) for x in (rightmost - step * (rightmost - lowest_x) // PLATE_STEPS for step in range(PLATE_STEPS + 1))
                 if x >= lowest_x}, reverse=True)
    ys = sorted({snap(floor + margin + step * (highest - floor - margin) // PLATE_STEPS, up=False) for step in range(PLATE_STEPS + 1)})
    ys = [y for y in ys if any(y - margin + 300 <= out <= y + up + margin - 300 for out in outs)]
    if not xs or not ys:
        raise LayoutError("no place over the rows lets the capacitor's plate cross an output track")
    return xs, ys


def plans(design):
    """Every layout tried: the second stage in one to eight PCell rows, the bias array in one to twelve rows with none
    empty, each pair unit in one to four PCell rows, both turns of the capacitor, over the rows and beside them."""
    sides = (False, True) if design.cc.w != design.cc.l else (False,)
    second = design.transistors["second"].ng
    units = sum(design.transistors[role].ng for role in ("tail", "sink", "bias"))
    biases = [count for count in range(1, min(units, BIAS_ROWS) + 1) if all(bias_rows(design, count))]
    pairs = range(1, min(pair_units(design)[1], PAIR_ROWS_MOST) + 1)
    return [Plan(rows, bias, pair, turned, over) for rows in range(1, min(second, SECOND_ROWS) + 1)
            for bias in biases for pair in pairs for turned in sides for over in (True, False)]


def sheet():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def draw(design, plan, layout=None, cache=None, name="bbamp"):
    """The plan drawn into a new top cell; a layout and cache shared between plans make each PCell variant once."""
    layout = layout or sheet()
    tech.load_library()
    top = layout.create_cell(name)
    amplifier = Amplifier(design, plan, tech.Canvas(layout, top, cache))
    amplifier.arrange()
    amplifier.frame()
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


def measure(design, chosen=None, every=False, footprints=None):
    """[(plan, box in nm or None, the reason it was refused)] of the plans given or of all, sized from the footprints
    of the kit's PCells without drawing. The plans that differ in their capacitor alone share one arrangement of the
    rows. Without every, the plans are framed in the order of their least possible box, and those that could not beat
    the least box framed so far are left out."""
    refuse_undrawable(design)
    sized, arranged, found, rows = {}, [], [], {}
    for index, plan in enumerate(chosen or plans(design)):
        key = (plan.second_rows, plan.bias_rows, plan.pair_rows)
        if key not in rows:
            amplifier = Amplifier(design, plan, footprints=footprints, sized=sized)
            try:
                rows[key] = (amplifier.arrange(), amplifier)
            except LayoutError as error:
                rows[key] = (None, str(error))
        bound, amplifier = rows[key]
        if bound is None:
            found.append((plan, None, amplifier))
            continue
        amplifier = copy.copy(amplifier)
        amplifier.plan = plan
        arranged.append((bound.area(), index, amplifier))
    least = None
    for bound, _, amplifier in sorted(arranged, key=lambda item: item[:2]):
        if not every and least is not None and bound > least:
            break
        try:
            box = amplifier.frame()
        except FootprintError:
            raise
        except LayoutError as error:
            found.append((amplifier.plan, None, str(error)))
            continue
        found.append((amplifier.plan, box, ""))
        least = box.area() if least is None else min(least, box.area())
    return found


def least_box(design, chosen=None, footprints=None):
    """(box in nm, [plans of that box]) of least box among the plans given or all, from their footprints; the plans of
    equal box in the order given. This is the figure that the optimiser holds and the box that build draws."""
    found = measure(design, chosen, footprints=footprints)
    framed = [(plan, box) for plan, box, _ in found if box is not None]
    if not framed:
        raise LayoutError("no placement works: " + "; ".join(dict.fromkeys(reason for _, _, reason in found)))
    area = min(box.area() for _, box in framed)
    tied = [(plan, box) for plan, box in framed if box.area() == area]
    order = chosen or plans(design)
    tied.sort(key=lambda item: order.index(item[0]))
    return tied[0][1], [plan for plan, _ in tied]


def boxes(design, chosen=None):
    """(layout, [(plan, box in um or None, the reason it was refused, amplifier)]) of the plans given or of all, each
    drawn into one layout."""
    refuse_undrawable(design)
    tech.load_library()
    layout, cache, found = sheet(), {}, []
    for index, plan in enumerate(chosen or plans(design)):
        top = layout.create_cell(f"plan{index}")
        amplifier = Amplifier(design, plan, tech.Canvas(layout, top, cache))
        try:
            amplifier.arrange()
            amplifier.frame()
        except FootprintError:
            raise
        except LayoutError as error:
            found.append((plan, None, str(error), None))
            continue
        amplifier.draw()
        found.append((plan, top.dbbox(), "", amplifier))
    return layout, found


def least(found):
    """The amplifier of least box among the plans drawn, and of equal boxes the one whose capacitor covers the least
    wiring of other nets; the first of those alike."""
    drawn = [amplifier for _, box, _, amplifier in found if box]
    if not drawn:
        raise LayoutError("no placement works: " + "; ".join(dict.fromkeys(reason for _, _, reason, _ in found)))
    return min(drawn, key=lambda amplifier: (amplifier.canvas.cell.bbox().area(), amplifier.plate_cost))


def choose(design, plan=None):
    """The drawn amplifier of least box, or of the plan given. The box is chosen from the footprints, as the optimiser
    chooses it, and only the plans of that box are drawn; of those, the one whose capacitor covers the least wiring
    of other nets."""
    _, tied = least_box(design, [plan] if plan else None)
    _, found = boxes(design, tied)
    return least(found)


def build(sizing_path, gds_path, plan=None):
    """Writes the plan of least box, or the plan given, as the top cell bbamp; returns its width and height in um."""
    amplifier = choose(sizing.load(sizing_path), plan)  # holds the layout that the cell lives in
    best = amplifier.canvas.cell
    best.name = "bbamp"
    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    best.write(str(gds_path), options)
    box = best.dbbox()
    return box.width(), box.height()


def listing(design):
    """A line for every plan, drawn whole, least box first: its box and how much wiring of other nets than the output
    its capacitor covers, or why it was refused."""
    _, found = boxes(design)
    order = sorted(found, key=lambda row: (row[1] is None, row[1].area() if row[1] else 0, row[3].plate_cost if row[1] else 0))
    lines = []
    for plan, box, reason, amplifier in order:
        shown = (f"{box.width():.2f} um x {box.height():.2f} um = {box.area():.1f} um2, plate over "
                 f"{amplifier.plate_cost:.1f} um2 of other nets' wiring" if box else f"refused ({reason})")
        lines.append(f"{plan}: {shown}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m contra_mode.layout.bbamp", description="bbamp layout from a sizing file")
    parser.add_argument("sizing")
    parser.add_argument("gds")
    parser.add_argument("--plan", help="draw this plan rather than the least box, written as SECOND,BIAS,PAIR,flat|turned,over|beside")
    parser.add_argument("--plans", action="store_true", help="print the box of every plan, least first, before writing the least")
    arguments = parser.parse_args(argv)
    try:
        plan = Plan.parse(arguments.plan) if arguments.plan else None
        if arguments.plans:
            print("\n".join(listing(sizing.load(arguments.sizing))))
        width, height = build(arguments.sizing, arguments.gds, plan)
    except (LayoutError, sizing.SizingError) as error:
        print(f"python -m contra_mode.layout.bbamp: {error}", file=sys.stderr)
        return 2
    print(f"{arguments.gds}: {width:.2f} um x {height:.2f} um = {width * height:.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
