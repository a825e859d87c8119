import math
import shutil
import sys
import tempfile

import klayout.db as db

from .. import kit

LIBRARY = "SG13_dev"


class LayoutError(RuntimeError):
    pass

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
PIN, TEXT = 2, 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

# RULES
GRID = 5  # nm
CUT = 190  # Via1 to Via4
CONTACT = 160
CONTACT_SPACE = 180
TOP_CUT = 420
METAL1_SPACE = 180
METAL_SPACE = 210
METAL_AREA = 144000  # nm2, Metal2 to Metal5
ENDCAP = 50
LANDING = CUT + 2 * ENDCAP
COLUMN = 240  # Metal3 columns and Metal4 tracks
POLY_CONTACT_ENCLOSURE = 70
GATE_EXTENSION = 180
TOP_METAL_WIDTH = 1640
METAL5_TOP_ENCLOSURE = 100
MIM_MARGIN = 600  # Metal5 beyond MIM, from the PCell


def snap(value, up=True):
    if up:
        return int(math.ceil(value / GRID - 1e-9) * GRID)
    return int(math.floor(value / GRID + 1e-9) * GRID)


def nm(value_um):
    return int(round(value_um * 1000))


def microns(value_um):
    return f"{value_um:.6g}u"


def load_library():
    """Registers the kit's PCell library with klayout.db."""
    root = kit.pdk_root() / "libs.tech/klayout/python"
    for path in (root / "pycell4klayout-api/source/python", root):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import pya  # noqa: F401

    # The library writes pre-processed modules under fixed names in the temporary folder and deletes them
    # after import, so two builds at once break each other. Each import gets a folder of its own.
    own, shared = tempfile.mkdtemp(prefix="sg13g2_pycell_"), tempfile.tempdir
    tempfile.tempdir = own
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(own, ignore_errors=True)


class Canvas:
    """One cell and the drawing steps that the generator needs, all in nm. Canvases of one layout may share a
    cache, so that each PCell variant is made once for all of them."""

    def __init__(self, layout, cell, cache=None):
        self.layout, self.cell = layout, cell
        self.layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.cache = {} if cache is None else cache

    def box(self, layer, left, bottom, right, top):
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        self.cell.shapes(self.layers[layer]).insert(db.Box(left, bottom, right, top))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def place(self, device, x, y, rotation=0, mirror=False):
        transform = db.Trans(rotation, mirror, x, y)
        self.cell.insert(db.CellInstArray(device.cell_index(), transform))
        return transform

    def pcell(self, name, **parameters):
        values = {key: str(value) for key, value in parameters.items()}
        key = (name, tuple(sorted(values.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, LIBRARY, values)
        return self.cache[key]

    def shapes(self, cell, layer):
        key = (cell.cell_index(), layer)
        if key not in self.cache:
            self.cache[key] = shapes(self.layout, cell, layer)
        return self.cache[key]

    def cut(self, lower, x, y):
        """A via from lower to the metal above, with square landings on both."""
        upper = METALS[METALS.index(lower) + 1]
        if lower == "Metal5":
            self.centred("TopVia1", x, y, TOP_CUT, TOP_CUT)
            self.centred("Metal5", x, y, TOP_CUT + 2 * METAL5_TOP_ENCLOSURE, TOP_CUT + 2 * METAL5_TOP_ENCLOSURE)
            self.centred(upper, x, y, TOP_METAL_WIDTH, TOP_METAL_WIDTH)
            return
        self.centred(CUTS[lower], x, y, CUT, CUT)
        for metal in (lower, upper):
            self.pad(metal, x, y)

    def pad(self, metal, x, y):
        """A via landing of legal area: square on Metal1, taller on the metals above."""
        if metal == "Metal1":
            self.centred(metal, x, y, LANDING, LANDING + 30)
        elif metal == "TopMetal1":
            self.centred(metal, x, y, TOP_METAL_WIDTH, TOP_METAL_WIDTH)
        else:
            self.centred(metal, x, y, LANDING, snap(METAL_AREA / LANDING))

    def stack(self, lower, upper, x, y):
        for metal in METALS[METALS.index(lower):METALS.index(upper)]:
            self.cut(metal, x, y)

    def label(self, metal, text, x, y, port=False):
        """A net name on metal; a port also gets a pin shape, which Magic reads as a port."""
        number, _ = LAYERS[metal]
        self.cell.shapes(self.layout.layer(number, TEXT)).insert(db.Text(text, x, y))
        if port:
            self.cell.shapes(self.layout.layer(number, PIN)).insert(db.Text(text, x, y))
            half = 100
            self.cell.shapes(self.layout.layer(number, PIN)).insert(db.Box(x - half, y - half, x + half, y + half))


def shapes(layout, cell, layer):
    """The merged boxes of one layer of a cell, sorted by left edge."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))
