import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/bbamp.toml"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root, KIT)
    if not kit.is_dir():
        raise KitError(f"no {KIT} under PDK_ROOT ({root})")
    return kit


def model_folder():
    return pdk_root() / "libs.tech/ngspice/models"


def osdi_files():
    folder = pdk_root() / "libs.tech/ngspice/osdi"
    found = [folder / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    missing = [str(path) for path in found if not path.is_file()]
    if missing:
        raise KitError("OSDI file missing: " + ", ".join(missing))
    return found


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: tuple = ()

    def param(self, name):
        return dict(self.params)[name]


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"sign-off file missing: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: not valid TOML ({error})") from None


def _corners(table, where):
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ"), tuple(entry.get("params", {}).items())))
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise KitError(f"{where}: a [[corner]] is incomplete or garbled ({error!r})") from None
    return found


def _kit(table, where):
    name = table.get("kit")
    if name is not None and name != KIT:
        raise KitError(f"{where} names the kit {name!r}, and contra-mode serves {KIT} only")
    return name


def corners(config=None):
    """The corners of the sign-off configuration: the specification table's, then the project's crossings.

    The configuration or one of its includes must name the kit, and only ihp-sg13g2 is served."""
    config = Path(config or CONFIG)
    table = _read(config)
    include = table.get("include", [])
    found = []
    named = [_kit(table, config)]
    for path in [include] if isinstance(include, str) else include:
        included = _read(ROOT / path)
        named.append(_kit(included, path))
        found += _corners(included, path)
    found += _corners(table, config)
    if not found:
        raise KitError(f"{config} and its includes have no [[corner]]")
    names = [each.name for each in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise KitError(f"{config}: corner {twice[0]!r} is given twice")
    if not any(named):
        raise KitError(f"{config} and its includes name no kit")
    return found


def corner(name, config=None):
    return pick([name], config)[0]


def pick(names, config=None):
    """The named corners, every name checked before any is used."""
    known = corners(config)
    by_name = {each.name: each for each in known}
    unknown = [name for name in names if name not in by_name]
    if unknown:
        raise KitError(f"no corner named {unknown[0]!r}; the corners are {', '.join(each.name for each in known)}")
    return [by_name[name] for name in names]


def model_lines(corner, mismatch=False):
    """The .lib lines for the corner's transistors and passives."""
    folder = model_folder()
    end = "_mismatch" if mismatch else ""
    sections = {"MOSlv": f"mos_{corner.process}{end}", "RES": f"res_{corner.res}{end}", "CAP": f"cap_{corner.cap}{end}"}
    lines = []
    for file, section in sections.items():
        path = folder / f"corner{file}.lib"
        if not path.is_file():
            raise KitError(f"model library missing: {path}")
        lines.append(f".lib {path} {section}")
    return lines


# MISMATCH
MISMATCH_LIBRARY = "sg13g2_moslv_mismatch.lib"
MISMATCH_KEYS = ("delvto", "factuo", "dw", "dl")
PARAM = re.compile(r"^\.param\s+(sg13g2_lv_[np]mos)_(\w+)_mm\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.I)


def mismatch(path=None):
    """The one-sigma mismatch parameters of the low-voltage devices, from the kit's library.

    delvto (V um) and factuo (um) are divided by sqrt(W L) for one device; dw and dl are in metres.
    """
    path = Path(path or model_folder() / MISMATCH_LIBRARY)
    if not path.is_file():
        raise KitError(f"mismatch library missing: {path}")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = PARAM.match(text)
        if not match:
            raise KitError(f"{path}:{number}: a line that can't be read: {text!r}")
        model, key, value = match[1].lower(), match[2].lower(), float(match[3])
        if value <= 0:
            raise KitError(f"{path}:{number}: {key} must be positive, got {value}")
        found.setdefault(model.replace("sg13g2_", "sg13_"), {})[key] = value
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        missing = [key for key in MISMATCH_KEYS if key not in found.get(model, {})]
        if missing:
            raise KitError(f"{path}: no {', '.join(missing)} for {model}")
    return found
