"""The sizes of the kit's PCells that a plan's box needs, so that a plan is sized without drawing it.

Each size is read from PCells built once in a layout of this module's own: a transistor of one and of two fingers for
each kind, finger width and length (a row of n fingers is as wide as one finger and n - 1 pitches, and as tall as one),
a resistor of two lengths for each width (its box grows with its length only), a capacitor and a tap strip once (their
boxes keep a fixed margin about the sides asked for), and a capacitor of each width for where its TopMetal1 begins,
which moves with the vias that the PCell centres across the plate. The drawing builds the real PCells and refuses a
layout where one differs from its footprint, so a box sized here and a box drawn are one figure."""

import threading

import klayout.db as db

from . import tech
from .tech import microns

CALIBRATION_TAP = 2000  # nm, the tap strip's length built once
CALIBRATION_RESISTOR = (2000, 3000)  # nm, the two lengths built for each width
CALIBRATION_CAPACITOR = ((5000, 5000), (6000, 7000))  # nm, across and up
LEAST_CAPACITOR = 5000  # nm, the least side that the layout draws
FRESH_AFTER = 2000  # PCells built before the layout is replaced, so that a long run does not grow it without end


class FootprintError(tech.LayoutError):
    pass


class Footprints:
    def __init__(self):
        self.lock = threading.Lock()
        self.found = {}
        self.canvas = None
        self.built = 0

    def _device(self, name, **parameters):
        """A PCell built into this module's own layout; the caller holds the lock."""
        if self.canvas is None or self.built >= FRESH_AFTER:
            tech.load_library()
            layout = db.Layout()
            layout.dbu = 0.001
            self.canvas = tech.Canvas(layout, layout.create_cell("footprints"))
            self.built = 0
        self.built += 1
        return self.canvas.pcell(name, **parameters)

    def _once(self, key, measure):
        with self.lock:
            if key not in self.found:
                self.found[key] = measure()
            return self.found[key]

    def _active(self, cell):
        boxes = tech.shapes(self.canvas.layout, cell, "Activ")
        if not boxes:
            raise FootprintError(f"the kit's {cell.name} PCell drew no active area")
        return max(box.right for box in boxes), max(box.top for box in boxes)

    def mos(self, kind, finger, length, fingers):
        """(active width, active height) in nm of a kind's PCell of fingers fingers of finger nm by length nm, as
        drawn with w = finger x fingers."""
        if fingers < 1:
            raise FootprintError(f"a {kind} of {fingers} fingers")

        def measure():
            sizes = []
            for count in (1, 2):
                cell = self._device(kind, w=microns(finger * count / 1000), l=microns(length / 1000), ng=count)
                sizes.append(self._active(cell))
            (one, height), (two, other) = sizes
            if other != height:
                raise FootprintError(f"the kit's {kind} PCell of {finger} nm fingers is {height} nm tall with one finger "
                                     f"and {other} nm with two")
            return one, two - one, height

        one, pitch, height = self._once(("mos", kind, finger, length), measure)
        return one + (fingers - 1) * pitch, height

    def resistor(self, width, length):
        """The box in nm of the rppd PCell of width by length nm, at its origin."""
        def measure():
            boxes = [self._device("rppd", w=microns(width / 1000), l=microns(each / 1000), b=0).bbox()
                     for each in CALIBRATION_RESISTOR]
            grown = CALIBRATION_RESISTOR[1] - CALIBRATION_RESISTOR[0]
            low, high = boxes
            if (low.left, low.bottom, low.right) != (high.left, high.bottom, high.right) or high.top - low.top != grown:
                raise FootprintError(f"the kit's rppd PCell of {width} nm grows otherwise than by its length")
            return low.left, low.bottom, low.right, low.top - CALIBRATION_RESISTOR[0]

        left, bottom, right, top = self._once(("rppd", width), measure)
        return db.Box(left, bottom, right, top + length)

    def capacitor(self, across, up):
        """(box in nm at its origin, the left edge of its TopMetal1) of the cmim PCell of across by up nm. The box keeps
        a fixed margin about the sides, read once. The TopMetal1 begins where the PCell's rows of vias begin, which
        it centres across the plate, so its left edge is read from a PCell of the same width across and the least
        height up, which has the fewest vias to draw."""
        def margin():
            found = []
            for side, rise in CALIBRATION_CAPACITOR:
                box = self._device("cmim", w=microns(side / 1000), l=microns(rise / 1000)).bbox()
                found.append((box.left, box.bottom, box.right - side, box.top - rise))
            if found[0] != found[1]:
                raise FootprintError("the kit's cmim PCell keeps no fixed margin about its sides")
            return found[0]

        def top_metal():
            cell = self._device("cmim", w=microns(across / 1000), l=microns(LEAST_CAPACITOR / 1000))
            found = tech.shapes(self.canvas.layout, cell, "TopMetal1")
            if not found:
                raise FootprintError("the kit's cmim PCell drew no TopMetal1")
            return found[0].left

        left, bottom, right, top = self._once(("cmim",), margin)
        return db.Box(left, bottom, across + right, up + top), self._once(("cmim", across), top_metal)

    def tap_margin(self, name):
        """How far the tap strip PCell reaches beyond its strip of TAP wide, in nm, the same on every side."""
        def measure():
            width = 1000
            box = self._device(name, w=microns(width / 1000), l=microns(CALIBRATION_TAP / 1000)).bbox()
            margins = {-box.left, -box.bottom, box.right - width, box.top - CALIBRATION_TAP}
            if len(margins) != 1:
                raise FootprintError(f"the kit's {name} PCell reaches beyond its strip by {sorted(margins)} nm")
            return margins.pop()

        return self._once(("tap", name), measure)


FOOTPRINTS = Footprints()
