from pathlib import Path

from . import kit, runner

ROOT = kit.ROOT
DEFAULTS = {"cload": "1p"}
FIGURES = {  # what each bench of benches/ must print
    "dc": ("idd", "vos_mv", "balance_mv"),
    "loop": ("gain_db", "ugb_mhz", "pm_deg"),
    "cm": ("cmrr_inv", "cmrr_inv_imag", "cmrr_db"),
    "psrr": ("psrr_db",),
    "noise": ("vn_1khz",),
}


def compose(deck_text, corner, cell_text, params=None, seed=None):
    """A bench deck with models, corner and cell put in after its title line."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip():
        raise runner.SimulationError("a bench deck starts with its title line")
    merged = dict(DEFAULTS)
    merged.update(params or {})
    return "\n".join([lines[0], runner.header(corner, merged, seed), cell_text, *lines[1:]]) + "\n"


def text(name):
    path = Path(ROOT, "benches", f"{name}.sp")
    if not path.is_file():
        raise runner.SimulationError(f"bench missing: {path}")
    return path.read_text()


def cell_text(cell=None):
    path = Path(cell or ROOT / "cells/bbamp.spice")
    if not path.is_file():
        raise runner.SimulationError(f"cell netlist missing: {path}")
    return path.read_text()


def deck(name, corner, cell=None, params=None, seed=None, deck_text=None):
    """benches/NAME.sp, or deck_text, made ready to run at a corner on a cell netlist."""
    deck_text = deck_text if deck_text is not None else text(name)
    return compose(deck_text, corner, cell_text(cell), params, seed)


def run(name, corner, folder, cell=None, params=None, seed=None, deck_text=None):
    """Run benches/NAME.sp at a corner on a cell netlist and return its figures."""
    log = runner.run(deck(name, corner, cell, params, seed, deck_text), folder)
    return runner.figures(log, FIGURES.get(name, ()))
