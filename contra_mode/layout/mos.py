from dataclasses import dataclass, field

from .footprint import FootprintError
from .tech import (COLUMN, CONTACT, CONTACT_SPACE, ENDCAP, GATE_EXTENSION, LANDING, METAL1_SPACE, METAL_AREA,
                   POLY_CONTACT_ENCLOSURE, microns, nm, snap)

PAD_OFFSET = 400  # gate and source landings, beyond the active edge
RAIL = 300
POLY_BAR = 300
UNIT_GAP = 300
PATCH_HEIGHT = LANDING + 30
GATE_METAL_INSET = 20  # gate Metal1 inside the poly bar
WELL_ENCLOSURE = 310  # the PMOS PCell's NWell beyond its active
PAD_REACH = snap(METAL_AREA / LANDING) // 2


def split(fingers, rows):
    """Finger counts of rows that together hold fingers, as even as they can be."""
    rows = max(1, min(rows, fingers))
    return [fingers // rows + (1 if row < fingers % rows else 0) for row in range(rows)]


@dataclass
class Unit:
    """One PCell row: sources down to a Metal1 rail, gates up to a poly bar, drains on a Metal2 strap."""

    cell: object
    fingers: int
    width: int  # active, x
    finger_width: int  # active, y
    strips: list  # Metal1 boxes
    gates: list  # GatPoly boxes
    drain_y: int = 0
    rail: tuple = (0, 0)
    gate_y: int = 0
    bottom: int = 0
    top: int = 0
    y: int = 0  # offset in the block

    def profile(self, pmos):
        self.drain_y = snap(self.finger_width / 2)
        patch_bottom = self.drain_y - PATCH_HEIGHT // 2
        patch_top = self.drain_y + PATCH_HEIGHT // 2
        rail_top = min(0, patch_bottom) - METAL1_SPACE
        self.rail = (rail_top - RAIL, rail_top)
        bar = snap(max(self.finger_width + GATE_EXTENSION, max(self.finger_width, patch_top) + METAL1_SPACE - GATE_METAL_INSET))
        self.gate_y = bar
        self.bottom = min(self.rail[0], (self.rail[0] + self.rail[1]) // 2 - PAD_REACH, -WELL_ENCLOSURE if pmos else -GATE_EXTENSION)
        self.top = max(bar + POLY_BAR, bar + POLY_BAR // 2 + PAD_REACH, self.finger_width + (WELL_ENCLOSURE if pmos else GATE_EXTENSION))

    @property
    def drains(self):
        return self.strips[1::2]

    @property
    def sources(self):
        return self.strips[0::2]


@dataclass
class Block:
    """A transistor as rows of PCells stacked upwards, wired to three Metal3 columns: gate left, drain inside, source right."""

    name: str
    kind: str  # nmos or pmos
    finger_width: float  # um
    length: float  # um
    rows: list  # fingers of each row
    units: list = field(default_factory=list)
    left: int = 0
    right: int = 0
    height: int = 0
    gate_x: int = 0
    source_x: int = 0
    drain_x: int = None
    drain_choices: list = field(default_factory=list)
    x: int = 0
    y: int = 0

    def build(self, canvas, footprints):
        """The block of the kit's PCells, each checked against its footprint."""
        for fingers in self.rows:
            cell = canvas.pcell(self.kind, w=microns(self.finger * fingers / 1000), l=microns(self.length), ng=fingers)
            activ = canvas.shapes(cell, "Activ")
            width = max(box.right for box in activ)
            height = max(box.top for box in activ)
            expected = footprints.mos(self.kind, self.finger, nm(self.length), fingers)
            if (width, height) != expected:
                raise FootprintError(f"{self.name}: the {self.kind} PCell of {fingers} fingers has an active area of "
                                     f"{width} x {height} nm where its footprint gives {expected[0]} x {expected[1]} nm")
            unit = Unit(cell, fingers, width, height, canvas.shapes(cell, "Metal1"), canvas.shapes(cell, "GatPoly"))
            if len(unit.strips) != fingers + 1 or len(unit.gates) != fingers:
                raise RuntimeError(f"{self.name}: the {self.kind} PCell drew {len(unit.strips)} contact strips for {fingers} fingers")
            self.units.append(unit)
        return self._stack()

    def size(self, footprints):
        """The block's geometry from the footprints of its PCells alone, for sizing a plan; it is not drawn."""
        for fingers in self.rows:
            width, height = footprints.mos(self.kind, self.finger, nm(self.length), fingers)
            self.units.append(Unit(None, fingers, width, height, [], []))
        return self._stack()

    def _stack(self):
        for unit in self.units:
            unit.profile(self.kind == "pmos")
        widest = max(unit.width for unit in self.units)
        self.gate_x = -PAD_OFFSET
        self.source_x = widest + PAD_OFFSET
        self.left = self.gate_x - LANDING // 2
        self.right = self.source_x + LANDING // 2
        y = 0
        for unit in self.units:
            unit.y = y - unit.bottom
            y = unit.y + unit.top + UNIT_GAP
        self.height = y - UNIT_GAP
        fewest = min(self.units, key=lambda unit: unit.fingers)
        if fewest.strips:
            self.drain_choices = [box.center().x for box in fewest.drains]
            self.drain_x = self.drain_choices[len(self.drain_choices) // 2]
        return self

    @property
    def finger(self):
        """The finger width in nm."""
        return nm(self.finger_width)

    @property
    def width(self):
        return self.right - self.left

    def column(self, terminal):
        """(x, [y of each landing]) of a terminal's Metal3 column, in the top cell."""
        x = {"G": self.gate_x, "D": self.drain_x, "S": self.source_x}[terminal]
        ys = []
        for unit in self.units:
            local = {"G": unit.gate_y + POLY_BAR // 2, "D": unit.drain_y, "S": (unit.rail[0] + unit.rail[1]) // 2}[terminal]
            ys.append(self.y + unit.y + local)
        return self.x + x, ys

    def draw(self, canvas, x, y):
        """Place with the left edge of the landings at x and the bottom at y."""
        self.x, self.y = x - self.left, y
        for unit in self.units:
            self._draw_unit(canvas, unit, self.x, self.y + unit.y)
        for terminal in "GDS":
            column_x, ys = self.column(terminal)
            canvas.box("Metal3", column_x - COLUMN // 2, min(ys) - LANDING // 2, column_x + COLUMN // 2, max(ys) + LANDING // 2)

    def _draw_unit(self, canvas, unit, x0, y0):
        canvas.place(unit.cell, x0, y0)

        # sources
        rail_bottom, rail_top = unit.rail
        first = unit.strips[0]
        canvas.box("Metal1", x0 + first.left, y0 + rail_bottom, x0 + self.source_x + LANDING // 2, y0 + rail_top)
        for strip in unit.sources:
            canvas.box("Metal1", x0 + strip.left, y0 + rail_top - 10, x0 + strip.right, y0 + strip.bottom + 10)
        canvas.stack("Metal1", "Metal3", x0 + self.source_x, y0 + (rail_bottom + rail_top) // 2)

        # drains
        xs = [strip.center().x for strip in unit.drains]
        for strip_x in xs:
            canvas.cut("Metal1", x0 + strip_x, y0 + unit.drain_y)
        left = min(xs + [self.drain_x]) - LANDING // 2
        right = max(xs + [self.drain_x]) + LANDING // 2
        # Lengthen a short strap inwards: outwards it would crowd the source landing.
        left = min(left, right - 2 * PAD_REACH)
        canvas.box("Metal2", x0 + left, y0 + unit.drain_y - LANDING // 2, x0 + right, y0 + unit.drain_y + LANDING // 2)
        canvas.cut("Metal2", x0 + self.drain_x, y0 + unit.drain_y)

        # gates
        bar_bottom = unit.gate_y
        bar_left = min(gate.left for gate in unit.gates)
        bar_right = max(gate.right for gate in unit.gates)
        least = CONTACT + 2 * POLY_CONTACT_ENCLOSURE
        if bar_right - bar_left < least:
            middle = (bar_left + bar_right) // 2
            bar_left, bar_right = middle - least // 2, middle + least - least // 2
        for gate in unit.gates:
            if gate.top < bar_bottom:
                canvas.box("GatPoly", x0 + gate.left, y0 + gate.top - 10, x0 + gate.right, y0 + bar_bottom + 10)
        canvas.box("GatPoly", x0 + bar_left, y0 + bar_bottom, x0 + bar_right, y0 + bar_bottom + POLY_BAR)
        inner_left = bar_left + POLY_CONTACT_ENCLOSURE
        inner_right = bar_right - POLY_CONTACT_ENCLOSURE
        pitch = CONTACT + CONTACT_SPACE + 20
        count = max(1, (inner_right - inner_left - CONTACT) // pitch + 1)
        spread = inner_right - inner_left - CONTACT
        contact_y = bar_bottom + POLY_BAR // 2
        for index in range(count):
            offset = snap(spread * index / (count - 1), up=False) if count > 1 else spread // 2
            canvas.box("Cont", x0 + inner_left + offset, y0 + contact_y - CONTACT // 2,
                       x0 + inner_left + offset + CONTACT, y0 + contact_y + CONTACT // 2)
        canvas.box("Metal1", x0 + self.gate_x - LANDING // 2, y0 + bar_bottom + GATE_METAL_INSET,
                   x0 + inner_right + ENDCAP, y0 + bar_bottom + POLY_BAR - GATE_METAL_INSET)
        canvas.stack("Metal1", "Metal3", x0 + self.gate_x, y0 + contact_y)
