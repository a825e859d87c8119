import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

TRANSISTORS = {  # role: (kit device, instances)
    "pair": ("sg13_lv_nmos", 2),
    "mirror": ("sg13_lv_pmos", 2),
    "tail": ("sg13_lv_nmos", 1),
    "second": ("sg13_lv_pmos", 1),
    "sink": ("sg13_lv_nmos", 1),
    "bias": ("sg13_lv_nmos", 1),
}
LIMITS = {"l": (0.13, 10.0), "w_finger": (0.15, 10.0),  # um, the kit's model range
          "cc_side": (5.0, 200.0), "rz_w": (0.5, 20.0), "rz_l": (0.5, 500.0)}  # the layout's least capacitor, the kit's rppd


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    role: str
    device: str
    w: float
    l: float
    ng: int

    @property
    def gate_area(self):
        return self.w * self.l


@dataclass(frozen=True)
class Passive:
    w: float
    l: float

    @property
    def area(self):
        return self.w * self.l


@dataclass(frozen=True)
class Sizing:
    source: str
    transistors: dict
    cc: Passive
    rz: Passive

    @property
    def active_area(self):
        gates = sum(t.gate_area * TRANSISTORS[t.role][1] for t in self.transistors.values())
        return gates + self.cc.area + self.rz.area


def _number(table, key, where, low=0.0, high=math.inf):
    if key not in table:
        raise SizingError(f"{where}: key '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: key '{key}' must be a finite number, not {value!r}")
    if not low <= value <= high:
        raise SizingError(f"{where}: key '{key}' = {value} lies outside {low} to {high}")
    return float(value)


def _section(table, key, where):
    if key not in table:
        raise SizingError(f"{where}: section '[{key}]' is missing")
    if not isinstance(table[key], dict):
        raise SizingError(f"{where}: '{key}' must be a table")
    return table[key]


def parse(text, where="sizing"):
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{where}: not valid TOML ({error})") from None
    known = set(TRANSISTORS) | {"cc", "rz"}
    unknown = sorted(set(table) - known)
    if unknown:
        raise SizingError(f"{where}: unknown key '{unknown[0]}'")
    transistors = {}
    for role, (device, _) in TRANSISTORS.items():
        entry = _section(table, role, where)
        here = f"{where} [{role}]"
        extra = sorted(set(entry) - {"w", "l", "ng"})
        if extra:
            raise SizingError(f"{here}: unknown key '{extra[0]}'")
        ng = entry.get("ng", 1)
        if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
            raise SizingError(f"{here}: key 'ng' must be a whole number of 1 or more, not {ng!r}")
        l = _number(entry, "l", here, *LIMITS["l"])
        w = _number(entry, "w", here, 0.15, 1000.0)
        if not LIMITS["w_finger"][0] <= w / ng <= LIMITS["w_finger"][1]:
            raise SizingError(f"{here}: key 'w' gives {w / ng:g} um a finger, outside the kit's 0.15 to 10 um")
        transistors[role] = Transistor(role, device, w, l, ng)
    cc = _section(table, "cc", where)
    rz = _section(table, "rz", where)
    for name, entry in (("cc", cc), ("rz", rz)):
        extra = sorted(set(entry) - {"w", "l"})
        if extra:
            raise SizingError(f"{where} [{name}]: unknown key '{extra[0]}'")
    capacitor = Passive(_number(cc, "w", f"{where} [cc]", *LIMITS["cc_side"]), _number(cc, "l", f"{where} [cc]", *LIMITS["cc_side"]))
    resistor = Passive(_number(rz, "w", f"{where} [rz]", *LIMITS["rz_w"]), _number(rz, "l", f"{where} [rz]", *LIMITS["rz_l"]))
    return Sizing(where, transistors, capacitor, resistor)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing file missing: {path}")
    return parse(path.read_text(), str(path))
