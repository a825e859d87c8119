"""Small drawn cases for the guard-ring check, written as GDS into a folder by the tests.

Each case is one NMOS (an active 2 um by 1 um crossed by a gate) inside a substrate ring of p+ tap squares,
1 um a side, around a 10 um square: the ring's inner edges lie at 1 um and 9 um. A gap is a run of missing
squares, counted along the ring from its lower left corner anticlockwise, or a square's active cut short. Layer numbers are the kit's
(Activ 1/0, GatPoly 5/0, Cont 6/0, Metal1 8/0 and its text 8/25, pSD 14/0), as its layer table gives them."""
import klayout.db as db

ACTIV, GATE, CONT, METAL1, TEXT, PSD = (1, 0), (5, 0), (6, 0), (8, 0), (8, 25), (14, 0)
SIDE = 10  # squares a side
DEVICE = (3500, 4500, 5500, 5500)  # the NMOS active, nm: 2.5 um from the ring's inner edge on the left


def squares():
    """The ring's squares (x, y) in um, anticlockwise from the lower left corner."""
    bottom = [(x, 0) for x in range(SIDE)]
    right = [(SIDE - 1, y) for y in range(1, SIDE)]
    top = [(x, SIDE - 1) for x in range(SIDE - 2, -1, -1)]
    left = [(0, y) for y in range(SIDE - 2, 0, -1)]
    return bottom + right + top + left


def draw(path, missing=(), trimmed=None, net="VSS", device_at=DEVICE, layers=(ACTIV, GATE, CONT, METAL1, TEXT, PSD), empty=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring_case")
    if not empty:
        index = {pair: layout.layer(*pair) for pair in layers}

        def box(pair, left, bottom, right, top_):
            if pair in index:
                top.shapes(index[pair]).insert(db.Box(left, bottom, right, top_))

        for number, (x, y) in enumerate(squares()):
            if number in missing:
                continue
            left, bottom = x * 1000, y * 1000
            box(ACTIV, left, bottom, left + 1000 - (trimmed or {}).get(number, 0), bottom + 1000)
            box(PSD, left - 30, bottom - 30, left + 1030, bottom + 1030)
            box(CONT, left + 420, bottom + 420, left + 580, bottom + 580)
            box(METAL1, left + 80, bottom + 80, left + 920, bottom + 920)
            if number == 1 and TEXT in index and net:
                top.shapes(index[TEXT]).insert(db.Text(net, left + 500, bottom + 500))
        left, bottom, right, top_ = device_at
        box(ACTIV, left, bottom, right, top_)
        middle = (left + right) // 2
        box(GATE, middle - 100, bottom - 200, middle + 100, top_ + 200)
    layout.write(str(path))
    return path


CASES = {
    "clean": {},
    "gap_one_tap": {"missing": (23,)},  # the square at (4, 9) um, on the top side
    "gap_narrow": {"trimmed": {23: 100}},
    "gap_at_corner": {"missing": (0,)},  # the lower left square; its neighbours touch at a point only  # the same square's active 0.1 um short on its right
    "wrong_net": {"net": "VDD"},
    "no_label": {"net": ""},
    "device_outside": {"device_at": (11500, 4500, 13500, 5500)},
    "gaps_small_then_large": {"missing": (4, 24, 25)},  # 1 um on the bottom, 2 um on the top
    "gaps_large_then_small": {"missing": (4, 5, 25)},  # 2 um on the bottom, 1 um on the top
    "no_tap_layer": {"layers": (ACTIV, GATE, CONT, METAL1, TEXT)},
    "empty": {"empty": True},
}


def write(folder, name):
    return draw(folder / f"{name}.gds", **CASES[name])
